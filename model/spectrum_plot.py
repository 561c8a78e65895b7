#!/usr/bin/env python3
"""WADQ model output spectrum."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "plots"))
from runs import commit  # noqa: E402
from spectrum import CENTRE_BIN, POINTS, power_spectrum  # noqa: E402
from wadq_model import FULL_SCALE_POWER, LOOP, NOMINAL_CELLS, OSR, seed_runs  # noqa: E402

SEED = 0
COMMAND = "make spectrum (python3 model/spectrum_plot.py doc/model_spectrum.png)"


def spectra():
    """Output spectra in dBFS per bin for rotation and thermometer, one seed of 1 % cells."""
    runs = seed_runs(NOMINAL_CELLS, ((16, 0), (16, 0)), 0.0, ("rotation", "swapped_thermometer"), 0.01, [SEED])
    return {selection: 10 * np.log10(np.fft.fftshift(power_spectrum(records[0][0])) / FULL_SCALE_POWER + 1e-30)
            for selection, records in runs.items()}


def main(argv):
    if len(argv) != 2:
        print("usage: spectrum_plot.py PLOT.png", file=sys.stderr)
        return 2
    result = spectra()
    frequency = np.fft.fftshift(np.fft.fftfreq(POINTS))
    edges = (CENTRE_BIN / POINTS - 0.5 / OSR, CENTRE_BIN / POINTS + 0.5 / OSR)

    figure, (wide, close) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=90)
    for axes, span in ((wide, (-0.5, 0.5)), (close, (0.22, 0.28))):
        shown = (frequency >= span[0]) & (frequency <= span[1])
        axes.plot(frequency[shown], result["swapped_thermometer"][shown], color="C3", linewidth=0.4,
                  label="thermometer")
        axes.plot(frequency[shown], result["rotation"][shown], color="C0", linewidth=0.4, label="rotation")
        axes.axvspan(*edges, color="grey", alpha=0.2, label=f"band, OSR {OSR}")
        axes.set(xlim=span, ylim=(-170, 5), xlabel="frequency (fs)", ylabel="dBFS per bin")
        axes.grid(alpha=0.3)
    wide.set_title("output spectrum, 1 % cells, seed 0", fontsize=9)
    close.set_title("around +fs/4", fontsize=9)
    close.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, f"numpy model, out-of-band gain {LOOP.gain:g}, {COMMAND}, commit {commit()}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(argv[1])
    print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
