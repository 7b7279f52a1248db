import json
import math

import numpy as np
import pytest

from model import noise_budget as nb
from napec.spice import SimulationError

PERIOD = 1e-9
FREF = 1e9


# integration

def test_flat_density_integrates_to_its_width():
    freq = np.geomspace(1e5, 1e10, 51)
    assert nb.integrate(freq, np.full(freq.size, 2e-18), 1e6, 5e8) == pytest.approx(2e-18 * (5e8 - 1e6), rel=1e-9)


def test_flat_phase_density_has_known_jitter():
    freq = np.geomspace(1e6, 5e8, 31)
    level = 1e-13
    expected = math.sqrt(level * (5e8 - 1e6)) / (2 * math.pi * FREF)
    assert nb.timing_rms(freq, np.full(freq.size, level), FREF) == pytest.approx(expected, rel=1e-9)


def test_inverse_square_density():
    freq = np.geomspace(1e5, 1e10, 23)
    value = nb.integrate(freq, 1e-4 / freq ** 2, 1e6, 5e8)
    assert value == pytest.approx(1e-4 * (1 / 1e6 - 1 / 5e8), rel=1e-9)
    assert nb.integrate(freq, 1e-4 / freq, 1e6, 1e8) == pytest.approx(1e-4 * math.log(100), rel=1e-9)


def test_high_pass_shapes_inverse_square():
    freq = np.geomspace(1e5, 1e10, 2001)
    corner = 3e8
    shaped = 1e-4 / freq ** 2 * nb.high_pass(freq, corner)
    expected = 1e-4 / corner * (math.atan(5e8 / corner) - math.atan(1e6 / corner))
    assert nb.integrate(freq, shaped, 1e6, 5e8) == pytest.approx(expected, rel=1e-4)
    assert nb.high_pass(np.array([corner]), corner)[0] == pytest.approx(0.5)
    with pytest.raises(nb.BudgetError):
        nb.high_pass(freq, 0)


def test_band_outside_spectrum_or_bad_density_fails():
    freq = np.geomspace(1e6, 1e9, 10)
    with pytest.raises(nb.BudgetError):
        nb.integrate(freq, np.ones(10), 1e5, 1e8)
    with pytest.raises(nb.BudgetError):
        nb.integrate(freq, np.r_[np.ones(9), np.nan], 1e6, 1e8)
    with pytest.raises(nb.BudgetError):
        nb.integrate(freq, np.r_[np.ones(9), -1.0], 1e6, 1e8)
    with pytest.raises(nb.BudgetError):
        nb.integrate(freq[::-1], np.ones(10), 1e6, 1e8)


# jitter from a voltage density and a slew

def test_edge_jitter_of_flat_density_folds_every_image():
    rate = 1e9
    freq = np.linspace(1e6, 10 * rate, 20001)
    level = 1e-16
    slew = 0.7 / 20e-12
    rms, _, _ = nb.edge_jitter(freq, np.full(freq.size, level), slew, rate, 1e6, rate / 2)
    # the sweep reaches ten edge rates, so twenty images land on every offset below half the rate
    expected = math.sqrt(20 * level * (rate / 2 - 1e6)) / slew
    assert rms == pytest.approx(expected, rel=2e-3)
    assert nb.edge_jitter(freq, np.full(freq.size, level), -slew, rate, 1e6, rate / 2)[0] == pytest.approx(rms)
    assert nb.edge_jitter(freq, np.full(freq.size, level), 2 * slew, rate, 1e6, rate / 2)[0] == pytest.approx(rms / 2)


def test_edge_jitter_needs_a_slew_and_a_band_inside_the_rate():
    freq = np.geomspace(1e6, 1e11, 50)
    with pytest.raises(nb.BudgetError):
        nb.edge_jitter(freq, np.ones(50), 0.0, 1e9, 1e6, 5e8)
    with pytest.raises(nb.BudgetError):
        nb.edge_jitter(freq, np.ones(50), 1e10, 1e9, 1e6, 1e9)


# noise fit

def test_noise_fit_parts_white_from_flicker():
    freq = np.geomspace(1e5, 1e11, 61)
    white, flicker = nb.fit_noise(freq, 3e-24 + 2e-18 / freq, 1e9)
    assert white == pytest.approx(3e-24, rel=1e-4)
    assert flicker == pytest.approx(2e-18, rel=1e-4)
    white, flicker = nb.fit_noise(freq, 3e-24 + 4e-18 / freq, 1e9)
    assert flicker == pytest.approx(4e-18, rel=1e-4)


def test_noise_fit_of_an_off_device():
    freq = np.geomspace(1e5, 1e11, 61)
    rising = 1e-30 + 1e-48 * freq ** 2
    white, flicker = nb.fit_noise(freq, rising, 1e9)
    harmonics = (freq >= 1e9) & (freq <= 1e10)
    assert white == pytest.approx(np.exp(np.mean(np.log(rising[harmonics]))))
    assert flicker == 0


def test_noise_fit_needs_a_positive_density_over_the_harmonics():
    freq = np.geomspace(1e5, 1e11, 61)
    with pytest.raises(nb.BudgetError):
        nb.fit_noise(freq, np.zeros(61), 1e9)
    with pytest.raises(nb.BudgetError):
        nb.fit_noise(freq[:30], np.ones(30), 1e9)


# impulse sensitivity

def ring_taps(t, shift):
    """Sixteen sine taps of a ring whose phase lags by shift(t) seconds."""
    warped = t - shift
    return [0.2 + 0.2 * np.sin(2 * math.pi * (warped / PERIOD - tap / 16)) for tap in range(16)]


def known_gamma(position):
    return 0.1 + 0.6 * np.sin(2 * math.pi * position) + 0.2 * np.cos(4 * math.pi * position)


def known_share(position):
    """Share of a kick's phase that reaches the ring through vring."""
    return 0.5 + 0.4 * np.cos(2 * math.pi * position)


QMAX = 2.5e-15
CHARGE = 50e-18
TAU = 1.2e-9
# lag that a volt of vring leaves as it relaxes
GAIN = -2e-9


def synthetic_run(positions, slow=True):
    """Plain and kicked runs with kicks at the given positions, each leaving the total phase of
    known_gamma, known_share of it through a vring step that relaxes with TAU. vring carries a ripple
    at sixteen times the ring, which the kicked run's lag moves."""
    kicks, order = nb.schedule(positions, 0.0, PERIOD, 2e-9)
    true_positions = positions[order]
    lag = -known_gamma(true_positions) * CHARGE / QMAX * PERIOD / (2 * math.pi)
    share = known_share(true_positions) if slow else np.zeros(kicks.size)
    volts = share * lag / GAIN
    t = np.arange(0, kicks[-1] + 3e-9, 0.5e-12)
    shift, step = np.zeros(t.size), np.zeros(t.size)
    for kick, value, part, jump in zip(kicks, lag, share, volts):
        decay = np.exp(-np.clip(t - kick, 0, None) / TAU)
        shift += np.where(t > kick, (1 - part) * value + part * value * (1 - decay), 0)
        step += np.where(t > kick, jump * decay, 0)

    def run(delay, extra):
        taps = ring_taps(t, delay)
        out = {"time": t, "vring": 0.41 + 1e-3 * np.sin(2 * math.pi * 16 * (t - delay) / PERIOD) + extra}
        out.update({f"t{tap}": wave for tap, wave in enumerate(taps)})
        return out

    return kicks, true_positions, share, run(np.zeros(t.size), 0.0), run(shift, step)


def recovered(slow=True):
    kicks, positions, share, plain, kicked = synthetic_run(np.linspace(0.02, 0.98, 24), slow)
    response = nb.kick_response(plain, kicked, kicks, PERIOD)
    falls = np.arange(0, plain["time"][-1], PERIOD)
    found = nb.kick_positions(kicks, falls, PERIOD)
    unit = nb.sensitivity(response["steps"] + response["slow"], np.full(kicks.size, CHARGE), PERIOD)
    return found, positions, share, unit * QMAX, response


def test_isf_from_synthetic_crossings():
    found, positions, share, gamma, response = recovered()
    assert found == pytest.approx(positions, abs=1e-9)
    expected = known_gamma(positions)
    assert gamma == pytest.approx(expected, abs=2e-3 * np.max(np.abs(expected)))
    total = response["steps"] + response["slow"]
    assert response["slow"] == pytest.approx(share * total, abs=5e-3 * np.max(np.abs(total)))
    volts = share * total / GAIN
    assert response["vring_steps"] == pytest.approx(volts, abs=1e-2 * np.max(np.abs(volts)))
    assert response["tau"] == pytest.approx(TAU, rel=1e-2)
    # a factor of 2 or a swapped sign must not pass for the known answer
    assert not np.allclose(2 * gamma, expected, atol=2e-3)
    assert not np.allclose(-gamma, expected, atol=2e-3)


def test_isf_without_slow_part():
    _, positions, _, gamma, response = recovered(slow=False)
    assert gamma == pytest.approx(known_gamma(positions), abs=2e-3)
    assert np.max(np.abs(response["slow"])) < 1e-3 * np.max(np.abs(response["steps"]))


def test_gamma_figures_of_known_waveform():
    positions = (np.arange(256) + 0.3) / 256
    gamma = 0.15 + 0.5 * np.cos(2 * math.pi * positions)
    rms, dc = nb.gamma_figures(positions, gamma)
    assert dc == pytest.approx(0.15, abs=1e-4)
    assert rms == pytest.approx(math.sqrt(0.15 ** 2 + 0.5 ** 2 / 2), rel=1e-4)
    rms_two, dc_two = nb.gamma_figures(positions, 2 * gamma)
    assert rms_two == pytest.approx(2 * rms) and dc_two == pytest.approx(2 * dc)


def test_later_crossing_is_phase_lag():
    unit = nb.sensitivity(np.array([1e-12, -1e-12]), np.array([CHARGE, CHARGE]), PERIOD)
    assert unit[0] < 0 < unit[1]
    assert unit[1] == pytest.approx(2 * math.pi * 1e-12 / PERIOD / CHARGE)


def test_unequal_crossing_lists_fail():
    t = np.arange(0, 5e-9, 1e-12)
    taps = ring_taps(t, np.zeros(t.size))
    plain = nb.pair_crossings(t, taps)
    # a crossing lost at the end of the run is left out, one lost inside it fails
    times, shifts = nb.crossing_shifts(plain, (plain[0][:-1], plain[1][:-1]), PERIOD)
    assert np.all(shifts == 0) and times.size > 0
    middle = plain[0].size // 2
    with pytest.raises(nb.BudgetError):
        nb.crossing_shifts(plain, (np.delete(plain[0], middle), np.delete(plain[1], middle)), PERIOD)
    with pytest.raises(nb.BudgetError):
        nb.crossing_shifts(plain, (plain[0] + 0.3 * PERIOD, plain[1]), PERIOD)
    with pytest.raises(nb.BudgetError):
        nb.crossing_shifts(plain, (plain[0][:0], plain[1][:0]), PERIOD)
    with pytest.raises(nb.BudgetError):
        nb.pair_crossings(t, taps[:15])


def test_kicks_too_close_to_read_fail():
    times = np.arange(0, 6e-9, PERIOD / 16)
    with pytest.raises(nb.BudgetError):
        nb.fit_phase(times, np.zeros(times.size), np.array([2e-9, 2.1e-9]), PERIOD, TAU, np.zeros(2))
    with pytest.raises(nb.BudgetError):
        nb.fit_vring(times, np.zeros(times.size), np.array([2e-9]), PERIOD, TAU)


def test_schedule_keeps_the_gap_and_the_positions():
    positions = np.array([0.0, 0.02, 0.5, 0.52, 0.25, 0.8])
    times, order = nb.schedule(positions, 0.1e-9, PERIOD, 2e-9)
    assert sorted(order) == list(range(positions.size))
    assert np.all(np.diff(times) >= nb.GAP * PERIOD - 1e-18)
    assert ((times - 0.1e-9) / PERIOD) % 1.0 == pytest.approx(positions[order], abs=1e-9)


# phase noise from sensitivity and sources

def test_cyclostationary_constant_sources():
    freq = np.array([1e6, 1e7])
    unit = np.full((nb.GRID.size, freq.size), 3e12 + 0j)
    positions = np.array([0.1, 0.5, 0.9])
    white, flicker = nb.cyclo_phase_noise(freq, unit, positions, np.full(3, 2e-24), np.full(3, 4e-18), 16)
    omega = 2 * math.pi * freq
    assert white == pytest.approx(16 * 9e24 * 2e-24 / omega ** 2, rel=1e-9)
    assert flicker == pytest.approx(16 * 9e24 * 4e-18 / freq / omega ** 2, rel=1e-9)


def test_flicker_needs_a_dc_sensitivity():
    freq = np.array([1e6])
    unit = np.cos(2 * math.pi * nb.GRID)[:, None] * np.ones((1, 1))
    positions = (np.arange(16) + 0.5) / 16
    white, flicker = nb.cyclo_phase_noise(freq, unit, positions, np.ones(16), np.ones(16), 1)
    assert flicker[0] < 1e-6 * white[0] * freq[0]
    assert white[0] == pytest.approx(0.5 / (2 * math.pi * freq[0]) ** 2, rel=1e-3)


def test_slow_part_rolls_off_past_the_vring_corner():
    tau = 1e-9
    response = nb.vring_filter(np.array([1e3, 1 / (2 * math.pi * tau), 1e11]), tau)
    assert abs(response[0]) == pytest.approx(1, abs=1e-5)
    assert abs(response[1]) == pytest.approx(1 / math.sqrt(2))
    assert abs(response[2]) < 0.01


# worst picks

def test_worst_chain_and_edge_in_both_orders():
    variance = {"a": {"rise": 1.0, "fall": 3.0}, "b": {"rise": 2.0, "fall": 0.5}, "c": {"rise": 0.1, "fall": 0.2}}
    chains = [["a", "b"], ["a", "c"]]
    assert nb.worst_chain(chains, variance) == (["a", "b"], 5.0)
    assert nb.worst_chain(chains[::-1], variance) == (["a", "b"], 5.0)
    swapped = {"a": {"fall": 3.0, "rise": 1.0}, "b": {"fall": 0.5, "rise": 2.0}, "c": variance["c"]}
    assert nb.worst_chain(chains, swapped) == (["a", "b"], 5.0)
    with pytest.raises(nb.BudgetError):
        nb.worst_chain([["a", "d"]], variance)


# ngspice output

def test_noise_density_reads_squares(tmp_path):
    (tmp_path / "one.txt").write_text(" 1.0e6 2.0e-12\n 1.0e7 1.0e-12\n")
    freq, density = nb.read_density(tmp_path, "one")
    assert list(freq) == [1e6, 1e7]
    assert density == pytest.approx([4e-24, 1e-24])


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        nb.read_density(tmp_path, "absent")
    (tmp_path / "bad.txt").write_text(" 1.0e6 nonsense\n")
    with pytest.raises((SimulationError, ValueError)):
        nb.read_density(tmp_path, "bad")
    (tmp_path / "back.txt").write_text(" 1.0e7 1e-12\n 1.0e6 1e-12\n")
    with pytest.raises(nb.BudgetError):
        nb.read_density(tmp_path, "back")


def test_operating_current_from_log():
    text = "op pmos_3\ni(vsp) = -1.25e-05\nop nmos_3\ni(vsn) = 2.0e-06\n"
    assert nb.read_op_current(text, "pmos_3", "vsp") == pytest.approx(-1.25e-5)
    with pytest.raises(nb.BudgetError):
        nb.read_op_current(text, "pmos_4", "vsp")
    with pytest.raises((nb.BudgetError, ValueError)):
        nb.read_op_current("op pmos_3\ni(vsp) = garbage\n", "pmos_3", "vsp")


def test_subcircuit_reader():
    text = ".subckt inv a y vdd vss\nN1 y a vss vss nmos_rvt nfin=1\n* note\n.ends\n"
    ports, body = nb.subcircuit(text, "inv")
    assert ports == ["a", "y", "vdd", "vss"] and body == ["N1 y a vss vss nmos_rvt nfin=1"]
    with pytest.raises(nb.BudgetError):
        nb.subcircuit(text, "nand")


def test_kicks_go_inside_the_cut():
    deck = ".subckt napec_ring_only a\nR1 a 0 1\n.ends napec_ring_only\n"
    lines = nb.kick_source([1e-9], [50e-18])
    placed = nb.with_lines(deck, lines)
    assert placed.index("Ikick vss ikick_in") < placed.index(".ends napec_ring_only")
    assert "Vkick ikick_in t0 0" in placed
    with pytest.raises(nb.BudgetError):
        nb.with_lines("no cut here\n", lines)


# plot

def budget_json(folder, **changes):
    freq = np.geomspace(1e6, 5e8, 20)
    result = {"label": "estimate", "corner": "tt", "fref_hz": 1e9, "rj_ps": 1.5, "offset_hz": freq.tolist(),
              "phase_noise_dbc_hz": {"ring": (-100 - 20 * np.log10(freq / 1e6)).tolist(),
                                     "driver": [-150.0] * 20}}
    result.update(changes)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_budget.json").write_text(json.dumps(result))


def test_plot_is_one_small_png(tmp_path):
    budget_json(tmp_path / "tt")
    budget_json(tmp_path / "ss", corner="ss", rj_ps=2.0)
    out = tmp_path / "noise.png"
    nb.plot(out, [tmp_path / "tt", tmp_path / "ss"])
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 100_000


def test_plot_of_missing_or_garbled_budget_fails(tmp_path):
    with pytest.raises(nb.BudgetError):
        nb.read_result(tmp_path / "none")
    (tmp_path / "bad").mkdir()
    (tmp_path / "bad" / "noise_budget.json").write_text("{not json")
    with pytest.raises(nb.BudgetError):
        nb.read_result(tmp_path / "bad")
    budget_json(tmp_path / "unlabelled", label="measured")
    with pytest.raises(nb.BudgetError):
        nb.read_result(tmp_path / "unlabelled")
    budget_json(tmp_path / "short", offset_hz=[1e6, 2e6])
    with pytest.raises(nb.BudgetError):
        nb.read_result(tmp_path / "short")


# kick plan and edge reading

def test_kick_plan_counts_and_gaps():
    plan = nb.kick_plan(PERIOD, -0.3e-9, 0.5, 70e-12)
    kinds = list(plan["kinds"])
    assert kinds.count("tap") == nb.KICKS and kinds.count("linear") == nb.LINEAR_KICKS
    assert kinds.count("vring") == nb.VRING_KICKS
    assert 20 <= len(kinds) <= 50
    assert np.all(np.diff(plan["times"]) >= nb.GAP * PERIOD - 1e-18)
    for index in np.nonzero(plan["kinds"] == "linear")[0]:
        twin = np.isclose(plan["times"], plan["times"][index] - PERIOD, rtol=0, atol=1e-15)
        assert list(plan["kinds"][twin]) == ["tap"]
        assert plan["positions"][twin][0] == pytest.approx(plan["positions"][index])
    assert plan["charges"][plan["kinds"] == "linear"] == pytest.approx(2 * nb.KICK_CHARGE)
    # DENSE main kicks lie within one edge of each crossing of tap 0
    tap = plan["positions"][plan["kinds"] == "tap"]
    assert np.count_nonzero(np.minimum(tap, 1 - tap) <= 70e-12 / PERIOD + 1e-9) == nb.DENSE
    assert np.count_nonzero(np.abs(tap - 0.5) <= 70e-12 / PERIOD + 1e-9) == nb.DENSE


def test_edge_events_read_slew_and_instant_values():
    t = np.arange(0, 2e-9, 1e-12)
    ramp = np.clip((np.abs(((t / 1e-9) % 1.0) - 0.5) - 0.2) * 0.7 / 0.1, 0, 0.7)
    data = {"time": t, "node_a": ramp, "node_b": 0.3 + 0 * t}
    layout = {"names": {"a": "node_a", "b": "node_b"}}
    events = nb.edge_events(data, layout, [["a"]], (0.2e-9, 1.9e-9))
    by_edge = {event["edge"]: event for event in events}
    assert by_edge["rise"]["slew"] == pytest.approx(7e9, rel=1e-6)
    assert by_edge["fall"]["slew"] == pytest.approx(-7e9, rel=1e-6)
    assert by_edge["rise"]["time"] == pytest.approx(1.75e-9, abs=1e-15)
    assert by_edge["fall"]["time"] == pytest.approx(1.25e-9, abs=1e-15)
    assert by_edge["rise"]["values"]["b"] == pytest.approx(0.3)
    assert by_edge["rise"]["values"]["a"] == pytest.approx(0.35)
    with pytest.raises(nb.BudgetError):
        nb.edge_events(data, layout, [["b"]], (0.2e-9, 1.9e-9))
    with pytest.raises(nb.BudgetError):
        nb.edge_events(data, layout, [["a"]], (0.2e-9, 0.3e-9))


def test_pmos_noise_that_returns_to_vring_leaves_no_phase():
    freq = np.array([1e6, 1e8])
    tap = nb.tap_sensitivity(freq, np.array([0.1, 0.4, 0.7]), np.zeros(3), np.full(3, 5e13), 1e-9)
    supply = (0.0 + 5e13 * nb.vring_filter(freq, 1e-9))[None, :]
    white, flicker = nb.cyclo_phase_noise(freq, tap - supply, np.array([0.2, 0.5, 0.8]), np.ones(3), np.ones(3), 16)
    assert np.all(white == 0) and np.all(flicker == 0)
    white, _ = nb.cyclo_phase_noise(freq, tap, np.array([0.2, 0.5, 0.8]), np.ones(3), np.ones(3), 16)
    assert white[0] == pytest.approx(16 * 25e26 / (2 * math.pi * 1e6) ** 2, rel=1e-3)


def test_running_start_places_the_taps_round_the_cycle():
    line = nb.running_state(0.285, 0.4, 0.7)
    values = dict(item.split("=") for item in line.split()[1:])
    taps = [float(values[f"v(xcore.t{tap})"]) for tap in range(16)]
    assert float(values["v(xcore.vring)"]) == pytest.approx(0.4)
    assert taps[0] == pytest.approx(0.0) and taps[8] == pytest.approx(0.4)
    assert taps[4] == pytest.approx(0.2) and taps[12] == pytest.approx(0.2)
    assert all(taps[tap] + taps[tap + 8] == pytest.approx(0.4) for tap in range(8))
    assert float(values["v(xcore.tree)"]) == 0.7 and float(values["v(xcore.pulse)"]) == 0
    assert len(values) == 2 + 16 + 9
    deck = "title\n.ic v(xcore.vbp)=0.3 v(xcore.vring)=0.4 v(xcore.t0)=0\n.end\n"
    assert nb.running_start(deck, 0.285, 0.4, 0.7).splitlines()[1] == line
    with pytest.raises(nb.BudgetError):
        nb.running_start("title\n.end\n", 0.285, 0.4, 0.7)


def test_settling_run_holds_four_slow_periods_after_its_read_start():
    assert nb.settle_stop(0.9e9) == pytest.approx(1e-9 + 4 * 1.1 / 0.9e9)
    assert nb.settle_stop(0.8e9) > nb.settle_stop(1.0e9)
    # a fast ring keeps the 4 ns floor
    assert nb.settle_stop(2.0e9) == pytest.approx(4e-9)


@pytest.mark.parametrize("fref", [0.0, -1e9, float("nan")])
def test_settling_run_needs_a_positive_reference(fref):
    with pytest.raises(nb.BudgetError):
        nb.settle_stop(fref)


# the pulsed switch

def test_pulse_noise_adds_both_taps_of_an_antisymmetric_sensitivity():
    freq = np.array([1e6, 1e7])
    unit = np.where(nb.GRID < 0.5, 2.0, -2.0)[:, None] * np.ones((1, freq.size))
    white, flicker = nb.pulse_phase_noise(freq, unit, 0.0, 0.02, 1e-24, 1e-18)
    omega = 2 * math.pi * freq
    # tap 0 at position 0 reads +2 and tap 8 half a cycle on -2, so the switch sees 4
    assert white == pytest.approx(0.02 * 16 * 1e-24 / omega ** 2, rel=1e-12)
    assert flicker == pytest.approx((0.02 * 4) ** 2 * 1e-18 / freq / omega ** 2, rel=1e-12)


def test_pulse_noise_cancels_on_a_symmetric_sensitivity():
    freq = np.array([1e6])
    unit = np.full((nb.GRID.size, 1), 3.0)
    white, flicker = nb.pulse_phase_noise(freq, unit, 0.0, 0.02, 1e-24, 1e-18)
    assert white == pytest.approx([0.0]) and flicker == pytest.approx([0.0])


def test_pulse_noise_scales_with_its_share():
    freq = np.array([1e6])
    unit = np.where(nb.GRID < 0.5, 1.0, -1.0)[:, None]
    once = nb.pulse_phase_noise(freq, unit, 0.0, 0.01, 1e-24, 0.0)[0]
    twice = nb.pulse_phase_noise(freq, unit, 0.0, 0.02, 1e-24, 0.0)[0]
    assert twice == pytest.approx(2 * once, rel=1e-12)


@pytest.mark.parametrize("position, share, white, flicker", [
    (0.0, 0.0, 1e-24, 0.0), (0.0, 1.0, 1e-24, 0.0), (1.0, 0.02, 1e-24, 0.0), (0.0, 0.02, -1e-24, 0.0),
    (0.0, 0.02, float("nan"), 0.0), (float("inf"), 0.02, 1e-24, 0.0),
])
def test_pulse_noise_rejects_bad_input(position, share, white, flicker):
    unit = np.ones((nb.GRID.size, 1))
    with pytest.raises(nb.BudgetError):
        nb.pulse_phase_noise(np.array([1e6]), unit, position, share, white, flicker)


def test_pulse_noise_needs_the_sensitivity_on_the_grid():
    with pytest.raises(nb.BudgetError):
        nb.pulse_phase_noise(np.array([1e6]), np.ones((100, 1)), 0.0, 0.02, 1e-24, 0.0)


def pulses(widths, period=1e-9, vdd=0.7):
    t = np.linspace(0, len(widths) * period, 20001)
    level = np.zeros_like(t)
    for index, width in enumerate(widths):
        centre = (index + 0.4) * period
        level[np.abs(t - centre) < width / 2] = vdd
    return t, level


def test_pulse_share_known_answer():
    t, level = pulses([20e-12])
    assert nb.pulse_share(t, level, 0.7, 0.0, 1e-9) == pytest.approx(0.02, abs=2e-4)


def test_pulse_share_reads_the_last_pulse_of_its_window():
    t, level = pulses([20e-12, 40e-12])
    assert nb.pulse_share(t, level, 0.7, 0.0, 2e-9) == pytest.approx(0.02, abs=2e-4)
    t, level = pulses([40e-12, 20e-12])
    assert nb.pulse_share(t, level, 0.7, 0.0, 2e-9) == pytest.approx(0.01, abs=1e-4)


@pytest.mark.parametrize("edit", ["flat", "cut", "nan", "shape", "period"])
def test_pulse_share_rejects_a_missing_or_garbled_pulse(edit):
    t, level = pulses([20e-12])
    start, period = 0.0, 1e-9
    if edit == "flat":
        level = np.zeros_like(level)
    elif edit == "cut":
        period = 0.401e-9
    elif edit == "nan":
        level[5] = np.nan
    elif edit == "shape":
        level = level[:-1]
    else:
        period = 0.0
    with pytest.raises(nb.BudgetError):
        nb.pulse_share(t, level, 0.7, start, period)


def test_choose_codes_takes_the_band_search_and_the_planning_share(tmp_path, monkeypatch):
    import loop
    from napec import spice
    corner = spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, tmp_path, tmp_path / "header.sp",
                          tmp_path / "cells.sp", {"fref_ghz": "0.9"})
    monkeypatch.setattr(nb, "ring_netlist", lambda corner: "")
    seen = {}

    def search(corner, fref, netlist, bias, folder, costs, pool, shares, start):
        seen.update(fref=fref, shares=shares)
        return 4, None, [377], 1.09, True

    monkeypatch.setattr(loop, "band_search", search)
    band, code, lock = nb.choose_codes(corner, 0.9e9, {"vbp": 0.28}, [])
    assert (band, code) == (4, 377) and seen == {"fref": 0.9e9, "shares": (0.0,)}
    assert lock == pytest.approx(nb.LOCK_SHARE * 0.9e9)
    monkeypatch.setattr(loop, "band_search", lambda *args: (4, None, [1100], 1.09, True))
    with pytest.raises(nb.BudgetError):
        nb.choose_codes(corner, 0.9e9, {"vbp": 0.28}, [])
