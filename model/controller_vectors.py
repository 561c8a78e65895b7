"""Write the controller's test vectors from the cycle reference.

Usage: python3 model/controller_vectors.py tests/cases/controller_vectors.txt
"""

import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from controller import (APPLY_CYCLES, DECISION_CYCLES, FAULT_SPREAD, ROTATION, SETTLE_CYCLES,  # noqa: E402
                        THERMOMETER, Controller)

FIELDS = "rst_n en di dq comp mode ch pol trim1 trim2 cmpclk swap drven refen ready fault".split()
TRIM_CYCLES = SETTLE_CYCLES + 20 * DECISION_CYCLES + APPLY_CYCLES + 4


class Comparator:
    """A ring's full scale meets the reference at trim code `match`; the offset moves that point by +-offset codes."""

    def __init__(self, match=(16.0, 16.0), offset=0.0, reference=True):
        self.match, self.offset, self.reference = match, offset, reference
        self.value = 0

    def decide(self, controller):
        out = controller.out
        if out.cmpclk:
            ring = controller.ring_under_trim()
            code = controller.trial_code()
            threshold = self.match[ring - 1] + (self.offset if not out.swap else -self.offset)
            short = self.reference and code < threshold
            self.value = int(short) ^ out.swap
        return self.value


class Writer:
    def __init__(self):
        self.controller = Controller()
        self.lines = []

    def run(self, cases, comparator, rst_n=1, en=1, mode=ROTATION):
        """cases: a list of (di, dq) pairs, one each cycle."""
        for di, dq in cases:
            comp = comparator.decide(self.controller)
            out = self.controller.edge(rst_n, en, di, dq, comp, mode)
            values = [rst_n, en, di, dq, comp, mode, out.ch, out.pol, out.trim1, out.trim2,
                      out.cmpclk, out.swap, out.drven, out.refen, out.ready, out.fault]
            self.lines.append(" ".join(f"{value:x}" for value in values))

    def comment(self, text):
        self.lines.append("# " + text)


def fs4_stream(cycles, amplitude=3.5):
    """Codes of an fs/4 complex tone: I follows cos, Q follows sin, around mid scale."""
    pattern = [(1, 0), (0, 1), (-1, 0), (0, -1)]
    return [(round(4 + amplitude * pattern[n % 4][0]), round(4 + amplitude * pattern[n % 4][1])) for n in range(cycles)]


def random_codes(generator, cycles, top=8):
    return [(generator.randrange(top + 1), generator.randrange(top + 1)) for _ in range(cycles)]


def modes(writer, generator):
    """Rotation and thermometer selection, their changes in operation and across the trim, and EN dropped in each.

    MODE 1, the merged mode, is left out: the RTL does not build it and selects rotation there.
    """
    idle = Comparator()

    # Trim in thermometer mode: MODE has no bearing until the first sample
    writer.comment("modes: trim with MODE thermometer, then thermometer from the first sample")
    writer.run([(4, 4)] * 3, idle, en=0, mode=THERMOMETER)
    writer.run([(4, 4)] * TRIM_CYCLES, Comparator((16.4, 15.1), 0.6), mode=THERMOMETER)
    if not writer.controller.out.ready:
        raise SystemExit("the trim in thermometer mode does not raise READY")

    writer.comment("modes: thermometer, random codes 0 to 15, both full scales and an fs/4 stream")
    writer.run([(generator.randrange(16), generator.randrange(16)) for _ in range(60)], idle, mode=THERMOMETER)
    writer.run([(0, 0), (8, 8), (0, 8), (8, 0)] + fs4_stream(16), idle, mode=THERMOMETER)

    # Mode changes in operation; rotation starts afresh after each thermometer run, and code 3 is rotation
    writer.comment("modes: changes in operation, runs of 1 to 24 samples")
    order = [ROTATION, THERMOMETER, ROTATION, 3, THERMOMETER, 3, ROTATION, THERMOMETER, ROTATION, 3, ROTATION]
    for mode in order:
        writer.run(random_codes(generator, generator.randrange(1, 25)), idle, mode=mode)
    writer.comment("modes: one-sample changes")
    for mode in [THERMOMETER, ROTATION, THERMOMETER, 3, THERMOMETER, THERMOMETER, ROTATION, 3, THERMOMETER, ROTATION]:
        writer.run(random_codes(generator, 1), idle, mode=mode)
    writer.comment("modes: MODE drawn at random from 0, 2 and 3 every sample")
    for _ in range(120):
        writer.run(random_codes(generator, 1, 15), idle, mode=generator.choice([ROTATION, THERMOMETER, 3]))

    # EN dropped in each mode; MODE changes while EN is low and during the trim
    for mode, trim_mode in ((THERMOMETER, THERMOMETER), (THERMOMETER, ROTATION), (ROTATION, THERMOMETER), (3, THERMOMETER)):
        writer.comment(f"modes: EN dropped in mode {mode}, trim in mode {trim_mode}, then mode {mode}")
        writer.run(random_codes(generator, 12), idle, mode=mode)
        writer.run([(4, 4)] * 2, idle, en=0, mode=mode)
        writer.run([(4, 4)] * 2, idle, en=0, mode=trim_mode)
        writer.run([(4, 4)] * TRIM_CYCLES, Comparator((15.8, 16.7), -0.9), mode=trim_mode)
        writer.run(random_codes(generator, 3), idle, mode=trim_mode)
        writer.run(random_codes(generator, 20, 15), idle, mode=mode)

    writer.comment("modes: EN dropped during the trim and mid-stream in thermometer mode")
    writer.run([(4, 4)] * 40, Comparator((16.2, 15.9), 0.4), mode=THERMOMETER)
    writer.run([(4, 4)] * 2, idle, en=0, mode=THERMOMETER)
    writer.run([(4, 4)] * TRIM_CYCLES, Comparator((16.2, 15.9), 0.4), mode=THERMOMETER)
    writer.run(random_codes(generator, 30), idle, mode=THERMOMETER)
    writer.run([(4, 4)], idle, en=0, mode=THERMOMETER)
    writer.run([(4, 4)] * TRIM_CYCLES, Comparator((16.2, 15.9), 0.4), mode=ROTATION)
    writer.run(fs4_stream(24), idle, mode=ROTATION)

    writer.comment("modes: reset in thermometer mode, released with enable high")
    writer.run([(4, 4)] * 2, idle, rst_n=0, mode=THERMOMETER)
    writer.run([(4, 4)] * TRIM_CYCLES, Comparator((16.6, 15.4), 0.8), mode=THERMOMETER)
    writer.run(random_codes(generator, 40), idle, mode=THERMOMETER)


def main(path):
    generator = random.Random(20261219)
    writer = Writer()
    idle = Comparator()

    writer.comment("reset with enable low")
    writer.run([(4, 4)] * 4, idle, rst_n=0, en=0)
    writer.run([(4, 4)] * 3, idle, en=0)

    writer.comment("trim: rings above and below the reference, comparator offset of 1.7 codes")
    writer.run([(4, 4)] * TRIM_CYCLES, Comparator((17.3, 14.6), 1.7))
    writer.comment("normal: codes 0 and 8 on both channels")
    writer.run([(0, 0)] * 6 + [(8, 8)] * 6 + [(0, 8)] * 5 + [(8, 0)] * 5, idle)
    writer.comment("normal: codes above 8 are taken as 8")
    writer.run([(code, 15 - code % 7) for code in range(9, 16)] * 2, idle)
    writer.comment("normal: random codes 0 to 15")
    writer.run([(generator.randrange(16), generator.randrange(16)) for _ in range(80)], idle)
    writer.comment("normal: fs/4 complex stream")
    writer.run(fs4_stream(32), idle)

    writer.comment("disable after READY, then trim with codes of odd difference")
    writer.run([(4, 4)] * 3, idle, en=0)
    writer.run([(4, 4)] * TRIM_CYCLES, Comparator((16.0, 20.2), 0.5))
    writer.run([(generator.randrange(9), generator.randrange(9)) for _ in range(20)], idle)

    writer.comment("rails: ring 1 always short of the reference, ring 2 never")
    writer.run([(4, 4)] * 3, idle, en=0)
    writer.run([(4, 4)] * TRIM_CYCLES, Comparator((40.0, -3.0), 0.0))

    writer.comment("codes of one ring more than 12 apart")
    writer.run([(4, 4)] * 3, idle, en=0)
    writer.run([(4, 4)] * TRIM_CYCLES, Comparator((16.0, 16.2), 7.0))

    # Spread cases around the limit, each ending with its FAULT state checked here
    cases = [
        ("one search of ring 1 railed at code 0, the other 2 codes away", Comparator((1.5, 16.0), -1.0), 1),
        (f"codes of ring 2 exactly {FAULT_SPREAD} apart", Comparator((16.0, 16.5), FAULT_SPREAD / 2), 0),
        (f"codes of ring 2 exactly {FAULT_SPREAD + 1} apart", Comparator((16.0, 16.5), (FAULT_SPREAD + 1) / 2), 1),
        (f"codes of ring 1 exactly {FAULT_SPREAD} apart", Comparator((16.5, 16.0), -FAULT_SPREAD / 2), 0),
    ]
    for text, comparator, fault in cases:
        writer.comment(text)
        writer.run([(4, 4)] * 3, idle, en=0)
        writer.run([(4, 4)] * TRIM_CYCLES, comparator)
        if writer.controller.out.fault != fault or not writer.controller.out.ready:
            raise SystemExit(f"vector case '{text}' ends with FAULT {writer.controller.out.fault}, not {fault}")

    writer.comment("missing reference")
    writer.run([(4, 4)] * 3, idle, en=0)
    writer.run([(4, 4)] * TRIM_CYCLES, Comparator(reference=False))

    writer.comment("enable dropped during the trim, then a full trim")
    writer.run([(4, 4)] * 3, idle, en=0)
    writer.run([(4, 4)] * 50, Comparator((15.2, 16.9), -1.2))
    writer.run([(4, 4)] * 4, idle, en=0)
    writer.run([(4, 4)] * TRIM_CYCLES, Comparator((15.2, 16.9), -1.2))
    writer.run(fs4_stream(16, 4.0), idle)

    writer.comment("reset in normal operation, released with enable high, then a full trim")
    writer.run([(4, 4)] * 2, idle, rst_n=0)
    writer.run([(4, 4)] * TRIM_CYCLES, Comparator((16.6, 15.4), 0.8))
    if not writer.controller.out.ready:
        raise SystemExit("the trim after a release with enable high does not raise READY")
    writer.run(fs4_stream(8, 4.0), idle)

    writer.comment("reset pulses shorter than the release")
    for length in (1, 2, 3):
        writer.run([(4, 4)] * length, idle, rst_n=0)
        writer.run([(4, 4)] * length, idle)
    writer.run([(4, 4)] * 6, idle)

    modes(writer, random.Random(20261221))

    header = ["# Generated by model/controller_vectors.py from the cycle reference in model/controller.py; do not edit.",
              "# One row a falling clock edge: inputs before the edge, outputs after it, hexadecimal.",
              "# " + " ".join(FIELDS)]
    Path(path).write_text("\n".join(header + writer.lines) + "\n")
    print(f"wrote {sum(not line.startswith('#') for line in writer.lines)} vectors to {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
