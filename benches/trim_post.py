"""Figures of the trim bench: search codes, offsets and each ring's full scale after the trim."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import figures  # noqa: E402
from controller import FAULT_SPREAD  # noqa: E402

RINGS = (1, 2)
ORDERS = (0, 1)
BITS = (4, 3, 2, 1, 0)
START = 16
FIRST_STEP = 10e-9
DECISION_PERIOD = 60e-9
DECISION_READ = 59e-9
FIELDS = {"trim_decision": 7, "trim_untrimmed": 3, "trim_current": 8}


def parse_log(text):
    """The bench's own lines, by kind, with their numbers."""
    found = {kind: [] for kind in FIELDS}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in FIELDS:
            continue
        if len(words) != FIELDS[words[0]] + 1:
            raise figures.MeasureError(f"garbled line: {line.strip()}")
        try:
            found[words[0]].append([float(word) for word in words[1:]])
        except ValueError:
            raise figures.MeasureError(f"not a number in: {line.strip()}") from None
    expected = {"trim_decision": len(RINGS) * len(ORDERS) * len(BITS), "trim_untrimmed": len(RINGS), "trim_current": 3 * len(RINGS)}
    for kind, count in expected.items():
        if len(found[kind]) != count:
            raise figures.MeasureError(f"{len(found[kind])} lines {kind}, not {count}")
    return found


def replay_search(decisions, order):
    """Code of one successive-approximation search, replayed from its comparator levels.

    decisions holds (bit, trial, level, supply) from the most significant bit down. A decision
    keeps the trial bit when COMP xor SWAP says the ring is weak, as the controller does.
    """
    trial = START
    decided = None
    for number, (bit, printed_trial, level, supply) in enumerate(decisions):
        if bit != BITS[number]:
            raise figures.MeasureError(f"decision {number} is on bit {bit}, not {BITS[number]}")
        if printed_trial != trial:
            raise figures.MeasureError(f"the bench tried code {printed_trial:g} where the search tries {trial}")
        if 0.2 * supply < level < 0.8 * supply:
            raise figures.MeasureError(f"the comparator was undecided at code {trial} ({level:.3f} V)")
        weak = (level > supply / 2) != bool(order)
        decided = trial if weak else trial - (1 << bit)
        if bit:
            trial = decided | (1 << (bit - 1))
    if decided is None or len(decisions) != len(BITS):
        raise figures.MeasureError(f"{len(decisions)} decisions in a search, not {len(BITS)}")
    return decided


def half_steps(first, second):
    """Half steps that a ring applies after its two searches: T = steps >> 1, H = steps & 1."""
    return first + second + 1


def fault(first, second):
    """The controller's FAULT: a railed search, or codes more than the spread limit apart."""
    return min(first, second) == 0 or max(first, second) == 31 or abs(first - second) > FAULT_SPREAD


def check_timing(rows):
    """Each decision read after its comparator clock and before the next code step."""
    for number, row in enumerate(rows):
        step = FIRST_STEP + number * DECISION_PERIOD
        moment = row[6]
        if not step + DECISION_READ <= moment < step + DECISION_PERIOD:
            raise figures.MeasureError(f"decision {number} read at {moment * 1e9:.2f} ns, outside its window")


def trim_figures(text):
    """Every figure of one run, in print order, as (name, value) pairs."""
    found = parse_log(text)
    check_timing(found["trim_decision"])

    # Replay each search from its comparator levels
    codes = {}
    for ring in RINGS:
        for order in ORDERS:
            rows = [row for row in found["trim_decision"] if row[0] == ring and row[1] == order]
            decisions = [(int(row[2]), row[3], row[4], row[5]) for row in rows]
            codes[ring, order] = replay_search(decisions, order)
            yield f"code_ring{ring}_swap{order}", codes[ring, order]
    steps = {ring: half_steps(codes[ring, 0], codes[ring, 1]) for ring in RINGS}
    for ring in RINGS:
        yield f"half_steps_ring{ring}", steps[ring]

    # Before the trim, each ring at code 16
    untrimmed = {}
    for ring_number, ring_current, reference in found["trim_untrimmed"]:
        untrimmed[int(ring_number)] = figures.fs_error_pct([ring_current], reference)[1]
    if sorted(untrimmed) != list(RINGS):
        raise figures.MeasureError("no untrimmed current of both rings")
    for ring in RINGS:
        yield f"fs_error_untrimmed_ring{ring}_pct", untrimmed[ring]
    yield "fs_error_untrimmed_pct", max(map(abs, untrimmed.values()))

    # Each order's code plus a half step, and the final code, as the bench applied them
    errors, offsets, currents, references = {}, {}, {}, []
    for row in found["trim_current"]:
        ring, setting = int(row[0]), int(row[1])
        code, half = (row[2], row[3]) if ring == 1 else (row[4], row[5])
        if setting == 0:
            expected = (steps[ring] >> 1, steps[ring] & 1)
        elif setting in (1, 2):
            expected = (codes[ring, setting - 1], 1)
        else:
            raise figures.MeasureError(f"unknown setting {setting}")
        if (code, half) != expected:
            raise figures.MeasureError(f"ring {ring} held at T {code:g} H {half:g}, not T {expected[0]} H {expected[1]}")
        error = figures.fs_error_pct([row[6]], row[7])[1]
        if setting == 0:
            errors[ring], currents[ring] = error, row[6]
            references.append(row[7])
        else:
            offsets[ring, setting - 1] = error
    if sorted(errors) != list(RINGS) or len(offsets) != len(RINGS) * len(ORDERS):
        raise figures.MeasureError("a ring's final or offset current is missing")
    for ring in RINGS:
        for order in ORDERS:
            yield f"offset_ring{ring}_swap{order}_pct", offsets[ring, order]
    for ring in RINGS:
        yield f"fs_current_ring{ring}_ua", currents[ring] * 1e6
        yield f"fs_error_ring{ring}_pct", errors[ring]
    yield "reference_current_ua", sum(references) / len(references) * 1e6

    # A search that the controller flags leaves no trim to judge
    faulty = [ring for ring in RINGS if fault(codes[ring, 0], codes[ring, 1])]
    yield "fault", int(bool(faulty))
    if faulty:
        raise figures.MeasureError(f"FAULT: ring {faulty[0]} searches ended at {codes[faulty[0], 0]} and {codes[faulty[0], 1]}")
    yield "fs_error_pct", max(abs(errors[ring]) for ring in RINGS)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise figures.MeasureError(f"{log} was not written")
    for name, value in trim_figures(log.read_text(errors="replace")):
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    figures.run_post(main, "trim_post")
