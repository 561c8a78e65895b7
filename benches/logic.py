"""Controller logic bench: the RTL against the cycle reference's vectors, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import controller_power  # noqa: E402
import figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/wadq_ctrl.sv"
VECTOR_BENCH = ROOT / "tests/controller/tb_wadq_ctrl.sv"
RESET_BENCH = ROOT / "tests/controller/tb_wadq_ctrl_reset.sv"


def count(text, prefix, name):
    """The count printed once as 'prefix: name = N'; a missing or repeated line is an error."""
    found = re.findall(rf"(?m)^{re.escape(prefix)}: {re.escape(name)} = (\d+)\s*$", text)
    if len(found) != 1:
        raise figures.MeasureError(f"{len(found)} lines '{prefix}: {name} = N' in the bench's output, not one")
    return int(found[0])


def simulate(name, sources, folder, plusargs=(), defines=()):
    """Build and run an Icarus bench; its output, which must end in $finish with exit 0."""
    binary = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", str(binary),
                            *[str(source) for source in sources]], capture_output=True, text=True, timeout=300)
    (folder / f"{name}.build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise figures.MeasureError(f"iverilog failed on {name}: {built.stderr.strip()[:500]}")
    ran = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=600, cwd=folder)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "$finish called" not in ran.stdout + ran.stderr:
        raise figures.MeasureError(f"{name} did not finish: {(ran.stdout + ran.stderr).strip()[-500:]}")
    return ran.stdout


def vector_failures(folder, vectors, label, sources, defines=()):
    """Mismatches of one build of the controller against the vectors."""
    text = simulate(label, [*sources, VECTOR_BENCH], folder, [f"+vectors={vectors}"], defines)
    rows = count(text, "controller", "vectors")
    expected = sum(1 for line in vectors.read_text().splitlines() if line.strip() and not line.startswith("#"))
    if rows != expected:
        raise figures.MeasureError(f"{label} read {rows} of {expected} vectors")
    failures = count(text, "controller", "failures")
    print(f"logic: {label}: {rows} vectors, {failures} failures, {count(text, 'controller', 'unknown_outputs')} with unknown outputs")
    return failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Fresh vectors from the cycle reference
    vectors = folder / "controller_vectors.txt"
    subprocess.run([sys.executable, str(ROOT / "model/controller_vectors.py"), str(vectors)], check=True, timeout=300)

    # RTL as simulated, and as the flow reads it with the kit's clock gate
    failures = vector_failures(folder, vectors, "rtl", [RTL])
    failures += vector_failures(folder, vectors, "rtl_kit_gate", [RTL, *controller_power.functional_models(folder)],
                                defines=["WADQ_KIT_CLOCK_GATE"])

    # Unknown outputs after reset
    text = simulate("reset", [RTL, RESET_BENCH], folder)
    checks = count(text, "reset", "checks")
    unknowns = count(text, "reset", "unknowns")
    if checks == 0:
        raise figures.MeasureError("the reset test made no check")
    print(f"logic: reset: {checks} checks")

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (figures.MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}")
        sys.exit(1)
