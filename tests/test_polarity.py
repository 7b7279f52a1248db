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
    assert polarity.next_code({(3, 400): 1.13e9}, 1e9) is None
    assert polarity.next_code({(3, 400): 0.87e9}, 1e9) is None
    assert polarity.next_code({(3, 400): 1.05e9}, 1e9) is not None
    assert polarity.next_code({(3, 400): 0.80e9}, 1e9) is not None


def test_trim_moves_by_the_guessed_gain_both_ways():
    # 0.25 MHz a code: 0.91 GHz is 40 MHz over 0.87 GHz, 1.09 GHz 40 MHz under 1.13 GHz
    assert polarity.next_code({(4, 400): 0.91e9}, 1e9) == (4, 240)
    assert polarity.next_code({(4, 400): 1.09e9}, 1e9) == (4, 560)


def test_trim_follows_the_measured_line_once_two_codes_are_known():
    # 0.5 MHz a code measured between codes 300 and 500. The side of the reference comes from the
    # last run: 0.87 GHz sits 100 codes under 300, and 1.13 GHz 220 codes over 500.
    tried = {(4, 500): 1.02e9, (4, 300): 0.92e9}
    assert polarity.next_code(tried, 1e9) == (4, 200)
    tried = {(4, 300): 0.92e9, (4, 500): 1.02e9}
    assert polarity.next_code(tried, 1e9) == (4, 720)


def test_band_moves_where_the_trim_runs_out():
    # 0.95 GHz at code 100 would need code -220, so one band slower: 0.95 / 1.09 GHz at code 100
    band, trim = polarity.next_code({(4, 100): 0.95e9}, 1e9)
    assert band == 5 and trim == round(100 + (0.87e9 - 0.95e9 / 1.09) / 0.25e6)
    # 1.05 GHz at code 900 would need code 1220, so one band faster
    band, trim = polarity.next_code({(4, 900): 1.05e9}, 1e9)
    assert band == 3 and trim == round(900 + (1.13e9 - 1.05e9 * 1.09) / 0.25e6)


def test_search_without_data_or_with_a_flat_trim_raises():
    with pytest.raises(MeasurementError):
        polarity.next_code({}, 1e9)
    with pytest.raises(MeasurementError):
        polarity.next_code({(4, 300): 0.95e9, (4, 500): 0.95e9}, 1e9)
    with pytest.raises(MeasurementError):
        polarity.next_code({(4, 300): 0.95e9, (4, 500): 0.90e9}, 1e9)
    with pytest.raises(MeasurementError):
        polarity.next_code({(0, 900): 0.70e9}, 1e9, ratio=1.0)


def test_turn_counts_the_intervals_between_edges():
    assert polarity.turned(0.1, 11) == pytest.approx(1.0)
    assert polarity.turned(-0.1, 11) == pytest.approx(1.0)
    assert polarity.turned(0.05, 11) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        polarity.turned(0.1, 1)


def test_sweep_turns_a_whole_cycle_at_the_smallest_detuning():
    rises, stop = polarity.sweep_edges(1e9)
    assert len(rises) == polarity.SWEEP_EDGES
    assert polarity.turned(polarity.DETUNE[0], len(rises)) >= polarity.MIN_TURN
    # half a period of the slowest ring clear of both ends
    assert rises[0] >= 0.5e-9 / (1 - polarity.DETUNE[1]) - 1e-15
    assert stop - rises[-1] >= 0.5e-9 / (1 - polarity.DETUNE[1])


# whole-core state

NETLIST = """
.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt nfin=1
Nn y a vss vss nmos_rvt nfin=1
Cy y vss {0.15f*cscale*wscale}
.ends
.subckt pair in out vdd vss
X1 in mid vdd vss inv
X2 mid out vdd vss inv $ second stage
.ends
.subckt napec_core in out vdd vss
Xpair in out vdd vss pair
Cload out 0 1f
.ends
"""


def test_core_nodes_are_the_flattened_internal_nets():
    nodes = polarity.core_nodes(NETLIST)
    assert nodes == {"xcore.xpair.mid"}


def test_core_nodes_fail_on_an_unknown_cell():
    with pytest.raises(polarity.spice.SimulationError):
        polarity.core_nodes(NETLIST.replace("vss pair", "vss nothing"))
    with pytest.raises(polarity.spice.SimulationError):
        polarity.core_nodes(NETLIST, top="ring")


def test_held_state_fills_the_missing_core_nodes_and_drops_foreign_ones():
    state = {"xcore.t0": 0.3, "xcore.dd0": 0.6, "ph0": 0.0, "xcore.vring": 0.41}
    held = polarity.held_state(state, {"xcore.t0", "xcore.vring", "xcore.y0"})
    assert held == {"xcore.t0": 0.3, "xcore.vring": 0.41, "ph0": 0.0, "xcore.y0": 0.0}


# whole analysis on synthetic waveforms

class Corner:
    vdd = 0.7


def synthetic_run(fref=1e9, fring=1.08e9, cycles=22, invert=False, stuck=False, slow=None):
    """Reference and tap pairs as sine-like ramps, with bbq set from the true tap state.

    slow is a stretch of time, from and to, in which the ring runs at half its frequency.
    """
    t = np.arange(0, 2 * core.RAMP + cycles / fref, 1e-12)
    refp = 0.35 + 0.35 * np.tanh(np.sin(2 * np.pi * fref * t - np.pi / 2 + 0.2) * 20)
    refn = 0.7 - refp
    rate = np.full_like(t, fring)
    if slow is not None:
        rate[(t >= slow[0]) & (t < slow[1])] *= 0.5
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(rate[:-1] * np.diff(t))))
    t0 = 0.3 + 0.3 * np.sin(phase)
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


def test_analysis_fails_a_sweep_that_turns_less_than_a_cycle():
    # both signs are judged often enough and all are right, but the phase turns 0.98 of a cycle
    data, stop = synthetic_run(fring=0.93e9, cycles=15)
    agree, counts, _ = polarity.analyse(data, Corner, 1e9, stop)
    assert counts["wrong"] == 0 and counts["judged"] >= polarity.MIN_DECISIONS
    assert min(counts["late"], counts["early"]) >= polarity.MIN_EACH_SIGN
    assert counts["turned"] < polarity.MIN_TURN and agree == 0


# pairing of reference edges with falling crossings

def test_pairing_window_is_the_longest_interval_in_either_order():
    falls = np.array([0.0, 1.1, 2.2, 3.6, 4.7]) * 1e-9
    assert polarity.pairing_window(falls, 1e-9) == pytest.approx(1.4e-9)
    reversed_gaps = np.concatenate(([0.0], np.cumsum(np.diff(falls)[::-1])))
    assert polarity.pairing_window(reversed_gaps, 1e-9) == pytest.approx(1.4e-9)
    # a ring faster than the reference pairs within half the reference period
    assert polarity.pairing_window(np.arange(6) * 0.9e-9, 1e-9) == pytest.approx(1e-9)
    assert polarity.pairing_window(np.arange(6) * 0.9e-9, 0.8e-9) == pytest.approx(0.9e-9)


@pytest.mark.parametrize("falls", [[1e-9], [], [2e-9, 1e-9, 3e-9], [0.0, 1e-9, 1e-9], [0.0, np.nan, 2e-9]])
def test_pairing_window_rejects_garbled_crossings(falls):
    with pytest.raises(MeasurementError):
        polarity.pairing_window(falls, 1e-9)
    with pytest.raises(MeasurementError):
        polarity.pairing_window([0.0, 1e-9, 2e-9], 0.0)


def test_analysis_pairs_every_edge_of_a_ring_with_one_slow_cycle():
    data, stop = synthetic_run(fring=0.92e9, slow=(8.0e-9, 10.2e-9))
    t = data["time"]
    falls = polarity.waves.diff_crossings(t, data["t0"], data["t8"], "fall")
    reference = polarity.waves.diff_crossings(t, data["refp"], data["refn"], "rise")
    intervals = np.diff(falls)
    assert intervals.max() > 1.8 * np.median(intervals)
    # within half the median interval, as paired before, one edge finds no falling crossing
    median = max(PERIOD, float(np.median(intervals)))
    kept = reference[(reference > t[0] + median / 2) & (reference < stop - median / 2)]
    with pytest.raises(MeasurementError):
        polarity.waves.delays(kept, falls, median)
    agree, counts, _ = polarity.analyse(data, Corner, 1e9, stop)
    assert counts["wrong"] == 0 and counts["judged"] >= polarity.MIN_DECISIONS
    assert counts["skipped"] >= 1


def test_analysis_catches_a_swapped_detector_with_one_slow_cycle():
    data, stop = synthetic_run(fring=0.92e9, slow=(8.0e-9, 10.2e-9), invert=True)
    agree, counts, _ = polarity.analyse(data, Corner, 1e9, stop)
    assert agree == 0 and counts["wrong"] == counts["judged"] > 0
