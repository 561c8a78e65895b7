"""Cell selection, cell errors and the image fit of the WADQ DAC."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from controller import CELLS, TRIM_MID, Controller, Merged, Rotation, Thermometer  # noqa: E402
from spectrum import amplitudes, band_bins  # noqa: E402

UNIT = 40e-6
RING_BASE = 36.8e-6
TRIM_STEP = 0.2e-6
HALF_STEP = 0.1e-6
REFERENCE = 320e-6
SAMPLE_RATE = 100e6
MIDDLE_TRIMS = ((TRIM_MID, 0), (TRIM_MID, 0))
SEARCH_EDGES = 400


def trim_scale(code, half):
    """Ring current relative to T = 16, H = 0: (36.8 uA + 0.2 uA T + 0.1 uA H) / 40 uA."""
    return (RING_BASE + TRIM_STEP * code + HALF_STEP * half) / (RING_BASE + TRIM_STEP * TRIM_MID)


def trimmed_cells(cells, trims):
    """Cells measured at T = 16, H = 0, scaled by each ring's applied trim (T, H)."""
    cells = np.asarray(cells, dtype=float)
    scales = np.repeat([trim_scale(*trims[0]), trim_scale(*trims[1])], CELLS)
    return cells * scales


def ring_full_scales(cells, trims):
    """Full scale of ring 1 and ring 2 in A after the trim, the sum of each ring's eight cells."""
    trimmed = trimmed_cells(cells, trims)
    return float(np.sum(trimmed[:CELLS])), float(np.sum(trimmed[CELLS:]))


def trim_fields(word):
    """T and H of a trim word: T in bits 0 to 4, H in bit 5."""
    return word & 0x1F, word >> 5


def searched_trims(full_scales, offset_pct):
    """Applied (T, H) of each ring after the controller's start-up search, and the controller's FAULT.

    full_scales are the two rings' full scales in A at T = 16, H = 0. offset_pct is the comparator's
    net offset in each input order (SWAP 0, then 1): the ring error in % of full scale where its
    decision flips. The search itself is the cycle reference's, edge by edge.
    """
    controller = Controller()
    controller.edge(0, 0, 0, 0, 0)
    comp = 0
    for _ in range(SEARCH_EDGES):
        out = controller.out

        # latch COMP while CMPCLK is high, from the word the ring under trim holds
        if out.cmpclk:
            ring = controller.ring_under_trim()
            scale = full_scales[ring - 1] * trim_scale(*trim_fields(getattr(out, f"trim{ring}")))
            short_of_reference = 100 * (scale / REFERENCE - 1) < offset_pct[out.swap]
            comp = int(short_of_reference) ^ out.swap
        out = controller.edge(1, 1, 0, 0, comp)
        if out.ready:
            return (trim_fields(out.trim1), trim_fields(out.trim2)), bool(out.fault)
    raise RuntimeError(f"the trim search gave no READY within {SEARCH_EDGES} edges")


def seeded_cells(cells, seed, sigma=0.01):
    """Every cell times (1 + sigma N(0, 1)), drawn from its own fixed seed."""
    draw = np.random.default_rng(seed).standard_normal(2 * CELLS)
    return np.asarray(cells, dtype=float) * (1 + sigma * draw)


# Noise of the cells, the ring nodes and the loads

@dataclass(frozen=True)
class Noise:
    """Current noise densities at the corner, each one-sided in A/rtHz.

    cell_white and cell_corner are a cell's own white level and 1/f corner. ring_white is the noise
    of a ring's bias and trim branches on its VG node, referred to one cell's current and common to
    the ring's eight cells; ring_corner is its 1/f corner and ring_pole the VG node's pole (0 for
    none). load_white is the noise of one load resistor, four of which hang on the outputs.
    """

    cell_white: float = 0.0
    cell_corner: float = 0.0
    ring_white: float = 0.0
    ring_corner: float = 0.0
    ring_pole: float = 0.0
    load_white: float = 0.0

    def __post_init__(self):
        for name, value in vars(self).items():
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"noise {name} must be finite and not negative, got {value!r}")


def shaped_noise(draw, count, white, corner, pole=0.0, flat=False, fs=SAMPLE_RATE):
    """Per-sample mean of a current of density white^2 (flat + corner / f) / (1 + (f / pole)^2), in A.

    Shaped in frequency over the record: bin k of the real record gets the variance S(f_k) fs / count,
    with S weighted by sinc^2(f / fs) for the average over the clock period. What lies below one bin
    is a constant over the record and is left out, as are the aliases of a shaped density.
    """
    frequencies = np.fft.rfftfreq(count, 1 / fs)[1:]
    density = white**2 * (float(flat) + corner / frequencies) * np.sinc(frequencies / fs) ** 2
    if pole > 0:
        density = density / (1 + (frequencies / pole) ** 2)
    scale = np.sqrt(density * fs * count / 4)
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[1:] = scale * (draw.standard_normal(scale.size) + 1j * draw.standard_normal(scale.size))
    return np.fft.irfft(spectrum, count)


def white_noise(draw, count, white, columns, fs=SAMPLE_RATE):
    """Per-sample mean of white currents of density white, in A: sigma = white sqrt(fs / 2).

    Averaging over the clock period weights the density by sinc^2(f / fs); the sampled aliases of
    those weights sum to one, so the samples are white with the density white^2.
    """
    return white * math.sqrt(fs / 2) * draw.standard_normal((count, columns))


def noise_sequences(noise, count, seed, fs=SAMPLE_RATE):
    """Seeded noise of every cell (count x 16) and of each channel's loads (count, complex), in LSB."""
    draw = np.random.default_rng(seed)

    # draw each cell's own white and 1/f parts
    cells = white_noise(draw, count, noise.cell_white, 2 * CELLS, fs)
    if noise.cell_white > 0 and noise.cell_corner > 0:
        for cell in range(2 * CELLS):
            cells[:, cell] += shaped_noise(draw, count, noise.cell_white, noise.cell_corner, fs=fs)

    # add each ring's common part to its eight cells
    if noise.ring_white > 0:
        for ring in range(2):
            common = shaped_noise(draw, count, noise.ring_white, noise.ring_corner, noise.ring_pole, True, fs)
            cells[:, ring * CELLS:(ring + 1) * CELLS] += common[:, None]

    # take each channel's two loads, OUTIP less OUTIN and OUTQP less OUTQN
    loads = white_noise(draw, count, noise.load_white, 4, fs)
    channels = (loads[:, 0] - loads[:, 1]) + 1j * (loads[:, 2] - loads[:, 3])
    return cells / (2 * UNIT), channels / (2 * UNIT)


# Selections, each giving the controller's CH and POL words

def mask(cells):
    return sum(1 << (cell % CELLS) for cell in cells)


class SwappedThermometer:
    """Cells 0 to m - 1 of each ring, with the rings swapping I and Q every sample.

    Reported beside plain thermometer selection, and the reference of the printed rule's reduction:
    it leaves the cells unshaped but carries the ring difference into the same image as rotation does.
    """

    def __init__(self):
        self.i_ring = 1

    def sample(self, code_i, code_q):
        self.i_ring = 1 - self.i_ring
        masks = [0, 0]
        masks[self.i_ring] = (1 << code_i) - 1
        masks[1 - self.i_ring] = (1 << code_q) - 1
        return 0xFF << (8 * self.i_ring), masks[0] | masks[1] << 8


class PrintedRule:
    """Pointer rule as printed in A Noise-Shaping Algorithm of Multi-bit DAC Nonlinearities in Complex
    Bandpass Delta-Sigma AD Modulators, section 3.3, kept for comparison.

    With random codes it leaves the error at +fs/4 as flat as thermometer selection does.
    """

    def __init__(self):
        self.pointers = [0, 0]
        self.n = 0

    def sample(self, code_i, code_q):
        even = self.n % 2 == 0
        self.n += 1
        i_ring = 0 if even else 1
        q_ring = 1 - i_ring
        p_i, p_q = self.pointers[i_ring], self.pointers[q_ring]

        # take the I ring's cells, clockwise at even samples and counter-clockwise at odd ones
        if even:
            taken_i = mask(p_i + step for step in range(code_i))
            self.pointers[i_ring] = (p_i + code_i - 1) % CELLS
        else:
            taken_i = mask(p_i - step for step in range(code_i))
            self.pointers[i_ring] = (p_i - code_i + 1) % CELLS

        # take the Q ring's cells clockwise, after its pointer's cell
        taken_q = mask(p_q + 1 + step for step in range(code_q))
        self.pointers[q_ring] = (p_q + code_q) % CELLS

        masks = [0, 0]
        masks[i_ring], masks[q_ring] = taken_i, taken_q
        return 0xFF << (8 * i_ring), masks[0] | masks[1] << 8


SELECTIONS = {"rotation": Rotation, "merged": Merged, "thermometer": Thermometer,
              "swapped_thermometer": SwappedThermometer, "printed": PrintedRule}


# Cell currents to output levels

def ring_levels(ring_cells):
    """Output of one ring for every POL mask, in LSB: (sum(+) - sum(-)) / (2 x 40 uA)."""
    ring_cells = np.asarray(ring_cells, dtype=float)
    total = float(np.sum(ring_cells))
    levels = []
    for word in range(1 << CELLS):
        plus = sum(ring_cells[cell] for cell in range(CELLS) if word >> cell & 1)
        levels.append((2 * plus - total) / (2 * UNIT))
    return levels


class Dac:
    """Two rings of cells (A, trimmed), a selection, and the I and Q output paths' gains.

    The I path has gain 1 + iq_mismatch / 2 and the Q path 1 - iq_mismatch / 2. Each cell adds its
    current, signed by its POL bit, to the channel that its CH bit names.
    """

    def __init__(self, cells, selection="rotation", iq_mismatch=0.0, noise=None):
        cells = np.asarray(cells, dtype=float)
        if cells.shape != (2 * CELLS,):
            raise ValueError(f"{cells.size} cell currents, {2 * CELLS} expected")
        self.cells = cells.tolist()
        self.levels = (ring_levels(cells[:CELLS]), ring_levels(cells[CELLS:]))
        self.selection = SELECTIONS[selection]()
        self.gain_i = 1 + iq_mismatch / 2
        self.gain_q = 1 - iq_mismatch / 2
        self.noise = None
        if noise is not None:
            cell_noise, load_noise = noise
            self.noise = (np.asarray(cell_noise).tolist(), np.asarray(load_noise).tolist())
            self.sample_count = 0

    def level(self, served, pol):
        """Output in LSB of the cells in the mask served.

        A whole ring takes its table, so that rotation's outputs stay the ring sums they have
        always been, to the last bit.
        """
        if served == 0x00FF:
            return self.levels[0][pol & 0xFF]
        if served == 0xFF00:
            return self.levels[1][pol >> CELLS]
        current = 0.0
        for cell, value in enumerate(self.cells):
            if served >> cell & 1:
                current += value if pol >> cell & 1 else -value
        return current / (2 * UNIT)

    def noise_levels(self, ch, pol):
        """This sample's noise on I and on Q in LSB: each cell's signed by its POL bit on the channel
        its CH bit names, and the loads'."""
        cell_noise, load_noise = self.noise
        row, load = cell_noise[self.sample_count], load_noise[self.sample_count]
        self.sample_count += 1
        noise_i, noise_q = load.real, load.imag
        for cell, value in enumerate(row):
            if not pol >> cell & 1:
                value = -value
            if ch >> cell & 1:
                noise_i += value
            else:
                noise_q += value
        return noise_i, noise_q

    def __call__(self, code_i, code_q):
        ch, pol = self.selection.sample(code_i, code_q)
        level_i, level_q = self.level(ch, pol), self.level(~ch & 0xFFFF, pol)
        if self.noise is not None:
            noise_i, noise_q = self.noise_levels(ch, pol)
            level_i, level_q = level_i + noise_i, level_q + noise_q
        return complex(self.gain_i * level_i, self.gain_q * level_q)


def drive(dac, codes_i, codes_q):
    """Outputs of a DAC for a code sequence, without the loop."""
    return np.array([dac(int(code_i), int(code_q)) for code_i, code_q in zip(codes_i, codes_q)])


# Image fit

def centred(codes_i, codes_q):
    return (np.asarray(codes_i) - 4) + 1j * (np.asarray(codes_q) - 4)


def fit_terms(codes):
    """Columns x, x* and (-1)^n x* of the centred codes x."""
    alternate = (-1.0) ** np.arange(len(codes))
    return np.column_stack([codes, np.conj(codes), alternate * np.conj(codes)])


def image_fit(codes, outputs):
    """Least-squares a x + b x* + c (-1)^n x* over the record; returns a, b, c and the residue.

    The term b x* is the I/Q path mismatch, and c (-1)^n x* the ring difference, which the swap turns
    into an image inside the band.
    """
    terms = fit_terms(codes)
    (a, b, c), *_ = np.linalg.lstsq(terms, outputs, rcond=None)
    return complex(a), complex(b), complex(c), outputs - terms @ np.array([a, b, c])


def inband_error(codes, outputs, osr, image=True):
    """In-band power of the DAC error after a x + b x* + c (-1)^n x* (or a x alone) is fitted to the band.

    The fit is made on the band's bins because rotation's error outside the band is large and
    partly follows the codes, so a fit over the whole record takes a gain that is wrong in the band
    and leaves a false tone at the signal.
    """
    bins = band_bins(osr, len(codes))
    terms = fit_terms(codes) if image else np.asarray(codes)[:, None]
    spectra = np.column_stack([amplitudes(column)[bins] for column in terms.T])
    target = amplitudes(outputs)[bins]
    weights, *_ = np.linalg.lstsq(spectra, target, rcond=None)
    return float(np.sum(np.abs(target - spectra @ weights) ** 2))
