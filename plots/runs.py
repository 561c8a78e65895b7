"""Bench runs behind the datasheet plots."""

import io
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
import stimuli  # noqa: E402
import trim_post  # noqa: E402

CONFIG = "signoff/wadq.toml"
SIGNOFF_RUNS = ROOT / "build" / "signoff"
EXTRACTED_MARK = "* wadq_array, extracted by the project"
SAMPLE_AFTER = 4e-9
SETTLE_BAND_LSB = 0.1
PNG_LIMIT_BYTES = 80_000


class PlotError(Exception):
    """A run or a vector that a plot needs is missing or wrong."""


# Runs through signoff

def signoff_command(bench, corners, samples=None, cores=1):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners)]
    if samples is not None:
        command += ["--samples", str(samples)]
    return command + ["-j", str(cores)]


def run_bench(command):
    """Run one signoff sim from the project's root; its own output goes to the terminal."""
    print("plots: " + " ".join(command), flush=True)
    status = subprocess.run(command, cwd=ROOT).returncode
    if status:
        raise PlotError(f"{' '.join(command)} ended with status {status}")


def run_folder(bench, corner, runs=SIGNOFF_RUNS):
    """Folder of a run without mismatch as signoff sim leaves it: wadq.sim.BENCH/spec/BENCH/CORNER."""
    folder = Path(runs) / f"wadq.sim.{bench}" / "spec" / bench / corner
    if not (folder / "run.log").is_file():
        raise PlotError(f"no run of {bench} at {corner}: {folder / 'run.log'} is missing")
    return folder


def sample_folders(bench, corner, runs=SIGNOFF_RUNS):
    """Every sample's folder of a corner, in sample order."""
    folders = sorted((Path(runs) / f"wadq.sim.{bench}" / "spec" / bench).glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"no samples of {bench} at {corner} under {runs}")
    return folders


def view(folders):
    """'extracted array' when every run simulated the extracted array, else 'schematic'."""
    marks = []
    for folder in folders:
        marks.append(EXTRACTED_MARK in read(Path(folder) / "cells.spice"))
    if all(marks):
        return "extracted array"
    if not any(marks):
        return "schematic"
    raise PlotError("some runs simulated the extracted array and some the schematic")


def commit():
    """Short commit of the work tree, marked when tracked files outside doc/ differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode:
        return "unknown"
    changed = git("diff", "--quiet", "HEAD", "--", ".", ":(exclude)doc").returncode
    return head.stdout.strip() + (" with local changes" if changed else "")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text(errors="replace")


def stamp(command):
    return f"{' '.join(command)}, commit {commit()}"


def save(figure, path):
    """Write the PNG and refuse one over the size limit."""
    from PIL import Image

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # A palette of 128 colours keeps the antialiased lines and takes a third of the bytes
    drawn, packed = io.BytesIO(), io.BytesIO()
    figure.savefig(drawn, format="png", dpi=100)
    drawn.seek(0)
    Image.open(drawn).convert("RGB").quantize(colors=128).save(packed, format="png", optimize=True)
    size = len(packed.getvalue())
    if size > PNG_LIMIT_BYTES:
        raise PlotError(f"{path} would be {size} bytes, over {PNG_LIMIT_BYTES}")
    path.write_bytes(packed.getvalue())
    print(f"plots: wrote {path} ({size // 1000} kB, {figure.get_figwidth() * 100:.0f} px wide)")


def main(make_plot):
    """Run a plot script; a missing run or vector ends it with a message and status 1."""
    try:
        make_plot()
    except (PlotError, figures.MeasureError, OSError, KeyError) as error:
        print(f"plots: {error}")
        sys.exit(1)


# Settling

def command_line(make_plot, script, argv=None):
    """Parse '[--reuse] PNG' and run make_plot(png, reuse) as main does."""
    argv = sys.argv[1:] if argv is None else argv
    arguments = [word for word in argv if word != "--reuse"]
    if len(arguments) != 1:
        sys.exit(f"usage: python3 plots/{script} [--reuse] PNG")
    main(lambda: make_plot(arguments[0], "--reuse" in argv))


def settle_curves(folder):
    """Each channel's error in LSB against its settled level after every stepping CLK edge.

    The edges, settled levels and LSB are found as the settle bench's post script finds them.
    Returns the LSB (V) and one dict a channel and edge: step, channel, codes, stepped,
    time (s after the edge), error (LSB), at_sample (LSB at 4 ns).
    """
    folder = Path(folder)
    log = read(folder / "run.log")
    waves = figures.read_table(folder / "settle.txt")
    waves = {name.replace("v(", "").replace(")", ""): values for name, values in waves.items()}
    for name in ("time", "clk", "outip", "outin", "outqp", "outqn"):
        if name not in waves:
            raise PlotError(f"{folder / 'settle.txt'} has no vector {name}")
    level = max(waves["clk"]) / 2
    lsb = figures.lsb_volts(figures.printed(log, "load_ohms"))
    steps = stimuli.SETTLE_STEPS

    # Stepping edges at the CLK pin, and the settled levels at the ends of the first and last hold
    first = stimuli.rise(stimuli.SETTLE_FIRST_EDGE) + stimuli.PERIOD / 2
    edges = [edge for edge in figures.crossings(waves["time"], waves["clk"], level) if edge > first][:len(steps) - 1]
    if len(edges) != len(steps) - 1:
        raise PlotError(f"{len(edges)} stepping clock edges in {folder / 'settle.txt'}, not {len(steps) - 1}")
    settled = {}
    for moment, codes in ((edges[0] - 0.1e-9, steps[0]), (waves["time"][-1], steps[-1])):
        for index, channel in enumerate("IQ"):
            settled[(channel, codes[index])] = figures.differential(waves, channel, moment)
    at_sample = figures.settle_errors(waves, edges, steps, settled, lsb, after=SAMPLE_AFTER)

    # Each curve runs from the edge to the next one
    curves = []
    for number, (edge, previous, codes) in enumerate(zip(edges, steps, steps[1:])):
        end = edges[number + 1] if number + 1 < len(edges) else waves["time"][-1]
        inside = [index for index, moment in enumerate(waves["time"]) if edge <= moment <= end]
        for index, channel in enumerate("IQ"):
            target = settled[(channel, codes[index])]
            plus, minus = ("outip", "outin") if channel == "I" else ("outqp", "outqn")
            curves.append({
                "step": number + 1,
                "channel": channel,
                "codes": (previous[index], codes[index]),
                "stepped": previous[index] != codes[index],
                "time": [waves["time"][sample] - edge for sample in inside],
                "error": [(waves[plus][sample] - waves[minus][sample] - target) / lsb for sample in inside],
                "at_sample": at_sample[2 * number + index],
            })
    return lsb, curves


def check_settle_post(folder, curves, tolerance=5e-4):
    """The errors at 4 ns must be those that the bench's post script printed."""
    path = Path(folder) / "post.log"
    printed = {(int(step), channel): float(value)
               for step, channel, value in re.findall(r"(?m)^step (\d+) ([IQ]) error (\S+) LSB$", read(path))}
    for curve in curves:
        key = (curve["step"], curve["channel"])
        if key not in printed:
            raise PlotError(f"{path} has no error for step {key[0]} {key[1]}")
        if abs(abs(curve["at_sample"]) - printed[key]) > tolerance:
            raise PlotError(f"step {key[0]} {key[1]}: {abs(curve['at_sample']):.4f} LSB here, {printed[key]:.4f} in {path}")


# Trim search

def trim_search(folder):
    """Decisions, codes and full-scale errors of one trim run, from its log.

    Returns a dict: decisions (ring, order, bit, trial, level, supply, moment, kept),
    codes[(ring, order)], applied[ring] in codes (T + H / 2), and the bench's figures.
    """
    log = read(Path(folder) / "run.log")
    results = dict(trim_post.trim_figures(log))
    found = trim_post.parse_log(log)
    decisions = []
    for ring, order, bit, trial, level, supply, moment in found["trim_decision"]:
        weak = (level > supply / 2) != bool(order)
        decisions.append((int(ring), int(order), int(bit), int(trial), level, supply, moment, weak))
    codes = {(ring, order): results[f"code_ring{ring}_swap{order}"] for ring in trim_post.RINGS for order in trim_post.ORDERS}
    applied = {ring: results[f"half_steps_ring{ring}"] / 2 for ring in trim_post.RINGS}
    return {"decisions": decisions, "codes": codes, "applied": applied, "figures": results}


# Unit mismatch

def unit_error(text):
    """Cell 0 of ring 1 against its ring, from the sixteen currents in one array run's log."""
    currents = {name: figures.printed(text, f"cell_current_{name}") for name in figures.CELL_NAMES}
    return figures.ring_errors(currents)["r1c0"]


def unit_errors(folders):
    errors = []
    for folder in folders:
        try:
            errors.append(unit_error(read(Path(folder) / "run.log")))
        except figures.MeasureError as error:
            raise PlotError(f"{folder}: {error}") from None
    return errors


def sigma(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise PlotError("a standard deviation needs two values or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
