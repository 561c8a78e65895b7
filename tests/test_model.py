"""Known answers of the WADQ model of errors and noise."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import dac  # noqa: E402
import loop  # noqa: E402
import spectrum  # noqa: E402
import wadq_model  # noqa: E402

NOMINAL = np.full(16, 40e-6)
MIDDLE_TRIMS = ((16, 0), (16, 0))
CASE = ROOT / "tests" / "cases" / "model_cells.txt"


def random_codes(count=spectrum.POINTS, seed=5):
    draw = np.random.default_rng(seed)
    return draw.integers(0, 9, count), draw.integers(0, 9, count)


# Fit

def test_ring_difference_lands_in_c():
    print("ring 1 at +0.15 %, ring 2 at -0.15 %, thermometer and rotation")
    cells = np.concatenate([np.full(8, 40e-6 * 1.0015), np.full(8, 40e-6 * 0.9985)])
    codes_i, codes_q = random_codes()
    codes = dac.centred(codes_i, codes_q)
    for selection in ("swapped_thermometer", "rotation"):
        outputs = dac.drive(dac.Dac(cells, selection), codes_i, codes_q)
        a, b, c, residue = dac.image_fit(codes, outputs)
        print(f"  {selection}: a {a:.6f}, |b| {abs(b):.2e}, |c| {abs(c):.6f}, residue {np.max(np.abs(residue)):.1e}")
        assert a == pytest.approx(1.0, abs=1e-12)
        assert abs(b) < 1e-12
        assert abs(c) == pytest.approx(0.0015, rel=1e-9)
        assert np.max(np.abs(residue)) < 1e-12
        assert dac.inband_error(codes, outputs, 64) < 1e-24


def test_path_mismatch_lands_in_b():
    print("I path 0.13 % above Q path, equal rings")
    codes_i, codes_q = random_codes()
    codes = dac.centred(codes_i, codes_q)
    outputs = dac.drive(dac.Dac(NOMINAL, "rotation", iq_mismatch=0.0013), codes_i, codes_q)
    a, b, c, residue = dac.image_fit(codes, outputs)
    print(f"  a {a:.6f}, b {b:.2e}, |c| {abs(c):.1e}")
    assert a == pytest.approx(1.0, abs=1e-12)
    assert b == pytest.approx(0.00065, abs=1e-12)
    assert abs(c) < 1e-12
    assert np.max(np.abs(residue)) < 1e-12


def test_image_of_a_known_ring_difference_and_path_mismatch():
    print("0.3 % ring difference and 0.13 % I/Q mismatch against 10 log10(0.0015^2 + 0.00065^2)")
    cells = np.concatenate([np.full(8, 40e-6 * 1.0015), np.full(8, 40e-6 * 0.9985)])
    results = wadq_model.figures(cells, MIDDLE_TRIMS, (0.0, 0.0), 0.0013, seeds=range(1))
    expected = 10 * np.log10(0.0015**2 + 0.00065**2)
    print(f"  corner's image {results['image_corner_dbc']:.2f} dBc, expected {expected:.2f} dBc")
    assert results["image_corner_dbc"] == pytest.approx(expected, abs=0.05)
    assert results["ring_difference_pct"] == pytest.approx(0.3, abs=1e-9)


def test_seed_keeps_the_ring_difference_of_its_own_trim():
    print("rings 0.3 % apart, one seed without mismatch: its image against the rings that the search leaves")
    cells = np.concatenate([np.full(8, 40e-6 * 1.0015), np.full(8, 40e-6 * 0.9985)])
    results = wadq_model.figures(cells, MIDDLE_TRIMS, (0.0, 0.0), 0.0, sigma=0.0, seeds=range(1))
    trims, fault = dac.searched_trims(dac.ring_full_scales(cells, MIDDLE_TRIMS), (0.0, 0.0))
    first, second = dac.ring_full_scales(cells, trims)
    expected = 20 * np.log10(abs(first - second) / (first + second))
    print(f"  trims {trims}, ring image {results['image_ring_dbc']:.2f} dBc, expected {expected:.2f} dBc")
    assert not fault
    assert results["image_ring_dbc"] == pytest.approx(expected, abs=0.05)
    assert results["image_dbc"] == pytest.approx(results["image_ring_dbc"], abs=1e-9)
    assert results["ring_difference_worst_pct"] == pytest.approx(200 * (first - second) / (first + second), abs=1e-9)


# Trim

def test_trim_equation_and_full_scales():
    print("trim scale at both ends and the full scales of a trimmed ring")
    assert dac.trim_scale(16, 0) == pytest.approx(1.0)
    assert dac.trim_scale(0, 0) == pytest.approx(0.92)
    assert dac.trim_scale(31, 1) == pytest.approx(1.0775)
    full_scales = dac.ring_full_scales(NOMINAL, ((14, 0), (17, 1)))
    assert full_scales[0] == pytest.approx(320e-6 * 39.6 / 40)
    assert full_scales[1] == pytest.approx(320e-6 * 40.3 / 40)


def ring_matching_at(half_steps):
    """Full scale at T = 16, H = 0 of a ring that meets 320 uA at the given half steps of the trim."""
    return dac.REFERENCE * (dac.RING_BASE + dac.TRIM_STEP * 16) / (dac.RING_BASE + dac.HALF_STEP * half_steps)


def applied_half_steps(full_scales, offset_pct):
    trims, fault = dac.searched_trims(full_scales, offset_pct)
    assert not fault
    return [2 * code + half for code, half in trims]


def test_search_trims_a_ring_at_a_half_step_to_that_code():
    print("rings meeting 320 uA at T 15 H 1 and T 17 H 1, no offset")
    trims, fault = dac.searched_trims((ring_matching_at(31), ring_matching_at(35)), (0.0, 0.0))
    print(f"  applied {trims}, fault {fault}")
    assert trims == ((15, 1), (17, 1))
    assert not fault


def test_offset_in_one_order_moves_the_code_one_half_step():
    print("ring meeting 320 uA a quarter step above T 15 H 1, an offset of one half step in one order")
    half_step_pct = 100 * dac.HALF_STEP / dac.UNIT
    rings = (ring_matching_at(31.5), ring_matching_at(31.5))
    assert applied_half_steps(rings, (0.0, 0.0)) == [31, 31]
    for offsets in ((half_step_pct, 0.0), (0.0, half_step_pct)):
        steps = applied_half_steps(rings, offsets)
        print(f"  offsets {offsets[0]:.2f} % and {offsets[1]:.2f} %: half steps {steps}")
        assert steps == [32, 32]


def test_opposite_offsets_in_the_two_orders_cancel():
    print("rings and offsets drawn at random: offsets of both signs swapped give the same code")
    draw = np.random.default_rng(11)
    for _ in range(40):
        rings = tuple(ring_matching_at(draw.uniform(26, 38)) for _ in range(2))
        offset = draw.uniform(-2.0, 2.0)
        plain = applied_half_steps(rings, (0.0, 0.0))
        forward = applied_half_steps(rings, (offset, -offset))
        backward = applied_half_steps(rings, (-offset, offset))
        assert forward == backward
        assert all(abs(moved - steps) <= 1 for moved, steps in zip(forward, plain))
    print(f"  last: offset {offset:.2f} %, half steps {forward} against {plain} without offset")


def test_search_raises_fault_for_a_ring_out_of_range():
    print("ring 1 at +10 %: its searches rail at code 0")
    trims, fault = dac.searched_trims((dac.REFERENCE * 1.10, dac.REFERENCE), (0.0, 0.0))
    print(f"  applied {trims}, fault {fault}")
    assert trims[0] == (0, 1)
    assert fault


@pytest.mark.parametrize("offsets", [(0.4,), (0.4, float("nan")), ("0.4", "-0.3O"), None])
def test_figures_refuse_a_garbled_offset(offsets):
    print(f"offset_pct {offsets!r}")
    with pytest.raises(ValueError):
        wadq_model.figures(NOMINAL, MIDDLE_TRIMS, offsets, 0.0, seeds=range(1))


# Rotation

def test_rotation_notch_is_at_plus_fs4():
    print("random codes, 1 % cells: rotation's error at +fs/4 against -fs/4 and against thermometer")
    codes_i, codes_q = random_codes()
    codes = dac.centred(codes_i, codes_q)
    cells = dac.seeded_cells(NOMINAL, 3)
    power = {}
    for selection in ("rotation", "swapped_thermometer"):
        outputs = dac.drive(dac.Dac(cells, selection), codes_i, codes_q)
        *_, residue = dac.image_fit(codes, outputs)
        power[selection] = [spectrum.band_power(residue, 64, centre) for centre in (4096, -4096)]
        print(f"  {selection}: +fs/4 {spectrum.decibels(power[selection][0]):.1f} dB, "
              f"-fs/4 {spectrum.decibels(power[selection][1]):.1f} dB")
    assert spectrum.decibels(power["rotation"][1] / power["rotation"][0]) > 20
    assert spectrum.decibels(power["swapped_thermometer"][0] / power["rotation"][0]) > 20


def test_rotation_beats_thermometer_in_the_loop():
    print("loop, 20 seeds of 1 % cells, rings equal, OSR 64")
    runs = wadq_model.seed_runs(NOMINAL, MIDDLE_TRIMS, 0.0, ("rotation", wadq_model.BASELINE))
    judged = wadq_model.judge_runs(runs, 64)
    reduction = wadq_model.reduction(judged, "error")
    print(f"  median in-band reduction {reduction:.1f} dB")
    assert reduction > 30


def test_reductions_take_their_own_references():
    print("one trimmed seed: rotation against plain thermometer, the printed rule against the swapped one")
    results = wadq_model.figures(NOMINAL, MIDDLE_TRIMS, (0.1, -0.1), 0.0013, seeds=range(1))
    plain = results["inband_error_thermometer_dbfs"] - results["inband_error_rotation_dbfs"]
    swapped = results["inband_error_swapped_thermometer_dbfs"] - results["inband_error_rotation_dbfs"]
    printed = results["inband_error_swapped_thermometer_dbfs"] - results["inband_error_printed_dbfs"]
    print(f"  rotation {results['inband_reduction_db']:.2f} dB (plain {plain:.2f}, swapped {swapped:.2f}), "
          f"printed {results['inband_reduction_printed_db']:.2f} dB")
    assert results["inband_reduction_db"] == pytest.approx(plain, abs=1e-9)
    assert results["inband_reduction_printed_db"] == pytest.approx(printed, abs=1e-9)
    assert abs(plain - swapped) > 0.1
    assert "inband_reduction_thermometer_db" not in wadq_model.figures(
        NOMINAL, MIDDLE_TRIMS, (0.1, -0.1), 0.0013, seeds=range(1), selection="thermometer")


def test_dac_keeps_the_ring_sums_for_rotation():
    print("rotation through the DAC against each ring's own table, bit for bit")
    cells = dac.seeded_cells(NOMINAL, 4)
    codes_i, codes_q = random_codes(4096)
    outputs = dac.drive(dac.Dac(cells, "rotation"), codes_i, codes_q)
    ring1, ring2 = dac.ring_levels(cells[:8]), dac.ring_levels(cells[8:])
    rotation = dac.Rotation()
    expected = []
    for code_i, code_q in zip(codes_i, codes_q):
        ch, pol = rotation.sample(int(code_i), int(code_q))
        levels = (ring1[pol & 0xFF], ring2[pol >> 8]) if ch == 0x00FF else (ring2[pol >> 8], ring1[pol & 0xFF])
        expected.append(complex(*levels))
    assert np.array_equal(outputs, np.array(expected))


def test_dac_adds_each_cell_to_its_channel():
    print("CH and POL words that split both rings across both channels, against each cell's signed current")
    cells = dac.seeded_cells(NOMINAL, 6)

    class Fixed:
        def sample(self, code_i, code_q):
            return 0x00F1 | 0x0F00, 0x0005 | 0x0300

    converter = dac.Dac(cells, "rotation")
    converter.selection = Fixed()
    ch, pol = Fixed().sample(0, 0)
    signed = [cell * (1 if pol >> index & 1 else -1) for index, cell in enumerate(cells)]
    expected_i = sum(value for index, value in enumerate(signed) if ch >> index & 1) / 80e-6
    expected_q = sum(value for index, value in enumerate(signed) if not ch >> index & 1) / 80e-6
    output = converter(0, 0)
    print(f"  I {output.real:.6f}, Q {output.imag:.6f} LSB")
    assert output.real == pytest.approx(expected_i, abs=1e-12)
    assert output.imag == pytest.approx(expected_q, abs=1e-12)


# Merged and thermometer modes

def test_merged_shapes_the_error():
    print("random codes, 1 % cells: in-band error at OSR 64, merged against the thermometer mode")
    codes_i, codes_q = random_codes()
    codes = dac.centred(codes_i, codes_q)
    cells = dac.seeded_cells(NOMINAL, 3)
    error = {}
    for selection in ("merged", "thermometer"):
        outputs = dac.drive(dac.Dac(cells, selection), codes_i, codes_q)
        error[selection] = dac.inband_error(codes, outputs, 64)
        print(f"  {selection}: {spectrum.decibels(error[selection] / 16):.1f} dBFS")
    assert spectrum.decibels(error["thermometer"] / error["merged"]) > 20


def test_merged_ideal_dac_has_no_error():
    print("random codes, ideal cells: merged outputs against the centred codes")
    codes_i, codes_q = random_codes()
    codes = dac.centred(codes_i, codes_q)
    outputs = dac.drive(dac.Dac(NOMINAL, "merged"), codes_i, codes_q)
    print(f"  largest difference {np.max(np.abs(outputs - codes)):.1e} LSB")
    assert np.max(np.abs(outputs - codes)) < 1e-12
    assert dac.inband_error(codes, outputs, 64) < 1e-24


# Loop and spectrum

def test_window_leaks_nothing_into_the_band():
    print("coherent tone at bin 4095: power outside bins 4094 to 4096")
    record = np.exp(2j * np.pi * spectrum.TONE_BIN * np.arange(spectrum.POINTS) / spectrum.POINTS)
    power = spectrum.power_spectrum(record)
    outside = np.delete(power, spectrum.signal_bins())
    print(f"  tone {np.sum(power[spectrum.signal_bins()]):.12f}, largest other bin {np.max(outside):.1e}")
    assert np.sum(power[spectrum.signal_bins()]) == pytest.approx(1.0, rel=1e-12)
    assert np.max(outside) < 1e-25


def test_dac_error_reaches_the_output():
    print("ideal DAC plus a tone at bin 4100, 4e-3 LSB: the codes carry minus that tone")
    n = np.arange(-loop.SETTLE_SAMPLES, spectrum.POINTS)
    error = 4e-3 * np.exp(2j * np.pi * 4100 * n / spectrum.POINTS)
    added = iter(error.tolist())

    def faulty_dac(code_i, code_q):
        return loop.ideal_dac(code_i, code_q) + next(added)

    codes_i, codes_q, _ = loop.Loop().run(loop.tone(spectrum.TONE_BIN, spectrum.POINTS), faulty_dac)
    codes = dac.centred(codes_i, codes_q)[loop.SETTLE_SAMPLES:]
    ratio = spectrum.amplitudes(codes)[4100] / spectrum.amplitudes(error[loop.SETTLE_SAMPLES:])[4100]
    print(f"  output over DAC error at bin 4100: {ratio:.4f}")
    assert ratio == pytest.approx(-1.0, abs=0.01)


def test_ideal_loop_against_its_ntf():
    print("ideal DAC, OSR 64: simulated in-band noise against |NTF|^2 with step^2/12 on I and Q")
    blocks = 4
    modulator = loop.Loop()
    amplitude = loop.MIDDLE * 10 ** (loop.INPUT_DBFS / 20)
    n = np.arange(-loop.SETTLE_SAMPLES, blocks * spectrum.POINTS)
    stimulus = amplitude * np.exp(2j * np.pi * spectrum.TONE_BIN * n / spectrum.POINTS)
    codes_i, codes_q, _ = modulator.run(stimulus, loop.ideal_dac)
    codes = dac.centred(codes_i, codes_q)[loop.SETTLE_SAMPLES:]

    # simulated, averaged over the blocks
    noise = []
    for block in np.split(codes, blocks):
        power = spectrum.power_spectrum(block)
        noise.append(np.sum(power[spectrum.band_bins(64)]) - np.sum(power[spectrum.signal_bins()]))
    simulated = spectrum.decibels(amplitude**2 / np.mean(noise))

    # from the NTF
    bins = np.setdiff1d(spectrum.band_bins(64), spectrum.signal_bins())
    predicted_noise = 2 / 12 * np.sum(np.abs(modulator.ntf(bins / spectrum.POINTS)) ** 2) / spectrum.POINTS
    predicted = spectrum.decibels(amplitude**2 / predicted_noise)
    single = wadq_model.figures(NOMINAL, MIDDLE_TRIMS, (0.0, 0.0), 0.0, seeds=range(1))["sndr_ideal_db"]
    print(f"  simulated {simulated:.2f} dB, from the NTF {predicted:.2f} dB, one record {single:.2f} dB, "
          f"peak |NTF| {modulator.gain:g}")
    assert simulated == pytest.approx(predicted, abs=1.0)
    assert np.max(np.abs(modulator.ntf(np.arange(4096) / 4096))) == pytest.approx(loop.OUT_OF_BAND_GAIN, rel=1e-3)


# Command line

def run_model(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "model" / "wadq_model.py"), *arguments],
                          capture_output=True, text=True, timeout=120)


def test_command_line_prints_the_figures():
    print(f"model on {CASE.name}, 2 seeds")
    done = run_model(str(CASE), "--osr", "64", "--seeds", "2")
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    for name in ("sndr_rotation_db", "sndr_thermometer_db", "sndr_swapped_thermometer_db", "inband_reduction_db",
                 "image_dbc"):
        assert any(line.split()[:1] == [name] for line in done.stdout.splitlines())


def test_command_line_runs_the_merged_mode():
    print(f"model on {CASE.name}, merged selection, 2 seeds")
    done = run_model(str(CASE), "--seeds", "2", "--selection", "merged")
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    for name in ("sndr_merged_db", "inband_reduction_merged_db", "inband_error_merged_dbfs", "image_dbc"):
        assert any(line.split()[:1] == [name] for line in done.stdout.splitlines())


def test_command_line_refuses_a_garbled_selection():
    done = run_model(str(CASE), "--selection", "rotaton")
    print(f"--selection rotaton: exit {done.returncode}, {done.stderr.strip().splitlines()[-1]}")
    assert done.returncode == 2
    assert "invalid choice" in done.stderr
    assert not done.stdout


@pytest.mark.parametrize("change", ["missing file", "short cells", "garbled number", "missing trim", "trim code 32",
                                    "garbled offset"])
def test_command_line_refuses_bad_input(tmp_path, change):
    text = CASE.read_text()
    edits = {
        "short cells": ("40.328e-6", ""),
        "garbled number": ("40.010e-6", "40.0l0e-6"),
        "missing trim": ("trim2 = 15 1", ""),
        "trim code 32": ("trim1 = 14 0", "trim1 = 32 0"),
        "garbled offset": ("offset_pct = 0.40 -0.30", "offset_pct = 0.40 -0.3O"),
    }
    path = tmp_path / "cells.txt"
    if change != "missing file":
        old, new = edits[change]
        assert old in text
        path.write_text(text.replace(old, new))
    done = run_model(str(path))
    print(f"{change}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert "wadq_model:" in done.stderr



# Noise

def test_noise_floor_against_a_hand_calculation():
    print("ideal cells with 20 pA/rtHz each, rotation: SNR against 8 cells a channel, white over fs")
    white = 20e-12
    snr, _ = wadq_model.noise_alone(dac.Noise(cell_white=white), "rotation", 64)
    channel = 8 * white**2 * dac.SAMPLE_RATE / 2 / (2 * dac.UNIT) ** 2
    bins = len(spectrum.band_bins(64)) - len(spectrum.signal_bins())
    signal = (loop.MIDDLE * 10 ** (loop.INPUT_DBFS / 20)) ** 2
    expected = 10 * np.log10(signal / (2 * channel * bins / spectrum.POINTS))
    print(f"  SNR {snr:.2f} dB, hand {expected:.2f} dB")
    assert snr == pytest.approx(expected, abs=1.0)


def test_loads_add_to_the_cells():
    print("ideal cells and loads of equal density: two loads a channel against eight cells")
    white = 20e-12
    cells_only, _ = wadq_model.noise_alone(dac.Noise(cell_white=white), "rotation", 64)
    both, _ = wadq_model.noise_alone(dac.Noise(cell_white=white, load_white=2 * white), "rotation", 64)
    print(f"  cells {cells_only:.2f} dB, with loads {both:.2f} dB, expected 10 log10(16 / 8) lower")
    assert cells_only - both == pytest.approx(10 * np.log10(2), abs=0.5)


def test_flicker_corner_raises_the_band_as_its_density():
    print("one cell's sequence with its 1/f corner at fs/4: the band at fs/4 against 1 + sinc^2(1/4)")
    rate = dac.SAMPLE_RATE
    count = spectrum.POINTS
    ratios = []
    for seed in range(8):
        draw = np.random.default_rng(seed)
        white = dac.white_noise(draw, count, 1e-12, 1)[:, 0]
        flicker = dac.shaped_noise(draw, count, 1e-12, rate / 4)
        ratios.append(spectrum.band_power(white + flicker, 64) / spectrum.band_power(white, 64))
    expected = 10 * np.log10(1 + np.sinc(0.25) ** 2)
    measured = 10 * np.log10(np.mean(ratios))
    print(f"  rise {measured:.2f} dB, expected {expected:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.5)


def test_flicker_in_the_loop_lowers_the_snr():
    print("ideal cells, 10 pA/rtHz white, then with a 1/f corner of 10 MHz, rotation")
    white, _ = wadq_model.noise_alone(dac.Noise(cell_white=10e-12), "rotation", 64)
    flicker, _ = wadq_model.noise_alone(dac.Noise(cell_white=10e-12, cell_corner=10e6), "rotation", 64)
    print(f"  SNR {white:.2f} dB white, {flicker:.2f} dB with 1/f")
    assert flicker < white - 0.5


def test_noise_sequences_are_seeded():
    print("the same seed twice, and another seed")
    noise = dac.Noise(cell_white=2e-12, cell_corner=3e5, ring_white=6e-12, ring_corner=3e5, ring_pole=2e7,
                      load_white=4e-12)
    first, second, other = (dac.noise_sequences(noise, 4096, seed) for seed in (7, 7, 8))
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    assert not np.array_equal(first[0], other[0])
    assert first[0].shape == (4096, 16) and first[1].shape == (4096,)


def test_ring_noise_is_common_to_its_cells():
    print("ring noise alone: the eight cells of a ring move together, the rings apart")
    cells, loads = dac.noise_sequences(dac.Noise(ring_white=6e-12, ring_pole=2e7), 4096, 3)
    assert np.allclose(cells[:, :8], cells[:, :1]) and np.allclose(cells[:, 8:], cells[:, 8:9])
    assert not np.allclose(cells[:, 0], cells[:, 8])
    assert not np.any(loads)


def test_zero_noise_keeps_the_dac_outputs_exactly():
    print("a DAC with zero noise sequences against one without")
    codes_i, codes_q = random_codes(2048)
    cells = NOMINAL * (1 + 0.01 * np.random.default_rng(2).standard_normal(16))
    for selection in ("rotation", "merged", "thermometer"):
        plain = dac.drive(dac.Dac(cells, selection, 0.0013), codes_i, codes_q)
        silent = dac.noise_sequences(dac.Noise(), len(codes_i), 1)
        quiet = dac.drive(dac.Dac(cells, selection, 0.0013, silent), codes_i, codes_q)
        assert np.array_equal(plain, quiet)


def test_noise_leaves_the_other_figures_alone():
    print("one seed with and without noise, twice with noise")
    noise = dac.Noise(cell_white=2e-12, ring_white=6e-12, ring_pole=2e7, load_white=4e-12)
    plain = wadq_model.figures(NOMINAL, MIDDLE_TRIMS, (0.1, -0.1), 0.0013, seeds=range(1))
    noisy = wadq_model.figures(NOMINAL, MIDDLE_TRIMS, (0.1, -0.1), 0.0013, seeds=range(1), noise=noise)
    again = wadq_model.figures(NOMINAL, MIDDLE_TRIMS, (0.1, -0.1), 0.0013, seeds=range(1), noise=noise)
    print(f"  SNR with noise alone {noisy['snr_noise_db']:.2f} dB, SNDR with noise {noisy['sndr_rotation_with_noise_db']:.2f} dB")
    assert {name: noisy[name] for name in plain} == plain
    assert noisy == again
    assert set(noisy) - set(plain) == set(wadq_model.noise_names())


def test_cells_file_takes_noise_densities(tmp_path):
    print("cells file with noise keys, and one with a negative density")
    case = tmp_path / "noisy.txt"
    case.write_text(CASE.read_text() + "noise_cell_white = 2.2e-12\nnoise_ring_pole = 1.8e7\n")
    corner = wadq_model.read_cells_file(case)
    assert corner["noise"] == dac.Noise(cell_white=2.2e-12, ring_pole=1.8e7)
    assert "noise" not in wadq_model.read_cells_file(CASE)
    case.write_text(CASE.read_text() + "noise_load_white = -4e-12\n")
    with pytest.raises(wadq_model.InputError):
        wadq_model.read_cells_file(case)
