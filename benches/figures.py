"""Figures of the WADQ benches, computed from what ngspice wrote."""

import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    """Input that a figure can't be computed from."""


# Tables written by ngspice

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get("time")
    if time is None or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: no rising time column")
    return columns


def printed(text, name):
    """The last value printed as 'name = number' in a log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
    if not found:
        raise MeasureError(f"no line '{name} = number' in the log")
    return float(found[-1])


def read_samples(folder, corner, read_sample):
    """Every sample of a corner from signoff's run folders, in sample order, each read from its run.log."""
    runs = sorted(Path(folder).glob(f"{corner}_sample_*/run.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not runs:
        raise MeasureError(f"no samples at {corner} in {folder}")
    samples = []
    for path in runs:
        try:
            samples.append(read_sample(path.read_text(errors="replace")))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return samples


# Waveforms

def value_at(time, values, moment):
    """Linear interpolation; a moment outside the run is an error."""
    if not time or moment < time[0] or moment > time[-1]:
        raise MeasureError(f"{moment:.4g} s is outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, rising=True):
    """Times at which the waveform passes the level in the given direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


# Unit cells

CELL_NAMES = [f"r{ring}c{cell}" for ring in (1, 2) for cell in range(8)]
CELL_LIMIT_PCT = 5.0


def unit_error_pct(currents, cell=0):
    """One cell against the mean of the other seven of its ring, scaled by sqrt(7/8) to one cell's sigma."""
    if len(currents) != 8 or any(not math.isfinite(current) or current <= 0 for current in currents):
        raise MeasureError(f"eight positive cell currents are needed, got {currents}")
    others = (sum(currents) - currents[cell]) / 7
    return 100 * (currents[cell] - others) / others * math.sqrt(7 / 8)


def ring_errors(currents):
    """Every cell's error against its own ring, by name; a cell far from its ring's median is refused.

    A dead or gross cell would move the sigma over samples only a little, so it is refused here instead.
    """
    if sorted(currents) != sorted(CELL_NAMES):
        raise MeasureError(f"currents of the sixteen cells are needed, got {sorted(currents)}")
    errors = {}
    for ring in ("r1", "r2"):
        names = [name for name in CELL_NAMES if name.startswith(ring)]
        values = [currents[name] for name in names]
        median = sorted(values)[3:5]
        median = (median[0] + median[1]) / 2
        for name, value in zip(names, values):
            if not math.isfinite(value) or abs(value / median - 1) * 100 > CELL_LIMIT_PCT:
                raise MeasureError(f"cell {name} carries {value:.4g} A, more than {CELL_LIMIT_PCT} % from its ring's median {median:.4g} A")
        for index, name in enumerate(names):
            errors[name] = unit_error_pct(values, index)
    return errors


def worst_cell(errors):
    """The name and error of the cell furthest from its ring."""
    if not errors:
        raise MeasureError("no cell errors")
    name = max(errors, key=lambda name: abs(errors[name]))
    return name, errors[name]


# Full scale against the reference

def fs_error_pct(ring_currents, reference_current):
    """Each ring's full-scale error against the current delivered into Rref, and the worse one."""
    if reference_current <= 0 or not ring_currents or any(current <= 0 for current in ring_currents):
        raise MeasureError("ring and reference currents must be positive")
    errors = [100 * (current - reference_current) / reference_current for current in ring_currents]
    return errors, max(errors, key=abs)


# Whole circuit

def lsb_volts(load_ohms, full_scale=320e-6, cells=8):
    """One LSB of the differential output: two unit currents through one load."""
    if load_ohms <= 0:
        raise MeasureError("the load resistance must be positive")
    return 2 * full_scale / cells * load_ohms


def sampled_code(positive, negative, lsb):
    """The code that a differential output stands for: m cells on + give + minus - = (4 - m) LSB."""
    return 4 - (positive - negative) / lsb


def sample_errors(waves, lsb, code_at, ready_level, delay=9e-9, clock_level=None):
    """Errors in LSB of every sample from READY on.

    waves holds time, clk, ready, outip, outin, outqp, outqn. The code sampled at
    falling edge k is on the outputs after the next rising edge, and is read
    `delay` after that edge. code_at(time) gives the (I, Q) code on the inputs.
    Returns a list of (time, channel, code, measured, error).
    """
    time = waves["time"]
    level = clock_level if clock_level is not None else ready_level
    ready = crossings(time, waves["ready"], ready_level, rising=True)
    if not ready:
        raise MeasureError("READY never rose")
    falls = [edge for edge in crossings(time, waves["clk"], level, rising=False) if edge > ready[0] - 5e-9]
    rises = crossings(time, waves["clk"], level, rising=True)
    if not falls:
        raise MeasureError("no clock edge after READY")
    results = []
    for edge in falls:
        after = [moment for moment in rises if moment > edge]
        if not after or after[0] + delay > time[-1]:
            break
        moment = after[0] + delay
        code_i, code_q = (min(code, 8) for code in code_at(edge))
        for channel, code, plus, minus in (("I", code_i, "outip", "outin"), ("Q", code_q, "outqp", "outqn")):
            measured = sampled_code(value_at(time, waves[plus], moment), value_at(time, waves[minus], moment), lsb)
            results.append((moment, channel, code, measured, measured - code))
    if not results:
        raise MeasureError("no sample after READY")
    return results


def worst_error(results):
    return max(results, key=lambda result: abs(result[4]))


# Settling

def differential(waves, channel, moment):
    plus, minus = ("outip", "outin") if channel == "I" else ("outqp", "outqn")
    return value_at(waves["time"], waves[plus], moment) - value_at(waves["time"], waves[minus], moment)


def settle_errors(waves, edges, steps, settled, lsb, after=4e-9, final=9.8e-9, before=0.1e-9):
    """Error in LSB 4 ns after each edge against the settled level of the code it steps to.

    steps[k] is the (I, Q) code taken at edges[k] and steps[k - 1] the one before it.
    settled maps (channel, code) to that code's settled differential output. A step
    whose output did not start at the previous code's level, or did not reach its own
    code within 0.5 LSB before the next edge, is refused.
    """
    if len(edges) != len(steps) - 1:
        raise MeasureError(f"{len(edges)} clock edges for {len(steps) - 1} steps")
    errors = []
    for edge, previous, code in zip(edges, steps, steps[1:]):
        for index, channel in enumerate("IQ"):
            start = sampled_code(differential(waves, channel, edge - before), 0, lsb)
            end = sampled_code(differential(waves, channel, edge + final), 0, lsb)
            if abs(start - previous[index]) > 0.5:
                raise MeasureError(f"{channel} at {edge * 1e9:.2f} ns started from code {start:.2f}, not {previous[index]}")
            if abs(end - code[index]) > 0.5:
                raise MeasureError(f"{channel} at {edge * 1e9:.2f} ns ended at code {end:.2f}, not {code[index]}")
            level = settled[(channel, code[index])]
            errors.append(abs(differential(waves, channel, edge + after) - level) / lsb)
    return errors


def handover_excursions(waves, edges, steps, settled, lsb, period=10e-9, before=0.1e-9):
    """Largest excursion in LSB of each channel that keeps its code through an edge, against that code's settled level.

    The rings swap channels at every edge, so a channel whose code stays still changes every cell.
    The window runs from the edge to the next one. A channel that steps must reach its new code in
    its window, and a judged channel must sit at its code before the edge, so that a frozen output is
    refused. Returns a list of (edge, channel, code, excursion).
    """
    if len(edges) != len(steps) - 1:
        raise MeasureError(f"{len(edges)} clock edges for {len(steps) - 1} steps")
    if all(previous == code for previous, code in zip(steps, steps[1:])):
        raise MeasureError("no step in the sequence, so a frozen output can't be told apart")
    time = waves["time"]
    found = []
    for index, (edge, previous, code) in enumerate(zip(edges, steps, steps[1:])):
        end = edges[index + 1] if index + 1 < len(edges) else edge + period
        for position, channel in enumerate("IQ"):
            if previous[position] != code[position]:
                reached = sampled_code(differential(waves, channel, end - before), 0, lsb)
                if abs(reached - code[position]) > 0.5:
                    raise MeasureError(f"{channel} after {edge * 1e9:.2f} ns ended at code {reached:.2f}, not {code[position]}")
                continue
            level = settled.get((channel, code[position]))
            if level is None:
                raise MeasureError(f"no settled level of {channel} at code {code[position]}")
            start = differential(waves, channel, edge - before)
            if abs(start - level) > 0.5 * lsb:
                raise MeasureError(f"{channel} at {edge * 1e9:.2f} ns sat at code {sampled_code(start, 0, lsb):.2f}, not {code[position]}")

            # Every computed point of the window, and the window's ends
            plus, minus = ("outip", "outin") if channel == "I" else ("outqp", "outqn")
            values = [start, differential(waves, channel, end - before)]
            values += [waves[plus][point] - waves[minus][point] for point, moment in enumerate(time) if edge <= moment < end]
            if len(values) < 12:
                raise MeasureError(f"{len(values) - 2} points between {edge * 1e9:.2f} and {end * 1e9:.2f} ns, too few to find a peak")
            found.append((edge, channel, code[position], max(abs(value - level) for value in values) / lsb))
    if not found:
        raise MeasureError("no channel keeps its code through an edge")
    return found


# Controller power

def sta_total_power(report):
    """Total power in W from OpenSTA's report_power."""
    match = re.search(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})", report)
    if not match:
        raise MeasureError("report_power has no Total line")
    return float(match[4])


# Post scripts

def run_post(main, name):
    """Run a post script; a figure that can't be computed ends it with an error."""
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"{name}: {error}")
        sys.exit(1)
