"""Known answers of the array bench's headroom figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import array_post  # noqa: E402
import figures  # noqa: E402


def headroom_log(change=None):
    """A log with every cell at x 0.26 V, s 0.46 V, output 0.62 V and 40 uA; change edits one line's values."""
    lines = ["cell_current_r1c0 = 4.0e-05"]
    for code in array_post.CODES:
        for cell in figures.CELL_NAMES:
            values = [0.26, 0.46, 0.62, 0.22, 0.16, 0.17, 40e-6, 40e-6, 40e-6, 320e-6]
            if change and (cell, code) == change[0]:
                values = change[1](values)
            lines.append(" ".join(["headroom", cell, str(code)] + [f"{value:.6g}" for value in values]))
    return "\n".join(lines) + "\n"


def test_margins_of_a_known_cell():
    print("headroom: margins of a cell with known node voltages")
    points = array_post.read_headroom(headroom_log())
    found = array_post.margins(points[("r1c0", 31)])
    assert found["source"] == pytest.approx(0.04)
    assert found["cascode"] == pytest.approx(0.04)
    assert found["switch"] == pytest.approx(-0.01)


def test_smallest_margin_names_the_cell_and_keeps_its_sign():
    print("headroom: the smallest margin over the cells, cascode of r2c5 in triode")

    def squeeze(values):
        values[1] = 0.40
        return values

    points = array_post.read_headroom(headroom_log((("r2c5", 16), squeeze)))
    smallest = array_post.smallest_margins(points)
    assert smallest[("cascode", 16)] == (pytest.approx(-0.02), "r2c5")
    assert smallest[("cascode", 31)] == (pytest.approx(0.04), "r1c0")
    # The switch of that cell gains what its cascode lost
    assert smallest[("switch", 16)][0] == pytest.approx(-0.01)


def test_missing_cell_fails():
    print("headroom: a log without one cell's line must fail")
    log = "\n".join(line for line in headroom_log().splitlines() if not line.startswith("headroom r2c7 31"))
    with pytest.raises(figures.MeasureError, match="r2c7 at code 31"):
        array_post.read_headroom(log)


@pytest.mark.parametrize("line", [
    "headroom r1c0 16 0.26 0.46 0.62 0.22 0.16 0.17 4e-05 4e-05 4e-05",
    "headroom r1c0 16 0.26 0.46 0.62 0.22 0.16 nan 4e-05 4e-05 4e-05 0.00032",
    "headroom r1c0 16 0.26 0.46 0.62 0.22 0.16 0.17V 4e-05 4e-05 4e-05 0.00032",
    "headroom r3c0 16 0.26 0.46 0.62 0.22 0.16 0.17 4e-05 4e-05 4e-05 0.00032",
    "headroom r1c0 17 0.26 0.46 0.62 0.22 0.16 0.17 4e-05 4e-05 4e-05 0.00032",
])
def test_garbled_line_fails(line):
    print(f"headroom: refusing {line!r}")
    with pytest.raises(figures.MeasureError):
        array_post.read_headroom(headroom_log() + line + "\n")


def test_replicas_of_another_size_are_refused():
    print("headroom: source replicas of ring 1 at half the cells' current must fail")

    def halve(values):
        values[6] = 20e-6
        return values

    log = headroom_log()
    for cell in [name for name in figures.CELL_NAMES if name.startswith("r1")]:
        log = log.replace(f"headroom {cell} 16 0.26 0.46 0.62 0.22 0.16 0.17 4e-05", f"headroom {cell} 16 0.26 0.46 0.62 0.22 0.16 0.17 2e-05")
    with pytest.raises(figures.MeasureError, match="source replicas of r1"):
        array_post.smallest_margins(array_post.read_headroom(log))


def test_one_switch_replica_off_by_its_mismatch_passes():
    print("headroom: one switch replica 35 % off its cell, as mismatch at ff_cold can put it, passes")

    def drift(values):
        values[8] = 54e-6
        return values

    smallest = array_post.smallest_margins(array_post.read_headroom(headroom_log((("r2c1", 31), drift))))
    assert smallest[("source", 31)][0] == pytest.approx(0.04)
