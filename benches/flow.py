"""Controller flow bench: the kit's OpenROAD flow, router violations and slack at the slow and fast corners."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
STA_SCRIPT = ROOT / "flow/sta.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "wadq_ctrl"

# Liberty of each corner, as the platform gives them to the flow, and the capacitance spread of its extraction rules
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}


def stage_folders(work):
    return {name: Path(work) / name / PLATFORM / DESIGN / "base" for name in ("results", "logs", "reports", "objects")}


def route_violations(route_log, route_json):
    """Violations left by the detailed router: the last count in its log and in its metrics, the larger if they differ."""
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not counts:
        raise figures.MeasureError("the route log has no DRT-0199 count")
    try:
        metrics = json.loads(route_json)
    except json.JSONDecodeError as error:
        raise figures.MeasureError(f"the route metrics are unreadable: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, (int, float)):
        raise figures.MeasureError("the route metrics have no detailedroute__route__drc_errors")
    return max(int(counts[-1]), int(value))


def section(report, name):
    """The text between '== name ==' and the next marker of the STA log."""
    match = re.search(rf"(?ms)^== {re.escape(name)} ==\n(.*?)^== ", report)
    if not match:
        raise figures.MeasureError(f"the STA log has no complete '{name}' section")
    return match[1]


def worst_slack(report, name):
    """The lowest slack of every path group reported in a section, in ns."""
    text = section(report, name)
    slacks = re.findall(rf"(?m)^\s*({figures.NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", text)
    if not slacks:
        raise figures.MeasureError(f"the '{name}' section reports no slack")
    if "No paths found" in text:
        raise figures.MeasureError(f"the '{name}' section found no paths")
    return min(float(slack) for slack in slacks)


def setup_warnings(report):
    """What check_setup found: unconstrained endpoints, unclocked registers, loops and the like."""
    return [line.strip() for line in section(report, "check_setup").splitlines() if line.strip()]


def scaled_spef(source, target, scale):
    """A copy of a SPEF with every capacitance multiplied, through its capacitance unit."""
    text = Path(source).read_text()
    match = re.search(rf"(?m)^\*C_UNIT\s+({figures.NUMBER})\s+(\w+)\s*$", text)
    if not match:
        raise figures.MeasureError(f"{source} has no *C_UNIT line")
    unit = f"*C_UNIT {float(match[1]) * scale:g} {match[2]}"
    Path(target).write_text(text[:match.start()] + unit + text[match.end():])


def run_flow(work, cores):
    """The stock flow from synthesis to the final report, in a clean work folder."""
    for folder in stage_folders(work).values():
        shutil.rmtree(folder, ignore_errors=True)
    environment = dict(os.environ, WORK_HOME=str(work))
    environment.setdefault("NUM_CORES", str(cores))
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", "finish"]
    started = time.monotonic()
    with open(Path(work) / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    print(f"flow: finished in {time.monotonic() - started:.0f} s with exit {done.returncode}", flush=True)
    if done.returncode != 0:
        tail = (Path(work) / "flow.log").read_text(errors="replace").strip().splitlines()[-15:]
        raise figures.MeasureError("the flow failed:\n" + "\n".join(tail))


def corner_timing(work, corner):
    """Setup, hold, recovery and removal slack of the routed netlist with its scaled SPEF at one corner.

    Setup and hold are the worst of every path group, the synchronised resets' recovery and removal
    included.
    """
    library, scale = CORNERS[corner]
    results = stage_folders(work)["results"]
    spef = Path(work) / f"6_final_{corner}.spef"
    scaled_spef(results / "6_final.spef", spef, scale)
    environment = dict(os.environ, WADQ_LIBERTY=str(Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / library),
                       WADQ_ODB=str(results / "6_final.odb"), WADQ_SPEF=str(spef), WADQ_SDC=str(SDC))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], env=environment,
                          capture_output=True, text=True, timeout=600, cwd=work)
    report = done.stdout + done.stderr
    (Path(work) / f"sta_{corner}.log").write_text(report)
    if done.returncode != 0 or re.search(r"(?m)^\[?ERROR", report):
        raise figures.MeasureError(f"STA at {corner} failed: {report.strip()[-500:]}")
    warnings = setup_warnings(report)
    if warnings:
        raise figures.MeasureError(f"check_setup at {corner}: " + "; ".join(warnings[:5]))
    return {check: worst_slack(report, check) for check in ("setup", "hold", "recovery", "removal")}


def main():
    if "FLOW_HOME" not in os.environ:
        raise figures.MeasureError("FLOW_HOME is not set")
    work = Path(sys.argv[1] if len(sys.argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Run on one core under signoff, as every other run does, so that the runs beside it keep theirs
    run_flow(work, 1 if len(sys.argv) == 1 else min(4, os.cpu_count() or 1))

    # Router violations
    logs = stage_folders(work)["logs"]
    violations = route_violations((logs / "5_2_route.log").read_text(errors="replace"), (logs / "5_2_route.json").read_text())
    print(f"route_violations = {violations}")

    # Slack at each corner
    for corner in CORNERS:
        for check, slack in corner_timing(work, corner).items():
            print(f"{check}_slack_{corner}_ns = {slack:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (figures.MeasureError, OSError, KeyError, subprocess.SubprocessError) as error:
        print(f"flow: {error}")
        sys.exit(1)
