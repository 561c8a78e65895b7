"""Settling and ring handover figures of the settle bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
import stimuli  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    level = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    log = (folder / "run.log").read_text(errors="replace")
    waves = figures.read_table(folder / "settle.txt")
    waves = {name.replace("v(", "").replace(")", ""): values for name, values in waves.items()}
    lsb = figures.lsb_volts(figures.printed(log, "load_ohms"))
    steps = stimuli.SETTLE_STEPS

    # Edges that take a new selection, measured at the CLK pin
    first = stimuli.rise(stimuli.SETTLE_FIRST_EDGE) + stimuli.PERIOD / 2
    edges = [edge for edge in figures.crossings(waves["time"], waves["clk"], level) if edge > first][:len(steps) - 1]

    # Settled levels at the ends of the first and the last hold
    settled = {}
    for moment, codes in ((edges[0] - 0.1e-9 if edges else first, steps[0]), (waves["time"][-1], steps[-1])):
        for index, channel in enumerate("IQ"):
            settled[(channel, codes[index])] = figures.differential(waves, channel, moment)
    print("settle: settled levels " + ", ".join(f"{channel} code {code}: {value * 1e3:.2f} mV" for (channel, code), value in settled.items()))

    errors = figures.settle_errors(waves, edges, steps, settled, lsb)
    for index, error in enumerate(errors):
        print(f"step {index // 2 + 1} {'IQ'[index % 2]} error {error:.4f} LSB")
    print(f"error_lsb = {max(errors):.4f}")

    # Ring handovers of a channel that keeps its code
    handovers = figures.handover_excursions(waves, edges, steps, settled, lsb)
    for edge, channel, code, excursion in handovers:
        print(f"handover at {edge * 1e9:.2f} ns: {channel} at code {code}, excursion {excursion:.4f} LSB")
    print(f"handover_lsb = {max(excursion for *_, excursion in handovers):.4f}")


if __name__ == "__main__":
    figures.run_post(main, "settle_post")
