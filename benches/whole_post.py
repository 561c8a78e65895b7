"""Figures of the whole-circuit bench: trim, full scale, sample errors and power after READY."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import controller_power  # noqa: E402
import figures  # noqa: E402
import stimuli  # noqa: E402
from controller import COMPARE_EDGES  # noqa: E402

DECISIONS = 5
SEARCHES = ((1, "a"), (1, "b"), (2, "a"), (2, "b"))


def level_at(waves, name, moment, level):
    return figures.value_at(waves["time"], waves[name], moment) > level


def fault_after_ready(waves, level):
    """FAULT 2 ns after the rise of READY, and the moment READY rose."""
    ready = figures.crossings(waves["time"], waves["v(ready)"], level)
    if not ready:
        raise figures.MeasureError("READY never rose")
    return int(level_at(waves, "v(fault)", ready[0] + 2e-9, level)), ready[0]


def trim_code(waves, ring, moment, level):
    """The 5-bit code T on a ring's trim lines at a moment."""
    return sum(level_at(waves, f"v(xdut.t{ring}_{bit})", moment, level) << bit for bit in range(5))


def trim_word(waves, ring, level):
    """Half steps applied to a ring at the end of the run: 2 T + H."""
    return 2 * trim_code(waves, ring, waves["time"][-1], level) + level_at(waves, f"v(xdut.h{ring})", waves["time"][-1], level)


def trim_cycles(waves, level, period=stimuli.PERIOD):
    """Clock cycles from the rise of EN to the rise of READY."""
    enable = figures.crossings(waves["time"], waves["v(en)"], level)
    ready = figures.crossings(waves["time"], waves["v(ready)"], level)
    if not enable or not ready or ready[0] < enable[0]:
        raise figures.MeasureError("EN or READY never rose, or READY rose first")
    return (ready[0] - enable[0]) / period


def comparisons(waves, level):
    """Rising edges of the comparator clock; the trim makes exactly four searches of five."""
    found = figures.crossings(waves["time"], waves["v(xdut.cmpclk)"], level)
    if len(found) != DECISIONS * len(SEARCHES):
        raise figures.MeasureError(f"{len(found)} comparisons, not {DECISIONS * len(SEARCHES)}")
    return found


def search_codes(waves, level):
    """Final code of each search, read from the trim lines and the decisions that the controller took.

    A decision is COMP xor SWAP at the second falling clock edge after the comparator clock rises (1
    keeps the trial bit). Each trial code must follow from the previous decision, so a misread line fails.
    """
    time = waves["time"]
    compares = comparisons(waves, level)
    falls = figures.crossings(time, waves["v(clk)"], level, rising=False)
    codes = {}
    for number, (ring, order) in enumerate(SEARCHES):
        expected = 16
        for step in range(DECISIONS):
            start = compares[number * DECISIONS + step]
            trial = trim_code(waves, ring, start, level)
            if trial != expected:
                raise figures.MeasureError(f"ring {ring} search {order}: trial code {trial}, expected {expected}")
            following = [moment for moment in falls if moment > start]
            if len(following) < COMPARE_EDGES:
                raise figures.MeasureError("no decision edge after the last comparison")
            edge = following[COMPARE_EDGES - 1]
            moment = edge - 0.2e-9
            keep = level_at(waves, "v(xdut.comp_b)", moment, level) != level_at(waves, "v(xdut.swap)", moment, level)
            bit = 1 << (DECISIONS - 1 - step)
            decided = trial if keep else trial & ~bit
            expected = decided | (bit >> 1)
        codes[f"ring{ring}_{order}"] = decided
    return codes


def probe_currents(waves, moment):
    """Currents into the OUTIP load and into Rref at a moment."""
    time = waves["time"]
    return figures.value_at(time, waves["i(vprobe_outip)"], moment), figures.value_at(time, waves["i(vprobe_tref)"], moment)


def untrimmed_currents(waves, level):
    """Each ring at code 16, with the reference current, just before its first decision."""
    compares = comparisons(waves, level)
    return {ring: probe_currents(waves, compares[index] - 0.2e-9) for ring, index in ((1, 0), (2, 2 * DECISIONS))}


def full_scale_currents(waves, level, code_at, delay=9e-9, setup=1e-9):
    """OUTIP current of the first two code 8 samples on I after READY, by the ring that CH1 puts on I.

    The CH lines are read just before the rising edge that loads them into the drivers, because
    by the time of the sample the controller already shows the next sample's selection.
    """
    time = waves["time"]
    ready = figures.crossings(time, waves["v(ready)"], level)
    if not ready:
        raise figures.MeasureError("READY never rose")
    falls = [edge for edge in figures.crossings(time, waves["v(clk)"], level, rising=False) if edge > ready[0] - 5e-9]
    rises = figures.crossings(time, waves["v(clk)"], level)
    currents = {}
    for edge in falls:
        if code_at(edge)[0] != 8:
            continue
        after = [moment for moment in rises if moment > edge]
        if not after or after[0] + delay > time[-1]:
            break
        moment = after[0] + delay
        ring1_on_i, ring2_on_i = (level_at(waves, f"v(xdut.ch{ring})", after[0] - setup, level) for ring in (1, 2))
        if ring1_on_i == ring2_on_i:
            raise figures.MeasureError(f"both rings or neither on I at {after[0] * 1e9:.1f} ns")
        ring = 1 if ring1_on_i else 2
        if ring in currents:
            break
        currents[ring] = probe_currents(waves, moment)[0]
    if sorted(currents) != [1, 2]:
        raise figures.MeasureError("no full-scale sample of both rings after READY")
    return currents


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    level = vdd / 2
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
    waves = figures.read_table(folder / "whole.txt")

    # Start-up
    print("whole: reading the trim")
    print(f"trim_cycles = {trim_cycles(waves, level):.2f}")
    for name, code in search_codes(waves, level).items():
        print(f"search_code_{name} = {code}")
    half_steps = {ring: trim_word(waves, ring, level) for ring in (1, 2)}
    for ring, steps in half_steps.items():
        print(f"trim{ring}_half_steps = {steps}")
    print(f"fault = {fault_after_ready(waves, level)[0]}")

    # Full scale before the trim
    untrimmed = {ring: figures.fs_error_pct([current], reference)[1] for ring, (current, reference) in untrimmed_currents(waves, level).items()}
    for ring, error in untrimmed.items():
        print(f"fs_error_untrimmed_ring{ring}_pct = {error:.4f}")
    print(f"fs_error_untrimmed_pct = {max(untrimmed.values(), key=abs):.4f}")

    # Full scale after the trim; the reference is off after READY, so take it at the last comparison
    print("whole: reading each ring's full scale after READY")
    trimmed = full_scale_currents(waves, level, lambda moment: stimuli.code_at("whole", moment))
    reference = probe_currents(waves, comparisons(waves, level)[-1] - 0.2e-9)[1]
    errors, worst = figures.fs_error_pct([trimmed[1], trimmed[2]], reference)
    for ring, error in zip((1, 2), errors):
        print(f"fs_current_ring{ring}_ua = {trimmed[ring] * 1e6:.4f}")
        print(f"fs_error_ring{ring}_pct = {error:.4f}")
    print(f"reference_current_ua = {reference * 1e6:.4f}")
    print(f"fs_error_pct = {worst:.4f}")

    # Samples from READY on
    print("whole: reading samples 9 ns after each edge from READY on")
    renamed = {"v(clk)": "clk", "v(ready)": "ready", "v(outip)": "outip", "v(outin)": "outin", "v(outqp)": "outqp", "v(outqn)": "outqn"}
    outputs = {renamed.get(name, name): values for name, values in waves.items()}
    lsb = figures.lsb_volts(figures.printed(log, "load_ohms"))
    results = figures.sample_errors(outputs, lsb, lambda moment: stimuli.code_at("whole", moment), level)
    for moment, channel, code, measured, error in results:
        print(f"sample {moment * 1e9:8.2f} ns {channel} code {code} measured {measured:6.3f} error {error:+.3f} LSB")
    print(f"samples = {len(results)}")
    print(f"max_error_lsb = {abs(figures.worst_error(results)[4]):.4f}")

    # Replay the run's own controller inputs at gate level for the controller's share
    print("whole: replaying the controller's inputs on its routed netlist with its wiring, zero delay")
    start, stop = figures.printed(log, "power_from"), figures.printed(log, "power_to")
    events = stimuli.input_events("whole") + controller_power.comp_events(waves["time"], waves["v(clk)"], waves["v(xdut.comp_b)"], level)
    controller_mw = 1e3 * controller_power.controller_power_w(events, start, stop, stimuli.PERIOD, stimuli.FIRST_RISE, folder / "controller",
                                                             netlist=controller_power.ROUTED_NETLIST, spef=controller_power.ROUTED_SPEF)
    print(f"controller_power_mw = {controller_mw:.4f}")

    # The power row counts the replay with the routed netlist's typical delays, which adds the glitches
    print("whole: replaying the controller's inputs with the routed netlist's delays")
    timed_mw = 1e3 * controller_power.controller_power_w(events, start, stop, stimuli.PERIOD, stimuli.FIRST_RISE, folder / "controller_timed",
                                                         netlist=controller_power.ROUTED_NETLIST, spef=controller_power.ROUTED_SPEF, delays=True)
    supply_mw = figures.printed(log, "supply_power_mw")
    print(f"controller_power_timed_mw = {timed_mw:.4f}")
    print(f"power_mw = {supply_mw + timed_mw:.4f}")

if __name__ == "__main__":
    figures.run_post(main, "whole_post")
