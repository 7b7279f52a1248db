"""Measurements of the closed-loop runs: tap phase, lock range, decisions, settling and the offset rule."""

import math

import numpy as np

from napec import waves

# the phase-step run steps the reference by T/16 and judges settling to 10% of it
SETTLE_SHARE = 0.1
SETTLED_AFTER = 8


class LoopError(RuntimeError):
    pass


def tap_phase(t, refp, refn, t0, t8, period, start, stop):
    """Rising crossings of refp over refn from start to stop, and the signed time from each to the
    nearest falling crossing of tap 0 over tap 8 (negative when the tap falls first)."""
    references = waves.diff_crossings(t, refp, refn, "rise")
    taps = waves.diff_crossings(t, t0, t8, "fall")
    references = references[(references >= start) & (references <= stop)]
    if references.size < 2:
        raise LoopError(f"{references.size} reference edges from {start:.4g} to {stop:.4g} s")
    if taps.size < 2:
        raise LoopError("tap 0 has fewer than two falling crossings")
    return references, waves.delays(references, taps, period)


def slips(phase, period):
    """Reasons why a per-cycle phase series is not one locked cycle: empty when it holds."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 2 or not np.all(np.isfinite(phase)):
        raise LoopError("phase series is empty or not finite")
    reasons = []
    jump = float(np.max(np.abs(np.diff(phase))))
    if jump > period / 8:
        reasons.append(f"phase jumps by {jump * 1e12:.1f} ps in one cycle")
    worst = float(np.max(np.abs(phase)))
    if worst > period / 4:
        reasons.append(f"phase reaches {worst * 1e12:.1f} ps, past a quarter period")
    return reasons


def lock_range(detunings, phases, period):
    """Adler lock range and the phase at zero detuning from two settled runs.

    Each run obeys sin(2 pi (phase0 - phase) / T) = detuning / lock range, so a fast ring settles with
    its tap early. The detunings must differ, and they need not have opposite signs.
    """
    (d1, d2), (p1, p2) = (tuple(float(x) for x in values) for values in (detunings, phases))
    if not all(math.isfinite(x) for x in (d1, d2, p1, p2)):
        raise LoopError("lock range from values that are not finite")
    if d1 == d2:
        raise LoopError("lock range needs two different detunings")
    if (p2 - p1) * (d2 - d1) >= 0:
        raise LoopError("the settled phases move the wrong way for their detunings")
    a1, a2 = 2 * math.pi * p1 / period, 2 * math.pi * p2 / period
    centre = math.atan2(d1 * math.sin(a2) - d2 * math.sin(a1), d1 * math.cos(a2) - d2 * math.cos(a1))
    # of the two roots half a turn apart, the one with a positive lock range holds
    if (d1 - d2) * (math.sin(centre - a1) - math.sin(centre - a2)) < 0:
        centre += math.pi
    centre = math.remainder(centre, 2 * math.pi)
    s1, s2 = math.sin(centre - a1), math.sin(centre - a2)
    flock = (d1 - d2) / (s1 - s2)
    if flock <= 0 or abs(s1) >= 1 or abs(s2) >= 1:
        raise LoopError("the settled phases fit no lock range")
    return flock, centre * period / (2 * math.pi)


def decision_faults(decisions, period, start, stop, towards):
    """Reasons why the decisions from start to stop fail: empty when they hold.

    The logic must decide once every fourth reference edge, and every decision must move the
    accumulator in the direction of towards (+1 up, -1 down).
    """
    if towards not in (1, -1):
        raise LoopError(f"towards must be +1 or -1, not {towards!r}")
    inside = [row for row in decisions if start <= row[0] < stop]
    cycles = (stop - start) / period
    reasons = []
    least = math.floor(cycles / 4)
    if least < 1:
        raise LoopError(f"a window of {cycles:.1f} reference cycles holds no decision")
    if not least <= len(inside) <= math.ceil(cycles / 4):
        reasons.append(f"{len(inside)} decisions in {cycles:.1f} reference cycles")
    times = np.array([row[0] for row in inside])
    if times.size > 1:
        spacing = np.diff(times) / period
        if np.any(np.abs(spacing - 4) > 0.25):
            reasons.append("decisions spaced " + ", ".join(f"{value:.2f}" for value in spacing)
                           + " reference cycles apart")
    for time, bb, before, after in inside:
        if (after - before) * towards <= 0:
            reasons.append(f"decision bb={bb} at {time * 1e9:.2f} ns moves the accumulator "
                           f"from {before:.4f} to {after:.4f}")
    return reasons


def settling(edges, phase, step_time, step, settled_phase):
    """Time from the step until the phase stays within 10% of the step of its settled value.

    Returns None when it has not settled with at least eight cycles to spare, and raises when the
    step never shows in the phase, since a missing step would pass as settled.
    """
    edges, phase = np.asarray(edges, dtype=float), np.asarray(phase, dtype=float)
    if edges.shape != phase.shape or edges.size == 0:
        raise LoopError("edge and phase series differ in length or are empty")
    after = edges > step_time
    if np.count_nonzero(after) <= SETTLED_AFTER:
        raise LoopError("too few reference edges after the step")
    error = phase[after] - settled_phase
    if np.max(np.abs(error)) < 0.5 * abs(step):
        raise LoopError(f"the phase never moves by half the {step * 1e12:.1f} ps step")
    settle = waves.settling_time(edges[after], error, SETTLE_SHARE * abs(step))
    if settle is None or np.count_nonzero(edges[after] > settle) < SETTLED_AFTER:
        return None
    return settle - step_time


def chord_lock_range(share, phase, zero, period):
    """Lock range by Adler's exact map through one injected run held at a fixed detuning.

    share is the ring's free-running frequency less fref, as a share of fref, and phase its settled tap
    phase; zero is the phase at zero detuning. A ring share d fast drifts d of a period early each
    period, so the injection pulls d back from the error e = (phase - zero) / T, and the map
    tan(pi (e + d)) = g tan(pi e) with g = exp(-2 pi f_lock T) gives f_lock.
    """
    values = (share, phase, zero, period)
    if not all(math.isfinite(float(x)) for x in values) or period <= 0 or share == 0:
        raise LoopError("chord lock range from values that are not finite, a zero detuning or no period")
    error = (phase - zero) / period
    if error * share >= 0:
        raise LoopError(f"a ring {100 * share:+.3f}% from fref settles {error * period * 1e12:+.2f} ps from the "
                        "zero-work instant, on the wrong side")
    if not abs(error) < 0.5 or abs(error) <= abs(share):
        raise LoopError(f"an error of {abs(error):.4f} of a period cannot hold a detuning of {abs(share):.4f}")
    gain = math.tan(math.pi * (error + share)) / math.tan(math.pi * error)
    return -math.log(gain) / (2 * math.pi * period)


def largest_pull(edges, phase, step_time, settled_phase, drift):
    """Largest correction that one reference edge made after a phase step, in the recovery's sense.

    Each period the tap moves by the ring's own drift, (1 - f_ring / fref) times the period and positive
    when the free-running ring falls behind, plus the injection's correction, so the correction is the
    change from one edge to the next less that drift.
    """
    edges, phase = np.asarray(edges, dtype=float), np.asarray(phase, dtype=float)
    if edges.shape != phase.shape or not np.all(np.isfinite(phase)) or not math.isfinite(drift):
        raise LoopError("largest pull from series that differ in length or are not finite")
    after = phase[edges > step_time]
    if after.size < 3:
        raise LoopError(f"largest pull from {after.size} edges after the step, at least 3 needed")
    sense = 1.0 if settled_phase > after[0] else -1.0
    pull = float(np.max(sense * (np.diff(after) - drift)))
    if not pull > 0:
        raise LoopError("the phase does not recover after the step")
    return pull


def toggle_faults(t, lanes, level, start, stop, period):
    """Reasons why a lane load fails to run at four times the reference from start to stop."""
    reasons = []
    least = 4 * (stop - start) / period - 2
    for k, lane in enumerate(lanes):
        rises = waves.crossings(t, lane, level, "rise")
        count = int(np.count_nonzero((rises > start) & (rises <= stop)))
        if count < least:
            reasons.append(f"lane {k} rises {count} times in {(stop - start) / period:.1f} reference cycles")
    return reasons


def static_error(mean_phase, offsets, preset):
    """Static phase error in ps by the offset rule.

    A preset taken from the free-running frequency adds the worst absolute offset of the seeds, the
    aperture included. A preset taken from tracking with the nominal detector already holds the
    aperture, so each seed's offset less the nominal one is added.
    """
    if not math.isfinite(mean_phase):
        raise LoopError("mean phase is not finite")
    nominal = offsets["nominal_ps"]
    seeds = np.asarray(offsets["seeds_ps"], dtype=float)
    if seeds.ndim != 1 or seeds.size != 8 or not np.all(np.isfinite(seeds)) or not math.isfinite(nominal):
        raise LoopError("detector offsets need a nominal value and eight seeds")
    if preset == "free":
        added = float(np.max(np.abs(seeds)))
    elif preset == "tracking":
        added = float(np.max(np.abs(seeds - nominal)))
    else:
        raise LoopError(f"preset must be free or tracking, not {preset!r}")
    return abs(mean_phase) + added


def drift(t, v, start, stop, period):
    """Change of a node's mean over one period, from the first period of a window to its last."""
    if stop - start < 2 * period:
        raise LoopError("drift window shorter than two periods")
    first = waves.average(t, v, start, start + period)
    last = waves.average(t, v, stop - period, stop)
    return last - first


def trim_fit(codes, frequencies, fref, extrapolate=False):
    """Code at which the free-running frequency meets fref, and the trim gain there, from the two
    measured codes nearest it. Outside the measured span the code is None unless extrapolate is set."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape or codes.size < 2:
        raise LoopError("a trim fit needs two or more codes with their frequencies")
    order = np.argsort(codes)
    codes, frequencies = codes[order], frequencies[order]
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise LoopError("the free-running frequency does not rise with the trim code")
    index = int(np.clip(np.searchsorted(frequencies, fref), 1, codes.size - 1))
    gain = (frequencies[index] - frequencies[index - 1]) / (codes[index] - codes[index - 1])
    code = codes[index - 1] + (fref - frequencies[index - 1]) / gain
    if not extrapolate and not frequencies[0] <= fref <= frequencies[-1]:
        return None, float(gain)
    return float(code), float(gain)


def tracked_code(codes, phases, target):
    """Code at which the settled phase equals the target, by a line through two runs.

    The phase falls as the code rises (a faster ring settles with its tap earlier), and the two runs
    must lie either side of the target.
    """
    code = line_code(codes, phases, target)
    p1, p2 = (float(value) for value in phases)
    if (p1 - target) * (p2 - target) > 0:
        raise LoopError(f"settled phases {p1 * 1e12:.2f} and {p2 * 1e12:.2f} ps do not lie either side "
                        f"of the target {target * 1e12:.2f} ps")
    return code


def fit_error(measured, fitted):
    """Relative error of a whole-core frequency against the ring-only fit at the same code."""
    if not (math.isfinite(measured) and math.isfinite(fitted)) or measured <= 0 or fitted <= 0:
        raise LoopError("fit agreement from a frequency that is not positive")
    return measured / fitted - 1


def tap_shift(whole, cut, start, period):
    """Largest shift of the tap 0 and tap 8 crossings of one run (cut) against another (whole) after
    start: the pair's crossings both ways and each tap's own at half its swing, both ways.

    Both runs are dicts of time, t0 and t8 samples over the same window. Every crossing of the
    whole run from start to half a period before its end must meet one of the cut within half a period.
    """
    for run in (whole, cut):
        if not {"time", "t0", "t8"} <= set(run):
            raise LoopError("a tap comparison needs time, t0 and t8 in both runs")
    t = np.asarray(whole["time"], dtype=float)
    inside = (t >= start) & (t <= t[-1])
    if np.count_nonzero(inside) < 2:
        raise LoopError("the tap comparison window holds no samples")
    end = t[-1] - period / 2
    series = {}
    for name, run in (("whole", whole), ("cut", cut)):
        found = {}
        for edge in ("rise", "fall"):
            found[f"pair {edge}"] = waves.diff_crossings(run["time"], run["t0"], run["t8"], edge)
            for tap in ("t0", "t8"):
                swing = np.asarray(whole[tap], dtype=float)[inside]
                level = (swing.max() + swing.min()) / 2
                found[f"{tap} {edge}"] = waves.crossings(run["time"], run[tap], level, edge)
        series[name] = found
    worst = 0.0
    for kind, crossings in series["whole"].items():
        crossings = crossings[(crossings >= start) & (crossings <= end)]
        if crossings.size < 2:
            raise LoopError(f"tap comparison: {crossings.size} {kind} crossings in the window")
        if series["cut"][kind].size == 0:
            raise LoopError(f"tap comparison: the cut has no {kind} crossing")
        worst = max(worst, float(np.max(np.abs(waves.delays(crossings, series["cut"][kind], period)))))
    return worst


def held_trim(codes, tracked, tolerance):
    """Code held over a window and its faults against the tracked code.

    A trim held by tracking dithers between neighbouring codes, so the held code is the window's
    mean, never a median that lands on either code of a two-code dither with the window's parity.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0 or not np.all(np.isfinite(codes)):
        raise LoopError("no trim codes in the held window")
    held = float(np.mean(codes))
    faults = []
    if np.max(np.abs(codes - held)) > tolerance:
        faults.append(f"trim moves from {codes.min():.0f} to {codes.max():.0f} while held")
    if abs(held - tracked) > tolerance + 0.5:
        faults.append(f"trim holds {held:.2f}, not the tracked {tracked:.2f}")
    return held, faults



def slope_lock(detunings, phases, period):
    """Lock range read from the slope of the settled phase against detuning through two runs near lock,
    and the phase at zero detuning on the same line.

    Near lock Adler's relation gives d(detuning)/d(phase) = -2 pi flock / T. The pulsed switch corrects
    only while the pair switches, so this figure overstates the detuning at which lock is lost.
    """
    (d1, d2), (p1, p2) = (tuple(float(x) for x in values) for values in (detunings, phases))
    if not all(math.isfinite(x) for x in (d1, d2, p1, p2, period)) or period <= 0:
        raise LoopError("slope lock range from values that are not finite")
    if d1 == d2 or p1 == p2:
        raise LoopError("slope lock range needs two runs at different detunings and phases")
    slope = (d2 - d1) / (p2 - p1)
    if slope >= 0:
        raise LoopError("the settled phases move the wrong way for their detunings")
    return -slope * period / (2 * math.pi), p1 - d1 / slope


def line_code(codes, phases, phase):
    """Code at which the line through two runs' settled phases reaches phase, inside or outside them."""
    (c1, c2), (p1, p2) = (tuple(float(x) for x in values) for values in (codes, phases))
    if not all(math.isfinite(x) for x in (c1, c2, p1, p2, phase)):
        raise LoopError("code on a phase line from values that are not finite")
    if c1 == c2:
        raise LoopError("a phase line needs two different codes")
    if (p2 - p1) * (c2 - c1) >= 0:
        raise LoopError("the settled phase does not fall as the code rises")
    return c1 + (phase - p1) * (c2 - c1) / (p2 - p1)


def place_presets(split, free, gain, fref, reach, distance, margin, top):
    """Two presets, one below and one above the split code, distance codes from it where the lock range
    allows.

    split, free and gain must come from the same trim line. reach holds the lock range established
    below and above fref, as shares of fref. Each preset must run within a quarter of that range of fref
    on its own side and lie within a quarter of it from the split. A preset that this window holds nearer
    the split than margin codes goes to the window's outermost code on its side, and a side whose window
    holds no code raises.
    """
    values = (split, free, gain, fref, distance, margin, *reach)
    if len(reach) != 2 or not all(math.isfinite(float(x)) for x in values):
        raise LoopError("preset placement from values that are not finite")
    if gain <= 0 or fref <= 0 or min(reach) <= 0 or distance < margin or margin <= 0:
        raise LoopError("preset placement needs a positive gain, reference, reach and margin")
    below, above = (share * fref / 4 / gain for share in reach)
    # a preset below the split is slower, so it may sit at most a quarter of the lower range below fref
    floor = max(free - below, split - below, 0)
    ceiling = min(free + above, split + above, top)
    outermost = math.ceil(floor), math.floor(ceiling)
    low = max(math.floor(split - distance), outermost[0])
    high = min(math.ceil(split + distance), outermost[1])
    empty = [f"no {name} preset {side} the split code {split:.2f} lies within a quarter of the lock range, "
             f"which allows {room:.2f} codes"
             for name, side, code, room in (("low", "below", low, split - floor), ("high", "above", high, ceiling - split))
             if (split - code if name == "low" else code - split) <= 0]
    if empty:
        raise LoopError("presets cannot be placed: " + "; ".join(empty))
    return low, high


def margin_shortfall(presets, split, margin):
    """Presets that lie nearer the split code than the margin, as (name, distance) pairs."""
    low, high = presets
    return [(name, gap) for name, gap in (("low", split - low), ("high", high - split)) if gap < margin]


def split_share(edges, middle, split):
    """Detuning, as a share of fref, at which the settled phase equals the split.

    edges holds the two edge runs and middle the split run, each with its detuning share and settled
    phase. The edge runs' phase line gives the slope, and the split run at its own detuning places it.
    Carried as a share, the split lands on whichever trim line places the presets.
    """
    if len(edges) != 2:
        raise LoopError(f"a split share needs two edge runs, not {len(edges)}")
    (s1, p1), (s2, p2), (sm, pm) = ((float(run["share"]), float(run["phase"])) for run in (*edges, middle))
    if not all(math.isfinite(x) for x in (s1, p1, s2, p2, sm, pm, split)):
        raise LoopError("split share from values that are not finite")
    if s1 == s2:
        raise LoopError("a split share needs two edge runs at different detunings")
    slope = (p2 - p1) / (s2 - s1)
    if slope >= 0:
        raise LoopError("the edge runs' settled phase does not fall as the detuning rises")
    return sm + (split - pm) / slope


def line_split(share, free, gain, fref):
    """Code on the trim line (free, gain) at which the ring runs share of fref off fref."""
    if not all(math.isfinite(float(x)) for x in (share, free, gain, fref)) or gain <= 0 or fref <= 0:
        raise LoopError("split code from a trim line that is not finite or not rising")
    return free + share * fref / gain
