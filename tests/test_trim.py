"""Known answers of the trim bench's figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402
import trim_post  # noqa: E402

SUPPLY = 1.2
REFERENCE = 320e-6


def search_lines(ring, order, trip, first_window, levels=None):
    """Decision lines of a search whose ring is weak below code `trip`."""
    lines, trial = [], 16
    for number, bit in enumerate(trim_post.BITS):
        weak = trial < trip
        level = SUPPLY if weak != bool(order) else 0.0
        if levels is not None:
            level = levels[number]
            weak = (level > SUPPLY / 2) != bool(order)
        moment = trim_post.FIRST_STEP + (first_window + number) * trim_post.DECISION_PERIOD + 59.1e-9
        lines.append(f"trim_decision {ring} {order} {bit} {trial} {level} {SUPPLY} {moment:.5e}")
        decided = trial if weak else trial - (1 << bit)
        if bit:
            trial = decided | (1 << (bit - 1))
    return lines, decided


def make_log(trips, finals=(321.6e-6, 318.08e-6), offsets=None, levels=None):
    """A run.log as the deck prints it; trips[(ring, order)] sets where each search ends."""
    lines, codes, window = [], {}, 0
    for ring in (1, 2):
        for order in (0, 1):
            found, codes[ring, order] = search_lines(ring, order, trips[ring, order], window, (levels or {}).get((ring, order)))
            lines += found
            if order == 0:
                lines.append(f"trim_untrimmed {ring} {REFERENCE * 1.01} {REFERENCE}")
            window += 5
    steps = {ring: codes[ring, 0] + codes[ring, 1] + 1 for ring in (1, 2)}
    final = {ring: (steps[ring] >> 1, steps[ring] & 1) for ring in (1, 2)}
    for ring in (2, 1):
        for setting in (0, 1, 2):
            held = dict(final)
            if setting:
                held[ring] = (codes[ring, setting - 1], 1)
            current = finals[ring - 1] if setting == 0 else (offsets or {}).get((ring, setting - 1), REFERENCE)
            lines.append(f"trim_current {ring} {setting} {held[1][0]} {held[1][1]} {held[2][0]} {held[2][1]} {current} {REFERENCE}")
    return "\n".join(lines) + "\n"


TRIPS = {(1, 0): 14, (1, 1): 12, (2, 0): 17, (2, 1): 19}


def test_codes_half_steps_and_errors_of_a_known_run():
    results = dict(trim_post.trim_figures(make_log(TRIPS)))
    assert [results[f"code_ring{ring}_swap{order}"] for ring in (1, 2) for order in (0, 1)] == [13, 11, 16, 18]
    assert results["half_steps_ring1"] == 25
    assert results["half_steps_ring2"] == 35
    assert results["fs_error_ring1_pct"] == pytest.approx(0.5)
    assert results["fs_error_ring2_pct"] == pytest.approx(-0.6)
    assert results["fs_error_pct"] == pytest.approx(0.6)
    assert results["fs_error_untrimmed_pct"] == pytest.approx(1.0)
    assert results["fault"] == 0


def test_worse_ring_in_both_orders():
    first = dict(trim_post.trim_figures(make_log(TRIPS, finals=(321.6e-6, 318.08e-6))))
    second = dict(trim_post.trim_figures(make_log(TRIPS, finals=(318.08e-6, 321.6e-6))))
    assert first["fs_error_pct"] == pytest.approx(0.6)
    assert second["fs_error_pct"] == pytest.approx(0.6)
    assert second["fs_error_ring1_pct"] == pytest.approx(-0.6)


def test_offset_of_each_order_keeps_its_sign():
    offsets = {(1, 0): 321.28e-6, (1, 1): 318.4e-6}
    results = dict(trim_post.trim_figures(make_log(TRIPS, offsets=offsets)))
    assert results["offset_ring1_swap0_pct"] == pytest.approx(0.4)
    assert results["offset_ring1_swap1_pct"] == pytest.approx(-0.5)
    assert results["offset_ring2_swap0_pct"] == pytest.approx(0.0)


def test_swap_inverts_the_comparator_reading():
    # COMP high at code 16 means a weak ring with SWAP 0 and a strong one with SWAP 1
    high_first = [SUPPLY, 0.0, 0.0, 0.0, 0.0]
    decisions = [(bit, trial, level, SUPPLY) for bit, trial, level in zip(trim_post.BITS, (16, 24, 20, 18, 17), high_first)]
    assert trim_post.replay_search(decisions, 0) == 16
    decisions = [(bit, trial, level, SUPPLY) for bit, trial, level in zip(trim_post.BITS, (16, 8, 12, 14, 15), high_first)]
    assert trim_post.replay_search(decisions, 1) == 15


def test_frozen_comparator_is_refused():
    frozen = {key: [0.0] * 5 for key in TRIPS}
    with pytest.raises(figures.MeasureError, match="FAULT"):
        list(trim_post.trim_figures(make_log(TRIPS, levels=frozen)))


@pytest.mark.parametrize("first, second, faulty", [(10, 10 + trim_post.FAULT_SPREAD, False), (10, 11 + trim_post.FAULT_SPREAD, True),
                                                    (1, 5, False), (0, 5, True), (30, 31, True)])
def test_fault_rule(first, second, faulty):
    assert trim_post.fault(first, second) == faulty
    assert trim_post.fault(second, first) == faulty


def test_spread_over_the_limit_is_refused():
    trips = dict(TRIPS)
    trips[2, 0], trips[2, 1] = 9, 10 + trim_post.FAULT_SPREAD
    with pytest.raises(figures.MeasureError, match="FAULT"):
        list(trim_post.trim_figures(make_log(trips)))


def test_undecided_comparator_is_refused():
    levels = {(1, 1): [0.0, 0.6, 0.0, 0.0, 0.0]}
    with pytest.raises(figures.MeasureError, match="undecided"):
        list(trim_post.trim_figures(make_log(TRIPS, levels=levels)))


def test_missing_and_garbled_lines_are_refused():
    log = make_log(TRIPS)
    lines = log.splitlines()
    with pytest.raises(figures.MeasureError):
        list(trim_post.trim_figures("\n".join(line for line in lines if not line.startswith("trim_current 1 0"))))
    with pytest.raises(figures.MeasureError):
        list(trim_post.trim_figures(log.replace(f"trim_untrimmed 2 {REFERENCE * 1.01}", "trim_untrimmed 2 nan(ind)")))
    with pytest.raises(figures.MeasureError):
        list(trim_post.trim_figures(""))


def test_a_trial_the_search_would_not_make_is_refused():
    log = make_log(TRIPS).replace("trim_decision 1 0 3 8 ", "trim_decision 1 0 3 24 ", 1)
    with pytest.raises(figures.MeasureError, match="tried"):
        list(trim_post.trim_figures(log))


def test_a_final_code_other_than_the_mean_is_refused():
    log = make_log(TRIPS).replace("trim_current 1 0 12 1 ", "trim_current 1 0 13 0 ", 1)
    with pytest.raises(figures.MeasureError, match="held"):
        list(trim_post.trim_figures(log))


def test_a_decision_read_after_the_next_step_is_refused():
    lines = make_log(TRIPS).splitlines()
    words = lines[0].split()
    words[-1] = f"{trim_post.FIRST_STEP + 60.5e-9:.5e}"
    lines[0] = " ".join(words)
    with pytest.raises(figures.MeasureError, match="window"):
        list(trim_post.trim_figures("\n".join(lines)))
