"""Unit-cell errors of the array bench from the sixteen cell currents it printed."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402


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


if __name__ == "__main__":
    figures.run_post(main, "array_post")
