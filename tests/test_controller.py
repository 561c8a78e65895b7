"""The controller's RTL against the cycle reference, and the reference's rotation rule."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from controller import Rotation, trim_word  # noqa: E402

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
    index = next(number for number, line in enumerate(lines) if not line.startswith("#") and line.split()[13] == "1")
    words = lines[index].split()
    words[7] = format(int(words[7], 16) ^ 1, "x")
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
