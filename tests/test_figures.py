"""Known answers of the bench figures."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402
import stimuli  # noqa: E402


def test_unit_error_of_a_known_cell():
    currents = [40.4e-6] + [40e-6] * 7
    assert figures.unit_error_pct(currents) == pytest.approx(1.0 * math.sqrt(7 / 8), rel=1e-9)


def test_unit_error_sign_and_reference_cells():
    low = figures.unit_error_pct([39.6e-6] + [40e-6] * 7)
    assert low == pytest.approx(-math.sqrt(7 / 8), rel=1e-9)
    # A neighbour off by 0.7 % moves the mean of seven by 0.1 %
    assert figures.unit_error_pct([40e-6, 40.28e-6] + [40e-6] * 6) == pytest.approx(-0.1 * math.sqrt(7 / 8), rel=1e-3)


@pytest.mark.parametrize("currents", [[40e-6] * 7, [40e-6] * 7 + [0.0], [40e-6] * 7 + [math.nan]])
def test_unit_error_refuses_bad_currents(currents):
    with pytest.raises(figures.MeasureError):
        figures.unit_error_pct(currents)


def test_fs_error_picks_the_worse_ring_in_both_orders():
    reference = 320e-6
    assert figures.fs_error_pct([321.6e-6, 319.0e-6], reference)[1] == pytest.approx(0.5)
    assert figures.fs_error_pct([319.0e-6, 321.6e-6], reference)[1] == pytest.approx(0.5)
    assert figures.fs_error_pct([317.6e-6, 320.5e-6], reference)[1] == pytest.approx(-0.75)


def test_fs_error_refuses_a_missing_reference():
    with pytest.raises(figures.MeasureError):
        figures.fs_error_pct([320e-6], 0.0)


def test_lsb_and_code_sign():
    lsb = figures.lsb_volts(1000.0)
    assert lsb == pytest.approx(0.08)
    # Code 8: every cell on the + side pulls OUTIP down by 8 x 40 uA x 1 kOhm
    assert figures.sampled_code(1.2 - 0.32, 1.2, lsb) == pytest.approx(8.0)
    assert figures.sampled_code(1.2, 1.2 - 0.32, lsb) == pytest.approx(0.0)
    assert figures.sampled_code(1.2 - 0.16, 1.2 - 0.16, lsb) == pytest.approx(4.0)


def test_crossings_and_interpolation():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert figures.crossings(time, values, 0.5) == pytest.approx([0.5, 2.5])
    assert figures.crossings(time, values, 0.5, rising=False) == pytest.approx([1.5, 3.5])
    assert figures.value_at(time, values, 0.25) == pytest.approx(0.25)
    with pytest.raises(figures.MeasureError):
        figures.value_at(time, values, 5.0)


def outputs_for(codes, start, period=10e-9, step=0.1e-9, vdd=1.2, offset_lsb=0.0):
    """Ideal waveforms: the code sampled at a falling edge reaches the outputs at the next rising edge."""
    lsb = 0.08
    count = int((start + period * (len(codes) + 2)) / step)
    waves = {name: [] for name in ("time", "clk", "ready", "outip", "outin", "outqp", "outqn")}
    for index in range(count):
        moment = index * step
        phase = (moment % period) / period
        waves["time"].append(moment)
        waves["clk"].append(vdd if phase < 0.5 else 0.0)
        waves["ready"].append(vdd if moment >= start + 0.3e-9 else 0.0)
        shown = int((moment - start - period / 2) // period)
        code_i, code_q = codes[shown] if 0 <= shown < len(codes) else (4, 4)
        for plus, minus, code in (("outip", "outin", code_i), ("outqp", "outqn", code_q)):
            measured = code + offset_lsb * (plus == "outip")
            waves[plus].append(vdd - lsb / 2 * measured)
            waves[minus].append(vdd - lsb / 2 * (8 - measured))
    return waves


def test_sample_errors_of_ideal_outputs_and_of_an_offset():
    codes = [(8, 0), (0, 8), (4, 6), (2, 1)]
    start = 35e-9

    def code_at(moment):
        index = round((moment - start) / 10e-9)
        return codes[index] if 0 <= index < len(codes) else (4, 4)

    results = figures.sample_errors(outputs_for(codes, start), 0.08, code_at, 0.6)
    assert [result[2] for result in results[:8]] == [8, 0, 0, 8, 4, 6, 2, 1]
    assert abs(figures.worst_error(results)[4]) < 1e-6
    shifted = figures.sample_errors(outputs_for(codes, start, offset_lsb=0.3), 0.08, code_at, 0.6)
    assert figures.worst_error(shifted)[4] == pytest.approx(0.3, abs=1e-6)
    assert figures.worst_error(shifted)[1] == "I"


def test_sample_errors_without_ready_fail():
    waves = outputs_for([(4, 4)], 5e-9)
    waves["ready"] = [0.0] * len(waves["time"])
    with pytest.raises(figures.MeasureError):
        figures.sample_errors(waves, 0.08, lambda moment: (4, 4), 0.6)


def settle_waves(steps, tau=0.5e-9, delay=0.0, scale=1.0, period=10e-9, step=0.02e-9, lsb=0.08, hold=4):
    """Outputs that move exponentially from one code's level to the next after each edge at k x period."""
    edges = [period * (index + 1) for index in range(len(steps) - 1)]
    end = edges[-1] + hold * period
    waves = {name: [] for name in ("time", "outip", "outin", "outqp", "outqn")}
    for index in range(int(end / step) + 1):
        moment = index * step
        waves["time"].append(moment)
        for channel, plus, minus in ((0, "outip", "outin"), (1, "outqp", "outqn")):
            level = (4 - steps[0][channel]) * lsb
            for edge, before, after in zip(edges, steps, steps[1:]):
                if moment > edge + delay:
                    start, target = level, (4 - after[channel]) * lsb
                    target = start + scale * (target - start)
                    level = target + (start - target) * math.exp(-(moment - edge - delay) / tau)
            waves[plus].append(0.6 + level / 2)
            waves[minus].append(0.6 - level / 2)
    return waves, edges


SETTLE_CASE = [(8, 8), (0, 8), (8, 0), (0, 0)]
SETTLED = {("I", 8): -0.32, ("Q", 8): -0.32, ("I", 0): 0.32, ("Q", 0): 0.32}


def test_settle_error_of_an_exponential_step():
    waves, edges = settle_waves(SETTLE_CASE, tau=0.5e-9)
    errors = figures.settle_errors(waves, edges, SETTLE_CASE, SETTLED, 0.08)
    assert max(errors) == pytest.approx(8 * math.exp(-8), rel=0.02)
    # A channel that holds its code shows no error
    assert errors[1] == pytest.approx(0.0, abs=1e-9)
    slow, edges = settle_waves(SETTLE_CASE, tau=1e-9)
    assert max(figures.settle_errors(slow, edges, SETTLE_CASE, SETTLED, 0.08)) == pytest.approx(8 * math.exp(-4), rel=0.02)


def test_settle_refuses_a_frozen_output():
    waves, edges = settle_waves([SETTLE_CASE[0]] * len(SETTLE_CASE))
    with pytest.raises(figures.MeasureError, match="ended at code"):
        figures.settle_errors(waves, edges, SETTLE_CASE, SETTLED, 0.08)


def test_settle_refuses_a_half_size_step():
    waves, edges = settle_waves(SETTLE_CASE, scale=0.5)
    with pytest.raises(figures.MeasureError):
        figures.settle_errors(waves, edges, SETTLE_CASE, SETTLED, 0.08)


def test_settle_refuses_a_step_from_the_wrong_level():
    waves, edges = settle_waves([(0, 8)] + SETTLE_CASE[1:])
    with pytest.raises(figures.MeasureError, match="started from"):
        figures.settle_errors(waves, edges, SETTLE_CASE, SETTLED, 0.08)


def test_settle_refuses_swapped_outputs():
    waves, edges = settle_waves(SETTLE_CASE)
    waves["outip"], waves["outin"] = waves["outin"], waves["outip"]
    with pytest.raises(figures.MeasureError):
        figures.settle_errors(waves, edges, SETTLE_CASE, SETTLED, 0.08)


def test_settle_refuses_a_missing_edge():
    waves, edges = settle_waves(SETTLE_CASE)
    with pytest.raises(figures.MeasureError):
        figures.settle_errors(waves, edges[:-1], SETTLE_CASE, SETTLED, 0.08)


HANDOVER_CASE = [(8, 8), (0, 8), (0, 0), (8, 0), (8, 8), (0, 0)]


def bump(waves, channel, start, height_lsb, width=0.6e-9, lsb=0.08):
    """Add a triangular pulse of the given height to a channel's differential output."""
    plus, minus = ("outip", "outin") if channel == "I" else ("outqp", "outqn")
    for index, moment in enumerate(waves["time"]):
        share = max(0.0, 1 - abs(moment - start - width / 2) / (width / 2))
        waves[plus][index] += share * height_lsb * lsb / 2
        waves[minus][index] -= share * height_lsb * lsb / 2


def test_handover_of_clean_steps_is_the_settling_tail():
    waves, edges = settle_waves(HANDOVER_CASE, tau=0.5e-9)
    found = figures.handover_excursions(waves, edges, HANDOVER_CASE, SETTLED, 0.08)
    # Q keeps 8 at the first edge, I keeps 0 at the second, Q keeps 0 at the third, I keeps 8 at the fourth
    assert [(channel, code) for _, channel, code, _ in found] == [("Q", 8), ("I", 0), ("Q", 0), ("I", 8)]
    assert max(excursion for *_, excursion in found) < 1e-6


def test_handover_finds_a_planted_bump_and_ignores_a_stepping_channel():
    waves, edges = settle_waves(HANDOVER_CASE, tau=0.5e-9)
    bump(waves, "Q", edges[0] + 0.3e-9, -0.7)
    bump(waves, "I", edges[0] + 0.3e-9, 3.0)
    found = figures.handover_excursions(waves, edges, HANDOVER_CASE, SETTLED, 0.08)
    assert found[0][1:3] == ("Q", 8)
    assert found[0][3] == pytest.approx(0.7, rel=0.02)
    assert max(excursion for *_, excursion in found[1:]) < 1e-6


@pytest.mark.parametrize("first, second", [(0.3, 0.8), (0.8, 0.3)])
def test_handover_takes_the_larger_bump_in_both_orders(first, second):
    waves, edges = settle_waves(HANDOVER_CASE, tau=0.5e-9)
    bump(waves, "Q", edges[0] + 0.3e-9, first)
    bump(waves, "I", edges[3] + 0.3e-9, -second)
    found = figures.handover_excursions(waves, edges, HANDOVER_CASE, SETTLED, 0.08)
    assert found[0][3] == pytest.approx(first, rel=0.02)
    assert found[3][3] == pytest.approx(second, rel=0.02)
    assert max(excursion for *_, excursion in found) == pytest.approx(0.8, rel=0.02)


def test_handover_refuses_a_frozen_output():
    waves, edges = settle_waves([HANDOVER_CASE[0]] * len(HANDOVER_CASE))
    with pytest.raises(figures.MeasureError, match="ended at code"):
        figures.handover_excursions(waves, edges, HANDOVER_CASE, SETTLED, 0.08)


def test_handover_judges_both_channels_where_nothing_steps():
    steps = [(8, 8), (0, 8), (0, 8), (8, 0)]
    waves, edges = settle_waves(steps)
    bump(waves, "I", edges[1] + 0.3e-9, 0.6)
    found = figures.handover_excursions(waves, edges, steps, SETTLED, 0.08)
    assert [(channel, code) for _, channel, code, _ in found] == [("Q", 8), ("I", 0), ("Q", 8)]
    assert found[1][3] == pytest.approx(0.6, rel=0.02)


def test_handover_refuses_a_sequence_without_a_step():
    steps = [(8, 8)] * 4
    waves, edges = settle_waves(steps)
    with pytest.raises(figures.MeasureError, match="no step"):
        figures.handover_excursions(waves, edges, steps, SETTLED, 0.08)


def test_handover_refuses_a_channel_away_from_its_code():
    waves, edges = settle_waves([(8, 4)] + HANDOVER_CASE[1:])
    with pytest.raises(figures.MeasureError, match="sat at code"):
        figures.handover_excursions(waves, edges, HANDOVER_CASE, SETTLED, 0.08)


def test_settle_post_fails_without_its_table(tmp_path):
    (tmp_path / "run.log").write_text("load_ohms = 1.0e3\n")
    result = subprocess.run([sys.executable, str(Path(figures.__file__).with_name("settle_post.py"))],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "settle.txt was not written" in result.stdout


def ring_currents(**changed):
    currents = {name: 40e-6 for name in figures.CELL_NAMES}
    currents.update(changed)
    return currents


def test_ring_errors_of_a_known_cell():
    errors = figures.ring_errors(ring_currents(r2c3=40.4e-6))
    assert errors["r2c3"] == pytest.approx(math.sqrt(7 / 8), rel=1e-9)
    assert errors["r1c3"] == pytest.approx(0.0, abs=1e-12)
    assert errors["r2c0"] == pytest.approx(100 * (40 / ((6 * 40 + 40.4) / 7) - 1) * math.sqrt(7 / 8), rel=1e-9)


def test_worst_cell_in_both_orders():
    assert figures.worst_cell({"r1c0": 0.3, "r2c5": -0.7}) == ("r2c5", -0.7)
    assert figures.worst_cell({"r2c5": -0.7, "r1c0": 0.3}) == ("r2c5", -0.7)
    assert figures.worst_cell({"r1c0": 0.9, "r2c5": -0.7}) == ("r1c0", 0.9)


@pytest.mark.parametrize("changed", [{"r1c3": 1e-12}, {"r1c0": 42.4e-6}, {"r2c7": 37.6e-6}, {"r2c2": math.nan}])
def test_ring_errors_refuse_a_dead_or_gross_cell(changed):
    with pytest.raises(figures.MeasureError):
        figures.ring_errors(ring_currents(**changed))


def test_ring_errors_accept_a_cell_within_five_percent():
    assert figures.ring_errors(ring_currents(r1c0=41.6e-6))["r1c0"] == pytest.approx(4 * math.sqrt(7 / 8), rel=1e-9)


def test_ring_errors_refuse_a_missing_cell():
    currents = ring_currents()
    del currents["r2c7"]
    with pytest.raises(figures.MeasureError):
        figures.ring_errors(currents)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    table = figures.read_table(good)
    assert table["v(b)"] == [2.0, 4.0, 6.0]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(figures.MeasureError):
        figures.read_table(garbled)
    with pytest.raises(figures.MeasureError):
        figures.read_table(tmp_path / "missing.txt")
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1 2\n1e-9 3\n")
    with pytest.raises(figures.MeasureError):
        figures.read_table(short)


def test_printed_value():
    log = "Note: x\ncell_current_0 = 4.01e-05\nload_ohms = 1.0e+03\nload_ohms = 9.96e+02\n"
    assert figures.printed(log, "cell_current_0") == pytest.approx(40.1e-6)
    assert figures.printed(log, "load_ohms") == pytest.approx(996.0)
    with pytest.raises(figures.MeasureError):
        figures.printed(log, "missing")


def test_sta_power_report():
    report = """Group                  Internal  Switching    Leakage      Total
Sequential             3.97e-04   4.17e-06   3.36e-08   4.02e-04  71.3%
Total                  4.79e-04   8.40e-05   9.98e-08   5.63e-04 100.0%
"""
    assert figures.sta_total_power(report) == pytest.approx(5.63e-4)
    with pytest.raises(figures.MeasureError):
        figures.sta_total_power("Error: no design")


def test_stimulus_codes_follow_the_stream():
    stream = stimuli.fs4_stream()
    assert len(stream) == stimuli.STREAM_SAMPLES
    assert all(0 <= code <= 8 for pair in stream for code in pair)
    assert [pair for _, pair in stimuli.codes("whole")[stimuli.READY_MARGIN:][:stimuli.FULL_SCALE_SAMPLES]] == [(8, 4)] * 2
    edge, pair = stimuli.codes("whole")[stimuli.READY_MARGIN + stimuli.FULL_SCALE_SAMPLES]
    assert pair == stream[0]
    assert stimuli.code_at("whole", stimuli.rise(edge) + stimuli.CODE_DELAY + 1e-12) == stream[0]
    assert stimuli.code_at("whole", stimuli.rise(edge)) == (8, 4)


def test_stimulus_files_are_current(tmp_path):
    import subprocess
    root = Path(__file__).resolve().parents[1]
    for bench in ("whole", "settle"):
        fresh = tmp_path / f"{bench}.inc"
        subprocess.run([sys.executable, str(root / "benches/stimuli.py"), bench, str(fresh)], check=True, capture_output=True)
        assert fresh.read_text() == (root / f"benches/{bench}_stimulus.inc").read_text(), bench


def test_settle_steps_move_every_cell():
    selection = stimuli.settle_selection()
    for (_, before), (_, after) in zip(selection, selection[1:]):
        assert before[0] ^ after[0] == 0xFFFF


# Whole-circuit trim readout

import whole_post  # noqa: E402

PERIOD = 10e-9


class Waves:
    """Piecewise-constant logic levels on a 0.5 ns grid."""

    def __init__(self, stop, step=0.5e-9, vdd=1.2):
        self.time = [index * step for index in range(int(stop / step) + 1)]
        self.vdd = vdd
        self.columns = {"time": self.time}

    def set(self, name, moment, value, until=None):
        column = self.columns.setdefault(name, [0.0] * len(self.time))
        for index, now in enumerate(self.time):
            if now >= moment and (until is None or now < until):
                column[index] = value

    def logic(self, name, moment, high, until=None):
        self.set(name, moment, self.vdd if high else 0.0, until)


def clock(waves):
    for cycle in range(int(waves.time[-1] / PERIOD) + 1):
        waves.logic("v(clk)", cycle * PERIOD + 5e-9, True, cycle * PERIOD + 10e-9)


def trim_run(targets, start=200e-9, invert_comp=False):
    """Four searches that end on the given codes: a trial is kept while it is at most the target.

    Each decision takes seven cycles: CMPCLK is high from the fourth to the sixth falling edge, and
    COMP shows the opposite of the decision until 2 ns after the first falling edge of that window,
    so that only a reading at the second edge finds the right code.
    """
    waves = Waves(start + 22 * 70e-9)
    clock(waves)
    for name in ["v(xdut.cmpclk)", "v(xdut.swap)", "v(xdut.comp_b)"] + [f"v(xdut.t{ring}_{bit})" for ring in (1, 2) for bit in range(5)]:
        waves.set(name, 0, 0.0)
    for number, target in enumerate(targets):
        ring, swap = 1 + number // 2, number % 2
        trial = 16
        for step in range(5):
            begin = start + (number * 5 + step) * 70e-9
            for bit in range(5):
                waves.logic(f"v(xdut.t{ring}_{bit})", begin, trial >> bit & 1)
            waves.logic("v(xdut.swap)", begin, swap)
            waves.logic("v(xdut.cmpclk)", begin + 40.3e-9, True, begin + 60.3e-9)
            keep = trial <= target
            decision = (keep != bool(swap)) != invert_comp
            waves.logic("v(xdut.comp_b)", begin + 40.3e-9, not decision, begin + 52e-9)
            waves.logic("v(xdut.comp_b)", begin + 52e-9, decision, begin + 70e-9)
            bit = 1 << (4 - step)
            decided = trial if keep else trial & ~bit
            trial = decided | (bit >> 1)
    return waves.columns


def test_search_codes_of_known_searches_in_both_orders():
    codes = whole_post.search_codes(trim_run([13, 12, 17, 19]), 0.6)
    assert codes == {"ring1_a": 13, "ring1_b": 12, "ring2_a": 17, "ring2_b": 19}
    codes = whole_post.search_codes(trim_run([12, 13, 19, 17]), 0.6)
    assert codes == {"ring1_a": 12, "ring1_b": 13, "ring2_a": 19, "ring2_b": 17}
    assert whole_post.search_codes(trim_run([0, 31, 16, 15]), 0.6)["ring1_b"] == 31


def test_search_codes_refuse_a_swapped_decision_sign():
    with pytest.raises(figures.MeasureError):
        whole_post.search_codes(trim_run([13, 12, 17, 19], invert_comp=True), 0.6)


def test_search_codes_refuse_a_stuck_trim_line_and_a_missing_comparison():
    waves = trim_run([13, 12, 17, 19])
    waves["v(xdut.t2_1)"] = [0.0] * len(waves["time"])
    with pytest.raises(figures.MeasureError):
        whole_post.search_codes(waves, 0.6)
    waves = trim_run([13, 12, 17, 19])
    waves["v(xdut.cmpclk)"] = [0.0 if moment > 1000e-9 else value for moment, value in zip(waves["time"], waves["v(xdut.cmpclk)"])]
    with pytest.raises(figures.MeasureError):
        whole_post.search_codes(waves, 0.6)


def test_trim_cycles():
    waves = Waves(2e-6)
    waves.logic("v(en)", 46e-9, True)
    waves.logic("v(ready)", 46e-9 + 156.5 * PERIOD, True)
    assert whole_post.trim_cycles(waves.columns, 0.6) == pytest.approx(156.5, abs=0.06)
    waves.logic("v(ready)", 0, False)
    with pytest.raises(figures.MeasureError):
        whole_post.trim_cycles(waves.columns, 0.6)


def full_scale_run(ring_currents, first_ring=1, ready=100.3e-9, stop=200e-9):
    """Code 8 on I at the second and third samples after READY; the rings alternate on I.

    As in the circuit, the controller sets CH 0.3 ns after a falling edge, and the outputs
    follow at the next rising edge.
    """
    waves = Waves(stop)
    clock(waves)
    waves.logic("v(ready)", ready, True)
    waves.set("i(vprobe_outip)", 0, 160e-6)
    waves.set("i(vprobe_tref)", 0, 0.0)
    waves.logic("v(xdut.ch1)", 0, True)
    waves.logic("v(xdut.ch2)", 0, False)
    for sample in range(6):
        selected = ready + sample * PERIOD
        shown = selected + 4.7e-9
        ring = first_ring if sample % 2 == 0 else 3 - first_ring
        waves.logic("v(xdut.ch1)", selected, ring == 1, selected + PERIOD)
        waves.logic("v(xdut.ch2)", selected, ring == 2, selected + PERIOD)
        if sample in (1, 2):
            waves.set("i(vprobe_outip)", shown, ring_currents[ring], shown + PERIOD)
    full_scale = {ready - 0.3e-9 + PERIOD, ready - 0.3e-9 + 2 * PERIOD}
    return waves.columns, lambda moment: (8, 4) if any(abs(moment - edge) < 1e-9 for edge in full_scale) else (4, 4)


def test_full_scale_currents_follow_the_ring_on_i():
    currents = {1: 321.6e-6, 2: 318.4e-6}
    for first in (1, 2):
        waves, code_at = full_scale_run(currents, first_ring=first)
        assert whole_post.full_scale_currents(waves, 0.6, code_at) == pytest.approx(currents)


def test_full_scale_currents_refuse_a_missing_ring():
    waves, code_at = full_scale_run({1: 321.6e-6, 2: 318.4e-6})
    waves["v(xdut.ch2)"] = [0.0] * len(waves["time"])
    with pytest.raises(figures.MeasureError):
        whole_post.full_scale_currents(waves, 0.6, code_at)
    waves, _ = full_scale_run({1: 321.6e-6, 2: 318.4e-6})
    with pytest.raises(figures.MeasureError):
        whole_post.full_scale_currents(waves, 0.6, lambda moment: (4, 4))


def test_stream_start_falls_between_the_full_scale_and_the_stream_samples():
    first = stimuli.first_code_edge() + stimuli.READY_MARGIN
    last_full_scale = stimuli.rise(first + stimuli.FULL_SCALE_SAMPLES) + stimuli.SAMPLE_DELAY
    first_stream = stimuli.rise(first + stimuli.FULL_SCALE_SAMPLES + 1) + stimuli.SAMPLE_DELAY
    assert last_full_scale < stimuli.stream_start("whole") < stimuli.rise(first + stimuli.FULL_SCALE_SAMPLES + 1) < first_stream
    assert stimuli.code_at("whole", stimuli.fall(first + stimuli.FULL_SCALE_SAMPLES - 1)) == (8, 4)


# Start-up without a reference

def write_table(path, columns):
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{columns[name][index]:.6g}" for name in names) for index in range(len(columns["time"]))]
    path.write_text("\n".join(rows) + "\n")


def noref_run(tmp_path, fault_high):
    columns = trim_run([0, 0, 0, 0])
    waves = Waves(columns["time"][-1])
    waves.columns = columns
    waves.time = columns["time"]
    ready = 200e-9 + 20 * 60e-9 + 20e-9
    waves.logic("v(en)", 46e-9, True)
    waves.logic("v(ready)", ready, True)
    waves.logic("v(fault)", ready - 0.3e-9 if fault_high else 10.0, True)
    waves.set("v(tref)", 0, 1.2)
    write_table(tmp_path / "noref.txt", columns)
    done = subprocess.run([sys.executable, str(Path(__file__).resolve().parents[1] / "benches/noref_post.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    return done


def test_noref_reads_fault_and_railed_codes(tmp_path):
    done = noref_run(tmp_path, True)
    assert done.returncode == 0, done.stdout
    assert figures.printed(done.stdout, "fault") == 1
    assert figures.printed(done.stdout, "search_code_ring2_b") == 0
    assert figures.printed(done.stdout, "reference_level_v") == pytest.approx(1.2)
    low = noref_run(tmp_path, False)
    assert figures.printed(low.stdout, "fault") == 0


def test_fault_is_read_just_after_ready():
    waves = Waves(100e-9)
    waves.logic("v(ready)", 50e-9, True)
    waves.logic("v(fault)", 49.5e-9, True)
    assert whole_post.fault_after_ready(waves.columns, 0.6) == (1, pytest.approx(50e-9, abs=0.5e-9))
    late = Waves(100e-9)
    late.logic("v(ready)", 50e-9, True)
    late.logic("v(fault)", 60e-9, True)
    assert whole_post.fault_after_ready(late.columns, 0.6)[0] == 0
    never = Waves(100e-9)
    never.logic("v(ready)", 0, False)
    never.logic("v(fault)", 10e-9, True)
    with pytest.raises(figures.MeasureError):
        whole_post.fault_after_ready(never.columns, 0.6)


def test_noref_fails_without_its_table(tmp_path):
    done = subprocess.run([sys.executable, str(Path(__file__).resolve().parents[1] / "benches/noref_post.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
