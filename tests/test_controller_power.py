"""Known answers of the controller's power from a replay."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import controller_power  # noqa: E402
import figures  # noqa: E402

PERIOD = 10e-9
CHAIN = """module chain (clk, a, y);
  input clk, a;
  output y;
  wire n1, n2, n3;
  sg13g2_inv_1 i1 (.Y(n1), .A(a));
  sg13g2_inv_4 i2 (.Y(n2), .A(n1));
  sg13g2_inv_4 i3 (.Y(n3), .A(n2));
  sg13g2_inv_1 i4 (.Y(y), .A(n3));
endmodule
"""


# 50 fF of wiring between the two large inverters
CHAIN_SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "chain"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n2 0.05
*CONN
*I i2:Y O
*I i3:A I
*CAP
1 i2:Y 0.025
2 i3:A 0.025
*RES
1 i2:Y i3:A 10
*END
"""
WIRE_FARADS = 50e-15
VDD = 1.2


def chain_power(folder, every, start=0.0, cycles=40, spef=None):
    """Power of the chain with its input toggled once every `every` clock periods."""
    folder.mkdir(exist_ok=True)
    netlist = folder / "chain.v"
    netlist.write_text(CHAIN)
    events = [(PERIOD * (1 + index * every) + 1e-9, "a", (index + 1) % 2) for index in range(int(cycles / every) + 8)]
    bench = controller_power.testbench(events, start, start + cycles * PERIOD, PERIOD, 5e-9, "replay.vcd",
                                       top="chain", ports={"clk": 1, "a": 1}, outputs={"y": 1})
    vcd = controller_power.replay(netlist, bench, folder)
    return controller_power.sta_power(netlist, vcd, PERIOD, top="chain", folder=folder, spef=spef)


def assumed_power(folder, activity):
    """OpenSTA's own figure for the chain with the input's activity set directly."""
    script = folder / "assumed.tcl"
    script.write_text("\n".join([
        f"read_liberty {controller_power.pdk_file(controller_power.LIBERTY)}", f"read_verilog {folder / 'chain.v'}",
        "link_design chain", f"create_clock -name clk -period {PERIOD * 1e9:g} [get_ports clk]",
        f"set_power_activity -input_ports a -activity {activity} -duty 0.5", "report_power"]) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, check=True)
    return figures.sta_total_power(done.stdout)


def test_replayed_activity_matches_a_known_toggle_rate(tmp_path):
    every_cycle = chain_power(tmp_path / "one", 1)
    print(f"chain toggled every cycle: {every_cycle * 1e6:.3f} uW")
    assert every_cycle == pytest.approx(assumed_power(tmp_path / "one", 1.0), rel=0.05)
    every_second = chain_power(tmp_path / "two", 2)
    assert every_second == pytest.approx(assumed_power(tmp_path / "two", 0.5), rel=0.05)
    assert every_cycle / every_second == pytest.approx(2.0, rel=0.1)


def test_wiring_from_a_spef_adds_its_switching_power(tmp_path):
    spef = tmp_path / "chain.spef"
    spef.write_text(CHAIN_SPEF)
    bare = chain_power(tmp_path / "bare", 1)
    wired = chain_power(tmp_path / "wired", 1, spef=spef)

    # One transition a period on n2
    expected = 0.5 * WIRE_FARADS * VDD ** 2 / PERIOD
    print(f"chain with 50 fF of wiring: {wired * 1e6:.3f} uW, {(wired - bare) * 1e6:.3f} uW more than without")
    assert wired - bare == pytest.approx(expected, rel=0.15)


def test_missing_spef_fails(tmp_path):
    with pytest.raises(figures.MeasureError):
        chain_power(tmp_path / "nospef", 1, spef=tmp_path / "missing.spef")


def test_power_window_that_starts_late(tmp_path):
    early = chain_power(tmp_path / "early", 1)
    late = chain_power(tmp_path / "late", 1, start=10 * PERIOD, cycles=30)
    assert late == pytest.approx(early, rel=0.05)


def test_replay_refuses_an_unknown_input_and_an_empty_window():
    with pytest.raises(figures.MeasureError):
        controller_power.testbench([(1e-9, "reset", 1)], 0.0, 1e-7, PERIOD, 5e-9, "x.vcd")
    with pytest.raises(figures.MeasureError):
        controller_power.testbench([], 2e-7, 1e-7, PERIOD, 5e-9, "x.vcd")


def test_replay_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(figures.MeasureError):
        controller_power.replay(tmp_path / "missing.v", "module tb; endmodule\n", tmp_path)


def test_sta_refuses_a_garbled_vcd(tmp_path):
    (tmp_path / "chain.v").write_text(CHAIN)
    (tmp_path / "garbled.vcd").write_text("$scope module tb $end\n#0 x\n")
    with pytest.raises(figures.MeasureError):
        controller_power.sta_power(tmp_path / "chain.v", tmp_path / "garbled.vcd", PERIOD, top="chain", folder=tmp_path)


def test_comp_events_follow_the_falling_edges():
    time = [index * 0.1e-9 for index in range(400)]
    clock = [1.2 if (moment % 10e-9) < 5e-9 else 0.0 for moment in time]
    comp = [1.2 if moment > 12e-9 else 0.0 for moment in time]
    events = controller_power.comp_events(time, clock, comp, 0.6)
    assert [event[2] for event in events] == [0, 1, 1, 1]
    assert events[0][0] == pytest.approx(3e-9, abs=0.06e-9)


# Hand-made SDF: each inverter's unconditional delay, a conditional one and a timing check that
# Icarus can't read, and wiring with a minimum below its maximum
CHAIN_SDF = """(DELAYFILE (SDFVERSION "3.0") (DESIGN "chain") (DIVIDER .) (VOLTAGE 1.2::1.2) (TIMESCALE 1ns)
 (CELL (CELLTYPE "chain") (INSTANCE)
  (DELAY (ABSOLUTE (INTERCONNECT i2.Y i3.A (0.02::0.05) (0.02::0.05)))))
 (CELL (CELLTYPE "sg13g2_inv_1") (INSTANCE i1) (DELAY (ABSOLUTE (IOPATH A Y (0.1::0.1) (0.1::0.1)))))
 (CELL (CELLTYPE "sg13g2_inv_4") (INSTANCE i2) (DELAY (ABSOLUTE (IOPATH A Y (0.2::0.2) (0.2::0.2))
  (COND A == 1'b1 (IOPATH A Y (0.9::0.9) (0.9::0.9))))))
 (CELL (CELLTYPE "sg13g2_inv_4") (INSTANCE i3) (DELAY (ABSOLUTE (IOPATH A Y (0.3::0.3) (0.3::0.3)))))
 (CELL (CELLTYPE "sg13g2_inv_1") (INSTANCE i4) (DELAY (ABSOLUTE (IOPATH A Y (0.4::0.4) (0.4::0.4))))
  (TIMINGCHECK (WIDTH (posedge A) (0.5))))
)
"""


def chain_delay(folder, sdf_text):
    """Time from a rise of the chain's input to the rise of its output, in ns, with the SDF's delays."""
    folder.mkdir(exist_ok=True)
    (folder / "chain.v").write_text(CHAIN)
    sdf = folder / "chain.sdf"
    sdf.write_text(sdf_text)
    (folder / "tb.v").write_text(f"""`timescale 1ns/1ps
module tb;
  reg a = 0;
  wire y;
  chain dut (.clk(1'b0), .a(a), .y(y));
  initial begin $sdf_annotate("{sdf}", dut); #10 a = 1; #10 $finish; end
  always @(posedge y) $display("rise %.4f", $realtime);
endmodule
""")
    sources = [folder / "tb.v", folder / "chain.v", *controller_power.timed_models(folder)]
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", str(folder / "tb.vvp"), *map(str, sources)],
                   check=True, capture_output=True, timeout=300)
    text = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], check=True, capture_output=True, text=True, timeout=300).stdout
    assert "SDF" not in text, text
    rises = [float(value) for value in re.findall(r"(?m)^rise ([\d.]+)$", text)]
    assert len(rises) == 1, text
    return rises[0] - 10


def test_sdf_delays_reach_the_cell_models(tmp_path):
    assert chain_delay(tmp_path / "plain", controller_power.icarus_sdf(CHAIN_SDF)) == pytest.approx(1.05, abs=0.005)


@pytest.mark.parametrize("text", ["(DELAYFILE (CELL (INSTANCE i1))", "(DELAYFILE (SDFVERSION \"3.0\")))",
                                  "(TIMESCALE 1ns)", "(DELAYFILE (SDFVERSION \"3.0\"))"])
def test_icarus_sdf_refuses_a_garbled_file(text):
    with pytest.raises(figures.MeasureError):
        controller_power.icarus_sdf(text)


def test_written_sdf_slows_the_chain_by_its_wiring(tmp_path):
    (tmp_path / "chain.v").write_text(CHAIN)
    (tmp_path / "chain.spef").write_text(CHAIN_SPEF)
    liberty = controller_power.pdk_file(controller_power.LIBERTY)
    bare = chain_delay(tmp_path / "bare", controller_power.icarus_sdf(CHAIN_SDF.replace("0.02::0.05", "0.0::0.0")))
    assert bare == pytest.approx(1.0, abs=0.005)
    sdf = controller_power.write_sdf(tmp_path / "chain.v", tmp_path / "chain.spef", liberty, tmp_path / "typical.sdf", top="chain")
    delay = chain_delay(tmp_path / "routed", sdf.read_text())
    heavier = controller_power.write_sdf(tmp_path / "chain.v", tmp_path / "chain.spef", liberty, tmp_path / "heavy.sdf", 4.0, top="chain")
    assert 0.05 < delay < chain_delay(tmp_path / "heavy", heavier.read_text()) < 2.0


GLITCH = """module glitch (clk, a, y);
  input clk, a;
  output y;
  wire n1, n2, n3, n4;
  sg13g2_inv_1 i1 (.Y(n1), .A(a));
  sg13g2_inv_1 i2 (.Y(n2), .A(n1));
  sg13g2_inv_1 i3 (.Y(n3), .A(n2));
  sg13g2_inv_1 i4 (.Y(n4), .A(n3));
  sg13g2_xor2_1 x (.X(y), .A(a), .B(n4));
endmodule
"""

GLITCH_SPEF = CHAIN_SPEF.replace('*DESIGN "chain"', '*DESIGN "glitch"').replace("*I i3:A I", "*I i3:A I").replace(
    "*D_NET n2 0.05\n*CONN\n*I i2:Y O\n*I i3:A I\n*CAP\n1 i2:Y 0.025\n2 i3:A 0.025\n*RES\n1 i2:Y i3:A 10\n",
    "*D_NET n4 0.01\n*CONN\n*I i4:Y O\n*I x:B I\n*CAP\n1 i4:Y 0.005\n2 x:B 0.005\n*RES\n1 i4:Y x:B 10\n")


def test_replay_with_delays_counts_glitches(tmp_path):
    netlist, spef = tmp_path / "glitch.v", tmp_path / "glitch.spef"
    netlist.write_text(GLITCH)
    spef.write_text(GLITCH_SPEF)
    events = [(PERIOD * (1 + index) + 1e-9, "a", (index + 1) % 2) for index in range(48)]
    figures_w = {}
    for delays in (False, True):
        folder = tmp_path / ("timed" if delays else "plain")
        folder.mkdir()
        bench = controller_power.testbench(events, 0.0, 40 * PERIOD, PERIOD, 5e-9, "replay.vcd", top="glitch",
                                           ports={"clk": 1, "a": 1}, outputs={"y": 1},
                                           sdf=controller_power.write_sdf(netlist, spef, controller_power.pdk_file(controller_power.LIBERTY),
                                                                          folder / "typical.sdf", top="glitch") if delays else None)
        vcd = controller_power.replay(netlist, bench, folder, timed=delays)
        figures_w[delays] = controller_power.sta_power(netlist, vcd, PERIOD, top="glitch", folder=folder, spef=spef)

    print(f"glitch: {figures_w[False] * 1e6:.3f} uW without delays, {figures_w[True] * 1e6:.3f} uW with them")

    # The XOR's output never moves without delays, and pulses at every input edge with them
    assert figures_w[True] > 1.15 * figures_w[False]
