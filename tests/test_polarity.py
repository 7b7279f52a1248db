import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import polarity  # noqa: E402
from napec import core  # noqa: E402
from napec.waves import MeasurementError  # noqa: E402

PS = 1e-12
PERIOD = 1e-9


def swept_tap(delays):
    """Reference edges one period apart and a 50% duty tap falling at the given delays."""
    reference = np.arange(len(delays)) * PERIOD + 5 * PERIOD
    falls = reference + np.asarray(delays)
    rises = falls + PERIOD / 2
    return reference, falls, rises


# expected signs

def test_sign_follows_the_tap_crossing():
    delays = np.array([-300, -40, -11, -5, 5, 11, 40, 300]) * PS
    reference, falls, rises = swept_tap(delays)
    measured, expected = polarity.expected_signs(reference, falls, rises, PERIOD)
    assert measured == pytest.approx(delays, abs=1e-18)
    assert list(expected) == [0, 0, 0, -1, -1, 1, 1, 1]


def test_rising_crossing_near_the_edge_or_between_is_not_judged():
    # rising 5 ps ahead of the edge, then rising between the edge and a falling crossing 300 ps later
    reference = np.array([5, 6]) * PERIOD
    falls = np.array([5 * PERIOD + 495 * PS, 6 * PERIOD - 700 * PS, 6 * PERIOD + 300 * PS])
    rises = np.array([5 * PERIOD - 5 * PS, 6 * PERIOD + 100 * PS])
    _, expected = polarity.expected_signs(reference, falls, rises, PERIOD)
    assert list(expected) == [-1, -1]
    # a rising crossing 20 ps ahead of the edge leaves the tap high, so the late call stands
    rises = np.array([5 * PERIOD - 20 * PS, 6 * PERIOD + 500 * PS])
    _, expected = polarity.expected_signs(reference, falls[[0, 2]], rises, PERIOD)
    assert list(expected) == [1, 1]


def test_missing_crossings_raise():
    reference, falls, rises = swept_tap(np.array([50, -50]) * PS)
    with pytest.raises(MeasurementError):
        polarity.expected_signs(reference, falls, [], PERIOD)
    with pytest.raises(MeasurementError):
        polarity.expected_signs(reference, [], rises, PERIOD)
    with pytest.raises(MeasurementError):
        polarity.expected_signs(reference, falls + PERIOD, rises, PERIOD / 4)


# agreement

def test_too_few_judged_fails():
    expected = np.array([1] * 5 + [0] * 4 + [-1] * 8)
    agree, counts = polarity.agreement(np.where(expected < 0, 0, expected), expected)
    assert agree == 0 and counts["judged"] == 9


def test_right_decisions_agree_and_swapped_ones_do_not():
    expected = np.array([1] * 8 + [0] * 8 + [-1] * 3)
    right = np.where(expected < 0, 1, expected)
    agree, counts = polarity.agreement(right, expected)
    assert agree == 1
    assert counts == {"judged": 16, "wrong": 0, "late": 8, "early": 8, "skipped": 3}
    agree, counts = polarity.agreement(1 - right, expected)
    assert agree == 0 and counts["wrong"] == 16


def test_one_wrong_decision_fails_wherever_it_is():
    expected = np.array([1] * 8 + [0] * 8)
    for index in (0, 15):
        decisions = expected.copy()
        decisions[index] = 1 - decisions[index]
        agree, counts = polarity.agreement(decisions, expected)
        assert agree == 0 and counts["wrong"] == 1


def test_too_few_of_one_sign_fails():
    expected = np.array([1] * 14 + [0] * 2)
    agree, _ = polarity.agreement(expected.copy(), expected)
    assert agree == 0
    expected = np.array([0] * 14 + [1] * 2)
    agree, _ = polarity.agreement(expected.copy(), expected)
    assert agree == 0


@pytest.mark.parametrize("decisions, expected", [
    ([1, 0, 2], [1, 0, 1]),
    ([1, 0], [1, 0, 1]),
    ([1, 0, 1], [1, 0, 3]),
])
def test_garbled_decisions_raise(decisions, expected):
    with pytest.raises(MeasurementError):
        polarity.agreement(decisions, expected)


# code search

def test_a_fitting_code_ends_the_search():
    assert polarity.next_code({(3, core.TRIM_MID): 1.07e9}, 1e9) is None
    assert polarity.next_code({(3, core.TRIM_MID): 0.93e9}, 1e9) is None
    assert polarity.next_code({(3, core.TRIM_MID): 1.03e9}, 1e9) is not None


def test_band_moves_towards_the_reference_both_ways():
    # 1.17 a band: 1.7 GHz needs three bands slower for 1.08 GHz, 0.55 GHz three faster for 0.92
    assert polarity.next_code({(3, core.TRIM_MID): 1.7e9}, 1e9) == (6, core.TRIM_MID)
    assert polarity.next_code({(4, core.TRIM_MID): 0.55e9}, 1e9) == (1, core.TRIM_MID)


def test_band_step_is_measured_once_two_bands_are_known():
    # 1.5 a band measured between bands 3 and 4, so 1.5 GHz in band 4 needs one band more
    tried = {(3, core.TRIM_MID): 2.25e9, (4, core.TRIM_MID): 1.5e9}
    assert polarity.next_code(tried, 1e9) == (5, core.TRIM_MID)


def test_trim_is_interpolated_within_the_band():
    tried = {(5, core.TRIM_MID): 1.12e9, (5, 0): 1.0e9}
    # goal 1.08 GHz lies a third of the way from 1.12 down to 1.0 GHz
    assert polarity.next_code(tried, 1e9) == (5, round(core.TRIM_MID * 2 / 3))


def test_first_trim_move_goes_to_the_end_that_helps():
    # a higher code speeds the ring up
    assert polarity.next_code({(5, core.TRIM_MID): 1.12e9}, 1e9) == (5, 0)
    assert polarity.next_code({(5, core.TRIM_MID): 0.88e9}, 1e9) == (5, 1023)


def test_search_without_data_raises():
    with pytest.raises(MeasurementError):
        polarity.next_code({}, 1e9)


# whole analysis on synthetic waveforms

class Corner:
    vdd = 0.7


def synthetic_run(fref=1e9, fring=1.08e9, cycles=22, invert=False, stuck=False):
    """Reference and tap pairs as sine-like ramps, with bbq set from the true tap state."""
    t = np.arange(0, 2 * core.RAMP + cycles / fref, 1e-12)
    refp = 0.35 + 0.35 * np.tanh(np.sin(2 * np.pi * fref * t - np.pi / 2 + 0.2) * 20)
    refn = 0.7 - refp
    t0 = 0.3 + 0.3 * np.sin(2 * np.pi * fring * t)
    t8 = 0.6 - t0
    reference = polarity.waves.diff_crossings(t, refp, refn, "rise")
    bbq = np.zeros_like(t)
    for edge in reference:
        state = np.interp(edge, t, t0 - t8) > 0
        if invert:
            state = not state
        bbq[t >= edge + 20e-12] = 0.7 if state else 0.0
    if stuck:
        bbq[:] = 0.35
    return {"time": t, "refp": refp, "refn": refn, "t0": t0, "t8": t8, "bbq": bbq}, t[-1]


def test_analysis_agrees_on_a_right_detector():
    data, stop = synthetic_run()
    agree, counts, detune = polarity.analyse(data, Corner, 1e9, stop)
    assert agree == 1 and counts["wrong"] == 0
    assert counts["late"] >= polarity.MIN_EACH_SIGN and counts["early"] >= polarity.MIN_EACH_SIGN
    assert detune == pytest.approx(8.0, abs=0.2)


def test_analysis_agrees_on_a_right_detector_with_a_slow_ring():
    data, stop = synthetic_run(fring=0.92e9)
    agree, counts, detune = polarity.analyse(data, Corner, 1e9, stop)
    assert agree == 1 and counts["wrong"] == 0
    assert counts["late"] >= polarity.MIN_EACH_SIGN and counts["early"] >= polarity.MIN_EACH_SIGN
    assert detune == pytest.approx(-8.0, abs=0.2)


def test_analysis_catches_a_swapped_detector_with_a_slow_ring():
    data, stop = synthetic_run(fring=0.92e9, invert=True)
    agree, counts, _ = polarity.analyse(data, Corner, 1e9, stop)
    assert agree == 0 and counts["wrong"] == counts["judged"] > 0


def test_analysis_catches_a_swapped_detector():
    data, stop = synthetic_run(invert=True)
    agree, counts, _ = polarity.analyse(data, Corner, 1e9, stop)
    assert agree == 0 and counts["wrong"] == counts["judged"] > 0


def test_analysis_rejects_an_unresolved_output():
    data, stop = synthetic_run(stuck=True)
    with pytest.raises(MeasurementError):
        polarity.analyse(data, Corner, 1e9, stop)


def test_analysis_of_a_locked_ring_has_too_few_of_one_sign():
    data, stop = synthetic_run(fring=1e9)
    agree, counts, _ = polarity.analyse(data, Corner, 1e9, stop)
    assert agree == 0 and counts["wrong"] == 0
