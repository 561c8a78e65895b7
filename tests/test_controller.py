"""The controller's RTL against the cycle reference, and the reference's rotation rule."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import numpy as np  # noqa: E402
from controller import CELLS, Merged, Rotation, Shaper, Thermometer, trim_word  # noqa: E402

VECTORS = ROOT / "tests/cases/controller_vectors.txt"


def run_bench(tmp_path, vectors):
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/wadq_ctrl.sv"),
                    str(ROOT / "tests/controller/tb_wadq_ctrl.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+vectors={vectors}"], capture_output=True, text=True, timeout=120)
    print(done.stdout)
    return done


def figure(text, name):
    for line in text.splitlines():
        if line.startswith(f"controller: {name} = "):
            return int(line.rsplit("=", 1)[1])
    raise AssertionError(f"no {name} in the bench's output")


def test_vectors_are_current(tmp_path):
    fresh = tmp_path / "vectors.txt"
    subprocess.run([sys.executable, str(ROOT / "model/controller_vectors.py"), str(fresh)], check=True, capture_output=True)
    assert fresh.read_text() == VECTORS.read_text()


def test_rtl_matches_reference(tmp_path):
    done = run_bench(tmp_path, VECTORS)
    assert done.returncode == 0
    assert figure(done.stdout, "vectors") > 1000
    assert figure(done.stdout, "failures") == 0
    assert figure(done.stdout, "unknown_outputs") == 0


def test_bench_catches_a_changed_output(tmp_path):
    lines = VECTORS.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if not line.startswith("#") and line.split()[14] == "1")
    words = lines[index].split()
    words[8] = format(int(words[8], 16) ^ 1, "x")
    lines[index] = " ".join(words)
    changed = tmp_path / "changed.txt"
    changed.write_text("\n".join(lines) + "\n")
    assert figure(run_bench(tmp_path, changed).stdout, "failures") == 1


@pytest.mark.parametrize("text", ["# header only\n", "1 1 4 4 0 ff zz\n"])
def test_bench_refuses_bad_vectors(tmp_path, text):
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    done = run_bench(tmp_path, bad)
    assert done.returncode != 0 or "failures = 0" not in done.stdout


def test_bench_refuses_a_missing_file(tmp_path):
    done = run_bench(tmp_path, tmp_path / "missing.txt")
    assert done.returncode != 0 or "cannot open" in done.stdout
    assert "failures = 0" not in done.stdout


def cells(mask):
    return [cell for cell in range(8) if mask >> cell & 1]


def test_rotation_rule_by_hand():
    rotation = Rotation()
    # Ring 1 serves I first, reverses to counter-clockwise and takes cells 7, 6, 5
    ch, pol = rotation.sample(3, 2)
    assert ch == 0x00FF
    assert cells(pol & 0xFF) == [5, 6, 7]
    assert cells(pol >> 8) == [0, 1]
    # Ring 2 now serves I: it reverses and starts on its last cell (1)
    ch, pol = rotation.sample(2, 4)
    assert ch == 0xFF00
    assert cells(pol >> 8) == [0, 1]
    # Ring 1 serves Q and carries on counter-clockwise from cell 4
    assert cells(pol & 0xFF) == [1, 2, 3, 4]


def test_rotation_clamps_and_empty_codes():
    rotation = Rotation()
    ch, pol = rotation.sample(15, 0)
    assert pol == 0x00FF
    ch, pol = rotation.sample(0, 9)
    assert pol == 0x00FF and ch == 0xFF00


def test_trim_word_applies_half_steps():
    assert trim_word(18 + 15 + 1) == 17
    assert trim_word(16 + 12 + 1) == 14 | 1 << 5
    assert trim_word(63) == 31 | 1 << 5


def test_thermometer_keeps_the_rings():
    print("thermometer: ring 1 on I with cells 0-2 to +, ring 2 on Q with cells 0-4 to +, twice")
    thermometer = Thermometer()
    for _ in range(2):
        ch, pol = thermometer.sample(3, 5)
        assert (ch, pol) == (0x00FF, 0x1F07)
    assert thermometer.sample(12, 0) == (0x00FF, 0x00FF)


def contributions(ch, pol):
    return [(1 if ch >> cell & 1 else 1j) * (1 if pol >> cell & 1 else -1) for cell in range(16)]


def test_merged_by_hand():
    print("merged from reset: code (8, 0) and code (4, 4)")
    merged = Merged()
    ch, pol = merged.sample(8, 0)
    assert bin(ch).count("1") == 8
    assert all(value in (1, -1j) for value in contributions(ch, pol))
    ch, pol = merged.sample(4, 4)
    assert sum(contributions(ch, pol)) == 0
    merged.reset()
    assert all((shaper.i, shaper.q, shaper.toggle) == (0, 0, 1) for shaper in merged.shapers())
    assert merged.sample(8, 0) == Merged().sample(8, 0)


def test_shaper_limiter_by_hand():
    print("limiter: nearest value of the part's parity within reach, ties to the toggle")

    # Take an even part to +-2 when the state sits between 0 and 2
    shaper = Shaper(1, 0)
    assert shaper.split(2, 0, 4) == (2, 0)
    assert shaper.toggle == -1

    # Flip the side at the next tie
    shaper = Shaper(1, 0, -1)
    assert shaper.split(2, 0, 4) == (0, 0)
    assert shaper.toggle == 1

    # Hold each part within min(x, size - x), where no tie arises
    shaper = Shaper(1, -1)
    assert shaper.split(0, 4, 4) == (0, 0)
    assert shaper.toggle == 1

    # Follow the state when it has the part's parity
    shaper = Shaper(1, -1)
    assert shaper.split(3, 5, 8) == (1, -1)

    # Break a pair's tie with the toggle as well
    shaper = Shaper(1, 1)
    assert shaper.pair(-1) == (1, -1)
    assert shaper.toggle == -1
    assert Shaper(1, 1, -1).pair(-1) == (-1, 1)


def reachable(moves):
    seen, todo = {(0, 0, 1)}, [(0, 0, 1)]
    while todo:
        state = todo.pop()
        for move in moves:
            shaper = Shaper(*state)
            move(shaper)
            after = (shaper.i, shaper.q, shaper.toggle)
            if after not in seen:
                assert len(seen) < 100, "shaper state unbounded"
                seen.add(after)
                todo.append(after)
    return seen


def test_merged_shaper_states_are_bounded_for_any_codes():
    print("every state and toggle that a shaper reaches from reset, over every input a block can see")
    pairs = reachable([lambda shaper, slope=slope: shaper.pair(slope) for slope in (-1, 1)])
    flops = CELLS * math.ceil(math.log2(len(pairs)))
    assert max(max(abs(i), abs(q)) for i, q, _ in pairs) == 2
    print(f"  pairs: {len(pairs)} states")
    for size in (2, 4, 8):
        blocks = reachable([lambda shaper, count_i=count_i, count_q=count_q, size=size:
                            shaper.split(count_i, count_q, size)
                            for count_i in range(size + 1) for count_q in range(size + 1)])
        print(f"  blocks of {size} pairs: {len(blocks)} states")
        assert max(max(abs(i), abs(q)) for i, q, _ in blocks) == 1
        flops += (CELLS // size) * math.ceil(math.log2(len(blocks)))
    print(f"  shaper flops, a joint code a shaper: {flops}")
    assert flops == 67


def test_merged_over_a_long_random_record():
    samples = 100_000
    print(f"merged, {samples} random codes 0..8: sums, channels, pairs, shaper states and channel changes")
    draw = np.random.default_rng(11)
    merged = Merged()
    peak_block = peak_pair = 0
    changes, last = [], None
    for code_i, code_q in draw.integers(0, 9, (samples, 2)).tolist():
        ch, pol = merged.sample(code_i, code_q)
        assert sum(contributions(ch, pol)) == complex(2 * code_i - 8, 2 * code_q - 8)
        assert bin(ch).count("1") == 8
        assert (ch ^ ch >> 8) & 0xFF == 0xFF
        peak_block = max(peak_block, *(max(abs(shaper.i), abs(shaper.q)) for shaper in merged.blocks))
        peak_pair = max(peak_pair, *(max(abs(shaper.i), abs(shaper.q)) for shaper in merged.pairs))
        if last is not None:
            changes.append(bin(ch ^ last).count("1"))
        last = ch
    print(f"  largest state part: blocks {peak_block}, pairs {peak_pair}")
    print(f"  cells changing channel a sample: mean {np.mean(changes):.2f}, {min(changes)} to {max(changes)}")
    assert peak_block == 1
    assert peak_pair == 2


def test_merged_clamps_codes_above_eight():
    merged, clamped = Merged(), Merged()
    for code_i, code_q in ((15, 0), (9, 12), (3, 10)):
        assert merged.sample(code_i, code_q) == clamped.sample(min(code_i, 8), min(code_q, 8))
