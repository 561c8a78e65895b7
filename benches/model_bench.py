"""Model bench: block simulations at the corner, then the error and noise model."""

import math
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
from dac import Noise, ring_full_scales, trim_scale  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RINGS = (1, 2)

# I/Q path mismatch, taken as two load branches of 1 kOhm rsil (W 2.5 um) apart by 2 sigma, 0.13 %,
# because the corner runs draw no mismatch; a pair against a pair differs less
IQ_MISMATCH = 0.0013

TIMEOUT = 900

# Noise decks: the spectrum from 1 kHz to 1 GHz, judged in the band at fs/4
NOISE_SWEEP = "dec 10 1k 1G"
NOISE_POINTS = 61
BAND_HZ = 25e6
FLICKER_HZ = (1e3, 1e4)
BOLTZMANN = 1.380649e-23
LOAD_NOISE_LIMITS = (0.8, 1.25)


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


def noise_body(body):
    """The array deck at code 16 with cell 0 of ring 1 alone on OUTIP, set up for .noise.

    OUTIP's hold is sensed through a 1 Ohm transresistance, so that a density in V/rtHz reads as
    A/rtHz. A current into VG1 is the input of both runs: its gains to the cell and to the node give
    the cell's transconductance from VG1, which refers the node's noise to the cell's current. One
    load resistor, sized as the bench's own, stands alone across 0.3 V.
    """
    body = [line for line in body if not re.match(r"(?i)^\.end\s*$", line)]
    control = next((index for index, line in enumerate(body) if line.lower().startswith(".control")), len(body))
    body = body[:control]
    arrays = [line for line in body if re.match(r"(?i)^xarray\s+vg1\s", line)]
    holds = [line for line in body if re.match(r"(?i)^vip\s+outip\s", line)]
    loads = [re.match(r"(?i)^xload_in\s+\S+\s+\S+\s+\S+\s+(rsil\s.*)$", line) for line in body]
    loads = [load for load in loads if load]
    if len(arrays) != 1 or len(holds) != 1 or len(loads) != 1:
        raise figures.MeasureError("the array deck has no single array, OUTIP hold and OUTIN load to build the noise deck on")
    return body + [
        "",
        "* Noise senses",
        "Iinject 0 vg1 dc 0 ac 1",
        "Hsense sense 0 Vip 1",
        "Vload_test load_test 0 dc 0.3 ac 1",
        f"Xload_test load_test 0 0 {loads[0][1]}",
        "Hload sense_load 0 Vload_test 1",
        "Btemperature temperature 0 V=temper",
        "",
        ".control",
        "set num_threads=1",
        "option sparse",
        "set wr_singlescale",
        "set wr_vecnames",
        "save all",
        "op",
        "let load_ohm = 0.3 / abs(i(vload_test))",
        "let temperature_c = v(temperature)",
        "print load_ohm temperature_c",
        f"noise v(sense) iinject {NOISE_SWEEP}",
        "setplot previous",
        "wrdata noise_cell.txt onoise_spectrum inoise_spectrum",
        f"noise v(vg1) iinject {NOISE_SWEEP}",
        "setplot previous",
        "wrdata noise_vg.txt onoise_spectrum inoise_spectrum",
        f"noise v(sense_load) vload_test {NOISE_SWEEP}",
        "setplot previous",
        "wrdata noise_load.txt onoise_spectrum",
        ".endc",
        ".end",
    ]


def noise_table(path, columns):
    """Columns of an ngspice wrdata file, NOISE_POINTS rows of finite positive numbers, or an error."""
    path = Path(path)
    if not path.is_file():
        raise figures.MeasureError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency"] + list(columns):
        raise figures.MeasureError(f"{path.name} has no header 'frequency {' '.join(columns)}'")
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError:
        raise figures.MeasureError(f"{path.name} holds something that is not a number") from None
    if len(rows) != NOISE_POINTS or any(len(row) != len(columns) + 1 for row in rows):
        raise figures.MeasureError(f"{path.name} needs {NOISE_POINTS} rows of {len(columns) + 1} numbers")
    if not all(math.isfinite(value) and value > 0 for row in rows for value in row):
        raise figures.MeasureError(f"{path.name} holds a value that is not finite and positive")
    return [list(column) for column in zip(*rows)]


def at_frequency(frequencies, values, frequency):
    """A density at one frequency, interpolated in log-log between the sweep's points."""
    logs = [math.log(value) for value in frequencies]
    target = math.log(frequency)
    for index in range(1, len(logs)):
        if logs[index - 1] <= target <= logs[index]:
            share = (target - logs[index - 1]) / (logs[index] - logs[index - 1])
            return math.exp((1 - share) * math.log(values[index - 1]) + share * math.log(values[index]))
    raise figures.MeasureError(f"{frequency:g} Hz lies outside the noise sweep")


def flicker_corner(frequencies, powers, white_power):
    """1/f corner in Hz: the median over FLICKER_HZ of (S(f) - white) f / white."""
    corners = [(power - white_power) * frequency / white_power
               for frequency, power in zip(frequencies, powers) if FLICKER_HZ[0] <= frequency <= FLICKER_HZ[1]]
    if not corners:
        raise figures.MeasureError("no noise points in the 1/f range")
    return max(0.0, sorted(corners)[len(corners) // 2])


def noise_figures(folder, load_ohm, temperature_c):
    """Densities of a cell, of its ring's VG node and of one load, from the noise deck's tables.

    The cell's total less its ring's common part is its own; the common part is the VG node's noise
    times the cell's transconductance from VG (the two runs' gains from the injected current). The
    ring's part is flattened by the VG node's pole, taken where the cell's gain falls by 3 dB.
    """
    frequencies, cell_total, cell_input = noise_table(folder / "noise_cell.txt", ("onoise_spectrum", "inoise_spectrum"))
    vg_frequencies, vg_total, vg_input = noise_table(folder / "noise_vg.txt", ("onoise_spectrum", "inoise_spectrum"))
    load_frequencies, load_total = noise_table(folder / "noise_load.txt", ("onoise_spectrum",))
    if not frequencies == vg_frequencies == load_frequencies:
        raise figures.MeasureError("the noise runs swept different frequencies")

    # split the cell's noise into its own and its ring's
    cell_gain = [total / referred for total, referred in zip(cell_total, cell_input)]
    node_gain = [total / referred for total, referred in zip(vg_total, vg_input)]
    common = [(total * gain / node) ** 2 for total, gain, node in zip(vg_total, cell_gain, node_gain)]
    own = [total**2 - part for total, part in zip(cell_total, common)]
    if min(own) <= 0:
        raise figures.MeasureError("the ring's common noise exceeds the cell's total")

    # find the VG node's pole from the cell's gain
    target = cell_gain[0] / math.sqrt(2)
    below = next((index for index, gain in enumerate(cell_gain) if gain < target), None)
    if not below:
        raise figures.MeasureError("the cell's gain from VG has no pole in the sweep")
    share = math.log(cell_gain[below - 1] / target) / math.log(cell_gain[below - 1] / cell_gain[below])
    pole = frequencies[below - 1] * (frequencies[below] / frequencies[below - 1]) ** share
    flat = [part * (1 + (frequency / pole) ** 2) for frequency, part in zip(frequencies, common)]

    cell_white = math.sqrt(at_frequency(frequencies, own, BAND_HZ))
    ring_white = math.sqrt(at_frequency(frequencies, flat, BAND_HZ))
    load_white = at_frequency(frequencies, load_total, BAND_HZ)
    expected = math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) / load_ohm)
    return dict(cell_white=cell_white, cell_corner=flicker_corner(frequencies, own, cell_white**2),
                ring_white=ring_white, ring_corner=flicker_corner(frequencies, flat, ring_white**2),
                ring_pole=pole, load_white=load_white, load_expected=expected,
                cell_total=math.sqrt(at_frequency(frequencies, [value**2 for value in cell_total], BAND_HZ)),
                ring_band=math.sqrt(at_frequency(frequencies, common, BAND_HZ)))


def checked_load_noise(densities):
    """The densities, or an error when the load resistor's noise is not 4kT/R."""
    ratio = densities["load_white"] / densities["load_expected"]
    if not LOAD_NOISE_LIMITS[0] <= ratio <= LOAD_NOISE_LIMITS[1]:
        raise figures.MeasureError(f"the rsil load makes {densities['load_white'] * 1e12:.3f} pA/rtHz against "
                                   f"4kT/R of {densities['load_expected'] * 1e12:.3f} pA/rtHz")
    return densities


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

    # Noise of one cell, its ring's VG node and one load
    noise_deck = write_deck(folder, "noise", "WADQ model bench: noise of a cell, its ring node and a load", header,
                            netlist, stdcells, noise_body(extracted_probes(inline_bench_includes(deck_body(ROOT / "benches/array.sp")),
                                                                           netlist.read_text())))
    noise_log = simulate(noise_deck, folder)
    densities = checked_load_noise(noise_figures(folder, figures.printed(noise_log, "load_ohm"),
                                                 figures.printed(noise_log, "temperature_c")))
    noise = Noise(**{name: densities[name] for name in ("cell_white", "cell_corner", "ring_white", "ring_corner",
                                                        "ring_pole", "load_white")})

    for ring in RINGS:
        for cell in range(8):
            print(f"cell_current_r{ring}c{cell}_ua = {cells[ring - 1][cell] * 1e6:.5f}")
    for name, value in trim.items():
        print(f"trim_{name} = {value:.5f}" if isinstance(value, float) else f"trim_{name} = {value}")

    print("model bench: noise densities from .noise at the operating point, an estimate, as ngspice has no "
          "periodic noise analysis", flush=True)
    print(f"noise_cell_white_pa_rthz = {densities['cell_white'] * 1e12:.4f}")
    print(f"noise_cell_flicker_corner_hz = {densities['cell_corner']:.1f}")
    print(f"noise_cell_total_band_pa_rthz = {densities['cell_total'] * 1e12:.4f}")
    print(f"noise_ring_common_pa_rthz = {densities['ring_white'] * 1e12:.4f}")
    print(f"noise_ring_common_band_pa_rthz = {densities['ring_band'] * 1e12:.4f}")
    print(f"noise_ring_common_flicker_corner_hz = {densities['ring_corner']:.1f}")
    print(f"noise_ring_pole_mhz = {densities['ring_pole'] * 1e-6:.3f}")
    print(f"noise_load_pa_rthz = {densities['load_white'] * 1e12:.4f}")
    print(f"noise_load_expected_pa_rthz = {densities['load_expected'] * 1e12:.4f}")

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
    print("model bench: the loop with rotation, thermometer, thermometer with the ring swap and the printed rule "
          "over 20 seeds, then with noise", flush=True)
    results = wadq_model.figures(cells_mid, trims, offsets, IQ_MISMATCH, trimmed_rings=transistor_scales, noise=noise)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")

    # Report the other selection modes under names of their own, which no row judges
    for selection in ("merged", "thermometer"):
        print(f"model bench: the loop with the {selection} selection over 20 seeds", flush=True)
        mode = wadq_model.figures(cells_mid, trims, offsets, IQ_MISMATCH, trimmed_rings=transistor_scales,
                                  selection=selection, noise=noise)
        # the rotation run has printed plain thermometer selection's figures over the same seeds already
        names = [f"sndr_{selection}_db", *wadq_model.reduction_names(selection), f"inband_error_{selection}_dbfs",
                 *wadq_model.noise_names(selection)]
        for name in names:
            if name not in results:
                print(f"{name} = {mode[name]:.4f}")
        print(f"image_{selection}_dbc = {mode['image_dbc']:.4f}")


if __name__ == "__main__":
    figures.run_post(main, "model_bench")
