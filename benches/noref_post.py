"""Figures of the start-up without a reference: FAULT, the search codes and the trim time."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
import whole_post  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    level = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    waves = figures.read_table(folder / "noref.txt")

    print("noref: reading the trim without a reference")
    print(f"trim_cycles = {whole_post.trim_cycles(waves, level):.2f}")
    for name, code in whole_post.search_codes(waves, level).items():
        print(f"search_code_{name} = {code}")
    fault, ready = whole_post.fault_after_ready(waves, level)
    print(f"reference_level_v = {figures.value_at(waves['time'], waves['v(tref)'], ready - 20e-9):.4f}")
    print(f"fault = {fault}")


if __name__ == "__main__":
    figures.run_post(main, "noref_post")
