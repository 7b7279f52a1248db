"""Lane spacing, duty and lines, tap intervals and absorbed phase of a locked run."""

import math

import numpy as np

from napec import waves
from napec.waves import MeasurementError

LANES = 4
TAPS = 16
# lines at k·fref against the line at 4·fref
LINE_HARMONICS = (1, 2, 3, 5, 6, 7)
LINE_PERIODS = 4
# uniform samples of the FFT window a reference period
LINE_SAMPLES = 1024


def _window(start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)) or not stop > start:
        raise MeasurementError(f"window {start!r} to {stop!r} is empty")


def _inside(edges, start, stop):
    return edges[(edges >= start) & (edges <= stop)]


def _following(sources, targets, limit):
    """Time from each source to the first target after it, no later than limit."""
    gaps = []
    for source in sources:
        later = targets[targets > source]
        if later.size == 0 or later[0] - source > limit:
            raise MeasurementError(f"no edge within {limit * 1e12:.1f} ps after {source:.4g} s")
        gaps.append(later[0] - source)
    return np.array(gaps)


def lane_rises(t, lanes, level, start, stop):
    """Rising crossings of each lane load inside the window, at least two a lane."""
    _window(start, stop)
    if len(lanes) != LANES:
        raise MeasurementError(f"{len(lanes)} lanes, {LANES} needed")
    rises = []
    for k, lane in enumerate(lanes):
        found = _inside(waves.crossings(t, lane, level, "rise"), start, stop)
        if found.size < 2:
            raise MeasurementError(f"lane {k} rises {found.size} times in the window")
        rises.append(found)
    return rises


def output_period(rises):
    """Mean period of the lane loads over their rising crossings."""
    periods = np.concatenate([np.diff(edges) for edges in rises])
    if periods.size == 0 or np.any(periods <= 0):
        raise MeasurementError("lane rises do not give a period")
    return float(np.mean(periods))


def spacing_error(t, lanes, level, start, stop):
    """Worst deviation from a quarter output period of the time from each rising crossing of lane k to
    the next of lane k+1 (lane 3 to lane 0), signed, with the lane it was found at."""
    rises = lane_rises(t, lanes, level, start, stop)
    period = output_period(rises)
    worst, where = 0.0, None
    for k in range(LANES):
        following = waves.crossings(t, lanes[(k + 1) % LANES], level, "rise")
        sources = rises[k][rises[k] <= stop - period]
        if sources.size == 0:
            raise MeasurementError(f"lane {k} has no rise a period before the window's end")
        errors = _following(sources, following, period) - period / LANES
        index = int(np.argmax(np.abs(errors)))
        if where is None or abs(errors[index]) > abs(worst):
            worst, where = float(errors[index]), k
    return worst, where


def duties(t, lanes, level, start, stop):
    """Each lane's mean high time over the output period, from its rising crossings to the next fall."""
    rises = lane_rises(t, lanes, level, start, stop)
    period = output_period(rises)
    shares = []
    for k, lane in enumerate(lanes):
        falls = waves.crossings(t, lane, level, "fall")
        sources = rises[k][rises[k] <= stop - period]
        if sources.size == 0:
            raise MeasurementError(f"lane {k} has no rise a period before the window's end")
        shares.append(float(np.mean(_following(sources, falls, period))) / period)
    return shares


def line_levels(t, lane, fref, start):
    """Lines at k·fref against the line at 4·fref, in dBc, from an FFT of one lane over LINE_PERIODS
    reference periods from start."""
    t = np.asarray(t, dtype=float)
    lane = np.asarray(lane, dtype=float)
    if not fref > 0:
        raise MeasurementError("reference frequency must be positive")
    t, lane = waves._check(t, lane)
    span = LINE_PERIODS / fref
    if not (t[0] <= start and start + span <= t[-1]):
        raise MeasurementError(f"{LINE_PERIODS} reference periods from {start:.4g} s lie outside the run")
    count = LINE_PERIODS * LINE_SAMPLES
    grid = start + np.arange(count) * (span / count)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, lane)))
    carrier = spectrum[4 * LINE_PERIODS]
    if not carrier > 0:
        raise MeasurementError("no line at 4·fref")
    return {k: float(20 * np.log10(max(spectrum[k * LINE_PERIODS], 1e-300) / carrier)) for k in LINE_HARMONICS}


def worst_line(t, lanes, fref, start):
    """Largest line at k·fref against 4·fref over the lanes, in dBc, with its lane and k."""
    if len(lanes) != LANES:
        raise MeasurementError(f"{len(lanes)} lanes, {LANES} needed")
    worst = None
    for index, lane in enumerate(lanes):
        for k, level in line_levels(t, lane, fref, start).items():
            if worst is None or level > worst[0]:
                worst = (level, index, k)
    return worst


def tap_events(t, taps, start, stop):
    """Falling crossing of tap j over tap j+8 for each of the sixteen taps, inside the window. Tap j
    falls at j·T/16 after tap 0."""
    _window(start, stop)
    if len(taps) != TAPS:
        raise MeasurementError(f"{len(taps)} taps, {TAPS} needed")
    events = []
    for j in range(TAPS):
        found = _inside(waves.diff_crossings(t, taps[j], taps[(j + TAPS // 2) % TAPS], "fall"), start, stop)
        if found.size < 2:
            raise MeasurementError(f"tap {j} crosses its complement {found.size} times in the window")
        events.append(found)
    return events


def tap_intervals(t, taps, start, stop):
    """Worst deviation from T/16 of the interval from each tap's crossing to the next tap's (tap 15 to
    tap 0), signed, with the tap it starts at, and the ring period."""
    events = tap_events(t, taps, start, stop)
    period = float(np.mean(np.diff(events[0])))
    if not period > 0:
        raise MeasurementError("tap 0 gives no period")
    worst, where = 0.0, None
    for j in range(TAPS):
        sources = events[j][events[j] <= stop - period]
        if sources.size == 0:
            raise MeasurementError(f"tap {j} has no crossing a period before the window's end")
        # the next tap's crossing must come within an eighth of a period
        errors = _following(sources, events[(j + 1) % TAPS], period / 8) - period / TAPS
        index = int(np.argmax(np.abs(errors)))
        if where is None or abs(errors[index]) > abs(worst):
            worst, where = float(errors[index]), j
    return worst, where, period


def absorbed_phase(free_running, fref):
    """Phase the injected stage absorbs a period, detuning times the period, positive for a fast ring."""
    if not (math.isfinite(free_running) and math.isfinite(fref)) or free_running <= 0 or fref <= 0:
        raise MeasurementError("absorbed phase from a frequency that is not positive")
    return (free_running / fref - 1) / fref


def high_pulses(t, lanes, level, start, stop):
    """Every high pulse of the lane loads whose rising crossing lies in the window, from that crossing to
    the next fall, as a share of the mean output period. Returns the narrowest and the widest, each with
    its lane and rising crossing, and the period."""
    rises = lane_rises(t, lanes, level, start, stop)
    period = output_period(rises)
    narrowest = widest = None
    for k, lane in enumerate(lanes):
        falls = waves.crossings(t, lane, level, "fall")
        sources = rises[k][rises[k] <= stop - period]
        if sources.size == 0:
            raise MeasurementError(f"lane {k} has no rise a period before the window's end")
        shares = _following(sources, falls, period) / period
        low, high = int(np.argmin(shares)), int(np.argmax(shares))
        if narrowest is None or shares[low] < narrowest[0]:
            narrowest = (float(shares[low]), k, float(sources[low]))
        if widest is None or shares[high] > widest[0]:
            widest = (float(shares[high]), k, float(sources[high]))
    return narrowest, widest, period


def whole_periods(start, stop, fref, tolerance=1e-6):
    """Reference periods in a window, which must hold a whole number of them."""
    _window(start, stop)
    if not (math.isfinite(fref) and fref > 0):
        raise MeasurementError("reference frequency must be positive")
    count = (stop - start) * fref
    whole = round(count)
    if whole < 1 or abs(count - whole) > tolerance:
        raise MeasurementError(f"the window holds {count:.6f} reference periods, not a whole number")
    return whole


def window_lines(t, lane, fref, start, stop):
    """Lines at k·fref against the line at 4·fref, in dBc, from an FFT of one lane over the whole
    reference periods from start to stop."""
    count = whole_periods(start, stop, fref)
    t, lane = waves._check(t, lane)
    if not (t[0] <= start and stop <= t[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    samples = count * LINE_SAMPLES
    grid = start + np.arange(samples) * ((stop - start) / samples)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, lane)))
    carrier = spectrum[4 * count]
    if not carrier > 0:
        raise MeasurementError("no line at 4·fref")
    return {k: float(20 * np.log10(max(spectrum[k * count], 1e-300) / carrier)) for k in LINE_HARMONICS}


def worst_window_line(t, lanes, fref, start, stop):
    """Largest line at k·fref against 4·fref over the lanes and the window, in dBc, with its lane and k."""
    if len(lanes) != LANES:
        raise MeasurementError(f"{len(lanes)} lanes, {LANES} needed")
    worst = None
    for index, lane in enumerate(lanes):
        for k, level in window_lines(t, lane, fref, start, stop).items():
            if worst is None or level > worst[0]:
                worst = (level, index, k)
    return worst
