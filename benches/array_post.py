"""Unit-cell errors of the array bench, and cell headroom of the headroom bench."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

CODES = (16, 31)
DEVICES = ("source", "cascode", "switch")
HEADROOM_FIELDS = ("x", "s", "output", "vdss_source", "vdss_cascode", "vdss_switch",
                   "ids_source", "ids_cascode", "ids_switch", "ring_current")
# A replica's own mismatch draw moves its current from its cell's, by up to 14 % sigma for a switch
# at ff_cold, so the check takes the mean of a ring's eight replicas against an eighth of the ring's
# current. The limit refuses a replica of another size.
REPLICA_LIMIT_PCT = 25.0


def read_headroom(log):
    """Each cell's full-scale operating point by (cell, code), from the bench's 'headroom' lines."""
    points = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "headroom":
            continue
        if len(words) != 3 + len(HEADROOM_FIELDS):
            raise figures.MeasureError(f"headroom line with {len(words) - 3} values: {line.strip()}")
        cell, code = words[1], words[2]
        if cell not in figures.CELL_NAMES or not re.fullmatch(r"\d+", code) or int(code) not in CODES:
            raise figures.MeasureError(f"headroom line for an unknown cell or code: {line.strip()}")
        try:
            values = [float(word) for word in words[3:]]
        except ValueError:
            raise figures.MeasureError(f"headroom line with a value that is not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise figures.MeasureError(f"headroom line with a value that is not finite: {line.strip()}")
        points[(cell, int(code))] = dict(zip(HEADROOM_FIELDS, values))
    missing = [f"{cell} at code {code}" for code in CODES for cell in figures.CELL_NAMES if (cell, code) not in points]
    if missing:
        raise figures.MeasureError(f"no headroom line for {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return points


def margins(point):
    """vds less vdss of the source, the cascode and the switch of one cell, in volts."""
    return {
        "source": point["x"] - point["vdss_source"],
        "cascode": point["s"] - point["x"] - point["vdss_cascode"],
        "switch": point["output"] - point["s"] - point["vdss_switch"],
    }


def check_replicas(points):
    """Refuse replicas whose mean current over a ring differs from an eighth of the ring's current.

    The replicas sit at their cells' node voltages, so each carries its cell's current but for its
    own mismatch; a replica that doesn't is not the unit's device, and its vdss is no measure.
    """
    for code in CODES:
        for ring in ("r1", "r2"):
            cells = [points[(name, code)] for name in figures.CELL_NAMES if name.startswith(ring)]
            share = sum(cell["ring_current"] for cell in cells) / len(cells) / 8
            if share <= 0:
                raise figures.MeasureError(f"ring {ring} current {8 * share:.4g} A at code {code} is not positive")
            for device in DEVICES:
                mean = sum(cell[f"ids_{device}"] for cell in cells) / len(cells)
                if abs(mean / share - 1) * 100 > REPLICA_LIMIT_PCT:
                    raise figures.MeasureError(f"{device} replicas of {ring} carry {mean:.4g} A against the cells' {share:.4g} A at code {code}")


def smallest_margins(points):
    """The smallest margin of each device over the sixteen cells, and its cell, by code."""
    check_replicas(points)
    result = {}
    for code in CODES:
        for device in DEVICES:
            cell = min(figures.CELL_NAMES, key=lambda name: margins(points[(name, code)])[device])
            result[(device, code)] = (margins(points[(cell, code)])[device], cell)
    return result


def unit_errors(log):
    currents = {name: figures.printed(log, f"cell_current_{name}") for name in figures.CELL_NAMES}
    print("array: each cell against the other seven of its ring")
    errors = figures.ring_errors(currents)
    for name, error in errors.items():
        print(f"cell_error_{name}_pct = {error:.5f}")
    worst, error = figures.worst_cell(errors)
    print(f"worst_cell = {figures.CELL_NAMES.index(worst)}")
    print(f"worst_cell_error_pct = {abs(error):.5f}")
    print(f"unit_error_pct = {errors['r1c0']:.5f}")


def headroom(log):
    print("headroom: every cell at full scale, vds less vdss")
    points = read_headroom(log)
    for code in CODES:
        print(f"full_scale_output_{code}_v = {min(points[(cell, code)]['output'] for cell in figures.CELL_NAMES):.4f}")
    for (device, code), (margin, cell) in smallest_margins(points).items():
        print(f"{device}_margin_{code}_mv = {1000 * margin:.2f}")
        print(f"{device}_margin_{code}_cell = {figures.CELL_NAMES.index(cell)}")


def main():
    if sys.argv[1:] not in ([], ["headroom"]):
        raise figures.MeasureError(f"usage: array_post.py [headroom], not {' '.join(sys.argv[1:])}")
    log = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text(errors="replace")
    if sys.argv[1:] == ["headroom"]:
        headroom(log)
    else:
        unit_errors(log)

if __name__ == "__main__":
    figures.run_post(main, "array_post")
