"""Trim DAC step record over mismatch."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import MeasureError, printed, read_samples  # noqa: E402
from offset_record import mean_sigma  # noqa: E402

STEP_UA = 0.2
CELL_UA = 40.0
HALF = 32
CHECKED = (14, 15, 16, 17)
READ = (0, 14, 15, 16, 17, 18, 31, HALF)
LOW, HIGH = 0.5, 1.5


# Samples

def read_sample(text):
    """Output currents (uA) by code, code 16 with the half step listed as 32, from one run's log."""
    currents = {code: printed(text, f"current_ua_code{code}") for code in READ}
    if not all(math.isfinite(value) for value in currents.values()):
        raise MeasureError("a current is not a number")
    return currents


def read_corner(folder, corner):
    return read_samples(folder, corner, read_sample)


# Statistics

def step(currents, code):
    """The step from code to code + 1, in nominal steps."""
    return (currents[code + 1] - currents[code]) / STEP_UA


def step_rows(samples, checked=CHECKED):
    """Mean, sigma and the 3 sigma ends of each checked step, and whether every end lies in range."""
    rows = []
    for code in checked:
        values = [step(currents, code) for currents in samples]
        mean, sigma = mean_sigma(values)
        low, high = mean - 3 * sigma, mean + 3 * sigma
        rows.append((code, mean, sigma, low, high, LOW <= low and high <= HIGH))
    return rows


def range_rows(samples):
    """Mean output at codes 0, 16 and 31 in % of one cell, and the half step in nominal steps."""
    rows = []
    for name, values in (("code 0 (% of a cell)", [100 * currents[0] / CELL_UA for currents in samples]),
                         ("code 16 (% of a cell)", [100 * currents[16] / CELL_UA for currents in samples]),
                         ("code 31 (% of a cell)", [100 * currents[31] / CELL_UA for currents in samples]),
                         ("half step (steps)", [(currents[HALF] - currents[16]) / STEP_UA for currents in samples])):
        rows.append((name, *mean_sigma(values)))
    return rows


def main(folder, output, corners):
    print(f"progress: reading samples in {folder}")
    lines = ["Trim DAC step record", "",
             f"One step is {STEP_UA} uA (0.5 % of a {CELL_UA:.0f} uA cell). A step passes when its mean +- 3 sigma lies in {LOW} to {HIGH} steps.",
             "Schematic, fixed seeds, trim DAC into the ring reference of the array with the bias from 40 uA.", ""]
    verdict = True
    for corner in corners:
        samples = read_corner(folder, corner)
        print(f"progress: {corner}, {len(samples)} samples")
        lines += [f"{corner}, {len(samples)} samples", "",
                  f"{'step':<10} {'mean':>7} {'sigma':>7} {'-3 sigma':>9} {'+3 sigma':>9}  result"]
        for code, mean, sigma, low, high, inside in step_rows(samples):
            verdict &= inside
            lines.append(f"{code:>2} to {code + 1:<4} {mean:>7.3f} {sigma:>7.3f} {low:>9.3f} {high:>9.3f}  {'pass' if inside else 'FAIL'}")
        worst = max(abs(step(currents, code) - 1) for currents in samples for code in CHECKED)
        lines += [f"largest error of a checked step in any sample: {worst:.3f} steps", ""]
        lines += [f"{name:<22} mean {mean:8.3f}, sigma {sigma:6.3f}" for name, mean, sigma in range_rows(samples)]
        lines.append("")
    lines.append(f"steps_within_range = {int(verdict)}")
    Path(output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"progress: wrote {output}")
    return verdict


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: trim_record.py RUN_FOLDER OUTPUT CORNER...")
    try:
        passed = main(sys.argv[1], sys.argv[2], sys.argv[3:])
    except MeasureError as error:
        sys.exit(f"trim record: {error}")
    if not passed:
        sys.exit("trim record: a checked step reaches past 0.5 to 1.5 steps at 3 sigma")
