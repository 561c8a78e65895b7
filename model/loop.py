"""Fourth-order complex delta-sigma loop at fs/4."""

import math

import numpy as np

LEVELS = 9
MIDDLE = 4
NTF_ZEROS = (1j, 1j, 1j, -1j)
OUT_OF_BAND_GAIN = 2.5
INPUT_DBFS = -6.0
SETTLE_SAMPLES = 1024


def polynomial(roots):
    """Coefficients of prod(1 - r z^-1), in powers of z^-1."""
    coefficients = np.array([1.0 + 0j])
    for root in roots:
        coefficients = np.convolve(coefficients, [1.0, -root])
    return coefficients


def ntf_response(radius, frequencies):
    """NTF(z) = prod(1 - z_k z^-1) / prod(1 - r z_k z^-1) at frequencies in units of fs."""
    inverse_z = np.exp(-2j * np.pi * np.asarray(frequencies))
    numerator = np.polyval(polynomial(NTF_ZEROS)[::-1], inverse_z)
    denominator = np.polyval(polynomial([radius * zero for zero in NTF_ZEROS])[::-1], inverse_z)
    return numerator / denominator


def peak_gain(radius):
    frequencies = np.arange(4096) / 4096 - 0.5
    return float(np.max(np.abs(ntf_response(radius, frequencies))))


def pole_radius(gain=OUT_OF_BAND_GAIN):
    """Radius of the NTF poles, on the zeros' own angles, for the wanted out-of-band gain."""
    low, high = 0.0, 0.99
    for _ in range(50):
        middle = (low + high) / 2
        if peak_gain(middle) > gain:
            low = middle
        else:
            high = middle
    return (low + high) / 2


class Loop:
    """Loop filter L = (1 - NTF) / NTF on u - d, so its poles are the NTF's zeros.

    The loop filter sees the DAC's own output d, so a DAC error reaches the modulator output through
    1 - NTF, which is unity in the band.
    """

    def __init__(self, gain=OUT_OF_BAND_GAIN):
        self.radius = pole_radius(gain)
        self.gain = gain
        numerator = polynomial(NTF_ZEROS)
        denominator = polynomial([self.radius * zero for zero in NTF_ZEROS])
        self.feed = [complex(value) for value in (denominator - numerator)[1:]]
        self.back = [complex(value) for value in numerator[1:]]

    def ntf(self, frequencies):
        return ntf_response(self.radius, frequencies)

    def run(self, stimulus, dac):
        """Codes (I, Q in 0..8) and DAC outputs for a complex stimulus in LSB; dac(code_i, code_q) -> complex."""
        b1, b2, b3, b4 = self.feed
        a1, a2, a3, a4 = self.back
        state1 = state2 = state3 = state4 = 0j
        floor = math.floor
        count = len(stimulus)
        codes_i = np.empty(count, dtype=int)
        codes_q = np.empty(count, dtype=int)
        outputs = np.empty(count, dtype=complex)

        for n, level in enumerate(stimulus.tolist()):
            # quantise I and Q to 0..8
            filtered = state1
            code_i = min(max(floor(filtered.real + 0.5), -MIDDLE), MIDDLE) + MIDDLE
            code_q = min(max(floor(filtered.imag + 0.5), -MIDDLE), MIDDLE) + MIDDLE
            output = dac(code_i, code_q)
            codes_i[n], codes_q[n], outputs[n] = code_i, code_q, output

            # filter u - d, transposed direct form
            error = level - output
            state1 = state2 + b1 * error - a1 * filtered
            state2 = state3 + b2 * error - a2 * filtered
            state3 = state4 + b3 * error - a3 * filtered
            state4 = b4 * error - a4 * filtered

        return codes_i, codes_q, outputs


def tone(bin_number, points, dbfs=INPUT_DBFS, settle=SETTLE_SAMPLES):
    """Complex tone at bin_number / points of fs, full scale being MIDDLE LSB on each channel."""
    amplitude = MIDDLE * 10 ** (dbfs / 20)
    n = np.arange(-settle, points)
    return amplitude * np.exp(2j * np.pi * bin_number * n / points)


def ideal_dac(code_i, code_q):
    return complex(code_i - MIDDLE, code_q - MIDDLE)
