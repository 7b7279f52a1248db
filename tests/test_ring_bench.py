import numpy as np
import pytest

from napec.waves import MeasurementError
from ring import band_overlap, oscillation

RAIL = 0.65


def pair(frequency, stop, amplitude=None, steps=50):
    """Ring taps t0 and t8 at a known frequency, full swing unless an envelope is given."""
    t = np.arange(0, stop, 1 / (steps * frequency))
    shape = np.tanh(4 * np.sin(2 * np.pi * frequency * t)) / np.tanh(4)
    envelope = np.ones_like(t) if amplitude is None else amplitude(t)
    a = RAIL / 2 * (1 + envelope * shape)
    b = RAIL / 2 * (1 - envelope * shape)
    return t, a, b


# frequency

@pytest.mark.parametrize("frequency", [0.5e9, 1.0e9, 2.0e9])
def test_known_frequency(frequency):
    t, a, b = pair(frequency, 40 / frequency)
    result = oscillation(t, a, b, RAIL)
    assert result["frequency"] == pytest.approx(frequency, rel=1e-4)


def test_swapped_pair_reads_the_same_frequency():
    t, a, b = pair(1e9, 40e-9)
    assert oscillation(t, b, a, RAIL)["frequency"] == pytest.approx(1e9, rel=1e-4)


# start-up

def test_start_follows_the_growth():
    # swing grows from nothing with a 2 ns time constant and is full after about 10 ns
    growth = lambda t: np.minimum(1.0, 1e-5 * np.exp(t / 2e-9))
    t, a, b = pair(1e9, 60e-9, growth)
    result = oscillation(t, a, b, RAIL)
    assert 20e-9 < result["start"] < 25e-9
    assert result["frequency"] == pytest.approx(1e9, rel=1e-4)


def test_latched_ring_has_no_oscillation():
    t = np.linspace(0, 40e-9, 2000)
    assert oscillation(t, np.full_like(t, RAIL), np.zeros_like(t), RAIL) is None


def test_small_swing_is_not_full():
    t, a, b = pair(1e9, 40e-9, lambda t: np.full_like(t, 0.6))
    assert oscillation(t, a, b, RAIL) is None


def test_dying_oscillation_fails():
    t, a, b = pair(1e9, 40e-9, lambda t: np.where(t < 35e-9, 1.0, 0.3))
    assert oscillation(t, a, b, RAIL) is None


def test_too_few_cycles_after_start():
    growth = lambda t: np.minimum(1.0, 1e-5 * np.exp(t / 2e-9))
    t, a, b = pair(1e9, 35e-9, growth)
    assert oscillation(t, a, b, RAIL) is None


def test_drifting_frequency_is_not_stable():
    t = np.arange(0, 40e-9, 2e-11)
    phase = 2 * np.pi * 1e9 * (t + 0.5 * t ** 2 / 40e-9)
    shape = np.tanh(4 * np.sin(phase)) / np.tanh(4)
    assert oscillation(t, RAIL / 2 * (1 + shape), RAIL / 2 * (1 - shape), RAIL) is None


def test_garbled_waveform_fails():
    t, a, b = pair(1e9, 40e-9)
    a[100] = np.nan
    with pytest.raises(MeasurementError):
        oscillation(t, a, b, RAIL)
    with pytest.raises(MeasurementError):
        oscillation(t, a[:-1], b, RAIL)
    with pytest.raises(MeasurementError):
        oscillation(t, b, a, 0.0)


# band overlap

def test_known_overlap():
    assert band_overlap([(1.0, 1.25), (0.8, 1.05)]) == pytest.approx(20.0)


def test_overlap_takes_the_wider_band():
    # 0.05 of overlap against widths 0.25 and 0.5
    assert band_overlap([(1.0, 1.25), (0.55, 1.05)]) == pytest.approx(10.0)
    assert band_overlap([(0.55, 1.05), (1.0, 1.25)]) == pytest.approx(10.0)


def test_overlap_ignores_the_order_of_trim_ends():
    assert band_overlap([(1.25, 1.0), (1.05, 0.8)]) == pytest.approx(20.0)


@pytest.mark.parametrize("order", [1, -1])
def test_least_overlap_in_both_orders(order):
    spans = [(1.0, 1.25), (0.8, 1.05), (0.6, 0.9)][::order]
    # pairs give 20% and 100 * 0.1 / 0.25 = 40%
    assert band_overlap(spans) == pytest.approx(20.0)


def test_gap_is_negative():
    assert band_overlap([(1.0, 1.25), (0.7, 0.95)]) == pytest.approx(-20.0)


@pytest.mark.parametrize("spans", [
    [(1.0, 1.25)],
    [(1.0, 1.25), (0.8, float("nan"))],
    [(1.0, 1.0), (1.0, 1.0)],
    [(1.0, 1.25), (0.8,)],
    [(1.0, 1.25), (-0.8, 1.05)],
])
def test_bad_spans_fail(spans):
    with pytest.raises(MeasurementError):
        band_overlap(spans)
