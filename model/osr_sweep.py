#!/usr/bin/env python3
"""WADQ model against OSR."""

import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "plots"))
from runs import commit  # noqa: E402
from loop import INPUT_DBFS, ideal_dac  # noqa: E402
from wadq_model import (LOOP, NOMINAL_CELLS, SEEDS, SIGMA, judge_runs, median, modulate,  # noqa: E402
                        reduction, seed_runs)
from spectrum import sndr  # noqa: E402

OSRS = (32, 64, 128, 256)
SELECTIONS = ("rotation", "swapped_thermometer", "printed")
COMMAND = "make osr-sweep (python3 model/osr_sweep.py doc/osr_sweep.txt doc/osr_sweep.png)"


def sweep():
    """One row per OSR: ideal SNDR, median SNDR of each selection and median in-band reductions."""
    runs = seed_runs(NOMINAL_CELLS, ((16, 0), (16, 0)), 0.0, SELECTIONS, SIGMA, SEEDS)
    ideal_codes = modulate(ideal_dac)[0]
    rows = []
    for osr in OSRS:
        judged = judge_runs(runs, osr)
        row = dict(osr=osr, ideal=sndr(ideal_codes, osr))
        row.update({selection: median(judged[selection], "sndr") for selection in SELECTIONS})
        row["reduction"] = reduction(judged, "error")
        row["reduction_printed"] = reduction(judged, "error", "printed")
        rows.append(row)
        print(f"osr {osr}: rotation {row['rotation']:.1f} dB, thermometer {row['swapped_thermometer']:.1f} dB, "
              f"reduction {row['reduction']:.1f} dB", flush=True)
    return rows


def write_table(rows, path):
    lines = [
        "WADQ model: SNDR and in-band DAC error against OSR",
        "",
        f"Written by {COMMAND} on commit {commit()}.",
        "Every figure comes from the numpy model, not from a circuit simulation.",
        f"Cells: 16 nominal 40 uA cells, each seed times (1 + {SIGMA:g} N(0,1)), seeds 0 to {len(SEEDS) - 1},",
        "each ring scaled back to 320 uA as the trim would do, no I/Q path mismatch.",
        f"Loop: fourth-order complex, NTF zeros three at +j and one at -j, out-of-band gain {LOOP.gain:g},",
        f"input {INPUT_DBFS:g} dBFS at 4095/16384 fs, 16384-point FFT with a Hann window.",
        "SNDR columns are medians over the seeds; reductions are medians of thermometer over each rule.",
        "",
        f"{'OSR':>5} {'ideal':>8} {'rotation':>9} {'thermo':>8} {'printed':>8} {'reduction':>10} {'printed':>8}",
        f"{'':>5} {'SNDR dB':>8} {'SNDR dB':>9} {'SNDR dB':>8} {'SNDR dB':>8} {'dB':>10} {'red. dB':>8}",
    ]
    for row in rows:
        lines.append(f"{row['osr']:>5} {row['ideal']:8.1f} {row['rotation']:9.1f} {row['swapped_thermometer']:8.1f} "
                     f"{row['printed']:8.1f} {row['reduction']:10.1f} {row['reduction_printed']:8.1f}")
    Path(path).write_text("\n".join(lines) + "\n")


def plot(rows, path):
    osrs = [row["osr"] for row in rows]
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=90)
    for key, label, style in (("ideal", "ideal DAC", "k:"), ("rotation", "rotation", "C0o-"),
                              ("swapped_thermometer", "thermometer", "C3s-"), ("printed", "printed rule", "C2^-")):
        left.plot(osrs, [row[key] for row in rows], style, label=label)
    left.set(xscale="log", xlabel="OSR", ylabel="SNDR (dB)", title="SNDR, median of seeds")
    left.legend(fontsize=7)
    right.plot(osrs, [row["reduction"] for row in rows], "C0o-", label="rotation")
    right.plot(osrs, [row["reduction_printed"] for row in rows], "C2^-", label="printed rule")
    right.axhline(20, color="grey", linewidth=0.8)
    right.set(xscale="log", xlabel="OSR", ylabel="dB", title="in-band DAC error below thermometer")
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.set_xticks(osrs, [str(osr) for osr in osrs])
        axes.minorticks_off()
        axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"numpy model, {COMMAND}, commit {commit()}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)


def main(argv):
    if len(argv) != 3:
        print("usage: osr_sweep.py TABLE.txt PLOT.png", file=sys.stderr)
        return 2
    start = time.time()
    rows = sweep()
    write_table(rows, argv[1])
    plot(rows, argv[2])
    print(f"wrote {argv[1]} and {argv[2]} in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
