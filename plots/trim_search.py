"""Start-up trim search at tt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402

CORNER = "tt"
COLOURS = {(1, 0): "tab:blue", (1, 1): "tab:cyan", (2, 0): "tab:red", (2, 1): "tab:orange"}
APPLY_SPAN = 0.12e-6


def make_plot(png, reuse):
    command = runs.signoff_command("trim", [CORNER], samples=0)
    if not reuse:
        runs.run_bench(command)
    folder = runs.run_folder("trim", CORNER)
    view = runs.view([folder])
    search = runs.trim_search(folder)
    results = search["figures"]
    period = runs.trim_post.DECISION_PERIOD
    first = runs.trim_post.FIRST_STEP
    for (ring, order), code in search["codes"].items():
        print(f"plots: ring {ring} SWAP {'high' if order else 'low'} ended at code {code}")
    for ring, applied in search["applied"].items():
        print(f"plots: ring {ring} applied {applied:g} codes, full scale {results[f'fs_error_ring{ring}_pct']:+.3f} %")

    figure, (codes, comparator) = plt.subplots(2, 1, figsize=(8, 5.6), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    figure.suptitle(f"Trim search of both rings in both input orders, {CORNER}, {view}", fontsize=11)
    figure.text(0.5, 0.925, runs.stamp(command), ha="center", fontsize=7, color="0.35")

    # Trial code held through each decision, and the comparator level read at its end
    end = first
    for (ring, order), colour in COLOURS.items():
        rows = [row for row in search["decisions"] if row[0] == ring and row[1] == order]
        if len(rows) != len(runs.trim_post.BITS):
            raise runs.PlotError(f"{len(rows)} decisions of ring {ring} SWAP {order}, not {len(runs.trim_post.BITS)}")
        label = f"ring {ring}, SWAP {'high' if order else 'low'}: code {search['codes'][ring, order]}"
        for number, (_, _, bit, trial, level, supply, moment, kept) in enumerate(rows):
            start = moment - runs.trim_post.DECISION_READ
            codes.plot([start * 1e6, (start + period) * 1e6], [trial, trial], color=colour, linewidth=2,
                       label=label if number == 0 else None)
            codes.plot(moment * 1e6, trial, marker="o", color=colour, markersize=5,
                       markerfacecolor=colour if kept else "white")
            comparator.plot(moment * 1e6, level, marker="o", color=colour, markersize=5,
                            markerfacecolor=colour if kept else "white")
            end = max(end, start + period)
        if order:
            codes.axvspan((rows[0][6] - runs.trim_post.DECISION_READ) * 1e6, (rows[-1][6] - runs.trim_post.DECISION_READ + period) * 1e6,
                          color="0.92", linewidth=0)
            comparator.axvspan((rows[0][6] - runs.trim_post.DECISION_READ) * 1e6, (rows[-1][6] - runs.trim_post.DECISION_READ + period) * 1e6,
                               color="0.92", linewidth=0)

    # Applied code of each ring after its two searches, side by side
    for number, ring in enumerate((1, 2)):
        applied = search["applied"][ring]
        left = end + number * APPLY_SPAN / 2
        codes.plot([left * 1e6, (left + APPLY_SPAN / 2) * 1e6], [applied, applied], color="k", linewidth=2,
                   solid_capstyle="butt" if number else "projecting")
        codes.text((left + APPLY_SPAN / 4) * 1e6, applied + 0.4, f"R{ring}", ha="center", fontsize=7)
        print(f"plots: ring {ring} before trim {results[f'fs_error_untrimmed_ring{ring}_pct']:+.3f} % at code 16")
    codes.text((end + APPLY_SPAN / 2) * 1e6, min(search["applied"].values()) - 1.1, "applied", ha="center", fontsize=8)
    summary = "\n".join(f"ring {ring} applied {search['applied'][ring]:g}: full scale "
                         f"{results[f'fs_error_untrimmed_ring{ring}_pct']:+.2f} % at code 16, "
                         f"{results[f'fs_error_ring{ring}_pct']:+.3f} % trimmed" for ring in (1, 2))
    codes.text(0.99, 0.03, summary, transform=codes.transAxes, ha="right", va="bottom", fontsize=7,
               bbox={"facecolor": "white", "edgecolor": "0.7", "linewidth": 0.5})

    codes.set_ylim(4, 21.5)
    codes.set_ylabel("trial code T (applied T + H/2)")
    codes.legend(loc="upper left", fontsize=7, ncol=2)
    codes.grid(True, linewidth=0.3)
    codes.set_title("filled: bit kept (ring weak), open: bit cleared; shaded: SWAP high", fontsize=8)

    supply = search["decisions"][0][5]
    comparator.axhline(supply / 2, color="0.5", linewidth=0.6, linestyle=":")
    comparator.set_ylim(-0.1 * supply, 1.15 * supply)
    comparator.set_ylabel("COMP at decision (V)")
    comparator.set_xlabel("time in the trim bench (us)")
    comparator.set_xlim(0, (end + APPLY_SPAN) * 1e6 + 0.02)
    comparator.grid(True, linewidth=0.3)

    figure.tight_layout(rect=(0, 0, 1, 0.93))
    runs.save(figure, png)


if __name__ == "__main__":
    runs.command_line(make_plot, "trim_search.py")
