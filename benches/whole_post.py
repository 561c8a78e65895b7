"""Figures of the whole-circuit bench: sample errors, trim codes and power after READY."""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
import stimuli  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/syn/wadq_ctrl.v"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def trim_word(waves, ring, level):
    """Half steps applied to a ring at the end of the run: 2 T + H."""
    bits = [waves[f"v(xdut.t{ring}_{bit})"][-1] > level for bit in range(5)]
    code = sum(bit << index for index, bit in enumerate(bits))
    return 2 * code + (waves[f"v(xdut.h{ring})"][-1] > level)


def input_activity(bench, start, stop):
    """Transitions per clock of each code input over the samples from start to stop."""
    pairs = [stimuli.code_at(bench, stimuli.fall(edge)) for edge in range(500) if start <= stimuli.fall(edge) <= stop]
    if len(pairs) < 2:
        raise figures.MeasureError("too few samples for the controller's activity")
    activity = {}
    for channel, name in ((0, "di"), (1, "dq")):
        for bit in range(4):
            levels = [pair[channel] >> bit & 1 for pair in pairs]
            activity[f"{name}[{bit}]"] = sum(a != b for a, b in zip(levels, levels[1:])) / (len(levels) - 1)
    return activity


def controller_power_w(activity):
    """OpenSTA's total power of the synthesised controller at 100 MHz with these input activities."""
    if not NETLIST.is_file():
        raise figures.MeasureError(f"{NETLIST} is missing: run make syn")
    lines = [f"read_liberty {os.environ['PDK_ROOT']}/{LIBERTY}", f"read_verilog {NETLIST}", "link_design wadq_ctrl",
             f"create_clock -name clk -period {stimuli.PERIOD * 1e9:g} [get_ports clk]",
             "set_power_activity -input -activity 0 -duty 0.5"]
    lines += [f"set_power_activity -input_ports {{{port}}} -activity {value:.4f} -duty 0.5" for port, value in activity.items()]
    lines.append("report_power")
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as script:
        script.write("\n".join(lines) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], capture_output=True, text=True, timeout=300)
    Path(script.name).unlink()
    if done.returncode != 0:
        raise figures.MeasureError(f"sta failed: {done.stderr.strip()[:300]}")
    return figures.sta_total_power(done.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
    waves = figures.read_table(folder / "whole.txt")
    waves = {name.replace("v(", "").replace(")", "") if name in ("v(clk)", "v(ready)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)") else name: values
             for name, values in waves.items()}

    print("whole: reading samples 9 ns after each edge from READY on")
    lsb = figures.lsb_volts(figures.printed(log, "load_ohms"))
    results = figures.sample_errors(waves, lsb, lambda moment: stimuli.code_at("whole", moment), vdd / 2)
    for moment, channel, code, measured, error in results:
        print(f"sample {moment * 1e9:8.2f} ns {channel} code {code} measured {measured:6.3f} error {error:+.3f} LSB")
    worst = figures.worst_error(results)
    print(f"samples = {len(results)}")
    print(f"max_error_lsb = {abs(worst[4]):.4f}")

    print(f"trim1_half_steps = {trim_word(waves, 1, vdd / 2)}")
    print(f"trim2_half_steps = {trim_word(waves, 2, vdd / 2)}")
    print(f"fault = {int(waves['v(fault)'][-1] > vdd / 2)}")

    start, stop = figures.printed(log, "power_from"), figures.printed(log, "power_to")
    controller_mw = 1e3 * controller_power_w(input_activity("whole", start, stop))
    supply_mw = figures.printed(log, "supply_power_mw")
    print(f"controller_power_mw = {controller_mw:.4f}")
    print(f"power_mw = {supply_mw + controller_mw:.4f}")


if __name__ == "__main__":
    figures.run_post(main, "whole_post")
