"""Controller power from a gate-level replay of a run's own inputs."""

import os
import re
import subprocess
from pathlib import Path

import figures
import flow

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/syn/wadq_ctrl.v"
ROUTED_NETLIST = flow.stage_folders(ROOT / "build/flow")["results"] / "6_final.v"
ROUTED_SPEF = ROUTED_NETLIST.with_suffix(".spef")
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
PORTS = {"clk": 1, "rst_n": 1, "en": 1, "di": 4, "dq": 4, "comp": 1}
OUTPUTS = {"ch": 16, "pol": 16, "trim1": 6, "trim2": 6, "cmpclk": 1, "swap": 1, "drven": 1, "refen": 1, "ready": 1, "fault": 1}


def pdk_file(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise figures.MeasureError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.exists():
        raise figures.MeasureError(f"{path} is missing")
    return path


def functional_models(folder):
    """The kit's cell models without their timing blocks, which Icarus can't read.

    The timing checks drive the cells' delayed_ copies of their inputs, so those
    become the inputs themselves.
    """
    models = pdk_file(CELL_MODELS)
    text = (models / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"(?s)\bspecify\b.*?\bendspecify\b", "", text)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    path = Path(folder) / "sg13g2_functional.v"
    path.write_text(text)
    return [path, models / "sg13g2_udp.v"]


def comp_events(time, clock, comp, level, lead=2e-9):
    """COMP as the controller saw it at each falling clock edge, set a little before that edge."""
    events = []
    for edge in figures.crossings(time, clock, level, rising=False):
        if edge - 0.1e-9 >= time[0]:
            events.append((edge - lead, "comp", int(figures.value_at(time, comp, edge - 0.1e-9) > level)))
    if not events:
        raise figures.MeasureError("no falling clock edge in the run")
    return events


def testbench(events, start, stop, period, first_rise, vcd, top="wadq_ctrl", ports=PORTS, outputs=OUTPUTS):
    """A Verilog testbench that drives the ports at the given times and dumps the window start to stop."""
    if not 0 <= start < stop:
        raise figures.MeasureError(f"no power window from {start} to {stop}")
    lines = ["`timescale 1ns/1ps", "module tb;"]
    for name, width in ports.items():
        lines.append(f"  reg {'[%d:0] ' % (width - 1) if width > 1 else ''}{name} = 0;")
    for name, width in outputs.items():
        lines.append(f"  wire {'[%d:0] ' % (width - 1) if width > 1 else ''}{name};")
    connections = ", ".join(f".{name}({name})" for name in list(ports) + list(outputs))
    lines.append(f"  {top} dut ({connections});")
    if "clk" in ports:
        lines.append(f"  initial begin #{first_rise * 1e9:.4f}; forever begin clk = 1; #{period * 5e8:.4f}; clk = 0; #{period * 5e8:.4f}; end end")
    lines.append("  initial begin")
    now = 0.0
    for moment, name, value in sorted(events, key=lambda event: event[0]):
        if name not in ports:
            raise figures.MeasureError(f"no input {name}")
        if moment > now:
            lines.append(f"    #{(moment - now) * 1e9:.4f};")
            now = moment
        lines.append(f"    {name} = {value};")
    lines.append("  end")
    lines.append(f'  initial begin #{start * 1e9:.4f}; $dumpfile("{vcd}"); $dumpvars(0, dut); #{(stop - start) * 1e9:.4f}; $finish; end')
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def replay(netlist, bench_text, folder):
    """Run the testbench on the netlist with the kit's cells; returns the VCD's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(netlist).is_file():
        raise figures.MeasureError(f"{netlist} is missing: run make syn, or make flow for the routed netlist")
    bench = folder / "replay_tb.v"
    bench.write_text(bench_text)
    binary = folder / "replay.vvp"
    sources = [bench, netlist] + functional_models(folder)
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
                           capture_output=True, text=True, timeout=300)
    if built.returncode != 0:
        raise figures.MeasureError(f"iverilog failed: {built.stderr.strip()[:300]}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600, cwd=folder)
    vcd = folder / "replay.vcd"
    if ran.returncode != 0 or not vcd.is_file():
        raise figures.MeasureError(f"the replay failed: {ran.stdout.strip()[-300:]} {ran.stderr.strip()[:300]}")
    return vcd


def sta_power(netlist, vcd, period, top="wadq_ctrl", scope="tb/dut", folder=".", spef=None):
    """OpenSTA's total power in W of the netlist with the activity of the VCD, and its wiring from a SPEF if given."""
    lines = [f"read_liberty {pdk_file(LIBERTY)}", f"read_verilog {netlist}", f"link_design {top}",
             f"create_clock -name clk -period {period * 1e9:g} [get_ports clk]"]
    if spef is not None:
        if not Path(spef).is_file():
            raise figures.MeasureError(f"{spef} is missing: run make flow")
        lines.append(f"read_spef {spef}")
    script = Path(folder) / "power.tcl"
    script.write_text("\n".join(lines + [f"read_vcd -scope {scope} {vcd}", "report_power"]) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    (Path(folder) / "power.log").write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^(Error|Warning)", text):
        raise figures.MeasureError(f"sta failed: {text.strip()[-300:]}")

    # A VCD that OpenSTA could not use leaves every pin unannotated and still gives a figure
    annotated = re.search(r"(?m)^Annotated (\d+) pin activities", text)
    if not annotated or int(annotated[1]) == 0:
        raise figures.MeasureError(f"no pin activity was read from {vcd}")
    return figures.sta_total_power(done.stdout)


def controller_power_w(events, start, stop, period, first_rise, folder, netlist=NETLIST, spef=None):
    """Power of the controller over the window, from a replay of the run's inputs.

    The default is the synthesised netlist without wiring; netlist=ROUTED_NETLIST with spef=ROUTED_SPEF
    takes the routed one, clock tree included, with its extracted wiring.
    """
    folder = Path(folder)
    vcd = replay(netlist, testbench(events, start, stop, period, first_rise, "replay.vcd"), folder)
    return sta_power(netlist, vcd, period, folder=folder, spef=spef)
