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
PORTS = {"clk": 1, "rst_n": 1, "en": 1, "di": 4, "dq": 4, "mode": 2, "comp": 1}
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


def timed_models(folder):
    """The kit's cell models with one plain path delay for each input and output, for SDF.

    Icarus annotates neither the models' edge-sensitive and conditional paths nor their timing
    checks, so each pair of pins keeps a single path that takes the SDF's unconditional delay.
    """
    models = pdk_file(CELL_MODELS)
    text = (models / "sg13g2_stdcell.v").read_text()

    def plain_paths(match):
        pairs = []
        for source, sink in re.findall(r"\(\s*(?:posedge|negedge)?\s*(\w+)\s*=>\s*\(?\s*(\w+)", match[1]):
            if (source, sink) not in pairs:
                pairs.append((source, sink))
        return "specify\n" + "".join(f"    ({source} => {sink}) = (0.0, 0.0);\n" for source, sink in pairs) + "  endspecify"

    text, blocks = re.subn(r"(?s)\bspecify\b(.*?)\bendspecify\b", plain_paths, text)
    if blocks == 0:
        raise figures.MeasureError(f"{models} has no specify blocks")
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    path = Path(folder) / "sg13g2_timed.v"
    path.write_text(text)
    return [path, models / "sg13g2_udp.v"]


def sdf_tree(text):
    """An SDF file as nested lists of its tokens."""
    stack = [[]]
    for token in re.findall(r'\(|\)|"[^"]*"|[^\s()]+', text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise figures.MeasureError("the SDF closes more brackets than it opens")
            item = stack.pop()
            stack[-1].append(item)
        else:
            stack[-1].append(token)
    if len(stack) != 1 or len(stack[0]) != 1 or not stack[0][0] or stack[0][0][0] != "DELAYFILE":
        raise figures.MeasureError("the SDF is not one complete DELAYFILE")
    return stack[0][0]


def icarus_sdf(text):
    """OpenSTA's SDF as Icarus reads it: no COND or TIMINGCHECK entries, and the larger of min::max.

    Icarus finds no wire at a bit of a vector port, so the wiring between the ports and the cells
    goes too: at most 2 ps on the routed controller, against 14 ps for the wires between cells.
    """
    def dropped(child):
        if not isinstance(child, list) or not child:
            return False
        at_port = child[0] == "INTERCONNECT" and any("." not in pin for pin in child[1:3])
        return child[0] in ("COND", "TIMINGCHECK") or at_port

    def clean(node):
        if not isinstance(node, list):
            return node.split("::")[1] if "::" in node and not node.startswith('"') else node
        return [clean(child) for child in node if not dropped(child)]

    def write(node):
        return "(" + " ".join(write(child) for child in node) + ")" if isinstance(node, list) else node

    tree = sdf_tree(text)
    if not any(isinstance(child, list) and child and child[0] == "CELL" for child in tree):
        raise figures.MeasureError("the SDF has no CELL entry")
    # One entry a line, so that Icarus's messages name the entry
    entries = [write(child) for child in clean(tree)[1:]]
    return "(DELAYFILE\n" + "\n".join(entries) + "\n)\n"


def write_sdf(netlist, spef, liberty, path, scale=1.0, top="wadq_ctrl"):
    """Delays of a routed netlist with its SPEF, capacitance scaled, as an SDF that Icarus reads."""
    path = Path(path).resolve()
    folder = path.parent
    scaled = folder / f"{Path(path).stem}.spef"
    flow.scaled_spef(spef, scaled, scale)
    raw = folder / f"{Path(path).stem}.sta.sdf"
    script = folder / f"{Path(path).stem}.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}", f"read_verilog {netlist}", f"link_design {top}",
        f"sta::set_path_divider [lindex [exec grep -m1 DIVIDER {scaled}] 1]", f"read_spef {scaled}", "sta::set_path_divider /",
        f"write_sdf -divider . -digits 4 {raw}"]) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^(Error|Warning)", text) or not raw.is_file():
        raise figures.MeasureError(f"write_sdf failed: {text.strip()[-300:]}")
    Path(path).write_text(icarus_sdf(raw.read_text()))
    return Path(path)


def comp_events(time, clock, comp, level, lead=2e-9):
    """COMP as the controller saw it at each falling clock edge, set a little before that edge."""
    events = []
    for edge in figures.crossings(time, clock, level, rising=False):
        if edge - 0.1e-9 >= time[0]:
            events.append((edge - lead, "comp", int(figures.value_at(time, comp, edge - 0.1e-9) > level)))
    if not events:
        raise figures.MeasureError("no falling clock edge in the run")
    return events


def testbench(events, start, stop, period, first_rise, vcd, top="wadq_ctrl", ports=PORTS, outputs=OUTPUTS, sdf=None):
    """A Verilog testbench that drives the ports at the given times and dumps the window start to stop.

    With an SDF the netlist runs with its delays.
    """
    if not 0 <= start < stop:
        raise figures.MeasureError(f"no power window from {start} to {stop}")
    lines = ["`timescale 1ns/1ps", "module tb;"]
    for name, width in ports.items():
        lines.append(f"  reg {'[%d:0] ' % (width - 1) if width > 1 else ''}{name} = 0;")
    for name, width in outputs.items():
        lines.append(f"  wire {'[%d:0] ' % (width - 1) if width > 1 else ''}{name};")
    connections = ", ".join(f".{name}({name})" for name in list(ports) + list(outputs))
    lines.append(f"  {top} dut ({connections});")
    if sdf is not None:
        lines.append(f'  initial $sdf_annotate("{sdf}", dut);')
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


def replay(netlist, bench_text, folder, timed=False):
    """Run the testbench on the netlist with the kit's cells, with their path delays if timed; returns the VCD's path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(netlist).is_file():
        raise figures.MeasureError(f"{netlist} is missing: run make syn, or make flow for the routed netlist")
    bench = folder / "replay_tb.v"
    bench.write_text(bench_text)
    binary = folder / "replay.vvp"
    sources = [bench, netlist] + (timed_models(folder) if timed else functional_models(folder))
    flags = ["-gspecify", "-ginterconnect"] if timed else []
    built = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(binary)] + [str(path) for path in sources],
                           capture_output=True, text=True, timeout=300)
    if built.returncode != 0:
        raise figures.MeasureError(f"iverilog failed: {built.stderr.strip()[:300]}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600, cwd=folder)
    vcd = folder / "replay.vcd"
    if ran.returncode != 0 or not vcd.is_file():
        raise figures.MeasureError(f"the replay failed: {ran.stdout.strip()[-300:]} {ran.stderr.strip()[:300]}")
    if re.search(r"SDF (ERROR|WARNING)", ran.stdout + ran.stderr):
        raise figures.MeasureError(f"the SDF was not taken whole: {(ran.stdout + ran.stderr).strip()[:300]}")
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


def controller_power_w(events, start, stop, period, first_rise, folder, netlist=NETLIST, spef=None, delays=False):
    """Power of the controller over the window, from a replay of the run's inputs.

    The default is the synthesised netlist without wiring; netlist=ROUTED_NETLIST with spef=ROUTED_SPEF
    takes the routed one, clock tree included, with its extracted wiring. With delays the replay runs
    with the netlist's typical delays from that SPEF, so that glitches count.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sdf = None
    if delays:
        if spef is None:
            raise figures.MeasureError("a replay with delays needs the SPEF")
        sdf = write_sdf(netlist, spef, pdk_file(LIBERTY), folder / "typical.sdf")
    vcd = replay(netlist, testbench(events, start, stop, period, first_rise, "replay.vcd", sdf=sdf), folder, timed=delays)
    return sta_power(netlist, vcd, period, folder=folder, spef=spef)
