#!/usr/bin/env python3
"""WADQ model of errors and noise."""

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from controller import CELLS  # noqa: E402
from dac import (MIDDLE_TRIMS, REFERENCE, TRIM_STEP, UNIT, Dac, Noise, centred, image_fit,  # noqa: E402
                 inband_error, noise_sequences, ring_full_scales, searched_trims, seeded_cells, trimmed_cells)
from loop import INPUT_DBFS, MIDDLE, SETTLE_SAMPLES, Loop, ideal_dac, tone  # noqa: E402
from spectrum import POINTS, TONE_BIN, band_power, decibels, power_spectrum, signal_bins, sndr  # noqa: E402

SEEDS = range(20)
SIGMA = 0.01
OSR = 64
TRIM_STEP_PCT = 100 * TRIM_STEP / UNIT
FULL_SCALE_POWER = MIDDLE**2
NOMINAL_CELLS = np.full(2 * CELLS, UNIT)
NOISE_SEED = 1000
NOISE_SEEDS = 5

LOOP = Loop()
STIMULUS = tone(TONE_BIN, POINTS, INPUT_DBFS)

# Selections. The in-band reduction of every mode is taken against plain thermometer selection (the
# thermometer mode: ring 1 on I, ring 2 on Q, no swap), as the in-band row asks. The printed pointer
# rule swaps the rings, so its reduction is taken against thermometer with the same ring swap.
MODES = ("rotation", "merged", "thermometer")
BASELINE = "thermometer"
SWAPPED = "swapped_thermometer"


class InputError(Exception):
    """A cells file that the model can't read."""


# One run of the modulator

def modulate(dac):
    """Centred codes and DAC outputs of the loop around dac, the settling samples dropped."""
    codes_i, codes_q, outputs = LOOP.run(STIMULUS, dac)
    return centred(codes_i, codes_q)[SETTLE_SAMPLES:], outputs[SETTLE_SAMPLES:]


def noise_alone(noise, selection, osr, seed=NOISE_SEED):
    """SNR of the tone against the noise alone that ideal cells put into the band, and the SNDR of
    their codes with the noise and the quantisation."""
    sequences = noise_sequences(noise, len(STIMULUS), seed)
    codes, outputs = modulate(Dac(NOMINAL_CELLS, selection, noise=sequences))
    signal = float(np.sum(power_spectrum(codes)[signal_bins()]))
    noise_power = band_power(outputs - codes, osr) - float(np.sum(power_spectrum(outputs - codes)[signal_bins()]))
    return decibels(signal / noise_power), sndr(codes, osr)


def judge(codes, outputs, osr):
    """SNDR of the codes, and the in-band power of the DAC error after each fit."""
    return dict(sndr=sndr(codes, osr), error=inband_error(codes, outputs, osr),
                raw=inband_error(codes, outputs, osr, image=False))


def trimmed_seeds(cells, trims, sigma=SIGMA, seeds=SEEDS, offset_pct=None):
    """Cells of every mismatch seed after its trim, and whether the trim raised FAULT.

    With offset_pct, each seed's rings are drawn around the cells at T = 16, H = 0 and go through the
    controller's search with those comparator offsets, so each seed keeps its own quantisation, offset
    residue and ring difference. Without it, each seed's rings are scaled back exactly to the corner's
    trimmed full scales, which leaves the shaping alone and the ring difference the corner's own.
    """
    for seed in seeds:
        if offset_pct is None:
            trimmed = trimmed_cells(cells, trims)
            drawn = seeded_cells(trimmed, seed, sigma)
            for ring in (slice(0, CELLS), slice(CELLS, 2 * CELLS)):
                drawn[ring] *= np.sum(trimmed[ring]) / np.sum(drawn[ring])
            yield drawn, False
        else:
            drawn = seeded_cells(cells, seed, sigma)
            applied, fault = searched_trims(ring_full_scales(drawn, MIDDLE_TRIMS), offset_pct)
            yield trimmed_cells(drawn, applied), fault


def seed_runs(cells, trims, iq_mismatch, selections, sigma=SIGMA, seeds=SEEDS, offset_pct=None):
    """Codes and DAC outputs of every selection at every mismatch seed around the cells."""
    runs = {selection: [] for selection in selections}
    for drawn, _ in trimmed_seeds(cells, trims, sigma, seeds, offset_pct):
        for selection in selections:
            runs[selection].append(modulate(Dac(drawn, selection, iq_mismatch)))
    return runs


def judge_runs(runs, osr):
    return {selection: [judge(*run, osr) for run in records] for selection, records in runs.items()}


def median(judged, key):
    return float(np.median([result[key] for result in judged]))


def reduction(judged, key, selection="rotation", reference=BASELINE):
    """Median over the seeds of the reference selection's figure over selection's, in dB."""
    return float(np.median([decibels(plain[key] / shaped[key])
                            for plain, shaped in zip(judged[reference], judged[selection])]))


def compared_selections(selection):
    """Selections that figures() runs over the trimmed seeds for one mode, the mode first."""
    if selection == "rotation":
        return ("rotation", BASELINE, SWAPPED, "printed")
    return tuple(dict.fromkeys((selection, BASELINE)))


def reduction_names(selection):
    """In-band reductions that figures() gives for one mode; the reference itself has none."""
    if selection == BASELINE:
        return []
    suffix = "" if selection == "rotation" else f"_{selection}"
    printed = ["inband_reduction_printed_db"] if selection == "rotation" else []
    return [f"inband_reduction{suffix}_db", f"inband_reduction_raw{suffix}_db"] + printed


# Figures of a corner

def image(rings, selection, iq_mismatch):
    """Image of a DAC that holds only the two ring full scales and the path gains, in dBc: the total,
    the path mismatch's part (b) and the ring difference's part (c), fitted over the loop's record."""
    gains = np.repeat(np.array(rings) / CELLS, CELLS)
    a, b, c, _ = image_fit(*modulate(Dac(gains, selection, iq_mismatch)))
    return (decibels((abs(b) ** 2 + abs(c) ** 2) / abs(a) ** 2), decibels(abs(b) ** 2 / abs(a) ** 2),
            decibels(abs(c) ** 2 / abs(a) ** 2))


def checked_offsets(offset_pct):
    """The two input orders' offsets as floats, or ValueError for anything else."""
    try:
        offsets = [float(value) for value in offset_pct]
    except (TypeError, ValueError):
        offsets = []
    if len(offsets) != 2 or not all(math.isfinite(value) for value in offsets):
        raise ValueError(f"offset_pct needs two finite numbers, % of full scale, got {offset_pct!r}")
    return offsets


def offset_pct_from_volts(offset_v, load_ohm=1000.0):
    """Comparator offset in % of the ring's full scale across the OUTIP load (320 uA x Rload)."""
    return [100 * value / (REFERENCE * load_ohm) for value in offset_v]


def figures(cells, trims, offset_pct, iq_mismatch, osr=OSR, sigma=SIGMA, seeds=SEEDS, trimmed_rings=None,
            selection="rotation", noise=None, noise_seeds=NOISE_SEEDS):
    """Model figures of one corner with one selection mode.

    cells are the 16 cell currents in A at T = 16, H = 0 (ring 1 cells 0 to 7, then ring 2), trims
    the corner's applied (T, H) of each ring, offset_pct the comparator's net offset in each input
    order as the ring error in % of full scale where the decision flips, and iq_mismatch the relative
    gain difference of the I and Q output paths. trimmed_rings, when given, are the two rings' full
    scales after the trim as the transistors gave them, and the corner's ring difference and image
    take them; otherwise the trim equation's. Each mismatch seed is trimmed by the controller's
    search with offset_pct, and image_dbc is the worst seed's image. Rotation and the merged mode
    take their in-band reduction against plain thermometer selection, which has none of its own;
    rotation also reports thermometer with the ring swap and the printed rule, whose reduction is
    against the swapped thermometer.

    noise, a Noise of the corner's densities, adds figures of their own and changes none of the
    others: the SNR with the noise alone on ideal cells, and the median SNDR of the selection over
    the first noise_seeds trimmed seeds, each with noise of its own seed, beside the same seeds'
    SNDR without noise. The noise is an estimate from .noise at the operating point, as ngspice
    has no periodic noise analysis.
    """
    offset_pct = checked_offsets(offset_pct)
    suffix = "" if selection == "rotation" else f"_{selection}"
    results = {}

    # sum each ring after its trim
    scales = ring_full_scales(cells, trims)
    untrimmed = ring_full_scales(cells, ((16, 0), (16, 0)))
    for ring in (0, 1):
        results[f"ring{ring + 1}_full_scale_ua"] = scales[ring] * 1e6
        results[f"ring{ring + 1}_error_pct"] = 100 * (scales[ring] / REFERENCE - 1)
        results[f"ring{ring + 1}_error_untrimmed_pct"] = 100 * (untrimmed[ring] / REFERENCE - 1)
    rings = scales if trimmed_rings is None else trimmed_rings
    results["ring_difference_pct"] = 100 * (rings[0] - rings[1]) / (0.5 * (rings[0] + rings[1]))

    # keep the offset that the mean of the two searches leaves
    results["offset_residue_pct"] = (offset_pct[0] + offset_pct[1]) / 2
    results["offset_spread_codes"] = abs(offset_pct[0] - offset_pct[1]) / TRIM_STEP_PCT

    # fit the image of the corner's ring and path gains
    results["image_corner_dbc"] = image(rings, selection, iq_mismatch)[0]

    # run the corner's own cells
    codes, outputs = modulate(Dac(trimmed_cells(cells, trims), selection, iq_mismatch))
    a, b, c, _ = image_fit(codes, outputs)
    results["image_cells_dbc"] = decibels((abs(b) ** 2 + abs(c) ** 2) / abs(a) ** 2)
    results["sndr_corner_db"] = sndr(codes, osr)

    # run the ideal loop
    results["sndr_ideal_db"] = sndr(modulate(ideal_dac)[0], osr)

    # trim each seed by the search and fit the image of its ring and path gains
    trimmed = list(trimmed_seeds(cells, trims, sigma, seeds, offset_pct))
    seed_rings = [ring_full_scales(drawn, MIDDLE_TRIMS) for drawn, _ in trimmed]
    images = [image(scales, selection, iq_mismatch) for scales in seed_rings]
    worst = max(range(len(images)), key=lambda index: images[index][0])
    results["image_dbc"], results["image_iq_dbc"], results["image_ring_dbc"] = images[worst]
    results["image_median_dbc"] = float(np.median([total for total, *_ in images]))
    differences = [100 * (first - second) / (0.5 * (first + second)) for first, second in seed_rings]
    results["ring_difference_worst_pct"] = max(differences, key=abs)
    results["trim_faults"] = sum(fault for _, fault in trimmed)

    # compare the selections over the trimmed seeds
    runs = {name: [modulate(Dac(drawn, name, iq_mismatch)) for drawn, _ in trimmed]
            for name in compared_selections(selection)}
    judged = judge_runs(runs, osr)
    if selection != BASELINE:
        results[f"inband_reduction{suffix}_db"] = reduction(judged, "error", selection)
        results[f"inband_reduction_raw{suffix}_db"] = reduction(judged, "raw", selection)
    if selection == "rotation":
        results["inband_reduction_printed_db"] = reduction(judged, "error", "printed", SWAPPED)
    for name in judged:
        results[f"sndr_{name}_db"] = median(judged[name], "sndr")
        results[f"inband_error_{name}_dbfs"] = decibels(median(judged[name], "error") / FULL_SCALE_POWER)

    # run the noise on ideal cells, then on each trimmed seed
    if noise is not None:
        results[f"snr_noise{suffix}_db"], results[f"sndr_noise_ideal{suffix}_db"] = noise_alone(noise, selection, osr)
        noisy = [sndr(modulate(Dac(drawn, selection, iq_mismatch,
                                   noise_sequences(noise, len(STIMULUS), NOISE_SEED + 1 + seed)))[0], osr)
                 for seed, (drawn, _) in list(zip(seeds, trimmed))[:noise_seeds]]
        results[f"sndr_{selection}_with_noise_db"] = float(np.median(noisy))
        results[f"sndr_{selection}_without_noise_db"] = median(judged[selection][:noise_seeds], "sndr")
    return results


def noise_names(selection="rotation"):
    """Figures that the command line prints when noise densities are given."""
    suffix = "" if selection == "rotation" else f"_{selection}"
    return [f"snr_noise{suffix}_db", f"sndr_noise_ideal{suffix}_db", f"sndr_{selection}_with_noise_db",
            f"sndr_{selection}_without_noise_db"]


def printed_names(selection="rotation"):
    """Figures that the command line prints, in order."""
    compared = compared_selections(selection)
    return ([f"sndr_{name}_db" for name in compared] + ["sndr_ideal_db", "sndr_corner_db"]
            + reduction_names(selection)
            + [f"inband_error_{name}_dbfs" for name in compared]
            + ["image_dbc", "image_iq_dbc", "image_ring_dbc", "image_median_dbc", "image_corner_dbc",
               "image_cells_dbc", "ring1_full_scale_ua", "ring2_full_scale_ua", "ring_difference_pct",
               "ring_difference_worst_pct", "trim_faults", "ring1_error_pct",
               "ring2_error_pct", "ring1_error_untrimmed_pct", "ring2_error_untrimmed_pct",
               "offset_residue_pct", "offset_spread_codes"])


# Cells file

NOISE_KEYS = {"noise_cell_white": "cell_white", "noise_cell_corner": "cell_corner",
              "noise_ring_white": "ring_white", "noise_ring_corner": "ring_corner",
              "noise_ring_pole": "ring_pole", "noise_load_white": "load_white"}
KEYS = {"cells": 16, "cell_errors": 16, "trim1": 2, "trim2": 2, "offset_pct": 2, "offset_v": 2,
        "load_ohm": 1, "iq_mismatch": 1, **{key: 1 for key in NOISE_KEYS}}


def read_cells_file(path):
    """Arguments of figures() from a cells file of 'key = numbers' lines."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    texts, key = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        indented = line[:1].isspace()
        line = line.split("#", 1)[0].strip()
        if not line:
            continue

        # an indented line continues the key above it
        if indented and key and "=" not in line:
            texts[key][1].append(line)
            continue
        key, equals, text = (part.strip() for part in line.partition("="))
        if not equals or key not in KEYS:
            raise InputError(f"{path}:{number}: expected one of {', '.join(KEYS)} = numbers")
        if key in texts:
            raise InputError(f"{path}:{number}: {key} given twice")
        texts[key] = (number, [text])

    values = {}
    for key, (number, lines) in texts.items():
        try:
            numbers = [float(word) for word in " ".join(lines).split()]
        except ValueError:
            raise InputError(f"{path}:{number}: {key} holds something that is not a number") from None
        if len(numbers) != KEYS[key] or not all(math.isfinite(value) for value in numbers):
            raise InputError(f"{path}:{number}: {key} needs {KEYS[key]} finite numbers, got {len(numbers)}")
        values[key] = numbers

    # check that each pair has one
    for first, second in (("cells", "cell_errors"), ("offset_pct", "offset_v")):
        if (first in values) == (second in values):
            raise InputError(f"{path}: give exactly one of {first} and {second}")
    for key in ("trim1", "trim2", "iq_mismatch"):
        if key not in values:
            raise InputError(f"{path}: {key} is missing")

    # convert the cells to A
    if "cells" in values:
        cells = values["cells"]
        if not all(0.5 * UNIT < cell < 1.5 * UNIT for cell in cells):
            raise InputError(f"{path}: cells must be currents in A near {UNIT:g}; use cell_errors for relative errors")
    else:
        cells = [UNIT * (1 + error) for error in values["cell_errors"]]

    # check the applied trim codes
    trims = []
    for key in ("trim1", "trim2"):
        code, half = values[key]
        if code != int(code) or not 0 <= code <= 31 or half not in (0, 1):
            raise InputError(f"{path}: {key} needs T in 0..31 and H of 0 or 1")
        trims.append((int(code), int(half)))

    if "offset_pct" in values:
        offset = values["offset_pct"]
    else:
        offset = offset_pct_from_volts(values["offset_v"], values.get("load_ohm", [1000.0])[0])
    corner = dict(cells=cells, trims=trims, offset_pct=offset, iq_mismatch=values["iq_mismatch"][0])

    # take the noise densities, in A/rtHz and Hz, when any is given
    given = {NOISE_KEYS[key]: values[key][0] for key in NOISE_KEYS if key in values}
    if given:
        try:
            corner["noise"] = Noise(**given)
        except ValueError as error:
            raise InputError(f"{path}: {error}") from None
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(description="WADQ model: SNDR of a selection mode against thermometer "
                                                 "selection, in-band DAC error")
    parser.add_argument("cells_file", help="16 cells, trim codes of each ring, comparator offset, I/Q mismatch")
    parser.add_argument("--osr", type=int, default=OSR)
    parser.add_argument("--sigma", type=float, default=SIGMA, help="relative cell mismatch of each seed")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="mismatch seeds 0..N-1")
    parser.add_argument("--selection", choices=MODES, default="rotation", help="selection mode of the cells")
    arguments = parser.parse_args(argv)
    if arguments.osr < 2 or arguments.seeds < 1:
        parser.error("--osr must be 2 or more and --seeds 1 or more")

    try:
        corner = read_cells_file(arguments.cells_file)
    except InputError as error:
        print(f"wadq_model: {error}", file=sys.stderr)
        return 2

    mode = "" if arguments.selection == "rotation" else f", {arguments.selection} selection"
    print(f"model: {arguments.cells_file}, OSR {arguments.osr}, {arguments.seeds} seeds of "
          f"{100 * arguments.sigma:g} % cells, input {INPUT_DBFS:g} dBFS{mode}", flush=True)
    start = time.time()
    results = figures(**corner, osr=arguments.osr, sigma=arguments.sigma, seeds=range(arguments.seeds),
                      selection=arguments.selection)
    names = printed_names(arguments.selection)
    if "noise" in corner:
        names += noise_names(arguments.selection)
    width = max(32, max(len(name) + 1 for name in names))
    for name in names:
        print(f"{name:{width}s} {results[name]:10.3f}")
    print(f"model run took {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
