import math

import numpy as np
import pytest

from napec.waves import MeasurementError
from ring import (FIRST_RUN, STABILITY, TOP, aligned_rises, band_overlap, code_currents, drift, expected_frequency,
                  first_stop, injected_delays, oscillation, phase_slope, phase_step_ps, settle_time,
                  slope_lock_range, trim_gain, trim_steps, worst_step)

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
    assert result["state"] == "settled"
    assert result["frequency"] == pytest.approx(frequency, rel=1e-4)


def test_swapped_pair_reads_the_same_frequency():
    t, a, b = pair(1e9, 40e-9)
    assert oscillation(t, b, a, RAIL)["frequency"] == pytest.approx(1e9, rel=1e-4)


# start-up

def growth(start):
    """Swing envelope growing from start with a 2 ns time constant, capped at full swing."""
    return lambda t: np.minimum(1.0, start * np.exp(t / 2e-9))


def test_start_follows_the_growth():
    # swing grows from nothing and is full after about 23 ns
    t, a, b = pair(1e9, 60e-9, growth(1e-5))
    result = oscillation(t, a, b, RAIL)
    assert result["state"] == "settled"
    assert 20e-9 < result["start"] < 25e-9
    assert result["frequency"] == pytest.approx(1e9, rel=1e-4)


def test_latched_ring_has_no_oscillation():
    t = np.linspace(0, 40e-9, 2000)
    assert oscillation(t, np.full_like(t, RAIL), np.zeros_like(t), RAIL)["state"] == "latched"


def test_small_swing_is_not_full():
    t, a, b = pair(1e9, 40e-9, lambda t: np.full_like(t, 0.6))
    assert oscillation(t, a, b, RAIL)["state"] == "latched"


def test_dying_oscillation_fails():
    t, a, b = pair(1e9, 40e-9, lambda t: np.where(t < 35e-9, 1.0, 0.3))
    assert oscillation(t, a, b, RAIL)["state"] == "latched"


def test_stopped_oscillation_fails():
    # full swing until 30 ns, then both taps held, so the last cycle is full but long past
    t, a, b = pair(1e9, 40e-9)
    held = t > 30.2e-9
    a[held], b[held] = RAIL, 0.0
    assert oscillation(t, a, b, RAIL)["state"] == "latched"


def test_too_few_cycles_after_start():
    # full swing from about 23 ns leaves 12 cycles by 35 ns, one short of 12 periods and a start edge
    t, a, b = pair(1e9, 35e-9, growth(1e-5))
    short = oscillation(t, a, b, RAIL, cycles=12)
    assert short["state"] == "unsettled"
    assert 20e-9 < short["start"] < 25e-9
    assert short["frequency"] == pytest.approx(1e9, rel=1e-3)
    assert oscillation(t, a, b, RAIL, cycles=8)["state"] == "settled"


def test_late_start_is_not_latched():
    # full swing only from about 33 ns of 36, three cycles, so started but not settled
    t, a, b = pair(1e9, 36e-9, growth(1e-7))
    result = oscillation(t, a, b, RAIL)
    assert result["state"] == "unsettled"
    assert 31e-9 < result["start"] < 35e-9


def test_drifting_frequency_is_not_stable():
    t = np.arange(0, 40e-9, 2e-11)
    phase = 2 * np.pi * 1e9 * (t + 0.5 * t ** 2 / 40e-9)
    shape = np.tanh(4 * np.sin(phase)) / np.tanh(4)
    result = oscillation(t, RAIL / 2 * (1 + shape), RAIL / 2 * (1 - shape), RAIL)
    assert result["state"] == "unsettled"
    # the last cycles run near 2 GHz
    assert 1.7e9 < result["frequency"] < 2.1e9


def stepped_pair(first, second, cycles=20, steps=200):
    """Taps at first until a rising edge, then at second for two cycles and a half."""
    switch = cycles / first
    t = np.arange(0, switch + 2.5 / second, 1 / (steps * second))
    phase = 2 * np.pi * np.where(t < switch, first * t, first * switch + second * (t - switch))
    shape = np.tanh(4 * np.sin(phase)) / np.tanh(4)
    return t, RAIL / 2 * (1 + shape), RAIL / 2 * (1 - shape)


@pytest.mark.parametrize("ratio", [1.0005, 1 / 1.0005])
def test_spread_of_the_window_halves(ratio):
    # the window's early half runs at 1 GHz and its late half at ratio GHz
    result = oscillation(*stepped_pair(1e9, ratio * 1e9), RAIL)
    assert result["state"] == "settled"
    assert result["spread"] == pytest.approx(1 - 1 / ratio, rel=2e-2)


def test_spread_over_the_limit_is_unsettled():
    result = oscillation(*stepped_pair(1e9, 1.01e9), RAIL)
    assert 0.01 / 1.01 > STABILITY
    assert result["state"] == "unsettled"
    assert result["spread"] == pytest.approx(0.01 / 1.01, rel=2e-2)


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


# vring drift

def test_drift_reads_a_known_ramp():
    t = np.linspace(0, 10e-9, 5001)
    v = 0.4 + 1e6 * t
    edges = np.linspace(0, 10e-9, 11)
    # first half averages 2.5 ns, last half 7.5 ns, so 5 mV apart
    assert drift(t, v, edges) == pytest.approx(5e-3, rel=1e-3)
    assert drift(t, v[::-1], edges) == pytest.approx(-5e-3, rel=1e-3)


def test_drift_ignores_ripple_over_whole_cycles():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.4 + 0.02 * np.sin(2 * np.pi * 1e9 * t)
    assert abs(drift(t, v, np.linspace(0, 10e-9, 11))) < 1e-5


def test_drift_needs_cycles():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        drift(t, t, [0.0, 1e-9])


# trim dac

def basis(fixed=40e-6, unit=0.15e-6, error=None):
    """Basis currents of an ideal DAC, 1/8 unit an LSB, with an optional error on one element."""
    bits = [unit / 8 * 2 ** k for k in range(6)]
    cells = [8 * unit] * 15
    elements = bits + cells
    if error:
        index, amount = error
        elements[index] += amount
    values = [fixed] + [fixed + b for b in elements[:6]]
    total = fixed
    for cell in elements[6:]:
        total += cell
        values.append(total)
    return values


def test_ideal_dac_has_unit_steps():
    currents = code_currents(basis())
    assert currents.size == 1024
    assert currents[1] - currents[0] == pytest.approx(0.15e-6 / 8)
    step, _ = worst_step(currents)
    assert step == pytest.approx(1.0, rel=1e-6)


def test_a_short_cell_gives_its_step():
    # the first cell three LSB short: code 63 to 64 steps by -2 LSB
    currents = code_currents(basis(error=(6, -3 * 0.15e-6 / 8)))
    step, code = worst_step(currents)
    assert code == 63
    # the mean step shrinks with the full scale, by 3 LSB in 1023
    assert step == pytest.approx(-2.0 / (1 - 3 / 1023), rel=1e-6)


@pytest.mark.parametrize("index, code", [(11, 383), (20, 959)])
def test_worst_step_found_in_either_half(index, code):
    currents = code_currents(basis(error=(index, 5 * 0.15e-6 / 8)))
    step, where = worst_step(currents)
    assert where == code
    assert step == pytest.approx(6.0 / (1 + 5 / 1023), rel=1e-6)


def test_bad_basis_fails():
    with pytest.raises(MeasurementError):
        code_currents(basis()[:-1])
    broken = basis()
    broken[3] = float("nan")
    with pytest.raises(MeasurementError):
        code_currents(broken)
    with pytest.raises(MeasurementError):
        worst_step(np.linspace(1e-6, 0, 100))


# phase slope and trim step

def test_phase_slope_from_known_delays():
    # 2.5 ps a MHz: 0.15% of 0.9 GHz each side moves the delay 3.375 ps either way of any centre
    centre = -1.2e-12
    delays = (centre - 3.375e-12, centre + 3.375e-12)
    assert phase_slope((-0.0015, 0.0015), delays, 0.9e9) == pytest.approx(2.5e-18, rel=1e-9)
    assert phase_slope((0.0015, -0.0015), delays[::-1], 0.9e9) == pytest.approx(2.5e-18, rel=1e-9)
    # unequal sides read their chord
    assert phase_slope((-0.001, 0.002), (centre - 2.25e-12, centre + 4.5e-12), 0.9e9) == pytest.approx(2.5e-18)


def test_phase_slope_rejects_a_reversed_slope():
    # a delay that falls as the reference speeds up is not that of a locked ring
    with pytest.raises(MeasurementError, match="not later"):
        phase_slope((-0.0015, 0.0015), (2e-12, -4e-12), 0.9e9)
    with pytest.raises(MeasurementError):
        phase_slope((-0.0015, 0.0015), (1e-12, 1e-12), 0.9e9)


@pytest.mark.parametrize("detunings, delays, free", [
    ((-0.002, -0.001), (-1e-12, 1e-12), 0.9e9),
    ((0.001, 0.001), (-1e-12, 1e-12), 0.9e9),
    ((-0.001, 0.001), (float("nan"), 1e-12), 0.9e9),
    ((-0.001, 0.001), (-1e-12, 1e-12), 0.0),
    ((-0.001, 0.001, 0.002), (-1e-12, 1e-12, 2e-12), 0.9e9),
    ((-0.001, 0.001), ("x", 1e-12), 0.9e9),
    ((), (), 0.9e9),
])
def test_phase_slope_rejects_garbled_runs(detunings, delays, free):
    with pytest.raises(MeasurementError):
        phase_slope(detunings, delays, free)


def test_slope_lock_range_and_the_step_it_gives():
    # a lock range of 8% of 0.9 GHz gives 1 / (2 pi fref f_L), 2.456 ps a MHz at the centre
    fref, share = 0.9e9, 0.08
    slope = 1 / (2 * math.pi * fref * share * fref)
    assert slope == pytest.approx(2.456e-18, rel=1e-3)
    assert slope_lock_range(slope, fref) == pytest.approx(share, rel=1e-12)
    # one step moves the phase by its frequency times the slope
    assert phase_step_ps(1e6, slope_lock_range(slope, fref) * fref, fref) == pytest.approx(1e12 * 1e6 * slope)
    with pytest.raises(MeasurementError):
        slope_lock_range(-slope, fref)
    with pytest.raises(MeasurementError):
        slope_lock_range(float("nan"), fref)


def test_trim_steps_known_answer():
    # a linear band, 20 MHz a uA at 1 GHz, a 0.05 uA step is 1 MHz; against 8% of fref that is 1.99 ps
    rows, worst = trim_steps([(0.95e9, 1.2e9)], (47.5e-6, 60e-6), 0.05e-6, 0.08)
    assert [(fref, band) for fref, band, _, _ in rows] == [(1.0e9, 0)]
    assert rows[0][2] == pytest.approx(1e6, rel=1e-9)
    assert worst == pytest.approx(1e12 * 1e6 / (0.08e9 * 2 * math.pi * 1e9), rel=1e-9)
    assert worst == pytest.approx(1.989, rel=1e-3)


@pytest.mark.parametrize("steep", [0, 1])
def test_trim_steps_take_the_worst_in_both_orders(steep):
    # the steeper band's reference gives the larger step, whichever end of the range it holds
    flat, sharp = 1.05, 1.2
    spans = [(0.78e9, 0.78e9 * (sharp if steep == 0 else flat)), (0.98e9, 0.98e9 * (sharp if steep == 1 else flat))]
    rows, worst = trim_steps(spans, (40e-6, 60e-6), 0.1e-6, 0.08)
    assert len(rows) == 2
    by_band = {band: ps for _, band, _, ps in rows}
    assert worst == by_band[steep] > by_band[1 - steep]


def test_trim_steps_reject_missing_input():
    with pytest.raises(MeasurementError):
        trim_steps([(0.6e9, 0.7e9)], (40e-6, 60e-6), 0.1e-6, 0.08)
    with pytest.raises(MeasurementError):
        trim_steps([(0.78e9, 1.1e9)], (40e-6, 60e-6), 0.1e-6, float("nan"))
    with pytest.raises(MeasurementError):
        trim_steps([(0.78e9, 1.1e9)], (40e-6, 60e-6), float("nan"), 0.08)


def test_phase_step_at_one_gigahertz():
    # 0.25 MHz against a 10 MHz lock range at 1 GHz is 4 ps
    assert phase_step_ps(0.25e6, 10e6, 1e9) == pytest.approx(3.979, rel=1e-3)
    assert phase_step_ps(-0.25e6, 10e6, 1e9) == pytest.approx(3.979, rel=1e-3)
    assert phase_step_ps(0.25e6, 10e6, 0.8e9) == pytest.approx(3.979 / 0.8, rel=1e-3)
    with pytest.raises(MeasurementError):
        phase_step_ps(0.25e6, 0.0, 1e9)


def test_trim_gain_of_a_linear_band():
    # f proportional to I: 1 GHz at 50 uA gives 20 MHz a uA everywhere
    gain = trim_gain(1.1e9, (1.0e9, 1.2e9), (50e-6, 60e-6))
    assert gain == pytest.approx(20e6 / 1e-6, rel=1e-9)


def test_trim_gain_of_a_square_root_band():
    # f = k sqrt(I): df/dI = f / (2 I)
    gain = trim_gain(1.0e9, (1.0e9, 1.2e9), (40e-6, 40e-6 * 1.44))
    assert gain == pytest.approx(1.0e9 / 80e-6, rel=1e-6)
    with pytest.raises(MeasurementError):
        trim_gain(1.0e9, (1.2e9, 1.0e9), (40e-6, 60e-6))


# injected delays

def injected(fref, ring, delay, stop=40e-9, steps=400):
    """Reference pair at fref and a tap pair at ring whose falling crossing trails each reference
    rise by delay while the two run together."""
    t = np.arange(0, stop, 1 / (steps * fref))
    reference = np.sin(2 * np.pi * fref * t)
    tap = -np.sin(2 * np.pi * ring * (t - delay))
    return t, RAIL / 2 * (1 + tap), RAIL / 2 * (1 - tap), 0.35 * (1 + reference), 0.35 * (1 - reference)


@pytest.mark.parametrize("delay", [40e-12, -25e-12])
def test_locked_ring_reads_its_delay(delay):
    fref = 0.9e9
    delays = injected_delays(*injected(fref, fref, delay), fref, 10e-9)
    assert delays.size == 26
    assert np.allclose(delays, delay, rtol=0, atol=0.05e-12)


@pytest.mark.parametrize("offset", [2e-4, -2e-4])
def test_creeping_ring_fails_the_drift_test(offset):
    from napec import injection
    # 0.22 ps a cycle moves the halves of six judged edges 0.67 ps apart
    fref = 0.9e9
    delays = injected_delays(*injected(fref, fref * (1 + offset), 10e-12), fref, 33e-9)
    assert delays.size == 6
    assert injection.halves(delays) == pytest.approx(3 * (1 / (fref * (1 + offset)) - 1 / fref), rel=0.05)
    assert injection.drift_faults(delays)
    assert not injection.drift_faults(injected_delays(*injected(fref, fref, 10e-12), fref, 33e-9))


def test_ring_off_the_reference_is_not_locked():
    assert injected_delays(*injected(0.9e9, 0.9e9 * 1.01, 10e-12), 0.9e9, 10e-9) is None
    assert injected_delays(*injected(0.9e9, 0.6e9, 10e-12), 0.9e9, 10e-9) is None


def test_too_few_judged_edges_fail():
    with pytest.raises(MeasurementError):
        injected_delays(*injected(0.9e9, 0.9e9, 10e-12), 0.9e9, 37e-9)
    with pytest.raises(MeasurementError):
        injected_delays(*injected(0.9e9, 0.9e9, 10e-12), 0.0, 10e-9)


def test_aligned_reference_meets_the_tap_fall():
    # a 1.0 GHz ring whose last fall came 0.3 ns before its end state, a 60 ps buffer
    free = {"frequency": 1.0e9, "last_fall": -0.3e-9}
    fref = 1.0015e9
    rises = aligned_rises(free, fref, 60e-12, 5)
    assert len(rises) == 5
    first = rises[0] + 60e-12
    assert first == pytest.approx(1.7e-9, abs=1e-15)
    assert first >= ring_module().LOCK_LEAD
    assert np.allclose(np.diff(rises), 1 / fref, rtol=0, atol=1e-18)


def ring_module():
    import ring
    return ring


# continued runs

def test_operating_point_failure_is_told_from_a_stall(tmp_path):
    import ring
    (tmp_path / "ring.log").write_text("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"ibias\"\n")
    assert ring.no_operating_point(tmp_path)
    (tmp_path / "ring.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 7.028e-10, timestep = 1.25e-23\n")
    assert not ring.no_operating_point(tmp_path)
    assert not ring.no_operating_point(tmp_path / "missing")


def test_continued_run_without_operating_point_gives_none(tmp_path, monkeypatch):
    import ring
    from napec.spice import SimulationError
    tried = []

    def stepped(folder, name, make_deck, steps, log=None):
        tried.append(tuple(steps))
        (tmp_path / "ring.log").write_text(outcome[0])
        if outcome[0]:
            raise SimulationError("stopped")
        return "log", 1e-9

    monkeypatch.setattr(ring.core, "run_stepped", stepped)
    outcome = ["Timestep too small; initial timepoint\n"]
    assert ring.continued(tmp_path, None, {"xcore.t0": 0.1}, (5e-12, 2.5e-12), print) is None
    assert tried == [(5e-12,)]

    # a stall inside the run goes on to the smaller step, and a run from the start takes both
    tried.clear()
    outcome[0] = "Timestep too small; time = 1e-9\n"
    with pytest.raises(SimulationError):
        ring.continued(tmp_path, None, {"xcore.t0": 0.1}, (5e-12, 2.5e-12), print)
    assert tried == [(5e-12,), (2.5e-12,)]
    tried.clear()
    outcome[0] = ""
    make = lambda step, nudge=0.0: None
    assert ring.continued(tmp_path, make, None, (5e-12, 2.5e-12), print) == "log"
    assert tried == [(5e-12,)]

    # a run from the start that stalls goes on to the smaller step as well
    tried.clear()
    outcome[0] = "Timestep too small; time = 1e-9\n"
    with pytest.raises(SimulationError):
        ring.continued(tmp_path, make, None, (5e-12, 2.5e-12), print)
    assert tried == [(5e-12,), (2.5e-12,)]


# first run length

class Corner:
    def __init__(self, process):
        self.process = process


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "unknown"])
def test_first_run_holds_its_cycles(process):
    corner = Corner(process)
    for band in (0, 7):
        for code, start in ((0, "latched"), (TOP, "quiet")):
            settling, least = FIRST_RUN.get(process, FIRST_RUN["tt"])[start]
            frequency = expected_frequency(corner, band, code)
            cycles = (first_stop(corner, band, code, start) - settle_time(corner) - settling) * frequency
            assert least < cycles < 1.05 * least


def test_expected_frequency_falls_with_the_band_and_rises_with_the_trim():
    corner = Corner("tt")
    assert expected_frequency(corner, 0, 0) == pytest.approx(1.139e9, rel=1e-3)
    assert expected_frequency(corner, 7, 0) < expected_frequency(corner, 6, 0) < expected_frequency(corner, 0, 0)
    assert expected_frequency(corner, 7, TOP) > expected_frequency(corner, 7, 0)


# lock runs

def test_unsettled_lock_run_is_repeated_longer(tmp_path, monkeypatch):
    import ring
    fref = 0.9e9
    offsets = []

    def fake_wrdata(path, names):
        t, a, b, refp, refn = injected(fref, fref * (1 + offsets.pop(0)), 10e-12)
        return {"time": t, "t0": a, "t8": b, "refp": refp, "refn": refn, "vring": np.zeros_like(t),
                "pulse": np.zeros_like(t)}

    tried = []
    monkeypatch.setattr(ring, "continued", lambda folder, make, state, steps, log: tried.append(folder.name) or "log")
    monkeypatch.setattr(ring.spice, "read_wrdata", fake_wrdata)
    monkeypatch.setattr(ring.spice, "require_end", lambda data, stop, name: None)
    corner = Corner("tt")
    corner.folder = tmp_path
    free = {"state": {}, "vbp": 0.3, "vring": 0.39, "frequency": fref, "last_fall": -0.2e-9}

    # a creeping first run, then a settled one
    offsets[:] = [2e-4, 0.0]
    result = ring.lock_run(corner, "", 3, free, fref, 50e-12, "lock", print)
    assert tried == ["lock", "lock_longer"]
    assert result["cycles"] == ring.LOCK_PULL_IN + ring.LOCK_MORE + ring.LOCK_JUDGED
    assert result["delay"] == pytest.approx(10e-12, abs=0.05e-12)
    assert abs(result["moved"]) < 0.01e-12

    # settled at once
    tried.clear()
    offsets[:] = [0.0]
    assert ring.lock_run(corner, "", 3, free, fref, 50e-12, "lock", print)["cycles"] == \
        ring.LOCK_PULL_IN + ring.LOCK_JUDGED
    assert tried == ["lock"]

    # creeping twice, or off the reference twice, is not locked
    tried.clear()
    offsets[:] = [2e-4, -2e-4]
    assert ring.lock_run(corner, "", 3, free, fref, 50e-12, "lock", print) is None
    offsets[:] = [0.01, 0.01]
    assert ring.lock_run(corner, "", 3, free, fref, 50e-12, "lock", print) is None


def test_start_from_scratch_holds_the_detector():
    import ring
    from napec.spice import SimulationError
    deck = "title\n.ic v(xcore.t0)=0.388 v(xcore.t8)=0.388\n.option method=trap\n.tran 5e-12 1e-9\n.end\n"
    held = ring.held_detector(deck, 0.7).splitlines()
    index = held.index(".option method=trap")
    lines = [line for line in held[:index] if line.startswith(".ic ") and "t0" not in line]
    values = dict(item[2:].split(")=") for line in lines for item in line.split()[1:])
    assert values["xcore.bbclk"] == "0.7000" and values["xcore.xbbpd.xp"] == "0.0000"
    # a held-low reference: refn high, and the tree alternates along each branch
    assert values["xcore.refp"] == "0.0000" and values["xcore.refn"] == "0.7000"
    assert values["xcore.xrefbuf.p1"] == "0.0000" and values["xcore.xrefbuf.n1"] == "0.7000"
    assert values["xcore.xrefbuf.p6"] == "0.7000" and values["xcore.xbbclk.s6"] == "0.0000"
    assert values["xcore.xrefbuf.yb"] == "0.7000"
    assert ring.tree_levels(0.7, True)["xrefbuf.yb"] == 0.0
    with pytest.raises(SimulationError):
        ring.held_detector("title\n.end\n", 0.7)


def test_start_without_operating_point_is_nudged(tmp_path, monkeypatch):
    import ring
    from napec.spice import SimulationError
    nudges = []

    def stepped(folder, name, make_deck, steps, log=None):
        deck = make_deck(steps[0])
        nudges.append(deck)
        failed = len(nudges) < failures
        (tmp_path / "ring.log").write_text("Error: Transient op failed, timestep too small\n" if failed else "")
        if failed:
            raise SimulationError("stopped")
        return "log", 1e-9

    monkeypatch.setattr(ring.core, "run_stepped", stepped)
    make = lambda step, nudge=0.0: nudge
    failures = 2
    assert ring.continued(tmp_path, make, None, (5e-12, 2.5e-12), print) == "log"
    assert nudges == [0.0, -1e-3]

    # every nudge without an operating point fails the run
    nudges.clear()
    failures = len(ring.START_NUDGES) + 1
    with pytest.raises(SimulationError):
        ring.continued(tmp_path, make, None, (5e-12, 2.5e-12), print)
    assert nudges == list(ring.START_NUDGES)
