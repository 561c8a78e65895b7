"""Unit-cell errors and cell headroom of the array bench."""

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
# A replica's own mismatch draw moves its current from its cell's: about 0.7 % sigma for the source
# and the cascode, but about 5 % for the 0.7 um2 switch. The limits refuse a replica of another size.
REPLICA_LIMIT_PCT = {"source": 5.0, "cascode": 5.0, "switch": 30.0}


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
    """vds less vdss of the source, the cascode and the switch of one cell, in volts.

    The replicas sit at the cell's node voltages, so each carries the cell's current, an eighth of
    its ring's; a replica that doesn't is not the unit's device, and its vdss is refused.
    """
    share = point["ring_current"] / 8
    if share <= 0:
        raise figures.MeasureError(f"ring current {point['ring_current']:.4g} A is not positive")
    for device in DEVICES:
        current = point[f"ids_{device}"]
        if abs(current / share - 1) * 100 > REPLICA_LIMIT_PCT[device]:
            raise figures.MeasureError(f"{device} replica carries {current:.4g} A against the cell's {share:.4g} A")
    return {
        "source": point["x"] - point["vdss_source"],
        "cascode": point["s"] - point["x"] - point["vdss_cascode"],
        "switch": point["output"] - point["s"] - point["vdss_switch"],
    }


def smallest_margins(points):
    """The smallest margin of each device over the sixteen cells, and its cell, by code."""
    result = {}
    for code in CODES:
        for device in DEVICES:
            cell = min(figures.CELL_NAMES, key=lambda name: margins(points[(name, code)])[device])
            result[(device, code)] = (margins(points[(cell, code)])[device], cell)
    return result


def main():
    log = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text(errors="replace")
    currents = {name: figures.printed(log, f"cell_current_{name}") for name in figures.CELL_NAMES}

    print("array: each cell against the other seven of its ring")
    errors = figures.ring_errors(currents)
    for name, error in errors.items():
        print(f"cell_error_{name}_pct = {error:.5f}")
    worst, error = figures.worst_cell(errors)
    print(f"worst_cell = {figures.CELL_NAMES.index(worst)}")
    print(f"worst_cell_error_pct = {abs(error):.5f}")
    print(f"unit_error_pct = {errors['r1c0']:.5f}")

    print("array: headroom of every cell at full scale, vds less vdss")
    points = read_headroom(log)
    for code in CODES:
        print(f"full_scale_output_{code}_v = {min(points[(cell, code)]['output'] for cell in figures.CELL_NAMES):.4f}")
    for (device, code), (margin, cell) in smallest_margins(points).items():
        print(f"{device}_margin_{code}_mv = {1000 * margin:.2f}")
        print(f"{device}_margin_{code}_cell = {figures.CELL_NAMES.index(cell)}")


if __name__ == "__main__":
    figures.run_post(main, "array_post")
