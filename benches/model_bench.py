"""Model bench: block simulations at the corner, then the error and noise model."""

import os
import re
import subprocess
import sys
from pathlib import Path

# One thread a run, as every other bench has; numpy's linear algebra would take every core
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import figures  # noqa: E402
import trim_post  # noqa: E402
import wadq_model  # noqa: E402
from dac import ring_full_scales, trim_scale  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RINGS = (1, 2)

# I/Q path mismatch, taken as two load branches of 1 kOhm rsil (W 2.5 um) apart by 2 sigma, 0.13 %,
# because the corner runs draw no mismatch; a pair against a pair differs less
IQ_MISMATCH = 0.0013

TIMEOUT = 900


def environment():
    """The corner's header, the cells' netlist, the run folder and the kit's standard cells."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")
    found = {name: os.environ.get(name, "") for name in names}
    missing = [name for name, value in found.items() if not value]
    if missing:
        raise figures.MeasureError(f"{', '.join(missing)} not set")
    stdcells = Path(found["PDK_ROOT"]) / STDCELLS
    for path in (found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], stdcells):
        if not Path(path).is_file():
            raise figures.MeasureError(f"{path} is missing")
    return Path(found["SIGNOFF_HEADER"]), Path(found["SIGNOFF_NETLIST"]), Path(found["SIGNOFF_DIR"]), stdcells


def deck_body(path):
    """A bench deck without its title and supply parameter, its includes made absolute."""
    lines = Path(path).read_text().splitlines()[1:]
    body = []
    for line in lines:
        if re.match(r"(?i)^\.param\s+vdd\s*=", line):
            continue
        include = re.match(r"(?i)^\.include\s+(\S+)", line)
        if include:
            line = f".include {(Path(path).parent / include[1]).resolve()}"
        body.append(line)
    return body


def extracted_probes(body, netlist_text):
    """Probes of the array's inner nets named as in a flat extraction, where x1.n becomes x1_n.

    signoff renames these probes in the decks that it runs itself, but not in a command's own decks,
    and a probe of a net that is not there leaves a floating node.
    """
    def rename(match):
        flat = "_".join(match[1].split("."))
        return f"xarray.{flat}" if re.search(rf"(?m)\b{re.escape(flat)}\b", netlist_text) else match[0]

    return [re.sub(r"\bxarray\.(\w+(?:\.\w+)+)", rename, line) for line in body]


def inline_bench_includes(body):
    """The bench's own included files written into the body, so that their probes can be renamed."""
    lines = []
    for line in body:
        include = re.match(r"(?i)^\.include\s+(\S+)$", line)
        if include and Path(include[1]).parent == ROOT / "benches":
            lines += Path(include[1]).read_text().splitlines()
        else:
            lines.append(line)
    return lines


def write_deck(folder, name, title, header, netlist, stdcells, body):
    """A deck in the run folder that takes the corner from signoff's header."""
    path = folder / f"{name}.sp"
    path.write_text("\n".join([title, f".include {header}", f".include {stdcells}", f".include {netlist}"] + body) + "\n")
    return path


def simulate(deck, folder):
    """Run ngspice on one deck; its log, or an error when it fails."""
    log = deck.with_suffix(".log")
    print(f"model bench: ngspice {deck.name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise figures.MeasureError(f"{deck.name} ran past {TIMEOUT} s") from None
    text = log.read_text(errors="replace") if log.is_file() else ""
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|timestep too small|simulation\(s\) aborted", text):
        tail = (text or done.stderr).strip().splitlines()[-5:]
        raise figures.MeasureError(f"{deck.name} failed: {' / '.join(tail)}")
    return text


def at_code_zero(body):
    """The array deck with both trim DACs at T = 0, H = 0 in place of code 16 (and 31 at full scale)."""
    pattern = r"(?i)^(xtrim\d vdd 0 vbp vbpc) 0 vdd code31 code31 code31 code31 (vg\d wadq_trimdac)$"
    changed = [re.sub(pattern, r"\1 0 0 0 0 0 0 \2", line) for line in body]
    if sum(old != new for old, new in zip(body, changed)) != 2:
        raise figures.MeasureError("the array deck does not hold both trim DACs at code 16")
    return changed


def agreement(model, transistors):
    """Each ring's full scale, model against transistors in %, and the worse of the two."""
    if len(model) != len(transistors) or any(value <= 0 for value in list(model) + list(transistors)):
        raise figures.MeasureError("full scales of both rings, positive, are needed from model and transistors")
    errors = [100 * (ours / theirs - 1) for ours, theirs in zip(model, transistors)]
    return errors, max(errors, key=abs)


def cell_currents(text):
    """The sixteen cell currents at trim code 0, ring by ring."""
    currents = {name: figures.printed(text, f"cell_current_{name}") for name in figures.CELL_NAMES}
    figures.ring_errors(currents)
    return [[currents[f"r{ring}c{cell}"] for cell in range(8)] for ring in RINGS]


def trim_result(text):
    """Search codes, applied codes, ring and reference currents and offsets of the trim deck."""
    return dict(trim_post.trim_figures(text))


def main():
    header, netlist, folder, stdcells = environment()
    folder.mkdir(parents=True, exist_ok=True)

    # Cells at trim code 0, each alone into a held output
    body = at_code_zero(deck_body(ROOT / "benches/array.sp"))
    body = extracted_probes(inline_bench_includes(body), netlist.read_text())
    cells_deck = write_deck(folder, "cells", "WADQ model bench: the sixteen cells at trim code 0", header, netlist, stdcells, body)
    cells = cell_currents(simulate(cells_deck, folder))

    # Start-up search of both rings on the analog core
    trim_deck = write_deck(folder, "trim", "WADQ model bench: trim search", header, netlist, stdcells, deck_body(ROOT / "benches/trim.sp"))
    trim = trim_result(simulate(trim_deck, folder))

    for ring in RINGS:
        for cell in range(8):
            print(f"cell_current_r{ring}c{cell}_ua = {cells[ring - 1][cell] * 1e6:.5f}")
    for name, value in trim.items():
        print(f"trim_{name} = {value:.5f}" if isinstance(value, float) else f"trim_{name} = {value}")

    # Refer the cells to code 16 by the trim equation, which the model holds for the trim DAC
    cells_mid = [current / trim_scale(0, 0) for ring in cells for current in ring]
    trims = tuple((trim[f"half_steps_ring{ring}"] >> 1, trim[f"half_steps_ring{ring}"] & 1) for ring in RINGS)
    offsets = [sum(trim[f"offset_ring{ring}_swap{order}_pct"] for ring in RINGS) / len(RINGS) for order in (0, 1)]

    # Each ring's full scale after the trim, model against transistors
    model_scales = ring_full_scales(cells_mid, trims)
    transistor_scales = [trim[f"fs_current_ring{ring}_ua"] * 1e-6 for ring in RINGS]
    errors, worst = agreement(model_scales, transistor_scales)
    for ring in RINGS:
        print(f"model_fs_ring{ring}_ua = {model_scales[ring - 1] * 1e6:.4f}")
        print(f"fs_agreement_ring{ring}_pct = {errors[ring - 1]:.4f}")
    print(f"fs_agreement_pct = {abs(worst):.4f}")

    # Loop, selections and image at the corner
    print("model bench: the loop with rotation, thermometer and the printed rule over 20 seeds", flush=True)
    results = wadq_model.figures(cells_mid, trims, offsets, IQ_MISMATCH, trimmed_rings=transistor_scales)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")

    # Report the other selection modes under names of their own, which no row judges
    for selection in ("merged", "thermometer"):
        print(f"model bench: the loop with the {selection} selection over 20 seeds", flush=True)
        label = wadq_model.LABELS[selection]
        mode = wadq_model.figures(cells_mid, trims, offsets, IQ_MISMATCH, trimmed_rings=transistor_scales, selection=selection)
        for name in (f"sndr_{label}_db", f"inband_reduction_{label}_db", f"inband_reduction_raw_{label}_db",
                     f"inband_error_{label}_dbfs"):
            print(f"{name} = {mode[name]:.4f}")
        print(f"image_{label}_dbc = {mode['image_dbc']:.4f}")


if __name__ == "__main__":
    figures.run_post(main, "model_bench")
