import math

import numpy as np
import pytest

import loop
from napec import lanes, spice
from napec.waves import MeasurementError

FREF = 1e9
PERIOD = 1 / FREF
OUTPUT = PERIOD / 4
VDD = 0.7
EDGE = 20e-12
T = np.arange(0, 12e-9, 0.25e-12)
START, STOP = 2e-9, 10e-9


def pulses(first, period, duty, high=VDD, edge=EDGE):
    """Trapezoid pulses rising through high/2 at first + n period, high for duty of the period."""
    points = []
    rise = first - period * math.ceil(first / period)
    while rise < T[-1] + period:
        fall = rise + duty * period
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, 0.0)]
        rise += period
    times, values = zip(*points)
    return np.interp(T, times, values)


def lane_set(shifts=(0, 0, 0, 0), duty=(0.5, 0.5, 0.5, 0.5)):
    return [pulses(0.3e-9 + k * OUTPUT / 4 + shifts[k], OUTPUT, duty[k]) for k in range(4)]


# lane spacing

def test_even_lanes_have_no_spacing_error():
    error, _ = lanes.spacing_error(T, lane_set(), VDD / 2, START, STOP)
    assert abs(error) < 0.02e-12


def test_one_lane_late_reads_its_shift():
    error, lane = lanes.spacing_error(T, lane_set(shifts=(0, 0, 5e-12, 0)), VDD / 2, START, STOP)
    assert abs(error) == pytest.approx(5e-12, abs=0.05e-12)
    # lane 1 to lane 2 is 5 ps long, lane 2 to lane 3 5 ps short
    assert (lane, error) in ((1, pytest.approx(5e-12, abs=0.05e-12)), (2, pytest.approx(-5e-12, abs=0.05e-12)))


@pytest.mark.parametrize("shifts, worst, where", [((0, 3e-12, 0, -7e-12), 7e-12, (2, 3)),
                                                  ((0, -7e-12, 0, 3e-12), 7e-12, (0, 1))])
def test_spacing_takes_the_worst_in_either_order(shifts, worst, where):
    error, lane = lanes.spacing_error(T, lane_set(shifts=shifts), VDD / 2, START, STOP)
    assert abs(error) == pytest.approx(worst, abs=0.05e-12) and lane in where


def test_spacing_reads_rises_not_falls():
    # a short pulse on one lane moves its fall, never its rise
    error, _ = lanes.spacing_error(T, lane_set(duty=(0.3, 0.5, 0.5, 0.5)), VDD / 2, START, STOP)
    assert abs(error) < 0.02e-12


def test_lanes_out_of_order_read_far_off():
    swapped = lane_set()
    swapped[1], swapped[3] = swapped[3], swapped[1]
    error, _ = lanes.spacing_error(T, swapped, VDD / 2, START, STOP)
    assert abs(error) == pytest.approx(OUTPUT / 2, abs=0.1e-12)


# duty

def test_duty_of_each_lane():
    shares = lanes.duties(T, lane_set(duty=(0.5, 0.5, 0.4, 0.5)), VDD / 2, START, STOP)
    assert shares == pytest.approx([0.5, 0.5, 0.4, 0.5], abs=1e-4)


@pytest.mark.parametrize("duty", [(0.45, 0.5, 0.5, 0.55), (0.55, 0.5, 0.5, 0.45)])
def test_duty_extremes_in_either_order(duty):
    shares = lanes.duties(T, lane_set(duty=duty), VDD / 2, START, STOP)
    assert min(shares) == pytest.approx(0.45, abs=1e-4) and max(shares) == pytest.approx(0.55, abs=1e-4)
    assert shares.index(min(shares)) == duty.index(0.45)


# lines

def fundamental(vdd=VDD, edge=EDGE):
    """Amplitude of the 4·fref line of a 50% trapezoid pulse train from 0 to vdd."""
    x = math.pi * 4 * FREF * edge
    return 2 / math.pi * vdd * math.sin(x) / x


def test_even_lanes_carry_no_line():
    level, _, _ = lanes.worst_line(T, lane_set(), FREF, 4e-9)
    assert level < -80


@pytest.mark.parametrize("phase", [0.0, 1.1])
def test_a_tone_at_twice_fref_reads_its_level(phase):
    tone = 0.035
    loads = lane_set()
    loads[1] = loads[1] + tone * np.sin(2 * math.pi * 2 * FREF * T + phase)
    level, lane, harmonic = lanes.worst_line(T, loads, FREF, 4e-9)
    assert level == pytest.approx(20 * math.log10(tone / fundamental()), abs=0.05)
    assert (lane, harmonic) == (1, 2)
    levels = lanes.line_levels(T, loads[1], FREF, 4e-9)
    assert sorted(levels) == [1, 2, 3, 5, 6, 7] and levels[3] < -80


@pytest.mark.parametrize("tones", [(0.035, 0.01), (0.01, 0.035)])
def test_worst_line_over_lanes_in_either_order(tones):
    loads = lane_set()
    loads[0] = loads[0] + tones[0] * np.sin(2 * math.pi * 3 * FREF * T)
    loads[3] = loads[3] + tones[1] * np.sin(2 * math.pi * 6 * FREF * T)
    level, lane, harmonic = lanes.worst_line(T, loads, FREF, 4e-9)
    assert level == pytest.approx(20 * math.log10(0.035 / fundamental()), abs=0.05)
    assert (lane, harmonic) == ((0, 3) if tones[0] > tones[1] else (3, 6))


def test_flat_lanes_have_no_carrier():
    flat = [np.zeros_like(T)] * 4
    with pytest.raises(MeasurementError):
        lanes.worst_line(T, flat, FREF, 4e-9)


# tap intervals

def tap_set(shifts=None):
    """Sixteen taps swinging to 0.4 V, tap j falling at j T/16 after tap 0."""
    shifts = shifts or {}
    return [pulses(0.2e-9 + j * PERIOD / 16 + PERIOD / 2 + shifts.get(j, 0.0), PERIOD, 0.5, high=0.4, edge=60e-12)
            for j in range(16)]


def test_even_taps_have_no_interval_error():
    error, _, period = lanes.tap_intervals(T, tap_set(), START, STOP)
    assert abs(error) < 0.02e-12 and period == pytest.approx(PERIOD, rel=1e-6)


def test_a_displaced_tap_pair_reads_its_shift():
    error, tap, _ = lanes.tap_intervals(T, tap_set({5: 3e-12, 13: 3e-12}), START, STOP)
    assert abs(error) == pytest.approx(3e-12, abs=0.05e-12) and tap in (4, 5, 12, 13)


def test_one_displaced_tap_moves_both_of_its_pair_crossings_by_half():
    # the crossing of a pair moves by half of one tap's shift, since its complement stays
    error, tap, _ = lanes.tap_intervals(T, tap_set({5: 4e-12}), START, STOP)
    assert abs(error) == pytest.approx(2e-12, abs=0.05e-12) and tap in (4, 5, 12, 13)


@pytest.mark.parametrize("shifts, worst", [({2: -1.5e-12, 10: -1.5e-12, 6: 3e-12, 14: 3e-12}, 3e-12),
                                           ({2: 3e-12, 10: 3e-12, 6: -1.5e-12, 14: -1.5e-12}, 3e-12)])
def test_interval_takes_the_worst_in_either_order(shifts, worst):
    error, tap, _ = lanes.tap_intervals(T, tap_set(shifts), START, STOP)
    big = [j for j, value in shifts.items() if abs(value) == worst]
    assert abs(error) == pytest.approx(worst, abs=0.05e-12)
    assert tap in {(j - 1) % 16 for j in big} | set(big)


def test_taps_out_of_order_fail():
    taps = tap_set()
    taps[3], taps[4] = taps[4], taps[3]
    with pytest.raises(MeasurementError):
        lanes.tap_intervals(T, taps, START, STOP)


# absorbed phase

def test_absorbed_phase_sign_and_size():
    assert lanes.absorbed_phase(1.04e9, 1e9) == pytest.approx(40e-12)
    assert lanes.absorbed_phase(0.98e9, 1e9) == pytest.approx(-20e-12)
    assert lanes.absorbed_phase(0.82e9, 0.8e9) == pytest.approx(0.025 / 0.8e9)


@pytest.mark.parametrize("args", [(0.0, 1e9), (1e9, 0.0), (float("nan"), 1e9), (1e9, -1e9)])
def test_absorbed_phase_rejects_bad_frequencies(args):
    with pytest.raises(MeasurementError):
        lanes.absorbed_phase(*args)


# garbled input

@pytest.mark.parametrize("case", ["empty", "nan", "flat", "short", "three", "window"])
def test_lane_measurements_reject_garbled_input(case):
    loads, t, start, stop = lane_set(), T, START, STOP
    if case == "empty":
        t, loads = np.array([]), [np.array([])] * 4
    elif case == "nan":
        loads[2] = loads[2].copy()
        loads[2][100] = float("nan")
    elif case == "flat":
        loads[0] = np.zeros_like(T)
    elif case == "short":
        stop = start + 0.2e-9
    elif case == "three":
        loads = loads[:3]
    elif case == "window":
        start, stop = stop, start
    for measure in (lanes.spacing_error, lanes.duties):
        with pytest.raises(MeasurementError):
            measure(t, loads, VDD / 2, start, stop)


@pytest.mark.parametrize("case", ["empty", "nan", "outside", "three"])
def test_lines_reject_garbled_input(case):
    loads, t, start = lane_set(), T, 4e-9
    if case == "empty":
        t, loads = np.array([]), [np.array([])] * 4
    elif case == "nan":
        loads[1] = loads[1].copy()
        loads[1][10] = float("nan")
    elif case == "outside":
        start = 9e-9
    elif case == "three":
        loads = loads[:3]
    with pytest.raises(MeasurementError):
        lanes.worst_line(t, loads, FREF, start)


@pytest.mark.parametrize("case", ["empty", "nan", "flat", "fifteen", "short"])
def test_tap_intervals_reject_garbled_input(case):
    taps, t, stop = tap_set(), T, STOP
    if case == "empty":
        t, taps = np.array([]), [np.array([])] * 16
    elif case == "nan":
        taps[7] = taps[7].copy()
        taps[7][5] = float("nan")
    elif case == "flat":
        taps[9] = np.zeros_like(T)
        taps[1] = np.zeros_like(T)
    elif case == "fifteen":
        taps = taps[:15]
    elif case == "short":
        stop = START + 1.2e-9
    with pytest.raises(MeasurementError):
        lanes.tap_intervals(t, taps, START, stop)


# the phase-step run's figures

def test_phase_step_figures_from_its_probes():
    data = {"time": T}
    data.update({f"lane{k}": wave for k, wave in enumerate(lane_set(shifts=(0, 0, 4e-12, 0), duty=(0.5, 0.3, 0.5, 0.5)))})
    data.update({f"t{j}": wave for j, wave in enumerate(tap_set({5: 3e-12, 13: 3e-12}))})
    corner = spice.Corner("tt", "tt", VDD, 25, 1, 1, 1, None, None, None)
    shape = loop.lane_figures(corner, FREF, data, START, STOP)
    assert abs(shape["spacing"]) == pytest.approx(4e-12, abs=0.05e-12)
    assert min(shape["duty"]) == pytest.approx(0.3, abs=1e-4) and max(shape["duty"]) == pytest.approx(0.5, abs=1e-4)
    assert abs(shape["interval"]) == pytest.approx(3e-12, abs=0.05e-12)
    assert shape["line"] < -20
