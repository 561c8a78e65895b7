"""Figures of the start-up bench: trim time, and each ring's full scale before and after the trim."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
import stimuli  # noqa: E402

DECISIONS_PER_RING = 10


def currents_at(waves, moment):
    time = waves["time"]
    return (figures.value_at(time, waves["i(vprobe_outip)"], moment), figures.value_at(time, waves["i(vprobe_tref)"], moment))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    level = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    waves = figures.read_table(folder / "startup.txt")
    time = waves["time"]

    enable = figures.crossings(time, waves["v(en)"], level)
    ready = figures.crossings(time, waves["v(ready)"], level)
    if not enable or not ready:
        raise figures.MeasureError("enable or READY never rose")
    print(f"trim_cycles = {(ready[0] - enable[0]) / stimuli.PERIOD:.2f}")
    print(f"fault = {int(figures.value_at(time, waves['v(fault)'], ready[0] + 2e-9) > level)}")

    # Before the trim: each ring at code 16 just before its first decision
    compares = figures.crossings(time, waves["v(xdut.cmpclk)"], level)
    if len(compares) < 2 * DECISIONS_PER_RING:
        raise figures.MeasureError(f"{len(compares)} comparisons, not {2 * DECISIONS_PER_RING}")
    untrimmed = [currents_at(waves, compares[index] - 0.2e-9) for index in (0, DECISIONS_PER_RING)]
    errors = [figures.fs_error_pct([ring], reference)[1] for ring, reference in untrimmed]
    for ring, error in enumerate(errors, 1):
        print(f"fs_error_untrimmed_ring{ring}_pct = {error:.4f}")
    print(f"fs_error_untrimmed_pct = {max(map(abs, errors)):.4f}")

    # After the trim: ring 1 serves I in the first sample after READY, then the rings alternate
    falls = [edge for edge in figures.crossings(time, waves["v(clk)"], level, rising=False) if edge > ready[0] - 5e-9]
    rises = figures.crossings(time, waves["v(clk)"], level)
    trimmed = {}
    for index, edge in enumerate(falls):
        if stimuli.code_at("startup", edge)[0] != 8:
            continue
        after = [moment for moment in rises if moment > edge]
        if not after or after[0] + 9e-9 > time[-1]:
            break
        trimmed[index % 2 + 1] = currents_at(waves, after[0] + 9e-9)[0]
    if sorted(trimmed) != [1, 2]:
        raise figures.MeasureError("no full-scale sample of both rings after READY")

    # The reference is off after READY, so its current is the one delivered at the last comparison
    reference = currents_at(waves, compares[-1] - 0.2e-9)[1]
    errors = [figures.fs_error_pct([trimmed[ring]], reference)[1] for ring in (1, 2)]
    for ring, error in enumerate(errors, 1):
        print(f"fs_current_ring{ring}_ua = {trimmed[ring] * 1e6:.4f}")
        print(f"fs_error_ring{ring}_pct = {error:.4f}")
    print(f"reference_current_ua = {reference * 1e6:.4f}")
    print(f"fs_error_pct = {max(map(abs, errors)):.4f}")


if __name__ == "__main__":
    figures.run_post(main, "startup_post")
