"""Comparator offset record and the FAULT spread limit."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import MeasureError, printed, read_samples  # noqa: E402

CORNERS = ("ff_cold", "ss_hot")
CONFIDENCE = 0.95
FAULT_BUDGET = 1e-4

# Ring error before trim at ff_cold, and the trim's search range, in % of full scale
RING_MEAN_PCT = 0.8
RING_SIGMA_PCT = 1.5
STEP_PCT = 0.5
CODES = 32
TOP_CODE = 16


# Samples

def read_sample(text):
    """Trip points (mV) with SWAP low and high and the full scale (mV) of one run's log."""
    for order in (0, 1):
        if printed(text, f"inside_swap{order}") != 1:
            raise MeasureError(f"the trip point with SWAP {'high' if order else 'low'} is outside the searched range")
    trips = printed(text, "offset_swap0_mv"), printed(text, "offset_swap1_mv")
    full_scale = printed(text, "full_scale_mv")
    if not all(math.isfinite(value) for value in (*trips, full_scale)) or full_scale <= 0:
        raise MeasureError("a trip point or the full scale is not a number")
    return trips, full_scale


def read_corner(folder, corner):
    return read_samples(folder, corner, read_sample)


# Statistics

def mean_sigma(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise MeasureError("a standard deviation needs two values or more")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def lower_gamma_regularized(shape, x):
    """P(shape, x), by its series (converges for every x at these degrees of freedom)."""
    if x <= 0:
        return 0.0
    term = total = 1.0 / shape
    k = 1
    while term > total * 1e-15:
        term *= x / (shape + k)
        total += term
        k += 1
    return total * math.exp(-x + shape * math.log(x) - math.lgamma(shape))


def chi2_quantile(probability, dof):
    """The value below which a chi-square variable of dof degrees of freedom lies with this probability."""
    if not 0 < probability < 1 or dof < 1:
        raise MeasureError(f"no chi-square quantile for p = {probability}, {dof} degrees of freedom")
    low, high = 0.0, dof + 40.0 * math.sqrt(dof) + 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if lower_gamma_regularized(dof / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_upper(sigma, count, confidence=CONFIDENCE):
    """One-sided upper confidence bound of a standard deviation from count samples."""
    dof = count - 1
    return sigma * math.sqrt(dof / chi2_quantile(1 - confidence, dof))


# FAULT

def normal_tail(x):
    """P(Z > x) of a standard normal variable."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def ring_fault_probability(limit, offset_sigma_pct, ring_mean_pct=RING_MEAN_PCT, ring_sigma_pct=RING_SIGMA_PCT):
    """Probability that one good ring raises FAULT: a search railed, or two codes apart by more than limit.

    The searches see the ring error e shifted by -o and +o, o being the offset that the swap
    cancels. A code is the floor of 16 - (e -+ o) / step, so two codes differ by more than limit
    only where 2 |o| / step exceeds limit, and a search rails at 0 or 31 where |e -+ o| exceeds
    15 steps. The sum of both events bounds their union.
    """
    if offset_sigma_pct <= 0 or ring_sigma_pct <= 0:
        raise MeasureError("the offset and ring sigmas must be positive")
    spread = 2 * normal_tail(limit * STEP_PCT / (2 * offset_sigma_pct))
    edge = (CODES - 1 - TOP_CODE) * STEP_PCT

    # integrate the rail trips over |o|, which moves one search towards each rail
    points = 2001
    span = 8 * offset_sigma_pct
    width = span / (points - 1)
    rail = 0.0
    for index in range(points):
        shift = index * width
        density = 2 * math.exp(-0.5 * (shift / offset_sigma_pct) ** 2) / (offset_sigma_pct * math.sqrt(2 * math.pi))
        weight = density * width * (0.5 if index in (0, points - 1) else 1.0)
        tripped = normal_tail((edge - shift - ring_mean_pct) / ring_sigma_pct) + \
            normal_tail((edge - shift + ring_mean_pct) / ring_sigma_pct)
        rail += weight * min(tripped, 1.0)
    return min(rail + spread, 1.0)


def chip_fault_probability(limit, offset_sigma_pct, **ring):
    """Probability that a good chip with two rings raises FAULT."""
    ring_probability = ring_fault_probability(limit, offset_sigma_pct, **ring)
    return 1 - (1 - min(ring_probability, 1.0)) ** 2


def spread_limit(offset_sigma_pct, budget=FAULT_BUDGET, **ring):
    """Smallest code spread limit that keeps a good chip's FAULT probability below budget."""
    for limit in range(CODES):
        if chip_fault_probability(limit, offset_sigma_pct, **ring) < budget:
            return limit
    raise MeasureError(f"no spread limit keeps FAULT below {budget:g}: rail trips alone exceed it")


# Record

def corner_lines(corner, samples):
    """Result rows of one corner."""
    swap0 = [trips[0] for trips, _ in samples]
    swap1 = [trips[1] for trips, _ in samples]
    both = [(first + second) / 2 for first, second in zip(swap0, swap1)]
    cancelled = [(first - second) / 2 for first, second in zip(swap0, swap1)]
    full_scale = sum(scale for _, scale in samples) / len(samples)
    rows = []
    for name, values in (("SWAP low", swap0), ("SWAP high", swap1), ("mean of both orders", both),
                         ("half difference", cancelled)):
        mean, sigma = mean_sigma(values)
        upper = sigma_upper(sigma, len(values))
        rows.append((corner, name, mean, sigma, upper, 100 * upper / full_scale))
    return rows, full_scale


def upper_pct(rows, name, corner="ff_cold"):
    """Upper bound of sigma (% of full scale) of one offset row at a corner."""
    found = [row[5] for row in rows if row[0] == corner and row[1] == name]
    if len(found) != 1:
        raise MeasureError(f"no single row '{name}' at {corner}")
    return found[0]


def main(folder, output):
    print(f"progress: reading samples in {folder}")
    rows, scales, counts = [], {}, {}
    for corner in CORNERS:
        samples = read_corner(folder, corner)
        counts[corner] = len(samples)
        print(f"progress: {corner}, {len(samples)} samples")
        corner_rows, scales[corner] = corner_lines(corner, samples)
        rows += corner_rows

    # the half difference sets the code spread, the mean of both orders adds to the ring error
    offset = upper_pct(rows, "half difference")
    common = upper_pct(rows, "mean of both orders")
    ring_sigma = math.hypot(RING_SIGMA_PCT, common)
    rail_only = chip_fault_probability(CODES, offset, ring_sigma_pct=ring_sigma)
    try:
        limit = spread_limit(offset, ring_sigma_pct=ring_sigma)
        verdict = [f"Limit {limit - 1}: {chip_fault_probability(limit - 1, offset, ring_sigma_pct=ring_sigma):.2e} per chip.",
                   f"Limit {limit}: {chip_fault_probability(limit, offset, ring_sigma_pct=ring_sigma):.2e} per chip, below {FAULT_BUDGET:g}.",
                   f"spread_limit = {limit}"][0 if limit else 1:]
    except MeasureError:
        verdict = [f"No spread limit keeps FAULT below {FAULT_BUDGET:g}, because rail trips alone exceed it.",
                   "spread_limit = none"]

    lines = ["Comparator offset record", "", "Generated by benches/offset_record.py (make offset-record); do not edit.",
             f"Samples: {counts['ff_cold']} at ff_cold, {counts['ss_hot']} at ss_hot, fixed seeds, schematic.",
             f"Full scale (320 uA into the load): {scales['ff_cold']:.1f} mV at ff_cold, {scales['ss_hot']:.1f} mV at ss_hot.",
             f"Upper bound: one-sided {100 * CONFIDENCE:.0f} % chi-square bound of sigma, n - 1 degrees of freedom.", "",
             f"{'corner':<8} {'offset':<20} {'mean mV':>8} {'sigma mV':>9} {'upper mV':>9} {'upper % FS':>11}"]
    lines += [f"{corner:<8} {name:<20} {mean:>8.3f} {sigma:>9.3f} {upper:>9.3f} {percent:>11.3f}"
              for corner, name, mean, sigma, upper, percent in rows]
    lines += ["", "FAULT spread limit",
              f"Offset sigma: {offset:.3f} % of full scale, the upper bound of the half difference at ff_cold.",
              f"Ring error before trim: mean {RING_MEAN_PCT} %, sigma {RING_SIGMA_PCT} %, with the mean of both orders "
              f"({common:.3f} %) added, {ring_sigma:.3f} %. One code is {STEP_PCT} %.",
              f"Rail trips alone: {rail_only:.2e} per chip."] + verdict
    Path(output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"progress: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: offset_record.py RUN_FOLDER OUTPUT")
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"offset record: {error}")
