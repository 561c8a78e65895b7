"""Unit-cell mismatch over the fixed-seed samples."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SAMPLES = 16
SIGMA_LIMIT_PCT = 1.0


def make_plot(png, reuse):
    command = runs.signoff_command("array", CORNERS, cores=2)
    if not reuse:
        runs.run_bench(command)

    # Cell 0 of ring 1 in every sample, from the cell currents each run printed
    errors, views = {}, set()
    for corner in CORNERS:
        folders = runs.sample_folders("array", corner)
        if len(folders) != SAMPLES:
            raise runs.PlotError(f"{len(folders)} samples at {corner}, not {SAMPLES}")
        views.add(runs.view(folders))
        errors[corner] = runs.unit_errors(folders)
        print(f"plots: {corner} sigma {runs.sigma(errors[corner]):.3f} % over {SAMPLES} samples")
    if len(views) != 1:
        raise runs.PlotError("the corners simulated different views of the array")

    figure, axes = plt.subplots(figsize=(8, 4.6))
    figure.suptitle(f"Unit mismatch, {SAMPLES} samples at {', '.join(CORNERS)}, {views.pop()}", fontsize=11)
    figure.text(0.5, 0.9, runs.stamp(command), ha="center", fontsize=7, color="0.35")

    # Samples of each corner side by side, with the sigma band around zero
    width = SAMPLES + 4
    for number, corner in enumerate(CORNERS):
        left = number * width
        positions = [left + sample for sample in range(SAMPLES)]
        spread = runs.sigma(errors[corner])
        axes.fill_between([left - 0.5, left + SAMPLES - 0.5], -spread, spread, color="tab:blue", alpha=0.15, linewidth=0)
        for level in (-spread, spread):
            axes.plot([left - 0.5, left + SAMPLES - 0.5], [level, level], color="tab:blue", linewidth=1)
        axes.plot(positions, errors[corner], "o", color="tab:blue", markersize=4)
        axes.text(left + SAMPLES / 2 - 0.5, 1.45, f"σ = {spread:.2f} %", ha="center", fontsize=9)

    for level in (-SIGMA_LIMIT_PCT, SIGMA_LIMIT_PCT):
        axes.axhline(level, color="tab:red", linestyle="--", linewidth=1)
    axes.plot([], [], "o", color="tab:blue", markersize=4, label="one sample")
    axes.plot([], [], color="tab:blue", linewidth=1, label=f"±σ of the {SAMPLES} samples")
    axes.plot([], [], color="tab:red", linestyle="--", linewidth=1, label=f"limit of σ, {SIGMA_LIMIT_PCT:g} %")
    axes.legend(loc="lower center", fontsize=8, ncol=3)

    axes.set_xticks([number * width + SAMPLES / 2 - 0.5 for number in range(len(CORNERS))])
    axes.set_xticklabels([f"{corner}\n(samples 1 to {SAMPLES})" for corner in CORNERS], fontsize=9)
    axes.set_xlim(-2, len(CORNERS) * width - 2)
    axes.set_ylim(-2.3, 1.8)
    axes.set_ylabel("cell 0 of ring 1 against its ring (%)")
    axes.grid(True, axis="y", linewidth=0.3)

    figure.tight_layout(rect=(0, 0, 1, 0.9))
    runs.save(figure, png)


if __name__ == "__main__":
    runs.command_line(make_plot, "unit_mismatch.py")
