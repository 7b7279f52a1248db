import numpy as np
import pytest

from napec import detector
from napec.waves import MeasurementError

PS = 1e-12


def test_flip_between_known_steps():
    deltas = np.arange(-10, 10.5, 1.0) * PS
    decisions = (deltas > 2.3 * PS).astype(int)
    assert detector.flip_time(deltas, decisions) == pytest.approx(2.5 * PS, abs=1e-16)


def test_flip_in_either_order():
    deltas = np.arange(-8, 8.5, 0.5) * PS
    decisions = (deltas > -3.2 * PS).astype(int)
    forward = detector.flip_time(deltas, decisions)
    backward = detector.flip_time(deltas[::-1], decisions[::-1])
    shuffled = np.random.default_rng(4).permutation(deltas.size)
    assert forward == pytest.approx(-3.25 * PS, abs=1e-16)
    assert backward == forward
    assert detector.flip_time(deltas[shuffled], decisions[shuffled]) == forward


def test_offset_sign():
    # called late (q = 1) for crossings up to 2.5 ps ahead of the clock: positive offset
    deltas = np.arange(-10, 10.5, 1.0) * PS
    early_flip = (deltas > -2.7 * PS).astype(int)
    late_flip = (deltas > 4.2 * PS).astype(int)
    assert detector.offset_from_decisions(deltas, early_flip) == pytest.approx(2.5 * PS, abs=1e-16)
    assert detector.offset_from_decisions(deltas, late_flip) == pytest.approx(-4.5 * PS, abs=1e-16)


def test_one_stray_decision_is_tolerated():
    deltas = np.arange(-10, 10.5, 1.0) * PS
    decisions = (deltas > 0.5 * PS).astype(int)
    decisions[3] = 1
    assert detector.flip_time(deltas, decisions) == pytest.approx(0.5 * PS, abs=1e-16)


def test_tied_splits_are_averaged():
    deltas = np.arange(6) * PS
    decisions = np.array([0, 0, 1, 0, 1, 1])
    assert detector.flip_time(deltas, decisions) == pytest.approx(2.5 * PS, abs=1e-16)


@pytest.mark.parametrize("decisions", [
    [1] * 21,
    [0] * 21,
    [1] * 10 + [0] * 11,
    [0, 1] * 10 + [0],
    [0] * 10 + [2] + [1] * 10,
    [0] * 10 + [np.nan] + [1] * 10,
    [0] * 10 + ["x"] + [1] * 10,
    [0] * 10 + [1] * 10,
    [],
])
def test_bad_decisions_raise(decisions):
    deltas = np.arange(-10, 10.5, 1.0) * PS
    with pytest.raises(MeasurementError):
        detector.flip_time(deltas, decisions)


def test_repeated_crossing_time_raises():
    deltas = np.array([-2.0, -1.0, -1.0, 1.0, 2.0]) * PS
    with pytest.raises(MeasurementError):
        detector.flip_time(deltas, [0, 0, 1, 1, 1])


def test_worst_offset_keeps_sign_in_both_orders():
    assert detector.worst_offset([1.0, -2.5, 0.3]) == -2.5
    assert detector.worst_offset([-2.5, 1.0, 0.3]) == -2.5
    assert detector.worst_offset([2.5, -1.0]) == 2.5
    assert detector.worst_offset([-1.0, 2.5]) == 2.5
    for bad in ([], [1.0, np.nan]):
        with pytest.raises(MeasurementError):
            detector.worst_offset(bad)


def test_read_decisions_from_a_wave():
    vdd = 0.7
    t = np.linspace(0, 4e-9, 4001)
    q = np.where((t > 1e-9) & (t < 3e-9), vdd, 0.0)
    levels = detector.read_decisions(t, q, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], vdd)
    assert list(levels) == [0, 1, 1, 0]


def test_read_decisions_rejects_unresolved_and_outside():
    vdd = 0.7
    t = np.linspace(0, 2e-9, 2001)
    q = np.full_like(t, vdd / 2)
    with pytest.raises(MeasurementError):
        detector.read_decisions(t, q, [1e-9], vdd)
    with pytest.raises(MeasurementError):
        detector.read_decisions(t, np.zeros_like(t), [3e-9], vdd)
    with pytest.raises(MeasurementError):
        detector.read_decisions(t, np.zeros_like(t), [], vdd)


def test_interleave_alternates_ends():
    assert list(detector._interleave([1, 2, 3, 4, 5])) == [1, 5, 2, 4, 3]
