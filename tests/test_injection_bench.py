import math

import numpy as np
import pytest

import injection
from injection import InjectionError

PERIOD = 1e-9
LOCK = 25e6


def adler(detuning, zero, flock=LOCK, period=PERIOD):
    return zero - math.asin(detuning / flock) * period / (2 * math.pi)


# judged edges

def test_flat_run_holds():
    held, difference, reasons = injection.flat_verdict(np.full(6, 3.2e-12) + np.array([0, 1, -1, 0, 1, -1]) * 0.01e-12)
    assert held and not reasons
    assert abs(difference) < 0.02e-12


def test_rising_run_fails():
    phases = 3e-12 + 1.1e-12 * np.arange(6)
    held, difference, reasons = injection.flat_verdict(phases)
    assert not held and reasons
    assert difference == pytest.approx(3 * 1.1e-12)


def test_falling_run_fails():
    held, difference, _ = injection.flat_verdict(3e-12 - 0.05e-12 * np.arange(8))
    assert not held
    assert difference == pytest.approx(-0.2e-12)


def test_three_edges_fail():
    held, difference, reasons = injection.flat_verdict(np.full(3, 1e-12))
    assert not held and difference is None
    assert "3 judged edges" in reasons[0]


@pytest.mark.parametrize("phases", [[1e-12, float("nan"), 1e-12, 1e-12], [[1e-12, 1e-12], [1e-12, 1e-12]]])
def test_garbled_phases_raise(phases):
    with pytest.raises(InjectionError):
        injection.flat_verdict(phases)


# zero-work instant and lock range

def test_zero_work_from_its_own_run():
    assert injection.zero_work([-6e6, 0.0, 6e6], [9e-12, 1.3e-12, -6e-12]) == 1.3e-12


def test_zero_work_between_symmetric_runs():
    zero = 1.3e-12
    detunings = [-LOCK / 4, LOCK / 4]
    phases = [adler(value, zero) for value in detunings]
    assert injection.zero_work(detunings, phases) == pytest.approx(zero, abs=1e-16)


def test_zero_work_from_nearest_runs_either_side():
    zero = -0.7e-12
    detunings = [-LOCK / 2, -LOCK / 8, LOCK / 8, LOCK / 2]
    phases = [adler(value, zero) for value in detunings]
    assert injection.zero_work(detunings, phases) == pytest.approx(zero, abs=1e-15)


def test_zero_work_needs_runs_either_side_moving_the_right_way():
    with pytest.raises(InjectionError):
        injection.zero_work([1e6, 2e6], [-1e-12, -2e-12])
    with pytest.raises(InjectionError):
        injection.zero_work([-1e6, 1e6], [-1e-12, 1e-12])
    with pytest.raises(InjectionError):
        injection.zero_work([0.0, 0.0], [1e-12, 1e-12])
    with pytest.raises(InjectionError):
        injection.zero_work([0.0, float("nan")], [1e-12, 1e-12])


@pytest.mark.parametrize("share", [0.25, -0.25, 0.1, -0.5])
def test_lock_side_known_answer(share):
    zero = 0.9e-12
    detuning = share * LOCK
    flock = injection.lock_side(detuning, adler(detuning, zero), zero, PERIOD)
    assert flock == pytest.approx(LOCK, rel=1e-9)


def test_lock_side_fast_ring_settles_early():
    # a ring 6.25 MHz fast settles about 40 ps early at 1 GHz with a 25 MHz range
    assert adler(LOCK / 4, 0.0) == pytest.approx(-40.2e-12, abs=0.1e-12)


def test_lock_side_wrong_sign_raises():
    zero = 0.9e-12
    detuning = LOCK / 4
    wrong = 2 * zero - adler(detuning, zero)
    with pytest.raises(InjectionError):
        injection.lock_side(detuning, wrong, zero, PERIOD)


@pytest.mark.parametrize("values", [(0.0, 1e-12, 0.0, PERIOD), (1e6, float("nan"), 0.0, PERIOD), (1e6, -1e-12, 0.0, 0.0)])
def test_lock_side_garbled_raises(values):
    with pytest.raises(InjectionError):
        injection.lock_side(*values)


# absorbed phase

def test_absorbed_fast_ring_positive():
    assert injection.absorbed(1.01e9, 1.0e9) == pytest.approx(9.901e-12, rel=1e-4)
    assert injection.absorbed(0.99e9, 1.0e9) == pytest.approx(-10.101e-12, rel=1e-4)


def test_absorbed_at_gap():
    assert injection.absorbed_at(LOCK, 1e9, 2e-12) == pytest.approx(2 * math.pi * 0.025 * 2e-12)


@pytest.mark.parametrize("values", [(0.0, 1e9), (1e9, -1e9), (float("nan"), 1e9)])
def test_absorbed_garbled_raises(values):
    with pytest.raises(InjectionError):
        injection.absorbed(*values)


# worst value

@pytest.mark.parametrize("values, expected", [([0.2, -0.7, 0.5], -0.7), ([-0.7, 0.2, 0.5], -0.7), ([0.5, -0.2], 0.5),
                                              ([-0.2, 0.5], 0.5)])
def test_worst_both_orders(values, expected):
    assert injection.worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [[1.0], [2.0]]])
def test_worst_garbled_raises(values):
    with pytest.raises(InjectionError):
        injection.worst(values)


# tap spacing

def ring(offsets, cycles=6, step=1e-12):
    """Sixteen sinusoidal taps, tap j crossing its complement upwards at j T/16 plus offsets[j]; a tap
    and its complement share their offset."""
    t = np.arange(0, cycles * PERIOD, step)
    taps = []
    for j in range(16):
        delay = j * PERIOD / 16 + offsets[j % 8]
        taps.append(0.2 + 0.2 * np.sin(2 * math.pi * (t - delay) / PERIOD))
    return t, taps


def test_tap_positions_known_offsets():
    offsets = [0.0, 0.5e-12, 0.0, 0.0, -0.3e-12, 0.0, 0.0, 0.0]
    t, taps = ring(offsets)
    positions = injection.tap_positions(t, taps, PERIOD, 0.2e-9, t[-1])
    expected = np.array(offsets * 2)
    assert positions == pytest.approx(expected, abs=0.01e-12)
    errors, spread = injection.spacing(positions, PERIOD)
    assert errors[0] == pytest.approx(0.5e-12, abs=0.01e-12)
    assert errors[1] == pytest.approx(-0.5e-12, abs=0.01e-12)
    assert errors[3] == pytest.approx(-0.3e-12, abs=0.01e-12)
    assert errors[8] == pytest.approx(0.5e-12, abs=0.01e-12)
    assert spread == pytest.approx(0.8e-12, abs=0.01e-12)
    assert injection.worst(errors) == pytest.approx(0.5e-12, abs=0.01e-12)


def test_tap_positions_uniform_ring():
    t, taps = ring([0.0] * 8)
    positions = injection.tap_positions(t, taps, PERIOD, 0.1e-9, t[-1])
    assert np.max(np.abs(positions)) < 0.01e-12


def test_tap_positions_missing_tap_raises():
    t, taps = ring([0.0] * 8)
    with pytest.raises(InjectionError):
        injection.tap_positions(t, taps[:15], PERIOD, 0.1e-9, t[-1])
    flat = list(taps)
    flat[5] = np.full(t.shape, 0.2)
    flat[13] = np.full(t.shape, 0.2)
    with pytest.raises(InjectionError):
        injection.tap_positions(t, flat, PERIOD, 0.1e-9, t[-1])


def test_spacing_garbled_raises():
    with pytest.raises(InjectionError):
        injection.spacing(np.zeros(15), PERIOD)
    with pytest.raises(InjectionError):
        injection.spacing(np.full(16, float("nan")), PERIOD)


# detector split

def test_split_between_early_and_late_decisions():
    phases = np.array([-5, 4, -3, 3, -1, 2.5, 1, 1.8]) * 1e-12
    decisions = [0, 1, 0, 1, 0, 1, 0, 1]
    assert injection.split_from(phases, decisions) == pytest.approx(1.4e-12)


def test_split_not_bracketed_raises():
    with pytest.raises(InjectionError):
        injection.split_from(np.array([-5, 4, -3, 3]) * 1e-12, [0, 0, 0, 0])


def test_split_garbled_decision_raises():
    with pytest.raises(InjectionError):
        injection.split_from(np.array([-5, 4, -3, 3]) * 1e-12, [0, 2, 0, 1])


# sampling gate and clock against the reference

def test_edge_offset_known_answer():
    references = np.array([1.0, 2.0, 3.0]) * PERIOD
    assert injection.edge_offset(references, references + 3e-12, PERIOD) == pytest.approx(3e-12)


def test_edge_offset_early_edges_negative():
    references = np.array([1.0, 2.0, 3.0]) * PERIOD
    edges = references - np.array([1e-12, 2e-12, 3e-12])
    assert injection.edge_offset(references, edges, PERIOD) == pytest.approx(-2e-12)


def test_edge_offset_takes_the_nearest_edge():
    references = np.array([1.0, 2.0]) * PERIOD
    edges = np.sort(np.concatenate((references + 4e-12, references + 0.3 * PERIOD)))
    assert injection.edge_offset(references, edges, PERIOD) == pytest.approx(4e-12)


@pytest.mark.parametrize("references, edges", [([], [1e-9]), ([1e-9], []), ([1e-9, float("nan")], [1e-9]),
                                               ([1e-9], [1e-9, float("inf")]), ([1e-9], [[1e-9]])])
def test_edge_offset_garbled_raises(references, edges):
    with pytest.raises(InjectionError):
        injection.edge_offset(references, edges, PERIOD)
