import math

import numpy as np
import pytest

from napec import lanes
from napec import spur as cuts
from napec.waves import MeasurementError

FREF = 1e9
PERIOD = 1 / FREF
OUTPUT = PERIOD / 4
VDD = 0.7
EDGE = 20e-12
T = np.arange(0, 8e-9, 0.25e-12)
START, STOP = 2e-9, 6e-9


def lane_wave(first, widths, high=VDD, edge=EDGE):
    """Trapezoid pulses rising through high/2 every output period from first, the nth high for
    widths[n % len(widths)] of the period."""
    points = []
    rise = first - OUTPUT * math.ceil(first / OUTPUT)
    n = 0
    while rise < T[-1] + OUTPUT:
        fall = rise + widths[n % len(widths)] * OUTPUT
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, 0.0)]
        rise += OUTPUT
        n += 1
    times, values = zip(*points)
    return np.interp(T, times, values)


def lane_set(shifts=(0, 0, 0, 0), widths=((0.5,),) * 4):
    return [lane_wave(0.3e-9 + k * OUTPUT / 4 + shifts[k], widths[k]) for k in range(4)]


def sine_lanes(tone=0.0, k=3, lane=0):
    """Sine carriers at 4·fref around vdd/2, with a tone at k·fref on one lane."""
    carrier = VDD / 2
    out = []
    for index in range(4):
        wave = carrier + carrier * np.sin(2 * np.pi * 4 * FREF * T - index * np.pi / 2)
        if index == lane:
            wave = wave + tone * np.sin(2 * np.pi * k * FREF * T + 0.3)
        out.append(wave)
    return out


# spur

def test_known_tone_reads_its_level_lane_and_harmonic():
    tone = VDD / 2 * 10 ** (-30 / 20)
    level, lane, k = lanes.worst_window_line(T, sine_lanes(tone, k=3, lane=2), FREF, START, STOP)
    assert level == pytest.approx(-30, abs=0.05)
    assert (lane, k) == (2, 3)


def test_twice_the_tone_reads_six_db_higher():
    tone = VDD / 2 * 10 ** (-40 / 20)
    single, _, _ = lanes.worst_window_line(T, sine_lanes(tone, k=5, lane=1), FREF, START, STOP)
    double, _, _ = lanes.worst_window_line(T, sine_lanes(2 * tone, k=5, lane=1), FREF, START, STOP)
    assert single == pytest.approx(-40, abs=0.05)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


def test_line_at_four_fref_is_the_carrier_not_a_spur():
    level, _, _ = lanes.worst_window_line(T, sine_lanes(), FREF, START, STOP)
    assert level < -200


@pytest.mark.parametrize("first, second", [(1, 7), (7, 1)])
def test_worst_line_takes_the_larger_in_either_order(first, second):
    waves = sine_lanes(VDD / 2 * 10 ** (-35 / 20), k=first, lane=0)
    waves[3] = waves[3] + VDD / 2 * 10 ** (-25 / 20) * np.sin(2 * np.pi * second * FREF * T)
    level, lane, k = lanes.worst_window_line(T, waves, FREF, START, STOP)
    assert level == pytest.approx(-25, abs=0.05) and (lane, k) == (3, second)


def test_window_of_a_part_period_fails():
    with pytest.raises(MeasurementError):
        lanes.worst_window_line(T, sine_lanes(), FREF, START, START + 4.5 * PERIOD)
    with pytest.raises(MeasurementError):
        lanes.whole_periods(START, START + 3.999 * PERIOD, FREF)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasurementError):
        lanes.worst_window_line(T, sine_lanes(), FREF, 5e-9, 9e-9)


def test_whole_periods_counts_them():
    assert lanes.whole_periods(START, STOP, FREF) == 4
    assert lanes.whole_periods(START, START + 5 / 0.8e9, 0.8e9) == 5


# spacing

def test_known_spacing_reads_its_shift_not_twice_or_half():
    error, lane = lanes.spacing_error(T, lane_set(shifts=(0, 0, 3e-12, 0)), VDD / 2, START, STOP)
    assert abs(error) == pytest.approx(3e-12, abs=0.05e-12)
    assert lane in (1, 2)


def test_swapped_lanes_read_half_an_output_period_off():
    # lane 2 in lane 1's place comes a quarter late, and lane 1 then follows three quarters on
    waves = lane_set()
    waves[1], waves[2] = waves[2], waves[1]
    error, lane = lanes.spacing_error(T, waves, VDD / 2, START, STOP)
    assert error == pytest.approx(OUTPUT / 2, abs=0.1e-12) and lane == 1


# duty

def test_one_narrow_pulse_among_wide_ones_gives_duty_min():
    widths = ((0.5,),) + ((0.5, 0.5, 0.5, 0.42, 0.5, 0.5),) + ((0.5,),) * 2
    narrowest, widest, period = lanes.high_pulses(T, lane_set(widths=widths), VDD / 2, START, STOP)
    assert narrowest[0] == pytest.approx(0.42, abs=0.002) and narrowest[1] == 1
    assert widest[0] == pytest.approx(0.5, abs=0.002)
    assert period == pytest.approx(OUTPUT, rel=1e-4)
    # a lane's mean hides the single pulse
    assert min(lanes.duties(T, lane_set(widths=widths), VDD / 2, START, STOP)) > 0.48


@pytest.mark.parametrize("narrow, wide", [(0, 3), (3, 0)])
def test_narrowest_and_widest_in_either_order(narrow, wide):
    widths = [(0.5,)] * 4
    widths[narrow] = (0.5, 0.45, 0.5)
    widths[wide] = (0.5, 0.5, 0.56)
    narrowest, widest, _ = lanes.high_pulses(T, lane_set(widths=widths), VDD / 2, START, STOP)
    assert narrowest[0] == pytest.approx(0.45, abs=0.002) and narrowest[1] == narrow
    assert widest[0] == pytest.approx(0.56, abs=0.002) and widest[1] == wide


def test_a_lane_at_a_quarter_duty_reads_a_quarter():
    widths = [(0.25,)] * 4
    narrowest, widest, _ = lanes.high_pulses(T, lane_set(widths=widths), VDD / 2, START, STOP)
    assert narrowest[0] == pytest.approx(0.25, abs=0.002) and widest[0] == pytest.approx(0.25, abs=0.002)


# missing and garbled waves

def test_a_missing_lane_fails():
    with pytest.raises(MeasurementError):
        lanes.high_pulses(T, lane_set()[:3], VDD / 2, START, STOP)
    with pytest.raises(MeasurementError):
        lanes.worst_window_line(T, sine_lanes()[:3], FREF, START, STOP)


def test_a_garbled_lane_fails():
    waves = lane_set()
    waves[2] = waves[2].copy()
    waves[2][4000] = np.nan
    with pytest.raises(MeasurementError):
        lanes.high_pulses(T, waves, VDD / 2, START, STOP)
    with pytest.raises(MeasurementError):
        lanes.worst_window_line(T, [wave[:-1] for wave in sine_lanes()], FREF, START, STOP)


def test_a_flat_lane_fails():
    waves = lane_set()
    waves[0] = np.zeros_like(T)
    with pytest.raises(MeasurementError):
        lanes.high_pulses(T, waves, VDD / 2, START, STOP)
    with pytest.raises(MeasurementError):
        lanes.worst_window_line(T, [np.full_like(T, VDD / 2)] * 4, FREF, START, STOP)


# worst of two codes

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_figures_take_the_worse_of_each_in_either_order(order):
    runs = [{"spur_dbc": -40.0, "spacing_err_ps": 5.0, "duty_min_pct": 30.0, "duty_max_pct": 52.0},
            {"spur_dbc": -31.0, "spacing_err_ps": 2.0, "duty_min_pct": 27.0, "duty_max_pct": 60.0}]
    worst = cuts.worst_figures([runs[index] for index in order])
    assert worst == {"spur_dbc": -31.0, "spacing_err_ps": 5.0, "duty_min_pct": 27.0, "duty_max_pct": 60.0}


def test_worst_figures_of_no_run_fail():
    with pytest.raises(ValueError):
        cuts.worst_figures([])


# trim dither

@pytest.mark.parametrize("split, distance, codes", [(190.3, 1.7, [190, 192]), (191.6, 0.4, [192, 191]),
                                                    (194.5, 2.5, [194, 191]), (200.0, 8.0, [200]),
                                                    (571.2, 4.8, [571]), (514.0, 2.0, [514, 511])])
def test_dither_runs_the_other_side_of_a_near_boundary(split, distance, codes):
    found, _, held = cuts.dither(split)
    assert found == pytest.approx(distance) and held == codes


def test_dither_of_no_code_fails():
    with pytest.raises(ValueError):
        cuts.dither(float("nan"))


# seeded cuts

def calls(text):
    """Instance and transistor names of a subcircuit text, in order."""
    return [line.split()[0] for line in text.splitlines() if line[:1] and line[0] in "xXnN"]


def test_every_device_of_every_cut_draws_a_threshold():
    for kind in ("whole", "taps", "ring"):
        text = cuts.cut_text(kind)
        lines = [line for line in text.splitlines() if line[:1] and line[0] in "nN"]
        assert lines and all("delvtrand={agauss(0,0.015,1)}" in line for line in lines)


def test_cuts_keep_the_whole_cores_order_ahead_of_their_own_devices():
    # ngspice draws in flattened order, so a cut shares the whole core's draws only on a common prefix
    whole = cuts.cut_text("whole")
    order = calls(whole)
    for kind, added in (("taps", "Ncl"), ("ring", "Nddp0")):
        own = calls(cuts.cut_text(kind))
        kept = own[:next(index for index, name in enumerate(own) if name.startswith(added))]
        assert kept == order[:len(kept)]
        assert all(name.startswith(added[:3]) for name in own[len(kept):])
    assert order.index("Xdivring") < order.index("Xcombiner0")


def test_bias_cut_holds_the_cores_instances_up_to_the_bias_block():
    assert calls(cuts.cut_text("bias")) == calls(cuts.cut_text("whole"))[:3] == ["Xrefbuf", "Xdivref", "Xbias"]


def test_unknown_cut_fails():
    with pytest.raises(ValueError):
        cuts.cut_text("lanes")
