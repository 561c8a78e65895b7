"""Known answers of the offset and trim DAC records."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import offset_record  # noqa: E402
import trim_record  # noqa: E402
from figures import MeasureError  # noqa: E402


def offset_log(first, second, scale=235.0, inside=(1, 1)):
    return (f"progress: order 0\noffset_swap0_mv = {first}\noffset_swap1_mv = {second}\n"
            f"full_scale_mv = {scale}\ninside_swap0 = {inside[0]}\ninside_swap1 = {inside[1]}\n")


def write_samples(folder, corner, logs):
    for number, text in enumerate(logs, 1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


# Offset record

def test_offset_sample_is_read_in_order():
    assert offset_record.read_sample(offset_log(1.25, -0.5)) == ((1.25, -0.5), 235.0)


@pytest.mark.parametrize("text", [
    offset_log(1.0, -1.0, inside=(0, 1)),
    offset_log(1.0, -1.0, inside=(1, 0)),
    offset_log(1.0, -1.0).replace("offset_swap1_mv", "offset_swapped_mv"),
    offset_log("nan", -1.0),
    offset_log(1.0, -1.0, scale=0.0),
    "",
])
def test_offset_sample_refuses_a_bad_log(text):
    with pytest.raises(MeasureError):
        offset_record.read_sample(text)


def test_chi_square_quantiles_and_bound():
    assert offset_record.chi2_quantile(0.05, 29) == pytest.approx(17.708, abs=1e-3)
    assert offset_record.chi2_quantile(0.05, 9) == pytest.approx(3.325, abs=1e-3)
    assert offset_record.chi2_quantile(0.95, 9) == pytest.approx(16.919, abs=1e-3)
    assert offset_record.sigma_upper(2.0, 30) == pytest.approx(2.0 * math.sqrt(29 / 17.708), rel=1e-4)


def test_mean_sigma_and_its_refusal():
    assert offset_record.mean_sigma([1.0, 2.0, 3.0]) == pytest.approx((2.0, 1.0))
    with pytest.raises(MeasureError):
        offset_record.mean_sigma([1.0])


def test_pure_offset_cancels_in_the_mean_of_both_orders():
    samples = [((offset, -offset), 235.0) for offset in (1.0, -1.0, 2.0, -2.0)]
    rows, scale = offset_record.corner_lines("ff_cold", samples)
    by_name = {row[1]: row for row in rows}
    assert scale == pytest.approx(235.0)
    assert by_name["mean of both orders"][3] == pytest.approx(0.0)
    assert by_name["half difference"][3] == pytest.approx(by_name["SWAP low"][3])
    # a shift common to both orders stays in the mean and leaves the half difference
    shifted = [((offset + 0.5, -offset + 0.5), 235.0) for offset in (1.0, -1.0, 2.0, -2.0)]
    by_name = {row[1]: row for row in offset_record.corner_lines("ff_cold", shifted)[0]}
    assert by_name["mean of both orders"][2] == pytest.approx(0.5)
    assert by_name["half difference"][2] == pytest.approx(0.0)


def test_upper_bound_rows_by_name_and_corner():
    rows = [("ff_cold", name, 0.0, 1.0, 1.2, value)
            for name, value in (("SWAP low", 0.9), ("SWAP high", 0.7), ("half difference", 0.6), ("mean of both orders", 0.2))]
    rows.append(("ss_hot", "half difference", 0.0, 1.0, 1.2, 7.0))
    assert offset_record.upper_pct(rows, "half difference") == pytest.approx(0.6)
    assert offset_record.upper_pct(rows, "half difference", corner="ss_hot") == pytest.approx(7.0)
    with pytest.raises(MeasureError):
        offset_record.upper_pct(rows, "half difference", corner="tt")


@pytest.mark.parametrize("order", [0, 1])
def test_record_end_to_end(tmp_path, order):
    # offsets of 1 mV in 235 mV, with a wider spread in one order or the other
    offsets = [1.0, -1.0, 0.5, -0.5, 0.0, 0.2, -0.2, 0.8]
    for corner in offset_record.CORNERS:
        logs = []
        for value in offsets:
            first, second = value, -value
            if order:
                second *= 1.5
            else:
                first *= 1.5
            logs.append(offset_log(first, second))
        write_samples(tmp_path / "runs", corner, logs)
    output = tmp_path / "record.txt"
    offset_record.main(tmp_path / "runs", output)
    text = output.read_text()
    assert "8 at ff_cold" in text
    assert "spread_limit = " in text
    half = [line for line in text.splitlines() if line.startswith("ff_cold  half difference")][0].split()
    mean, sigma = offset_record.mean_sigma([1.25 * value for value in offsets])
    assert float(half[-3]) == pytest.approx(sigma, abs=1e-3)


def test_spread_limit_without_rail_trips():
    # with a narrow ring spread only the code spread counts: 2 rings x 2 Q(L step / 2 sigma)
    sigma = 0.5
    limit = offset_record.spread_limit(sigma, ring_mean_pct=0.0, ring_sigma_pct=0.01)
    spread = lambda value: 1 - (1 - 2 * offset_record.normal_tail(value * 0.5 / (2 * sigma))) ** 2  # noqa: E731
    assert spread(limit) < 1e-4 <= spread(limit - 1)
    assert limit == 9


def test_rail_trips_grow_with_the_offset_and_can_exceed_the_budget():
    small = offset_record.chip_fault_probability(31, 0.3)
    large = offset_record.chip_fault_probability(31, 1.0)
    assert 5e-6 < small < large
    # ring error alone: 2 rings x P(e > 7.5 %) with e ~ N(0.8 %, 1.5 %)
    assert offset_record.chip_fault_probability(31, 1e-3) == pytest.approx(2 * offset_record.normal_tail(6.7 / 1.5), rel=0.02)
    with pytest.raises(MeasureError):
        offset_record.spread_limit(1.5)


def test_offset_corner_folders(tmp_path):
    write_samples(tmp_path, "ff_cold", [offset_log(1.0, -1.0), offset_log(-0.5, 0.5)])
    assert len(offset_record.read_corner(tmp_path, "ff_cold")) == 2
    with pytest.raises(MeasureError):
        offset_record.read_corner(tmp_path, "ss_hot")
    write_samples(tmp_path, "ss_hot", [offset_log(1.0, -1.0), offset_log(9.9, 0.5, inside=(0, 1))])
    with pytest.raises(MeasureError):
        offset_record.read_corner(tmp_path, "ss_hot")


# Trim DAC record

def trim_log(currents):
    return "".join(f"current_ua_code{code} = {value}\n" for code, value in currents.items() if code in trim_record.READ)


def ideal(gain=1.0):
    currents = {code: 36.8 + gain * 0.2 * code for code in range(32)}
    currents[32] = currents[16] + gain * 0.1
    return currents


def test_ideal_dac_steps_and_range():
    currents = ideal()
    read = trim_record.read_sample(trim_log(currents))
    assert read == pytest.approx({code: currents[code] for code in trim_record.READ})
    assert [trim_record.step(read, code) for code in trim_record.CHECKED] == pytest.approx([1.0] * 4)
    rows = {row[0]: row[1] for row in trim_record.range_rows([currents, ideal(1.01)])}
    assert rows["code 0 (% of a cell)"] == pytest.approx(92.0)
    assert rows["code 16 (% of a cell)"] == pytest.approx(100.04, abs=0.01)
    assert rows["code 31 (% of a cell)"] == pytest.approx(107.5 + 0.155 / 2, abs=0.01)
    assert rows["half step (steps)"] == pytest.approx(0.5025)


def test_a_dead_top_bit_fails_the_middle_step():
    dead = {code: value - (3.2 if code >= 16 else 0) for code, value in ideal().items()}
    samples = [dead, ideal()]
    rows = {row[0]: row for row in trim_record.step_rows(samples)}
    assert not rows[15][5]
    assert rows[14][5] and rows[16][5]


@pytest.mark.parametrize("scale", [0.6, 1.4])
def test_step_spread_fails_at_either_end(scale):
    # steps of 1 and of scale in turn: the 3 sigma ends reach past 0.5 or 1.5 on one side only
    samples = []
    for sample in range(10):
        currents = ideal()
        if sample % 2:
            currents = {code: value + (0.2 * (scale - 1) if code >= 16 else 0) for code, value in currents.items()}
        samples.append(currents)
    row = {row[0]: row for row in trim_record.step_rows(samples)}[15]
    assert row[1] == pytest.approx((1 + scale) / 2)
    assert not row[5]
    assert (row[3] < 0.5) if scale < 1 else (row[4] > 1.5)


@pytest.mark.parametrize("text", [trim_log(ideal()).replace("code32", "code33"), trim_log(ideal()).replace("code17 = ", "code17 = x"), ""])
def test_trim_sample_refuses_a_bad_log(text):
    with pytest.raises(MeasureError):
        trim_record.read_sample(text)
