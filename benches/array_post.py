"""Unit-cell error of the array bench from the eight cell currents it printed."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402


def main():
    log = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text(errors="replace")
    currents = [figures.printed(log, f"cell_current_{cell}") for cell in range(8)]
    print(f"unit_error_pct = {figures.unit_error_pct(currents):.5f}")


if __name__ == "__main__":
    figures.run_post(main, "array_post")
