import math

import numpy as np
import pytest

from napec import closed_loop, waves
from napec.closed_loop import LoopError

PERIOD = 1.25e-9


def offsets(nominal, seeds):
    return {"nominal_ps": nominal, "seeds_ps": seeds}


# tap phase

def pair(t, crossings, rising, swing=0.6):
    """A differential pair whose difference crosses zero at each of crossings, in the given sense."""
    difference = np.full(t.shape, -swing / 2 if rising else swing / 2)
    sign = 1.0 if rising else -1.0
    for k, time in enumerate(crossings):
        ramp = np.clip((t - time) / 20e-12, -1, 1) * swing / 2
        if k % 2 == 0:
            difference = np.where(t > time - 20e-12, sign * ramp, difference)
        else:
            difference = np.where(t > time - 20e-12, -sign * ramp, difference)
    return swing / 2 + difference / 2, swing / 2 - difference / 2


def test_tap_phase_known_answer():
    t = np.arange(0, 12e-9, 1e-12)
    # rising refp crossings every period, with falls half a period later
    reference = np.sort(np.concatenate((np.arange(10) * PERIOD + 0.5e-9, np.arange(10) * PERIOD + 0.5e-9 + PERIOD / 2)))
    tap = reference - 7e-12
    refp, refn = pair(t, reference, rising=True)
    t0, t8 = pair(t, tap, rising=False)
    edges, phase = closed_loop.tap_phase(t, refp, refn, t0, t8, PERIOD, 1e-9, 11e-9)
    assert edges.size == 8
    assert np.allclose(edges, np.arange(1, 9) * PERIOD + 0.5e-9, atol=0.2e-12)
    assert np.allclose(phase, -7e-12, atol=0.2e-12)

    # swapping the tap pair moves the measured edge by half a period
    _, swapped = closed_loop.tap_phase(t, refp, refn, t8, t0, PERIOD, 1e-9, 11e-9)
    assert np.all(np.abs(np.abs(swapped) - PERIOD / 2) < 20e-12)


def test_tap_phase_without_edges_fails():
    t = np.arange(0, 5e-9, 1e-12)
    flat = np.zeros_like(t)
    with pytest.raises((LoopError, waves.MeasurementError)):
        closed_loop.tap_phase(t, flat, flat, flat, flat, PERIOD, 0, 5e-9)


# cycle slips

def test_slips_accepts_a_locked_series():
    phase = -5e-12 + 1e-12 * np.sin(np.arange(20))
    assert closed_loop.slips(phase, PERIOD) == []


def test_slips_finds_a_jump_and_a_wander():
    # a beat seen through the nearest tap edge wraps from half a period to minus half
    phase = np.linspace(0.3, 0.7, 20) * PERIOD
    phase = np.where(phase > PERIOD / 2, phase - PERIOD, phase)
    reasons = closed_loop.slips(phase, PERIOD)
    assert len(reasons) == 2 and "jumps" in reasons[0]
    drifting = np.linspace(0, 0.3 * PERIOD, 40)
    reasons = closed_loop.slips(drifting, PERIOD)
    assert len(reasons) == 1 and "quarter" in reasons[0]


def test_slips_garbled():
    with pytest.raises(LoopError):
        closed_loop.slips([1e-12], PERIOD)
    with pytest.raises(LoopError):
        closed_loop.slips([1e-12, float("nan")], PERIOD)


# lock range

def settled(detuning, flock, centre):
    return centre - PERIOD / (2 * math.pi) * math.asin(detuning / flock)


def test_lock_range_known_answer_both_orders():
    flock, centre = 16e6, 3e-12
    detunings = (4e6, -2.5e6)
    phases = [settled(d, flock, centre) for d in detunings]
    assert phases[0] < centre < phases[1]
    for order in ((0, 1), (1, 0)):
        found, middle = closed_loop.lock_range([detunings[i] for i in order], [phases[i] for i in order], PERIOD)
        assert found == pytest.approx(flock, rel=1e-9)
        assert middle == pytest.approx(centre, abs=1e-16)


def test_lock_range_from_detunings_of_one_sign_both_orders():
    flock, centre = 266e6, 14.9e-12
    detunings = (8e6, 32e6)
    phases = [settled(d, flock, centre) for d in detunings]
    assert phases[1] < phases[0] < centre
    for order in ((0, 1), (1, 0)):
        found, middle = closed_loop.lock_range([detunings[i] for i in order], [phases[i] for i in order], PERIOD)
        assert found == pytest.approx(flock, rel=1e-9)
        assert middle == pytest.approx(centre, abs=1e-16)


def test_lock_range_rejects_a_wrong_way_pair_and_equal_detunings():
    flock, centre = 16e6, 0.0
    phases = [settled(d, flock, centre) for d in (4e6, -4e6)]
    with pytest.raises(LoopError, match="wrong way"):
        closed_loop.lock_range([-4e6, 4e6], phases, PERIOD)
    with pytest.raises(LoopError, match="different"):
        closed_loop.lock_range([4e6, 4e6], phases, PERIOD)
    with pytest.raises(LoopError):
        closed_loop.lock_range([4e6, float("nan")], phases, PERIOD)


# decisions

def decisions(first, count, bb, start=100.5):
    rows = []
    position = start
    for k in range(count):
        after = position + (5 / 256 if bb else -5 / 256)
        rows.append((first + 4 * k * PERIOD, bb, position, after))
        position = after
    return rows


def test_decisions_every_fourth_edge_towards_the_code():
    rows = decisions(20e-9, 3, bb=0)
    assert closed_loop.decision_faults(rows, PERIOD, 19.9e-9, 19.9e-9 + 10 * PERIOD, towards=-1) == []
    assert closed_loop.decision_faults(rows, PERIOD, 19.9e-9, 19.9e-9 + 10 * PERIOD, towards=1) != []


def test_decisions_wrong_count_or_spacing():
    rows = decisions(20e-9, 3, bb=1)
    assert closed_loop.decision_faults(rows[:1], PERIOD, 19.9e-9, 19.9e-9 + 10 * PERIOD, towards=1)
    doubled = sorted(rows + [(row[0] + 2 * PERIOD, *row[1:]) for row in rows])
    assert closed_loop.decision_faults(doubled, PERIOD, 19.9e-9, 19.9e-9 + 10 * PERIOD, towards=1)
    spread = [rows[0], (rows[0][0] + 5 * PERIOD, *rows[1][1:])]
    reasons = closed_loop.decision_faults(spread, PERIOD, 19.9e-9, 19.9e-9 + 10 * PERIOD, towards=1)
    assert any("spaced" in reason for reason in reasons)


def test_decisions_bad_window_or_direction():
    with pytest.raises(LoopError):
        closed_loop.decision_faults([], PERIOD, 0, 3 * PERIOD, towards=1)
    with pytest.raises(LoopError):
        closed_loop.decision_faults([], PERIOD, 0, 10 * PERIOD, towards=0)


# settling

def step_response(step, tau, settled_phase=-4e-12, cycles=80, step_cycle=32):
    edges = np.arange(cycles) * PERIOD
    error = np.where(np.arange(cycles) >= step_cycle, step * np.exp(-(edges - step_cycle * PERIOD) / tau), 0)
    return edges, settled_phase + error, (step_cycle - 0.5) * PERIOD


def test_settling_known_answer():
    step = PERIOD / 16
    tau = 5 * PERIOD
    edges, phase, step_time = step_response(step, tau)
    found = closed_loop.settling(edges, phase, step_time, step, -4e-12)
    expected = 0.5 * PERIOD + tau * math.log(10)
    assert found == pytest.approx(expected, abs=0.1 * PERIOD)
    twice = closed_loop.settling(*step_response(step, 2 * tau)[:3], step, -4e-12)
    assert twice > 1.8 * found


def test_settling_not_reached_or_no_step():
    step = PERIOD / 16
    edges, phase, step_time = step_response(step, 20 * PERIOD)
    assert closed_loop.settling(edges, phase, step_time, step, -4e-12) is None
    flat = np.full(edges.shape, -4e-12)
    with pytest.raises(LoopError, match="never moves"):
        closed_loop.settling(edges, flat, step_time, step, -4e-12)
    with pytest.raises(LoopError):
        closed_loop.settling(edges[:5], phase[:5], step_time, step, -4e-12)


# toggling

def test_toggle_faults():
    t = np.arange(0, 10e-9, 1e-12)
    running = 0.35 + 0.35 * np.sign(np.sin(2 * math.pi * 4 / PERIOD * t + 0.1))
    stopped = np.zeros_like(t)
    assert closed_loop.toggle_faults(t, [running] * 4, 0.35, 1e-9, 9e-9, PERIOD) == []
    reasons = closed_loop.toggle_faults(t, [running, running, stopped, running], 0.35, 1e-9, 9e-9, PERIOD)
    assert len(reasons) == 1 and reasons[0].startswith("lane 2")
    half = 0.35 + 0.35 * np.sign(np.sin(2 * math.pi * 2 / PERIOD * t + 0.1))
    assert closed_loop.toggle_faults(t, [half] * 4, 0.35, 1e-9, 9e-9, PERIOD)


# offset rule

def test_static_error_free_running_preset_adds_the_worst_seed():
    seeds = [1.0, -2.0, 3.5, -6.0, 0.5, 2.0, -1.0, 4.0]
    assert closed_loop.static_error(-2e-12 * 1e12, offsets(-3.0, seeds), "free") == pytest.approx(8.0)
    assert closed_loop.static_error(2.0, offsets(-3.0, seeds[::-1]), "free") == pytest.approx(8.0)


def test_static_error_tracking_preset_adds_seed_less_nominal():
    seeds = [1.0, -2.0, 3.5, -6.0, 0.5, 2.0, -1.0, 4.0]
    # the worst seed less nominal is 4 + 3 = 7, where the worst seed alone is 6
    assert closed_loop.static_error(-2.0, offsets(-3.0, seeds), "tracking") == pytest.approx(9.0)
    assert closed_loop.static_error(-2.0, offsets(-3.0, seeds[::-1]), "tracking") == pytest.approx(9.0)


def test_static_error_garbled():
    with pytest.raises(LoopError):
        closed_loop.static_error(1.0, offsets(0.0, [1.0] * 7), "free")
    with pytest.raises(LoopError):
        closed_loop.static_error(1.0, offsets(float("nan"), [1.0] * 8), "free")
    with pytest.raises(KeyError):
        closed_loop.static_error(1.0, {"seeds_ps": [1.0] * 8}, "free")
    with pytest.raises(LoopError):
        closed_loop.static_error(1.0, offsets(0.0, [1.0] * 8), "fit")


# drift and trim fit

def test_drift_known_answer():
    t = np.arange(0, 10e-9, 1e-12)
    v = 0.6 - 2e-3 * t / 10e-9 + 0.05 * np.sin(2 * math.pi * t / PERIOD)
    change = closed_loop.drift(t, v, 1e-9, 1e-9 + 6 * PERIOD, PERIOD)
    assert change == pytest.approx(-2e-3 * 5 * PERIOD / 10e-9, rel=0.02)
    with pytest.raises(LoopError):
        closed_loop.drift(t, v, 1e-9, 1e-9 + PERIOD, PERIOD)


def test_trim_fit_known_answer_both_orders():
    codes = [0, 512, 700, 1023]
    frequencies = [0.78e9, 0.80e9, 0.805e9, 0.81e9]
    code, gain = closed_loop.trim_fit(codes, frequencies, 0.802e9)
    assert gain == pytest.approx(5e6 / 188)
    assert code == pytest.approx(512 + 2e6 / gain)
    assert closed_loop.trim_fit(codes[::-1], frequencies[::-1], 0.802e9) == (code, gain)
    outside, _ = closed_loop.trim_fit(codes, frequencies, 0.82e9)
    assert outside is None
    beyond, gain = closed_loop.trim_fit(codes, frequencies, 0.82e9, extrapolate=True)
    assert beyond == pytest.approx(700 + 15e6 / gain) and gain == pytest.approx(5e6 / 323)


def test_trim_fit_garbled():
    with pytest.raises(LoopError):
        closed_loop.trim_fit([0, 512], [0.81e9, 0.80e9], 0.805e9)
    with pytest.raises(LoopError):
        closed_loop.trim_fit([0], [0.8e9], 0.8e9)


# tracked code

def test_tracked_code_known_answer_both_orders():
    codes, phases = (500, 550), (20e-12, 5e-12)
    for order in ((0, 1), (1, 0)):
        found = closed_loop.tracked_code([codes[i] for i in order], [phases[i] for i in order], 8e-12)
        assert found == pytest.approx(540.0, rel=1e-12)


def test_tracked_code_outside_the_pair_or_garbled_fails():
    with pytest.raises(LoopError, match="either side"):
        closed_loop.tracked_code([500, 550], [20e-12, 5e-12], -3e-12)
    with pytest.raises(LoopError, match="does not fall"):
        closed_loop.tracked_code([500, 550], [5e-12, 20e-12], 10e-12)
    with pytest.raises(LoopError):
        closed_loop.tracked_code([500, 500], [20e-12, 5e-12], 10e-12)
    with pytest.raises(LoopError):
        closed_loop.tracked_code([500, 550], [20e-12, float("nan")], 10e-12)


def test_fit_error_sign_and_garbled():
    assert closed_loop.fit_error(1.005e9, 1.0e9) == pytest.approx(0.005)
    assert closed_loop.fit_error(0.995e9, 1.0e9) == pytest.approx(-0.005)
    with pytest.raises(LoopError):
        closed_loop.fit_error(0.0, 1.0e9)
    with pytest.raises(LoopError):
        closed_loop.fit_error(float("nan"), 1.0e9)


# tap-only cut against the whole core

def taps(t, shift0=0.0, shift8=0.0, period=250e-12):
    """Complementary tap waves of a ring, each tap delayed by its own shift."""
    return {"time": t,
            "t0": 0.2 + 0.2 * np.sin(2 * np.pi * (t - shift0) / period),
            "t8": 0.2 - 0.2 * np.sin(2 * np.pi * (t - shift8) / period)}


def test_tap_shift_known_answer():
    t = np.arange(0, 2e-9, 0.5e-12)
    whole = taps(t)
    assert closed_loop.tap_shift(whole, taps(t), 0.3e-9, 250e-12) < 1e-15
    shift = closed_loop.tap_shift(whole, taps(t, 0.3e-12, 0.3e-12), 0.3e-9, 250e-12)
    assert shift == pytest.approx(0.3e-12, abs=0.02e-12)


def test_tap_shift_sees_one_tap_alone():
    t = np.arange(0, 2e-9, 0.5e-12)
    # tap 8 alone moves the pair's crossings by about half its shift, and its own by all of it
    shift = closed_loop.tap_shift(taps(t), taps(t, 0.0, 0.4e-12), 0.3e-9, 250e-12)
    assert shift == pytest.approx(0.4e-12, abs=0.03e-12)


def test_tap_shift_takes_the_worst_in_both_orders():
    t = np.arange(0, 2e-9, 0.5e-12)
    for first, second in ((0.05e-12, 0.5e-12), (0.5e-12, 0.05e-12)):
        shift = closed_loop.tap_shift(taps(t), taps(t, first, second), 0.3e-9, 250e-12)
        assert shift == pytest.approx(0.5e-12, abs=0.03e-12)
    # a cut that runs early counts as much as one that runs late
    assert closed_loop.tap_shift(taps(t), taps(t, -0.2e-12, -0.2e-12), 0.3e-9, 250e-12) == pytest.approx(
        0.2e-12, abs=0.02e-12)


def test_tap_shift_fails_on_missing_or_flat_input():
    t = np.arange(0, 2e-9, 0.5e-12)
    cut = taps(t)
    del cut["t8"]
    with pytest.raises(LoopError):
        closed_loop.tap_shift(taps(t), cut, 0.3e-9, 250e-12)
    flat = {"time": t, "t0": np.full(t.shape, 0.2), "t8": np.full(t.shape, 0.2)}
    with pytest.raises(LoopError):
        closed_loop.tap_shift(taps(t), flat, 0.3e-9, 250e-12)
    with pytest.raises(LoopError):
        closed_loop.tap_shift(flat, taps(t), 0.3e-9, 250e-12)
    # a cut a whole half period off meets no crossing
    with pytest.raises(waves.MeasurementError):
        closed_loop.tap_shift(taps(t), taps(t[t < 0.5e-9]), 0.3e-9, 250e-12)


# held trim

def test_held_trim_of_a_two_code_dither_is_its_middle():
    for codes in ([305, 306] * 8, [306, 305] * 8, [305, 306] * 8 + [306]):
        held, faults = closed_loop.held_trim(codes, 304.43, 1)
        assert held == pytest.approx(np.mean(codes))
        assert 305.4 < held < 305.6
        assert faults == []


def test_held_trim_far_from_the_tracked_code_fails_on_either_side():
    held, faults = closed_loop.held_trim([306, 307] * 8, 304.43, 1)
    assert held == pytest.approx(306.5)
    assert faults == ["trim holds 306.50, not the tracked 304.43"]
    held, faults = closed_loop.held_trim([302, 303] * 8, 304.43, 1)
    assert held == pytest.approx(302.5)
    assert faults == ["trim holds 302.50, not the tracked 304.43"]


def test_held_trim_that_walks_fails():
    _, faults = closed_loop.held_trim([300, 301, 302, 303, 304, 305, 306], 303, 1)
    assert faults == ["trim moves from 300 to 306 while held"]
    _, faults = closed_loop.held_trim([306, 305, 304, 303, 302, 301, 300], 303, 1)
    assert faults == ["trim moves from 300 to 306 while held"]


def test_held_trim_needs_codes():
    with pytest.raises(LoopError):
        closed_loop.held_trim([], 300, 1)
    with pytest.raises(LoopError):
        closed_loop.held_trim([300, float("nan")], 300, 1)



# slope lock range, phase lines and presets

def test_slope_lock_known_answer_in_both_orders():
    # 5 MHz over 2 ps is 2.5e18 Hz a second of phase
    detunings, phases = (-2e6, 3e6), (-0.2e-12, -2.2e-12)
    flock, centre = closed_loop.slope_lock(detunings, phases, 1e-9)
    assert flock == pytest.approx(2.5e18 * 1e-9 / (2 * math.pi))
    assert centre == pytest.approx(-0.2e-12 - 2e6 / 2.5e18)
    assert closed_loop.slope_lock(detunings[::-1], phases[::-1], 1e-9) == pytest.approx((flock, centre))
    # twice the period reads twice the range
    assert closed_loop.slope_lock(detunings, phases, 2e-9)[0] == pytest.approx(2 * flock)


@pytest.mark.parametrize("detunings, phases", [((1e6, 1e6), (0.0, 1e-12)), ((1e6, 2e6), (1e-12, 2e-12)),
                                               ((1e6, float("nan")), (0.0, 1e-12))])
def test_slope_lock_refuses_a_rising_phase_or_bad_input(detunings, phases):
    with pytest.raises(LoopError):
        closed_loop.slope_lock(detunings, phases, 1e-9)


def test_line_code_extrapolates_and_refuses_a_rising_phase():
    assert closed_loop.line_code((500, 504), (1e-12, -1e-12), 0.0) == pytest.approx(502)
    assert closed_loop.line_code((504, 500), (-1e-12, 1e-12), -3e-12) == pytest.approx(508)
    assert closed_loop.line_code((500, 504), (1e-12, -1e-12), 2e-12) == pytest.approx(498)
    with pytest.raises(LoopError, match="does not fall"):
        closed_loop.line_code((500, 504), (-1e-12, 1e-12), 0.0)
    with pytest.raises(LoopError):
        closed_loop.line_code((500, 500), (1e-12, -1e-12), 0.0)


GAIN = 0.24e6


def test_presets_sit_the_distance_either_side_of_the_split():
    # 0.6% each side at 0.24 MHz a code: a quarter is 6.25 codes from fref
    assert closed_loop.place_presets(500.3, 498.0, GAIN, 1e9, (0.006, 0.006), 2.5, 1.0, 1023) == (497, 503)
    assert closed_loop.place_presets(495.7, 498.0, GAIN, 1e9, (0.006, 0.006), 2.5, 1.0, 1023) == (493, 499)


def test_presets_are_held_within_a_quarter_on_their_own_side():
    # the split 3.3 codes above the free-running code: the upper preset stops at 504 (498 + 6.25)
    assert closed_loop.place_presets(501.3, 498.0, GAIN, 1e9, (0.006, 0.006), 2.5, 1.0, 1023) == (498, 504)
    # the same split with a narrower range above, then below: only the side that binds moves
    assert closed_loop.place_presets(501.3, 498.0, GAIN, 1e9, (0.006, 0.0048), 2.5, 1.0, 1023) == (498, 503)
    assert closed_loop.place_presets(494.7, 498.0, GAIN, 1e9, (0.0048, 0.006), 2.5, 1.0, 1023) == (493, 498)
    # twice the gain halves the room, and no code above the split is left within it
    with pytest.raises(LoopError, match=r"no high preset above the split code 501.30 .* allows -0.18 codes"):
        closed_loop.place_presets(501.3, 498.0, 2 * GAIN, 1e9, (0.006, 0.006), 2.5, 1.0, 1023)


def test_presets_that_have_no_room_fail_with_it():
    with pytest.raises(LoopError, match=r"no low preset below the split code 492.00 .* allows 0.25 codes"):
        closed_loop.place_presets(492.0, 498.0, GAIN, 1e9, (0.006, 0.006), 2.5, 1.0, 1023)
    with pytest.raises(LoopError, match=r"no high preset above the split code 1023.00"):
        closed_loop.place_presets(1023.0, 1022.0, GAIN, 1e9, (0.006, 0.006), 2.5, 1.0, 1023)


# ff, 0.9 GHz: edge runs held 0.46% below and 0.62% above fref, split code 446.32, and the presets' own
# fits put fref's free-running code at 449.57, where a quarter of the range leaves 1.19 codes below it
FF_GAIN = 0.2331e6
FF_REACH = (0.0046, 0.0062)


def test_presets_at_ff_and_0_9_ghz_keep_the_window_where_the_margin_has_no_room():
    presets = closed_loop.place_presets(446.32, 449.57, FF_GAIN, 0.9e9, FF_REACH, 2.5, 1.0, 1023)
    assert presets == (446, 449)
    assert closed_loop.margin_shortfall(presets, 446.32, 1.0) == [("low", pytest.approx(0.32))]
    # the window's floor at 445.13: a split 0.8 codes higher gives the margin back
    assert closed_loop.place_presets(447.12, 449.57, FF_GAIN, 0.9e9, FF_REACH, 2.5, 1.0, 1023) == (446, 450)
    assert closed_loop.margin_shortfall((446, 450), 447.12, 1.0) == []
    # a split under the window's floor leaves no code below it
    with pytest.raises(LoopError, match=r"no low preset below the split code 445.10 .* allows -0.03 codes"):
        closed_loop.place_presets(445.10, 449.57, FF_GAIN, 0.9e9, FF_REACH, 2.5, 1.0, 1023)


def test_margin_shortfall_names_each_side_in_both_orders():
    assert closed_loop.margin_shortfall((446, 449), 446.32, 1.0) == [("low", pytest.approx(0.32))]
    assert closed_loop.margin_shortfall((443, 447), 446.32, 1.0) == [("high", pytest.approx(0.68))]
    assert closed_loop.margin_shortfall((446, 447), 446.32, 1.0) == [("low", pytest.approx(0.32)),
                                                                     ("high", pytest.approx(0.68))]


def edge(share, phase):
    return {"share": share, "phase": phase}


def test_split_share_known_answer_in_both_orders():
    # -45 ps over 1.08% of fref, and the split run at +0.01% reads 0.5 ps against a split of -0.01 ps
    edges = (edge(-0.0046, 20e-12), edge(0.0062, -25e-12))
    middle = edge(0.0001, 0.5e-12)
    expected = 0.0001 + 0.51e-12 / (45e-12 / 0.0108)
    assert closed_loop.split_share(edges, middle, -0.01e-12) == pytest.approx(expected, rel=1e-9)
    assert closed_loop.split_share(edges[::-1], middle, -0.01e-12) == pytest.approx(expected, rel=1e-9)


def test_split_share_refuses_a_rising_phase_or_bad_input():
    middle = edge(0.0, 0.0)
    with pytest.raises(LoopError, match="does not fall"):
        closed_loop.split_share((edge(-0.0046, -20e-12), edge(0.0062, 25e-12)), middle, 0.0)
    with pytest.raises(LoopError, match="different detunings"):
        closed_loop.split_share((edge(0.004, 20e-12), edge(0.004, -25e-12)), middle, 0.0)
    with pytest.raises(LoopError, match="not finite"):
        closed_loop.split_share((edge(-0.0046, 20e-12), edge(0.0062, float("nan"))), middle, 0.0)
    with pytest.raises(LoopError):
        closed_loop.split_share((edge(-0.0046, 20e-12),), middle, 0.0)


def test_line_split_moves_with_the_line():
    share = (446.32 - 449.57) * FF_GAIN / 0.9e9
    assert closed_loop.line_split(share, 449.57, FF_GAIN, 0.9e9) == pytest.approx(446.32)
    # the same detuning on a line one code higher and twice as steep
    assert closed_loop.line_split(share, 450.57, 2 * FF_GAIN, 0.9e9) == pytest.approx(450.57 - 1.625)
    for arguments in ((share, 449.57, -FF_GAIN, 0.9e9), (float("nan"), 449.57, FF_GAIN, 0.9e9),
                      (share, 449.57, FF_GAIN, 0.0)):
        with pytest.raises(LoopError):
            closed_loop.line_split(*arguments)


@pytest.mark.parametrize("arguments", [(float("nan"), 498.0, GAIN, 1e9, (0.006, 0.006), 2.5, 1.0, 1023),
                                       (500.0, 498.0, -GAIN, 1e9, (0.006, 0.006), 2.5, 1.0, 1023),
                                       (500.0, 498.0, GAIN, 1e9, (0.006,), 2.5, 1.0, 1023),
                                       (500.0, 498.0, GAIN, 1e9, (0.0, 0.006), 2.5, 1.0, 1023),
                                       (500.0, 498.0, GAIN, 1e9, (0.006, 0.006), 0.5, 1.0, 1023)])
def test_preset_placement_refuses_bad_input(arguments):
    with pytest.raises(LoopError):
        closed_loop.place_presets(*arguments)


# the model's pull from held runs and from the phase step

def held_phase(flock, share, zero, period):
    """Settled phase of a ring share off fref under Adler's exact map, found by bisection on the error."""
    gain = math.exp(-2 * math.pi * flock * period)
    low, high = abs(share) * 1.0001, 0.4999
    for _ in range(200):
        error = (low + high) / 2
        pull = error - math.atan(gain * math.tan(math.pi * error)) / math.pi
        low, high = (error, high) if pull < abs(share) else (low, error)
    return zero - math.copysign(error, share) * period


@pytest.mark.parametrize("share", [0.006, -0.004])
def test_chord_lock_range_known_answer(share):
    phase = held_phase(90e6, share, -2e-12, 1e-9)
    assert closed_loop.chord_lock_range(share, phase, -2e-12, 1e-9) == pytest.approx(90e6, rel=1e-6)
    # twice the range holds the same ring much nearer the zero
    nearer = held_phase(180e6, share, -2e-12, 1e-9)
    assert abs(nearer + 2e-12) < abs(phase + 2e-12) * 0.7


def test_chord_lock_range_refuses_the_wrong_side_and_bad_input():
    # a fast ring held late of the zero is not a held run of Adler's map
    with pytest.raises(LoopError, match="wrong side"):
        closed_loop.chord_lock_range(0.006, 5e-12, 0.0, 1e-9)
    with pytest.raises(LoopError, match="cannot hold"):
        closed_loop.chord_lock_range(0.006, -3e-12, 0.0, 1e-9)
    for values in ((float("nan"), -5e-12, 0.0, 1e-9), (0.006, -5e-12, 0.0, 0.0), (0.0, -5e-12, 0.0, 1e-9)):
        with pytest.raises(LoopError):
            closed_loop.chord_lock_range(*values)


def step_recovery(corrections, drift, settled=-1e-12, step=-62.5e-12, before=6):
    """Edges a period apart; the phase drops by step at the first stepped edge, then moves by each
    correction (in the recovery's sense) plus the drift a period."""
    edges = np.arange(before + len(corrections) + 1) * PERIOD
    phase = [settled] * before + [settled + step]
    sense = -math.copysign(1, step)
    for value in corrections:
        phase.append(phase[-1] + sense * value + drift)
    return edges, np.array(phase), edges[before] - PERIOD / 2


@pytest.mark.parametrize("step", [-62.5e-12, 62.5e-12])
def test_largest_pull_known_answer_either_sense(step):
    corrections = [9e-12, 12e-12, 11e-12, 6e-12, 3e-12]
    edges, phase, at = step_recovery(corrections, 0.0, step=step)
    assert closed_loop.largest_pull(edges, phase, at, -1e-12, 0.0) == pytest.approx(12e-12)
    # the same largest in either place
    edges, phase, at = step_recovery(corrections[::-1], 0.0, step=step)
    assert closed_loop.largest_pull(edges, phase, at, -1e-12, 0.0) == pytest.approx(12e-12)


def test_largest_pull_takes_out_the_drift():
    # a ring that falls behind 0.8 ps a period helps a recovery upward, so the correction is smaller
    edges, phase, at = step_recovery([9e-12, 12e-12, 6e-12], 0.8e-12)
    assert closed_loop.largest_pull(edges, phase, at, -1e-12, 0.8e-12) == pytest.approx(12e-12)
    assert closed_loop.largest_pull(edges, phase, at, -1e-12, 0.0) == pytest.approx(12.8e-12)


def test_largest_pull_refuses_no_recovery_and_bad_input():
    edges, phase, at = step_recovery([9e-12, 12e-12], 0.0)
    with pytest.raises(LoopError, match="at least 3"):
        closed_loop.largest_pull(edges[:-1], phase[:-1], at, -1e-12, 0.0)
    flat = phase.copy()
    flat[edges > at] = flat[edges > at][0]
    with pytest.raises(LoopError, match="does not recover"):
        closed_loop.largest_pull(edges, flat, at, -1e-12, 0.0)
    garbled = phase.copy()
    garbled[-1] = float("nan")
    with pytest.raises(LoopError, match="not finite"):
        closed_loop.largest_pull(edges, garbled, at, -1e-12, 0.0)
    with pytest.raises(LoopError, match="differ"):
        closed_loop.largest_pull(edges[:-1], phase, at, -1e-12, 0.0)
