"""Settling of the full-scale steps at ss_hot."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402

CORNER = "ss_hot"
COLOURS = {"I": "tab:blue", "Q": "tab:orange"}


def make_plot(png, reuse):
    command = runs.signoff_command("settle", [CORNER], samples=0)
    if not reuse:
        runs.run_bench(command)
    folder = runs.run_folder("settle", CORNER)
    view = runs.view([folder])
    lsb, curves = runs.settle_curves(folder)
    runs.check_settle_post(folder, curves)
    stepped = [curve for curve in curves if curve["stepped"]]
    worst = max(stepped, key=lambda curve: curve["at_sample"])
    print(f"plots: {len(stepped)} full-scale steps, LSB {lsb * 1e3:.2f} mV, worst {worst['at_sample']:.4f} LSB at 4 ns "
          f"({worst['channel']}, step {worst['step']})")

    figure, (whole, close) = plt.subplots(1, 2, figsize=(8, 4.4), sharex=True)
    figure.suptitle(f"Full-scale steps after the CLK edge, {CORNER}, {view}", fontsize=11)
    figure.text(0.5, 0.915, runs.stamp(command), ha="center", fontsize=7, color="0.35")

    # Every step on both scales, the held channel in grey
    for axes in (whole, close):
        for curve in curves:
            time_ns = [moment * 1e9 for moment in curve["time"]]
            if curve["stepped"]:
                axes.plot(time_ns, curve["error"], color=COLOURS[curve["channel"]], linewidth=0.9)
            else:
                axes.plot(time_ns, curve["error"], color="0.6", linewidth=0.8, linestyle=":")
        axes.axvline(runs.SAMPLE_AFTER * 1e9, color="k", linewidth=0.8, linestyle="--")
        axes.axhspan(-runs.SETTLE_BAND_LSB, runs.SETTLE_BAND_LSB, color="tab:green", alpha=0.15, linewidth=0)
        axes.set_xlabel("time after CLK edge (ns)")
        axes.grid(True, linewidth=0.3)

    whole.set_xlim(0, 10)
    whole.set_ylim(-9, 9)
    whole.set_ylabel("output minus settled value (LSB)")
    whole.set_title(f"whole step (1 LSB = {lsb * 1e3:.1f} mV differential)", fontsize=9)
    whole.plot([], [], color=COLOURS["I"], label="I: OUTIP - OUTIN")
    whole.plot([], [], color=COLOURS["Q"], label="Q: OUTQP - OUTQN")
    whole.plot([], [], color="0.6", linestyle=":", label="channel held")
    whole.legend(loc="upper right", fontsize=8)

    close.set_ylim(-0.3, 0.3)
    close.set_title("near the sampling instant", fontsize=9)
    close.text(4.1, 0.26, "4 ns sampling instant", fontsize=8)
    close.text(9.9, runs.SETTLE_BAND_LSB + 0.01, "±0.1 LSB", fontsize=8, ha="right", color="tab:green")
    close.annotate(f"worst {worst['at_sample']:.4f} LSB\n({worst['channel']}, step {worst['step']}, "
                   f"code {worst['codes'][0]} to {worst['codes'][1]})",
                   xy=(4, runs.figures.value_at(worst["time"], worst["error"], runs.SAMPLE_AFTER)),
                   xytext=(5.2, -0.24), fontsize=8,
                   arrowprops={"arrowstyle": "->", "linewidth": 0.6})

    figure.tight_layout(rect=(0, 0, 1, 0.92))
    runs.save(figure, png)


if __name__ == "__main__":
    runs.command_line(make_plot, "settling_ss_hot.py")
