"""Start-up of the routed controller with its delays after a reset release at offsets across a period."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import controller_power  # noqa: E402
import figures  # noqa: E402
import flow  # noqa: E402

BENCH = ROOT / "tests/controller/tb_wadq_ctrl_release.sv"
# Another RTL and its routed build can be checked the same way through these two variables
RTL = Path(os.environ.get("WADQ_RELEASE_RTL", ROOT / "rtl/wadq_ctrl.sv"))
RESULTS = Path(os.environ.get("WADQ_RELEASE_RESULTS", flow.stage_folders(ROOT / "build/flow")["results"]))
LINE = re.compile(r"(?m)^release: offset\s+([\d.]+) ns ready (\S+) fault (\S+) trim1 (\S+) trim2 (\S+)\s*$")


def outcomes(text):
    """READY, FAULT and both trim words after each release, by offset; every offset must be there."""
    found = {float(offset): rest for offset, *rest in ((match[1], match[2], match[3], match[4], match[5]) for match in LINE.finditer(text))}
    expected = re.search(r"(?m)^release: offsets = (\d+)\s*$", text)
    if not expected or len(found) != int(expected[1]):
        raise figures.MeasureError(f"{len(found)} release outcomes, expected {expected[1] if expected else 'a count'}")
    return found


def simulate(name, sources, folder, flags=(), defines=()):
    binary = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", *flags, *[f"-D{define}" for define in defines], "-o", str(binary),
                            *[str(source) for source in sources]], capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stderr[-500:]
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600, cwd=folder)
    text = ran.stdout + ran.stderr
    (folder / f"{name}.log").write_text(text)
    assert ran.returncode == 0 and "$finish called" in text, text[-500:]
    assert not re.search(r"SDF (ERROR|WARNING)", text), text[:500]
    return text


def test_outcomes_refuse_a_missing_offset():
    text = "release: offset  1.50 ns ready 1 fault 0 trim1 31 trim2 2e\nrelease: offsets = 2\n"
    with pytest.raises(figures.MeasureError):
        outcomes(text)
    assert outcomes(text.replace("= 2", "= 1")) == {1.5: ["1", "0", "31", "2e"]}


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_routed_release_matches_zero_delay(tmp_path, corner):
    netlist, spef = RESULTS / "6_final.v", RESULTS / "6_final.spef"
    if not netlist.is_file() or not spef.is_file():
        pytest.fail(f"{netlist} or its SPEF is missing: run make first")

    # Zero-delay RTL
    print(f"release: zero-delay run of {RTL}")
    reference = outcomes(simulate("rtl", [RTL, BENCH], tmp_path))
    assert all(ready == "1" for ready, *_ in reference.values())

    # Routed netlist with its delays at the corner
    library, scale = flow.CORNERS[corner]
    liberty = Path(os.environ["FLOW_HOME"]) / "platforms" / flow.PLATFORM / "lib" / library
    print(f"release: routed netlist at {corner} with its SDF")
    sdf = controller_power.write_sdf(netlist, spef, liberty, tmp_path / f"{corner}.sdf", scale)
    routed = outcomes(simulate("routed", [BENCH, netlist, *controller_power.timed_models(tmp_path)], tmp_path,
                               flags=["-gspecify", "-ginterconnect"], defines=[f'SDF_FILE="{sdf}"']))

    differing = {offset: (routed[offset], reference[offset]) for offset in reference if routed[offset] != reference[offset]}
    for offset, (got, want) in sorted(differing.items()):
        print(f"release: offset {offset:.2f} ns: routed {got}, zero delay {want}")
    assert not differing
