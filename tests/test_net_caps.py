"""Tests of the extracted net capacitance reader."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import net_caps  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches/net_caps.py"
PORTS = " ".join(f"R{ring}C{cell}{side}" for ring in (1, 2) for cell in range(8) for side in ("IP", "IN", "QP", "QN"))


def netlist(body):
    return f"* extracted\n.subckt other OUTIP VSS\nC9 OUTIP VSS 100f\n.ends\n.subckt wadq_array VG1 VG2 VCAS {PORTS}\n+ OUTIP OUTIN OUTQP OUTQN TREF VDD VSS\n{body}\n.ends\n"


def test_sums_ground_and_coupling_on_both_nets():
    text = netlist("C0 OUTIP VSS 12.5f\nC1 OUTIP TREF 2f\nC2 TREF VSS 1.05e-14\nc3 OUTIN x1_S 0.03p\nC4 VG1 VG1 5f")
    totals = net_caps.net_capacitance(text, "wadq_array")
    assert totals["OUTIP"] == pytest.approx(14.5e-15)
    assert totals["TREF"] == pytest.approx(12.5e-15)
    assert totals["OUTIN"] == pytest.approx(30e-15)
    assert totals["VG1"] == 0.0


def test_other_subcircuits_are_left_out():
    totals = net_caps.net_capacitance(netlist("C0 TREF VSS 3f"), "wadq_array")
    assert totals["OUTIP"] == 0.0


@pytest.mark.parametrize("body", ["C0 OUTIP VSS", "C0 OUTIP VSS lots"])
def test_garbled_capacitors_fail(body):
    with pytest.raises(net_caps.NetlistError):
        net_caps.net_capacitance(netlist(body), "wadq_array")


def run(tmp_path, text):
    path = tmp_path / "wadq_array.spice"
    if text is not None:
        path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT)], env={**os.environ, "SIGNOFF_NETLIST": str(path)},
                          capture_output=True, text=True)


def test_prints_the_difference_with_its_sign(tmp_path):
    done = run(tmp_path, netlist("C0 OUTIP VSS 40f\nC1 TREF VSS 43f\nC2 R1C0IP VSS 9f"))
    assert done.returncode == 0, done.stdout
    assert "outip_minus_tref_ff = -3.00" in done.stdout
    assert "gate_max_ff = 9.00" in done.stdout


def test_missing_netlist_or_cell_fails(tmp_path):
    assert run(tmp_path, None).returncode != 0
    assert run(tmp_path, "* empty\n.subckt other A B\n.ends\n").returncode != 0
