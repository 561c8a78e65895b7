"""Tests of the finger merge of the extracted array."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout/merge_fingers.py"

TWO_FINGERS = """* extracted
.subckt cell A G B VSS
X1 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.5p ps=3u w=1.25u l=0.25u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=1.25u l=0.25u pre_layout=0
C1 A VSS 1.5f
.ends cell
"""


def devices(text):
    return [merge_fingers.parse_device(line) for line in text.splitlines() if merge_fingers.parse_device(line)]


def test_two_fingers_in_either_order_become_two_copies():
    text, before, after = merge_fingers.merge(TWO_FINGERS)
    assert (before, after) == (2, 1)
    device = devices(text)[0]
    assert device["pins"] == ["A", "G", "B", "VSS"]
    parameters = {key: merge_fingers.number(value) for key, value in device["parameters"].items()}
    assert parameters["w"] == pytest.approx(1.25e-6)
    assert parameters["m"] == 2
    assert parameters["ad"] == pytest.approx(0.2e-12)
    assert parameters["as"] == pytest.approx(0.5e-12)
    assert parameters["pd"] == pytest.approx(1e-6)
    assert parameters["ps"] == pytest.approx(3e-6)
    assert "C1 A VSS 1.5f" in text


def test_fingers_with_other_junctions_stay_apart():
    outer = TWO_FINGERS.replace("ad=0.5p pd=3u as=0.2p", "ad=0.9p pd=3u as=0.2p")
    assert merge_fingers.merge(outer)[2] == 2
    reversed_drain = TWO_FINGERS.replace("ad=0.5p pd=3u as=0.2p ps=1u", "ad=0.2p pd=1u as=0.5p ps=3u")
    assert merge_fingers.merge(reversed_drain)[2] == 2


def test_shorted_dummies_are_dropped_and_other_devices_kept():
    netlist = TWO_FINGERS.replace(".ends cell", "X3 VSS VSS VSS VSS sg13_lv_nmos w=5u l=2.5u\n"
                                  "X4 A H B VSS sg13_lv_nmos w=1.25u l=0.25u\nX5 A G B VSS sg13_lv_nmos w=1.25u l=0.5u\n.ends cell")
    text, before, after = merge_fingers.merge(netlist)
    assert (before, after) == (5, 3)
    assert "X3 " not in text
    assert sorted(device["name"] for device in devices(text)) == ["X1", "X4", "X5"]


def test_unequal_finger_widths_stay_apart():
    netlist = TWO_FINGERS.replace("ps=1u w=1.25u", "ps=1u w=2u")
    text, before, after = merge_fingers.merge(netlist)
    assert after == 2


@pytest.mark.parametrize("line", ["X9 A G B VSS sg13_lv_nmos w=1u l=lots", "X9 A G B VSS sg13_lv_nmos w=1u l=0.2u junk"])
def test_garbled_devices_fail(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(TWO_FINGERS.replace(".ends cell", line + "\n.ends cell"))


def test_missing_or_empty_netlist_fails(tmp_path):
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt cell A\n.ends\n")
    assert subprocess.run([sys.executable, str(SCRIPT), str(empty), str(tmp_path / "out.spice")], capture_output=True, text=True).returncode != 0
