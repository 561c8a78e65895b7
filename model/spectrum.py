"""Spectra, band power and SNDR of complex records."""

import numpy as np

POINTS = 16384
TONE_BIN = 4095
CENTRE_BIN = POINTS // 4


def window(points=POINTS):
    """Periodic Hann window.

    A coherent tone leaks into its two neighbouring bins only. The window is needed because the
    shaped noise outside the band is 80 dB above the noise in it, and a rectangular window lets its
    sidelobes fill the band.
    """
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)


def amplitudes(record):
    """Windowed FFT, scaled so that the squared bins sum to the record's mean power."""
    weights = window(len(record))
    return np.fft.fft(record * weights) / np.sqrt(len(record) * np.sum(weights**2))


def power_spectrum(record):
    return np.abs(amplitudes(record)) ** 2


def band_bins(osr, points=POINTS, centre=CENTRE_BIN):
    """Bins within fs / (2 OSR) of the centre; centre -CENTRE_BIN is the band at -fs/4."""
    half = int(points / (2 * osr))
    return np.arange(centre - half, centre + half + 1) % points


def band_power(record, osr, centre=CENTRE_BIN):
    return float(np.sum(power_spectrum(record)[band_bins(osr, len(record), centre)]))


def signal_bins(tone_bin=TONE_BIN):
    return np.array([tone_bin - 1, tone_bin, tone_bin + 1])


def sndr(record, osr, tone_bin=TONE_BIN):
    """Tone power over everything else in the band at +fs/4, in dB."""
    spectrum = power_spectrum(record)
    signal = np.sum(spectrum[signal_bins(tone_bin)])
    noise = np.sum(spectrum[band_bins(osr, len(record))]) - signal
    return float(10 * np.log10(signal / noise))


def decibels(ratio):
    """10 log10 of a power ratio, with an exact zero shown as -300 dB."""
    return float(10 * np.log10(max(ratio, 1e-30)))
