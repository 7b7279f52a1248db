#!/usr/bin/env python3
"""Detector polarity in napec_core: each latched decision against the sign of the measured tap-to-reference time."""

import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from napec import core, spice, waves  # noqa: E402

# the swept phase must turn by a whole cycle, so that both signs are judged from any start
DETUNE = (0.05, 0.11)
TARGET = 0.08
SEARCH_RUNS = 7
SEARCH_CYCLES = 4
SWEEP_CYCLES = 16
# reference edges skipped while the kicked ring settles
SETTLE = 2
START_BAND = 3
# band step used until two bands have been measured
BAND_RATIO = 1.17

# decisions within this of the reference edge, or of a rising tap crossing, are not judged
CLEAR = 10e-12
MIN_EACH_SIGN = 3
MIN_DECISIONS = 10

# frequency alone is read at 5 ps. The sweep clocks the detector, which stopped ngspice with a
# timestep too small at 5 ps as it reset, so it runs at 2.5 ps. At ff the kit's gate-tunnelling
# model fails Newton at 4 ps and more on every full-swing edge, so the search runs at 2.5 ps there.
SEARCH_STEPS = {"ff": (2.5e-12, 2e-12)}
DEFAULT_SEARCH_STEPS = (5e-12, 2.5e-12)
SWEEP_STEPS = (2.5e-12, 2.25e-12, 2e-12)
PROBES = ["refp", "refn", "t0", "t8", "bbq"]


def log(text):
    print(text, file=sys.stderr, flush=True)


# measurement

def expected_signs(reference, falls, rises, period, clear=CLEAR):
    """Signed time from each reference edge to the nearest falling tap crossing, and the decision it calls for.

    The expected decision is 1 (late) for a positive time and 0 for a negative one, and -1 where the
    time lies within clear of zero, a rising crossing lies within clear of the reference edge, or a
    rising crossing lies between the edge and the falling crossing.
    """
    reference = np.asarray(reference, dtype=float)
    falls = np.asarray(falls, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if not clear > 0:
        raise waves.MeasurementError("the clearance must be positive")
    if falls.size == 0 or rises.size == 0:
        raise waves.MeasurementError("the tap pair has no crossings of one kind")
    delays = waves.delays(reference, falls, period)
    expected = np.where(delays > 0, 1, 0)
    for index, (edge, delay) in enumerate(zip(reference, delays)):
        gap = rises - edge
        between = (gap > min(0.0, delay)) & (gap < max(0.0, delay))
        if abs(delay) < clear or np.any(np.abs(gap) < clear) or np.any(between):
            expected[index] = -1
    return delays, expected


def agreement(decisions, expected, min_each=MIN_EACH_SIGN, min_total=MIN_DECISIONS):
    """1 when every judged decision matches and both signs are judged often enough, with the counts."""
    decisions = np.asarray(decisions)
    expected = np.asarray(expected)
    if decisions.shape != expected.shape or decisions.ndim != 1:
        raise waves.MeasurementError("decisions and expected signs differ in shape")
    if not np.all(np.isin(decisions, (0, 1))) or not np.all(np.isin(expected, (-1, 0, 1))):
        raise waves.MeasurementError("a decision or an expected sign is out of range")
    judged = expected >= 0
    counts = {
        "judged": int(np.count_nonzero(judged)),
        "wrong": int(np.count_nonzero(judged & (decisions != expected))),
        "late": int(np.count_nonzero(expected == 1)),
        "early": int(np.count_nonzero(expected == 0)),
        "skipped": int(np.count_nonzero(~judged)),
    }
    enough = counts["judged"] >= min_total and min(counts["late"], counts["early"]) >= min_each
    return int(enough and counts["wrong"] == 0), counts


def next_code(tried, fref, ratio=BAND_RATIO, target=TARGET):
    """Band and trim to try next, from the frequencies measured so far, or None when one fits.

    tried maps (band, trim) to a frequency. Bands are placed first at mid trim, by the band
    step measured between two bands or else the first guess; the trim is then interpolated
    between two measured codes of the chosen band.
    """
    if not tried:
        raise waves.MeasurementError("no frequency measured yet")
    for (band, trim), f in tried.items():
        if DETUNE[0] <= abs(f / fref - 1) <= DETUNE[1]:
            return None
    mid = {band: f for (band, trim), f in tried.items() if trim == core.TRIM_MID}
    if len(mid) >= 2:
        bands = sorted(mid)
        low, high = bands[0], bands[-1]
        if mid[low] != mid[high]:
            ratio = (mid[low] / mid[high]) ** (1 / (high - low))
    if not ratio > 1:
        raise waves.MeasurementError("the ring does not slow down with the band")

    # nearest band to either side of the reference at mid trim
    best = min(mid, key=lambda band: abs(math.log(mid[band] / fref))) if mid else None
    if best is not None:
        f = mid[best]
        goal = fref * (1 + target) if f > fref else fref * (1 - target)
        move = round(math.log(f / goal) / math.log(ratio))
        band = min(core.BAND_BITS, max(0, best + move))
        if (band, core.TRIM_MID) not in tried:
            return band, core.TRIM_MID
    else:
        band = next(iter(tried))[0]

    # trim within the band, from the two measured codes nearest the goal
    codes = {trim: f for (b, trim), f in tried.items() if b == band}
    f = codes.get(core.TRIM_MID, next(iter(codes.values())))
    goal = fref * (1 + target) if f > fref else fref * (1 - target)
    top = 2 ** core.TRIM_BITS - 1
    if len(codes) == 1:
        trim = top if goal > f else 0
        if (band, trim) in tried:
            raise waves.MeasurementError(f"band {band} cannot reach {goal / 1e9:.4f} GHz")
        return band, trim
    points = sorted(codes.items(), key=lambda item: abs(item[1] - goal))[:2]
    (c0, f0), (c1, f1) = points
    if f0 == f1:
        raise waves.MeasurementError(f"trim does not tune band {band}")
    trim = int(round(c0 + (goal - f0) * (c1 - c0) / (f1 - f0)))
    trim = min(top, max(0, trim))
    if (band, trim) in tried:
        raise waves.MeasurementError(f"band {band} cannot reach {goal / 1e9:.4f} GHz")
    return band, trim


# decks

# vring's start, near its settled value at every corner, so the trim current does not first charge it
VRING_START = 0.40


def polarity_deck(corner, band, trim, fref, cycles, step, bias):
    """The whole core, injection and outputs off, the reference running behind 100 ohm."""
    period = 1.0 / fref
    stop = 2 * core.RAMP + cycles * period
    lines = [f"detector polarity, band {band} trim {trim}, injection off", spice.header_text(corner),
             spice.netlist_text(corner, extra=["ring.sp", "napec_core.sp"])]
    # vbp starts settled, because from a bare ramp it rides up with vdd on its filter capacitor and
    # holds the trim current off for tens of ns
    lines += loop.cold_start(corner.vdd, bias, VRING_START)
    lines += core.reference_source(fref, corner.vdd, stop)
    lines += core.constant_codes(band, trim, 0, 0, corner.vdd)
    lines += core.lane_loads()
    lines.append(core.core_instance())
    lines.append(".options method=gear")
    lines.append(f".tran {step:.4e} {stop:.4e} 0 {step:.4e} uic")
    lines += [".control", "set wr_singlescale", "run",
              "wrdata polarity.txt " + " ".join(f"v(xcore.{name})" for name in PROBES), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def simulate(corner, band, trim, fref, cycles, folder, steps, bias):
    name = f"b{band}_t{trim}_c{cycles}"
    run_folder = folder / name
    _, stop = core.run_stepped(run_folder, "polarity",
                               lambda step: polarity_deck(corner, band, trim, fref, cycles, step, bias), steps, log)
    data = spice.read_wrdata(run_folder / "polarity.txt", PROBES)
    spice.require_end(data, stop, name)
    return data, stop


def ring_frequency(data, start):
    t = data["time"]
    falls = waves.diff_crossings(t, data["t0"], data["t8"], "fall")
    falls = falls[falls > start]
    if falls.size < 3:
        raise waves.MeasurementError(f"the ring made {falls.size} falling crossings after {start:.3g} s")
    return waves.frequency(falls, falls.size - 1)


def find_code(corner, fref, folder, bias):
    tried = {}
    band, trim = START_BAND, core.TRIM_MID
    for _ in range(SEARCH_RUNS):
        data, stop = simulate(corner, band, trim, fref, SEARCH_CYCLES, folder,
                                SEARCH_STEPS.get(corner.process, DEFAULT_SEARCH_STEPS), bias)
        f = ring_frequency(data, 2 * core.RAMP + 1 / fref)
        tried[(band, trim)] = f
        log(f"band {band} trim {trim}: {f / 1e9:.4f} GHz, {100 * (f / fref - 1):+.2f}% from the reference")
        if DETUNE[0] <= abs(f / fref - 1) <= DETUNE[1]:
            return band, trim, f
        band, trim = next_code(tried, fref)
    raise spice.SimulationError(f"no code within {SEARCH_RUNS} runs puts the ring "
                                f"{100 * DETUNE[0]:.1f} to {100 * DETUNE[1]:.0f}% off the reference")


def analyse(data, corner, fref, stop):
    """Decisions against the expected signs, over reference edges after the ring has started."""
    period = 1.0 / fref
    t = data["time"]
    reference = waves.diff_crossings(t, data["refp"], data["refn"], "rise")
    reference = reference[(reference > 2 * core.RAMP + SETTLE * period) & (reference < stop - period / 2)]
    falls = waves.diff_crossings(t, data["t0"], data["t8"], "fall")
    rises = waves.diff_crossings(t, data["t0"], data["t8"], "rise")
    if falls.size < 2:
        raise waves.MeasurementError(f"the ring made {falls.size} falling crossings in the sweep")
    # a ring slower than the reference leaves some edges more than half a reference period from
    # the nearest falling crossing, so the window is half the longer of the two periods
    window = max(period, float(np.median(np.diff(falls))))
    delays, expected = expected_signs(reference, falls, rises, window)

    # bbq resolves within a few tens of ps and holds until the next reference edge
    levels = np.interp(reference + 0.4 * period, t, data["bbq"]) / corner.vdd
    if np.any((levels > 0.2) & (levels < 0.8)):
        raise waves.MeasurementError(f"{np.count_nonzero((levels > 0.2) & (levels < 0.8))} decisions unresolved")
    decisions = (levels >= 0.8).astype(int)
    agree, counts = agreement(decisions, expected)
    sweep = ring_frequency(data, reference[0])

    for edge, delay, decision, want in zip(reference, delays, decisions, expected):
        mark = "skip" if want < 0 else ("ok" if decision == want else "WRONG")
        log(f"{edge * 1e9:8.3f} ns  tap {delay * 1e12:+7.1f} ps  decision {decision}  {mark}")
    log(f"{sweep / 1e9:.4f} GHz in the sweep, phase turned "
        f"{abs(sweep / fref - 1) * reference.size:.2f} cycles over {reference.size} reference edges")
    return agree, counts, 100 * (sweep / fref - 1)


def main():
    began = time.time()
    corner = spice.corner_from_env()
    fref = corner.condition("fref_ghz", 1.0) * 1e9
    folder = corner.folder

    bias = loop.bias_point(corner, folder, [])
    band, trim, searched = find_code(corner, fref, folder, bias)
    data, stop = simulate(corner, band, trim, fref, SWEEP_CYCLES, folder, SWEEP_STEPS, bias)
    agree, counts, detune = analyse(data, corner, fref, stop)
    log(f"band {band} trim {trim}, {searched / 1e9:.4f} GHz in the search")

    spice.figure("agree", agree)
    for key in ("judged", "wrong", "late", "early", "skipped"):
        spice.figure(key, counts[key])
    spice.figure("detune_pct", detune)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"bench time: wall {time.time() - began:.0f} s, ngspice cpu {children.ru_utime + children.ru_stime:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasurementError, loop.LoopError) as error:
        log(f"polarity: {error}")
        sys.exit(1)
