"""Known answers of the plots' data extraction."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "plots"))
import runs  # noqa: E402

SUPPLY = 1.2
LOAD = 1000.0
LSB = 2 * 40e-6 * LOAD
TAU = 0.5e-9
GRID = 0.05e-9


# Settle bench

def settle_table(drop=None):
    """settle.txt of ideal single-pole steps, each starting at its CLK edge."""
    steps = runs.stimuli.SETTLE_STEPS
    edges = [runs.stimuli.rise(runs.stimuli.SETTLE_FIRST_EDGE + number) for number in range(1, len(steps))]
    end = runs.stimuli.settle_end()
    names = ["time", "v(clk)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]
    if drop:
        names.remove(drop)
    lines = [" ".join(names)]
    for index in range(int(round(end / GRID)) + 1):
        time = index * GRID
        phase = (time - runs.stimuli.FIRST_RISE) % runs.stimuli.PERIOD
        clock = SUPPLY / 2 if abs(phase) < 1e-15 or abs(phase - runs.stimuli.PERIOD) < 1e-15 else SUPPLY if phase < runs.stimuli.PERIOD / 2 else 0.0
        if time < runs.stimuli.FIRST_RISE - 1e-15:
            clock = 0.0
        row = {"time": time, "v(clk)": clock}
        for channel, (plus, minus) in enumerate((("v(outip)", "v(outin)"), ("v(outqp)", "v(outqn)"))):
            level = (4 - steps[0][channel]) * LSB
            for edge, previous, code in zip(edges, steps, steps[1:]):
                if time >= edge - 1e-15:
                    start, target = (4 - previous[channel]) * LSB, (4 - code[channel]) * LSB
                    level = target + (start - target) * math.exp(-(time - edge) / TAU)
            row[plus], row[minus] = 0.9 + level / 2, 0.9 - level / 2
        lines.append(" ".join(f"{row[name]:.12e}" for name in names))
    return "\n".join(lines) + "\n"


def settle_folder(folder, drop=None, post=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settle.txt").write_text(settle_table(drop))
    (folder / "run.log").write_text(f"load_ohms = {LOAD}\n")
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_settle_curves_of_ideal_steps(tmp_path):
    lsb, curves = runs.settle_curves(settle_folder(tmp_path / "ss_hot"))
    assert lsb == pytest.approx(LSB)
    steps = runs.stimuli.SETTLE_STEPS
    held_pairs = [(index + 1, channel) for index, (previous, code) in enumerate(zip(steps, steps[1:]))
                  for position, channel in enumerate("IQ") if previous[position] == code[position]]
    assert len(curves) == 2 * (len(steps) - 1)
    stepped = [curve for curve in curves if curve["stepped"]]
    assert len(stepped) == len(curves) - len(held_pairs)
    expected = 8 * math.exp(-runs.SAMPLE_AFTER / TAU)
    for curve in stepped:
        assert curve["at_sample"] == pytest.approx(expected, abs=2e-5)
        assert abs(curve["error"][0]) == pytest.approx(8, abs=1e-6)
        assert curve["time"][0] == pytest.approx(0, abs=1e-15)
    held = [curve for curve in curves if not curve["stepped"]]
    assert [(curve["step"], curve["channel"]) for curve in held] == held_pairs
    assert all(max(map(abs, curve["error"])) < 1e-9 for curve in held)


def test_settle_curves_agree_with_the_post_script(tmp_path):
    expected = 8 * math.exp(-runs.SAMPLE_AFTER / TAU)
    steps = runs.stimuli.SETTLE_STEPS
    held_pairs = [(index + 1, channel) for index, (previous, code) in enumerate(zip(steps, steps[1:]))
                  for position, channel in enumerate("IQ") if previous[position] == code[position]]
    lines = "".join(f"step {step} {channel} error {0.0 if (step, channel) in held_pairs else expected:.4f} LSB\n"
                    for step in range(1, len(steps)) for channel in "IQ")
    folder = settle_folder(tmp_path / "ss_hot", post=lines)
    runs.check_settle_post(folder, runs.settle_curves(folder)[1])
    (folder / "post.log").write_text(lines.replace(f"step 3 I error {expected:.4f}", "step 3 I error 0.0500"))
    with pytest.raises(runs.PlotError, match="step 3 I"):
        runs.check_settle_post(folder, runs.settle_curves(folder)[1])


def test_settle_curves_need_every_vector(tmp_path):
    with pytest.raises(runs.PlotError, match="outqn"):
        runs.settle_curves(settle_folder(tmp_path / "ss_hot", drop="v(outqn)"))
    with pytest.raises(runs.PlotError, match="run.log is missing"):
        runs.settle_curves(tmp_path / "empty")
    (tmp_path / "no_table").mkdir()
    (tmp_path / "no_table" / "run.log").write_text(f"load_ohms = {LOAD}\n")
    with pytest.raises(runs.figures.MeasureError, match="was not written"):
        runs.settle_curves(tmp_path / "no_table")


# Run folders

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(runs.PlotError, match="no run of settle at ss_hot"):
        runs.run_folder("settle", "ss_hot", runs=tmp_path)
    with pytest.raises(runs.PlotError, match="no samples of array at tt"):
        runs.sample_folders("array", "tt", runs=tmp_path)


def test_view_from_the_cells_netlist(tmp_path):
    extracted, schematic = tmp_path / "extracted", tmp_path / "schematic"
    for folder, text in ((extracted, runs.EXTRACTED_MARK + "\n"), (schematic, "* wadq_array\n")):
        folder.mkdir()
        (folder / "cells.spice").write_text(text)
    assert runs.view([extracted]) == "extracted array"
    assert runs.view([schematic]) == "schematic"
    with pytest.raises(runs.PlotError):
        runs.view([extracted, schematic])


def test_sample_folders_in_sample_order(tmp_path):
    base = tmp_path / "wadq.sim.array" / "spec" / "array"
    for sample in (1, 2, 10, 16):
        (base / f"tt_sample_{sample}").mkdir(parents=True)
    names = [folder.name for folder in runs.sample_folders("array", "tt", runs=tmp_path)]
    assert names == ["tt_sample_1", "tt_sample_2", "tt_sample_10", "tt_sample_16"]


# Trim bench

def trim_log(trip):
    """A run.log of a trim run whose rings are weak below code `trip` in both input orders."""
    lines, codes, window = [], {}, 0
    for ring in (1, 2):
        for order in (0, 1):
            trial = 16
            for bit in runs.trim_post.BITS:
                weak = trial < trip
                level = SUPPLY if weak != bool(order) else 0.0
                moment = runs.trim_post.FIRST_STEP + window * runs.trim_post.DECISION_PERIOD + 59.1e-9
                lines.append(f"trim_decision {ring} {order} {bit} {trial} {level} {SUPPLY} {moment:.5e}")
                decided = trial if weak else trial - (1 << bit)
                if bit:
                    trial = decided | (1 << (bit - 1))
                window += 1
            codes[ring, order] = decided
        lines.append(f"trim_untrimmed {ring} 321e-6 320e-6")
    steps = {ring: codes[ring, 0] + codes[ring, 1] + 1 for ring in (1, 2)}
    for ring in (2, 1):
        for setting in (0, 1, 2):
            held = {number: (steps[number] >> 1, steps[number] & 1) for number in (1, 2)}
            if setting:
                held[ring] = (codes[ring, setting - 1], 1)
            lines.append(f"trim_current {ring} {setting} {held[1][0]} {held[1][1]} {held[2][0]} {held[2][1]} 320.1e-6 320e-6")
    return "\n".join(lines) + "\n"


def test_trim_search_of_a_known_run(tmp_path):
    (tmp_path / "run.log").write_text(trim_log(14))
    search = runs.trim_search(tmp_path)
    assert set(search["codes"].values()) == {13}
    assert search["applied"] == {1: 13.5, 2: 13.5}
    assert len(search["decisions"]) == 20
    first = [row for row in search["decisions"] if row[:2] == (1, 0)]
    assert [row[3] for row in first] == [16, 8, 12, 14, 13]
    assert [row[7] for row in first] == [False, True, True, False, True]
    swapped = [row for row in search["decisions"] if row[:2] == (1, 1)]
    assert [row[7] for row in swapped] == [False, True, True, False, True]
    assert [row[4] for row in swapped] == [SUPPLY, 0.0, 0.0, SUPPLY, 0.0]


def test_trim_search_without_its_lines_fails(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(trim_log(14).splitlines()[:-3]) + "\n")
    with pytest.raises(runs.figures.MeasureError, match="trim_current"):
        runs.trim_search(tmp_path)


# Array bench

def array_log(ring_one):
    currents = dict(zip(runs.figures.CELL_NAMES, ring_one + [40e-6] * 8))
    return "".join(f"cell_current_{name} = {value:.6e}\n" for name, value in currents.items())


def test_unit_errors_and_sigma(tmp_path):
    folders = []
    for number, first in enumerate((40.4e-6, 39.6e-6)):
        folder = tmp_path / f"tt_sample_{number + 1}"
        folder.mkdir()
        (folder / "run.log").write_text(array_log([first] + [40e-6] * 7))
        folders.append(folder)
    errors = runs.unit_errors(folders)
    assert errors == pytest.approx([math.sqrt(7 / 8), -math.sqrt(7 / 8)], rel=1e-5)
    assert runs.sigma(errors) == pytest.approx(math.sqrt(2) * math.sqrt(7 / 8), rel=1e-5)


def test_unit_errors_need_every_cell(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "run.log").write_text(array_log([40e-6] * 8).replace("cell_current_r2c3", "cell_r2c3"))
    with pytest.raises(runs.PlotError, match="cell_current_r2c3"):
        runs.unit_errors([folder])
