import numpy as np
import pytest

from napec.waves import (MeasurementError, average, crossings, delays, diff_crossings, frequency,
                         settling_time)

PERIOD = 1e-9


def sine(periods=5, points=2000, amplitude=1.0, offset=0.0):
    t = np.linspace(0.0, periods * PERIOD, periods * points + 1)
    return t, offset + amplitude * np.sin(2 * np.pi * t / PERIOD)


# trapezoid: rises over 1..2, falls over 4..6
TRAPEZOID_T = [0.0, 1.0, 2.0, 4.0, 6.0, 7.0]
TRAPEZOID_V = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]


# crossings

def test_trapezoid_rise_and_fall():
    assert crossings(TRAPEZOID_T, TRAPEZOID_V, 0.25, "rise") == pytest.approx([1.25], abs=1e-12)
    assert crossings(TRAPEZOID_T, TRAPEZOID_V, 0.25, "fall") == pytest.approx([5.5], abs=1e-12)


def test_sine_crossings_off_centre():
    t, v = sine()
    rise = crossings(t, v, 0.5, "rise")
    fall = crossings(t, v, 0.5, "fall")
    expected = np.arange(5) * PERIOD
    assert rise == pytest.approx(expected + PERIOD / 12, abs=1e-4 * PERIOD)
    assert fall == pytest.approx(expected + 5 * PERIOD / 12, abs=1e-4 * PERIOD)


def test_sample_on_level_counts_once():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5, "rise") == pytest.approx([1.0])
    assert crossings([0.0, 1.0, 2.0], [1.0, 0.5, 0.0], 0.5, "fall") == pytest.approx([1.0])
    assert crossings([0.0, 1.0, 2.0], [1.0, 0.5, 0.0], 0.5, "rise").size == 0


def test_flat_signal_has_no_crossings():
    assert crossings([0.0, 1.0, 2.0], [0.2, 0.2, 0.2], 0.5, "rise").size == 0


def test_bad_edge_name():
    with pytest.raises(MeasurementError):
        crossings(TRAPEZOID_T, TRAPEZOID_V, 0.5, "both")


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([], []),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
    (None, [0.0, 1.0]),
], ids=["lengths", "one-sample", "empty", "nan-time", "nan-value", "backwards", "two-d", "missing"])
def test_garbled_wave(t, v):
    with pytest.raises(MeasurementError):
        crossings(t, v, 0.5, "rise")


def test_level_not_finite():
    with pytest.raises(MeasurementError):
        crossings(TRAPEZOID_T, TRAPEZOID_V, np.nan, "rise")


# differential crossings

def test_diff_crossings_known_pair():
    t, s = sine(amplitude=0.1)
    a = 0.35 + s
    b = 0.45 - s
    # a - b = 0.2 sin - 0.1, which passes zero where sin = 0.5
    expected = np.arange(5) * PERIOD
    assert diff_crossings(t, a, b, "rise") == pytest.approx(expected + PERIOD / 12, abs=1e-4 * PERIOD)
    assert diff_crossings(t, a, b, "fall") == pytest.approx(expected + 5 * PERIOD / 12, abs=1e-4 * PERIOD)


def test_diff_crossings_swapped_pair():
    t, s = sine(amplitude=0.1)
    a = 0.35 + s
    b = 0.45 - s
    assert diff_crossings(t, b, a, "rise") == pytest.approx(diff_crossings(t, a, b, "fall"), abs=1e-15)


def test_diff_crossings_garbled():
    t, s = sine()
    with pytest.raises(MeasurementError):
        diff_crossings(t, s, s[:-1], "rise")
    bad = s.copy()
    bad[10] = np.nan
    with pytest.raises(MeasurementError):
        diff_crossings(t, s, bad, "rise")


# frequency

def test_frequency_uniform_edges():
    edges = np.arange(11) * 0.4e-9
    assert frequency(edges, 10) == pytest.approx(2.5e9, rel=1e-9)


def test_frequency_uses_last_periods_only():
    # ten slow periods of 1 ns, then five fast ones of 0.4 ns
    slow = np.arange(11) * 1e-9
    fast = slow[-1] + np.arange(1, 6) * 0.4e-9
    edges = np.concatenate((slow, fast))
    assert frequency(edges, 5) == pytest.approx(2.5e9, rel=1e-9)
    assert frequency(edges, 6) == pytest.approx(6 / 3e-9, rel=1e-9)


def test_frequency_from_sine_edges():
    t, v = sine(periods=8)
    assert frequency(crossings(t, v, 0.0, "rise"), 6) == pytest.approx(1 / PERIOD, rel=1e-6)


@pytest.mark.parametrize("edges, count", [
    ([0.0, 1e-9], 2),
    ([], 1),
    ([0.0, 1e-9, 2e-9], 0),
    ([0.0, np.nan, 2e-9], 2),
    ([0.0, 1e-9, np.nan], 1),
    ([0.0, 2e-9, 1e-9, 3e-9], 3),
    ([0.0, 1e-9, 1e-9], 1),
    (None, 1),
], ids=["too-few", "empty", "no-periods", "nan", "nan-last", "backwards", "repeated", "missing"])
def test_frequency_garbled(edges, count):
    with pytest.raises(MeasurementError):
        frequency(edges, count)


# delays

def test_delay_sign():
    reference = np.arange(4) * PERIOD
    target = reference + 20e-12
    assert delays(reference, target, PERIOD) == pytest.approx(np.full(4, 20e-12), abs=1e-18)
    assert delays(target, reference, PERIOD) == pytest.approx(np.full(4, -20e-12), abs=1e-18)


@pytest.mark.parametrize("target, expected", [
    ([7e-12, 10e-12], 7e-12),
    ([10e-12, 7e-12], 7e-12),
    ([-3e-12, 5e-12], -3e-12),
    ([5e-12, -3e-12], -3e-12),
    ([-5e-12, 3e-12], 3e-12),
    ([3e-12, -5e-12], 3e-12),
], ids=["early-first", "early-last", "late-wins-first", "late-wins-last", "early-wins-first", "early-wins-last"])
def test_delay_nearest_edge(target, expected):
    assert delays([0.0], target, PERIOD) == pytest.approx([expected], abs=1e-18)


def test_delay_beyond_half_period():
    with pytest.raises(MeasurementError):
        delays([0.0], [0.6 * PERIOD], PERIOD)


@pytest.mark.parametrize("reference, target, period", [
    ([], [0.0], PERIOD),
    ([0.0], [], PERIOD),
    ([0.0], [0.0], 0.0),
    ([0.0], [0.0], -PERIOD),
    ([0.0], [0.0], np.nan),
    ([np.nan], [0.0], PERIOD),
    ([0.0], [np.nan, 1e-12], PERIOD),
    (None, [0.0], PERIOD),
], ids=["no-reference", "no-target", "zero-period", "negative-period", "nan-period", "nan-reference",
        "nan-target", "missing"])
def test_delay_garbled(reference, target, period):
    with pytest.raises(MeasurementError):
        delays(reference, target, period)


# average

def test_average_of_ramp():
    assert average([0.0, 2.0], [0.0, 1.0], 0.0, 2.0) == pytest.approx(0.5, abs=1e-12)
    assert average([0.0, 2.0], [0.0, 1.0], 1.0, 2.0) == pytest.approx(0.75, abs=1e-12)


def test_average_ignores_samples_outside_window():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    y = [-7.0, 0.0, 1.0, 1.0, 5.0]
    assert average(t, y, 1.0, 3.0) == pytest.approx(0.75, abs=1e-12)
    assert average(t, y, 1.5, 2.5) == pytest.approx(0.875, abs=1e-12)


def test_average_of_sine_with_offset():
    t, v = sine(amplitude=0.3, offset=0.2)
    assert average(t, v, PERIOD, 4 * PERIOD) == pytest.approx(0.2, abs=1e-9)


def test_average_of_quarter_duty_pulse():
    # 1 for the first quarter of every period with 1 ps edges
    t = []
    v = []
    for k in range(4):
        start = k * PERIOD
        t += [start, start + 1e-12, start + 0.25 * PERIOD, start + 0.25 * PERIOD + 1e-12]
        v += [0.0, 1.0, 1.0, 0.0]
    t.append(4 * PERIOD)
    v.append(0.0)
    assert average(t, v, 0.0, 4 * PERIOD) == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("start, stop", [(-1.0, 1.0), (0.0, 3.0), (1.5, 0.5), (1.0, 1.0), (np.nan, 1.0)],
                         ids=["before", "after", "reversed", "empty", "nan"])
def test_average_bad_window(start, stop):
    with pytest.raises(MeasurementError):
        average([0.0, 2.0], [0.0, 1.0], start, stop)


def test_average_garbled():
    with pytest.raises(MeasurementError):
        average([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 1.0)
    with pytest.raises(MeasurementError):
        average([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.0, 1.0)


# settling

def test_settling_of_ringing_error():
    # the sign alternates, so only the magnitude may be compared with the band
    times = np.arange(7.0)
    error = [5.0, -4.0, 3.0, -2.0, 0.5, -0.2, 0.1]
    assert settling_time(times, error, 1.0) == pytest.approx(3.0 + 1.0 / 1.5, abs=1e-12)


def test_settling_of_decaying_error():
    tau = 1e-6
    times = np.linspace(0.0, 10 * tau, 100001)
    error = 0.2 * np.exp(-times / tau)
    assert settling_time(times, error, 0.2 * np.exp(-3.0)) == pytest.approx(3 * tau, rel=1e-6)


def test_settling_counts_the_last_exit():
    times = np.arange(5.0)
    assert settling_time(times, [2.0, 0.5, 2.0, 0.5, 0.5], 1.0) == pytest.approx(2.0 + 1.0 / 1.5, abs=1e-12)


def test_settled_from_the_start():
    assert settling_time([1.0, 2.0, 3.0], [0.1, -0.2, 0.1], 0.5) == 1.0


def test_never_settles():
    assert settling_time(np.arange(4.0), [2.0, 0.5, 0.5, 1.5], 1.0) is None


@pytest.mark.parametrize("times, error, band", [
    ([], [], 1.0),
    ([0.0], [0.5], 1.0),
    ([0.0, 1.0, 2.0], [2.0, 0.5], 1.0),
    ([0.0, 1.0, 2.0], [2.0, np.nan, np.nan], 1.0),
    ([0.0, np.nan, 2.0], [2.0, 0.5, 0.5], 1.0),
    ([0.0, 2.0, 1.0], [2.0, 0.5, 0.5], 1.0),
    ([0.0, 1.0, 2.0], [2.0, 0.5, 0.5], np.nan),
    ([0.0, 1.0, 2.0], [2.0, 0.5, 0.5], 0.0),
    (None, [2.0, 0.5], 1.0),
], ids=["empty", "one-sample", "lengths", "nan-error", "nan-time", "backwards", "nan-band", "zero-band",
        "missing"])
def test_settling_garbled(times, error, band):
    with pytest.raises(MeasurementError):
        settling_time(times, error, band)
