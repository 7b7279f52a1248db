"""Edge timing, frequency and power from sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and value arrays differ in shape")
    if t.size < 2:
        raise MeasurementError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("samples are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards")
    return t, v


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError("edge times are not a finite list")
    return edges


def crossings(t, v, level, edge):
    """Interpolated times at which v crosses level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    if not np.isfinite(level):
        raise MeasurementError("crossing level is not finite")
    t, v = _check(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def diff_crossings(t, a, b, edge):
    """Crossings of the pair a, b: rise is a passing b upwards."""
    t, a = _check(t, a)
    _, b = _check(t, b)
    return crossings(t, a - b, 0.0, edge)


def frequency(edges, count):
    """Mean frequency over the last count periods of a list of edge times."""
    edges = _edges(edges)
    if count < 1 or edges.size < count + 1:
        raise MeasurementError(f"{edges.size} edges for {count} periods")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges are not increasing")
    return count / (edges[-1] - edges[-1 - count])


def delays(reference, target, period):
    """For each reference edge, the signed time to the nearest target edge, within half a period."""
    reference = _edges(reference)
    target = _edges(target)
    if not period > 0:
        raise MeasurementError("period must be positive")
    if target.size == 0 or reference.size == 0:
        raise MeasurementError("no edges")
    out = []
    for edge in reference:
        gap = target - edge
        nearest = gap[np.argmin(np.abs(gap))]
        if abs(nearest) > period / 2:
            raise MeasurementError(f"no target edge within half a period of {edge:.4g} s")
        out.append(nearest)
    return np.array(out)


def average(t, y, start, stop):
    """Time average of y from start to stop, by the trapezoid rule on the samples between."""
    t, y = _check(t, y)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    yy = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (stop - start))


def settling_time(times, error, band):
    """Time after which abs(error) stays within band, interpolated between samples.

    Returns None when the last sample is still outside the band.
    """
    if not band > 0:
        raise MeasurementError("settling band must be positive")
    times, error = _check(times, error)
    error = np.abs(error)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last == times.size - 1:
        return None
    e0, e1 = error[last], error[last + 1]
    t0, t1 = times[last], times[last + 1]
    return float(t0 + (e0 - band) * (t1 - t0) / (e0 - e1))
