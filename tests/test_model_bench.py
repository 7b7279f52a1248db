import math

import numpy as np
import pytest

from napec import modelbench
from napec.modelbench import BenchError


# band table

def test_trim_line_known_answer():
    centre, slope = modelbench.trim_line([400, 560], [0.9e9 - 112 * 2.5e5, 0.9e9 + 48 * 2.5e5])
    assert centre == pytest.approx(0.9e9, rel=1e-12)
    assert slope == pytest.approx(2.5e5, rel=1e-9)


def test_trim_line_reads_either_order():
    first = modelbench.trim_line([400, 560], [0.872e9, 0.912e9])
    second = modelbench.trim_line([560, 400], [0.912e9, 0.872e9])
    assert first == pytest.approx(second)


@pytest.mark.parametrize("codes, frequencies", [
    ([400, 400], [0.9e9, 0.91e9]),
    ([400, 560], [0.91e9, 0.9e9]),
    ([400, 560], [0.9e9, float("nan")]),
    ([400, 560], [0.9e9, -1.0]),
    ([400], [0.9e9]),
    ([400, "x"], [0.9e9, 0.91e9]),
])
def test_trim_line_rejects_bad_input(codes, frequencies):
    with pytest.raises(BenchError):
        modelbench.trim_line(codes, frequencies)


def test_band_ratio_known_answer_in_both_orders():
    assert modelbench.band_ratio(4, 0.9e9, 5, 0.9e9 / 1.09) == pytest.approx(1.09, rel=1e-12)
    assert modelbench.band_ratio(5, 0.9e9 / 1.09, 4, 0.9e9) == pytest.approx(1.09, rel=1e-12)


def test_band_ratio_over_two_bands_is_one_step():
    assert modelbench.band_ratio(3, 1.0e9, 5, 1.0e9 / 1.09 ** 2) == pytest.approx(1.09, rel=1e-12)


@pytest.mark.parametrize("args", [(4, 0.9e9, 5, 0.95e9), (4, 0.9e9, 4, 0.8e9), (4, 0.0, 5, 0.8e9),
                                  (4, None, 5, 0.8e9)])
def test_band_ratio_rejects_bad_input(args):
    with pytest.raises(BenchError):
        modelbench.band_ratio(*args)


def test_band_table_carries_frequency_and_slope():
    table = modelbench.band_table(4, 0.94e9, 2.4e5, 1.09)
    assert [row[0] for row in table] == list(range(8))
    assert table[4][1:] == pytest.approx((0.94e9, 2.4e5))
    assert table[3][1:] == pytest.approx((0.94e9 * 1.09, 2.4e5 * 1.09))
    assert table[7][1:] == pytest.approx((0.94e9 / 1.09 ** 3, 2.4e5 / 1.09 ** 3))
    frequencies = [row[1] for row in table]
    assert frequencies == sorted(frequencies, reverse=True)


@pytest.mark.parametrize("args", [(8, 0.94e9, 2.4e5, 1.09), (-1, 0.94e9, 2.4e5, 1.09), (4, 0.94e9, -2.4e5, 1.09),
                                  (4, float("inf"), 2.4e5, 1.09)])
def test_band_table_rejects_bad_input(args):
    with pytest.raises(BenchError):
        modelbench.band_table(*args)


def test_band_edges_known_answer():
    # bands of 0.256 GHz over the trim, each a tenth of a GHz below the last
    table = [(band, 1.2e9 - 0.1e9 * band, 0.256e9 / 1023) for band in range(8)]
    edges = modelbench.band_edges(table)
    low = [1.2e9 - 0.1e9 * band - 512 * 0.256e9 / 1023 for band in range(8)]
    high = [1.2e9 - 0.1e9 * band + 511 * 0.256e9 / 1023 for band in range(8)]
    expected = sorted(value for value in low + high if 0.8e9 < value < 1.0e9)
    assert edges == pytest.approx(expected)
    assert len(edges) == 4


@pytest.mark.parametrize("table", [
    [(band, 1e9, 2e5) for band in range(7)],
    [(band, 1e9, -2e5) for band in range(8)],
    [(band, float("nan"), 2e5) for band in range(8)],
])
def test_band_edges_rejects_a_garbled_table(table):
    with pytest.raises(BenchError):
        modelbench.band_edges(table)


def test_start_frequencies_hold_ends_middle_and_edges():
    starts = modelbench.start_frequencies([0.95e9, 0.85e9, 0.8505e9])
    assert starts == pytest.approx([0.8e9, 0.85e9, 0.9e9, 0.95e9, 1.0e9])


@pytest.mark.parametrize("edges", [[1.05e9], [0.75e9], [float("nan")], ["x"]])
def test_start_frequencies_reject_bad_edges(edges):
    with pytest.raises(BenchError):
        modelbench.start_frequencies(edges)


# drift coefficients

def test_supply_coefficient_known_answer():
    # +0.31% for +35 mV
    assert modelbench.coefficient(1.0298e9, 1.0298e9 * 1.0031, 0.035) == pytest.approx(0.0031 / 0.035, rel=1e-9)


def test_coefficient_sign_follows_the_change():
    assert modelbench.coefficient(1.0e9, 0.9945e9, 80.0) == pytest.approx(-6.875e-5, rel=1e-9)
    assert modelbench.coefficient(1.0e9, 1.0055e9, -80.0) == pytest.approx(-6.875e-5, rel=1e-9)
    assert modelbench.coefficient(1.0e9, 0.9969e9, -0.035) == pytest.approx(0.0031 / 0.035, rel=1e-9)


@pytest.mark.parametrize("args", [(1e9, 1.01e9, 0.0), (0.0, 1e9, 0.035), (1e9, float("nan"), 0.035),
                                  (1e9, None, 0.035), (1e9, 1.01e9, float("inf"))])
def test_coefficient_rejects_bad_input(args):
    with pytest.raises(BenchError):
        modelbench.coefficient(*args)


@pytest.mark.parametrize("temp, other", [(25, 105), (105, -20), (-20, 105), (50, -20)])
def test_other_temperature_is_the_farther_end(temp, other):
    assert modelbench.other_temperature(temp) == other


def test_other_temperature_rejects_bad_input():
    with pytest.raises(BenchError):
        modelbench.other_temperature(float("nan"))
    with pytest.raises(BenchError):
        modelbench.other_temperature(25, (105, -20))


# block delays

def test_following_delays_known_answer():
    sources = np.arange(6) * 1e-9
    targets = sources + 97e-12
    assert modelbench.following_delays(sources, targets, 1e-9) == pytest.approx(np.full(6, 97e-12), abs=1e-18)


def test_following_delays_take_the_latest_source_and_skip_early_targets():
    sources = np.array([0.0, 0.25e-9, 0.5e-9, 0.75e-9])
    targets = np.array([-0.1e-9, 0.62e-9])
    assert modelbench.following_delays(sources, targets, 0.25e-9) == pytest.approx([0.12e-9])


def test_following_delays_reject_a_target_a_period_late():
    with pytest.raises(BenchError):
        modelbench.following_delays([0.0], [1.2e-9], 1e-9)


@pytest.mark.parametrize("sources, targets", [([], [1e-9]), ([0.0], []), ([0.0, float("nan")], [1e-9]),
                                              ([1e-9], [0.5e-9])])
def test_following_delays_reject_bad_input(sources, targets):
    with pytest.raises(BenchError):
        modelbench.following_delays(sources, targets, 1e-9)


def test_steady_delay_mean_and_spread():
    assert modelbench.steady_delay([120.5e-12, 120.6e-12], 1e-12) == pytest.approx(120.55e-12)
    with pytest.raises(BenchError):
        modelbench.steady_delay([120e-12, 122e-12], 1e-12)
    with pytest.raises(BenchError):
        modelbench.steady_delay([], 1e-12)


# detector aperture

def sweep(low, high, step=0.5e-12):
    return np.arange(low, high + step / 2, step)


def test_clean_sweep_gives_half_its_resolution():
    deltas = sweep(8e-12, 15e-12)
    decisions = (deltas > 10.8e-12).astype(int)
    assert modelbench.aperture(deltas, decisions, 0.5e-12) == pytest.approx(0.25e-12)


def test_mixed_decisions_give_their_half_width():
    deltas = sweep(8e-12, 15e-12)
    decisions = (deltas > 10.8e-12).astype(int)
    decisions[np.isclose(deltas, 10e-12, rtol=0, atol=1e-15)] = 1
    decisions[np.isclose(deltas, 12e-12, rtol=0, atol=1e-15)] = 0
    assert modelbench.aperture(deltas, decisions, 0.5e-12) == pytest.approx(1.0e-12)
    # the same cycles in another order
    order = np.random.default_rng(3).permutation(deltas.size)
    assert modelbench.aperture(deltas[order], decisions[order], 0.5e-12) == pytest.approx(1.0e-12)


@pytest.mark.parametrize("decisions", [
    lambda d: (d < 10.8e-12).astype(int),
    lambda d: np.ones_like(d),
    lambda d: np.where(d > 10.8e-12, 2, 0),
])
def test_aperture_rejects_bad_decisions(decisions):
    deltas = sweep(8e-12, 15e-12)
    with pytest.raises(BenchError):
        modelbench.aperture(deltas, decisions(deltas), 0.5e-12)


def test_aperture_rejects_mismatched_lists():
    with pytest.raises(BenchError):
        modelbench.aperture([1e-12, 2e-12, 3e-12], [0, 1], 0.5e-12)


# cold starts

def cold(name, lock_time, **extra):
    return dict({"name": name, "lock_time_s": lock_time, "band": 4, "trim": 500, "cal_fail": 0}, **extra)


def test_worst_lock_time_in_both_orders():
    cases = [cold("a", 3.2e-6), cold("b", 5.1e-6), cold("c", 4.0e-6)]
    assert modelbench.worst_lock_time(cases)[0] == pytest.approx(5.1e-6)
    assert modelbench.worst_lock_time(cases)[1]["name"] == "b"
    assert modelbench.worst_lock_time(cases[::-1])[1]["name"] == "b"
    assert modelbench.worst_lock_time(cases)[2] is False


@pytest.mark.parametrize("unlocked", [
    cold("x", float("inf"), waited_s=15e-6),
    cold("x", float("inf"), cal_fail=1, waited_s=15e-6),
    cold("x", 2e-6, cal_fail=1, waited_s=15e-6),
])
def test_a_start_without_lock_counts_as_its_wait_a_lower_bound(unlocked):
    for cases in ([cold("a", 5.1e-6), unlocked], [unlocked, cold("a", 5.1e-6)]):
        value, case, bound = modelbench.worst_lock_time(cases)
        assert value == pytest.approx(15e-6)
        assert case["name"] == "x" and bound is True


def test_a_measured_time_past_a_short_wait_is_the_worst():
    cases = [cold("a", 12e-6), cold("x", float("inf"), waited_s=9e-6)]
    value, case, bound = modelbench.worst_lock_time(cases)
    assert value == pytest.approx(12e-6) and case["name"] == "a" and bound is False


@pytest.mark.parametrize("bad", [
    {"name": "x", "band": 4, "trim": 500, "cal_fail": 0},
    {"name": "x", "lock_time_s": 4e-6, "band": 4, "trim": 500},
    cold("x", 4e-6, cal_fail=0.5),
    cold("x", float("nan")),
    cold("x", -1e-6),
    cold("x", "soon"),
    cold("x", float("inf")),
    cold("x", float("inf"), waited_s=-1.0),
    cold("x", float("inf"), waited_s="long"),
])
def test_worst_lock_time_fails_on_a_bad_case(bad):
    with pytest.raises(BenchError):
        modelbench.worst_lock_time([cold("a", 3e-6), bad])


def test_worst_lock_time_needs_cases():
    with pytest.raises(BenchError):
        modelbench.worst_lock_time([])


def test_a_lock_in_a_band_not_shown_to_lock_counts_as_the_whole_wait():
    cases = [cold("a", 5.1e-6), cold("u", 6.0e-6, band=6, waited_s=6.01e-6)]
    for order in (cases, cases[::-1]):
        value, case, bound = modelbench.worst_lock_time(order, unable={6}, wait=15e-6)
        assert value == pytest.approx(15e-6) and case["name"] == "u" and bound is True


def test_a_lock_outside_the_unable_bands_keeps_its_time():
    cases = [cold("a", 5.1e-6), cold("b", 4.0e-6, band=3.0)]
    value, case, bound = modelbench.worst_lock_time(cases, unable=(6, 7), wait=15e-6)
    assert value == pytest.approx(5.1e-6) and case["name"] == "a" and bound is False


def test_an_unable_start_waiting_past_the_wait_counts_as_its_own_wait():
    cases = [cold("a", 5.1e-6, band=6, waited_s=5.11e-6), cold("x", float("inf"), band=6, cal_fail=1, waited_s=16e-6)]
    value, case, bound = modelbench.worst_lock_time(cases, unable=range(8), wait=15e-6)
    assert value == pytest.approx(16e-6) and case["name"] == "x" and bound is True


@pytest.mark.parametrize("unable, wait", [({6}, None), ({8}, 15e-6), ({-1}, 15e-6), ({6.0}, 15e-6),
                                          ({6}, 0.0), ({6}, float("nan")), ({6}, "long")])
def test_unable_bands_need_real_bands_and_a_wait(unable, wait):
    with pytest.raises(BenchError):
        modelbench.worst_lock_time([cold("a", 3e-6)], unable=unable, wait=wait)


@pytest.mark.parametrize("band", [None, 6.5, 8, -1, float("nan"), "six"])
def test_unable_bands_need_each_start_to_give_its_band(band):
    bad = cold("x", 4e-6, band=band)
    if band is None:
        del bad["band"]
    with pytest.raises(BenchError):
        modelbench.worst_lock_time([cold("a", 3e-6), bad], unable={6}, wait=15e-6)


# tracking bandwidth

def first_order(tau, step=4.0, start=2e-6, stop=8e-6, points=20001, initial=512.0):
    t = np.linspace(0, stop, points)
    code = initial + np.where(t > start, step * (1 - np.exp(-(t - start) / tau)), 0.0)
    return t, code


def test_first_order_rise_time_and_bandwidth():
    tau = 0.3e-6
    t, code = first_order(tau)
    rise = modelbench.rise_time(t, code, 2e-6)
    assert rise == pytest.approx(tau * math.log(9), rel=2e-3)
    assert modelbench.tracking_bandwidth(rise) == pytest.approx(0.35 / (tau * math.log(9)), rel=2e-3)


def test_falling_step_reads_the_same_rise():
    tau = 0.3e-6
    t, code = first_order(tau, step=-4.0)
    assert modelbench.rise_time(t, code, 2e-6) == pytest.approx(tau * math.log(9), rel=2e-3)


def test_ramp_rise_is_eight_tenths_of_the_ramp():
    t = np.linspace(0, 5e-6, 5001)
    code = 300 + 4 * np.clip((t - 1e-6) / 1e-6, 0, 1)
    assert modelbench.rise_time(t, code, 1e-6) == pytest.approx(0.8e-6, rel=1e-3)


def test_step_levels_known_answer():
    t, code = first_order(0.3e-6)
    initial, final = modelbench.step_levels(t, code, 2e-6)
    assert initial == pytest.approx(512.0)
    assert final == pytest.approx(516.0, abs=1e-3)


@pytest.mark.parametrize("change", ["flat", "nan", "short", "backwards", "step_outside", "shape"])
def test_rise_time_rejects_bad_traces(change):
    t, code = first_order(0.3e-6)
    start = 2e-6
    if change == "flat":
        code = np.full_like(t, 512.0)
    elif change == "nan":
        code[100] = float("nan")
    elif change == "short":
        t, code = t[:5], code[:5]
    elif change == "backwards":
        t = t[::-1].copy()
    elif change == "step_outside":
        start = 9e-6
    elif change == "shape":
        code = code[:-1]
    with pytest.raises(BenchError):
        modelbench.rise_time(t, code, start)


def test_a_settled_step_stays_in_its_span():
    t, code = first_order(0.3e-6)
    assert modelbench.strays(t, code, 2e-6) is None
    t, code = first_order(0.3e-6, step=-4.0)
    assert modelbench.strays(t, code, 2e-6) is None


def test_a_restart_after_the_step_strays():
    t, code = first_order(0.3e-6)
    # the sequence restarts from band search, where the trim starts at 512
    t, code = first_order(0.3e-6, initial=695.0)
    code = np.where((t > 4e-6) & (t < 5e-6), 512.5, code)
    assert modelbench.strays(t, code, 2e-6) == pytest.approx(t[t > 4e-6][0])


def test_a_restart_before_the_step_is_followed_strays():
    t, code = first_order(0.3e-6)
    code = np.where((t > 2.1e-6) & (t < 2.6e-6), 400.0, code)
    assert modelbench.strays(t, code, 2e-6) == pytest.approx(t[t > 2.1e-6][0])


def test_an_overshoot_of_half_the_step_strays_in_either_direction():
    for step in (4.0, -4.0):
        t, code = first_order(0.3e-6, step=step)
        code = np.where((t > 4e-6) & (t < 4.5e-6), code + 2.5 * step / 4, code)
        assert modelbench.strays(t, code, 2e-6) == pytest.approx(t[t > 4e-6][0])


def test_strays_rejects_a_flat_trace():
    t, _ = first_order(0.3e-6)
    with pytest.raises(BenchError):
        modelbench.strays(t, np.full_like(t, 512.0), 2e-6)


def test_bandwidth_rejects_a_rise_that_is_not_positive():
    with pytest.raises(BenchError):
        modelbench.tracking_bandwidth(0.0)
    with pytest.raises(BenchError):
        modelbench.tracking_bandwidth(float("nan"))


def test_worst_bandwidth_in_both_orders():
    steps = [{"name": "0.8", "bandwidth_hz": 0.4e6}, {"name": "0.9", "bandwidth_hz": 0.6e6},
             {"name": "1.0", "bandwidth_hz": 0.5e6}]
    assert modelbench.worst_bandwidth(steps) == (pytest.approx(0.6e6), steps[1])
    assert modelbench.worst_bandwidth(steps[::-1])[1]["name"] == "0.9"


@pytest.mark.parametrize("bad", [{"name": "x"}, {"name": "x", "bandwidth_hz": float("nan")},
                                 {"name": "x", "bandwidth_hz": -1.0}])
def test_worst_bandwidth_fails_on_a_bad_step(bad):
    with pytest.raises(BenchError):
        modelbench.worst_bandwidth([{"name": "a", "bandwidth_hz": 0.5e6}, bad])


# parameter file

VALUES = {"vdd": 0.7, "temp": 25, "vdd_coeff": 0.09, "temp_coeff": -3.0e-5, "lock_range_hz": 6.3e8,
          "pull_cap_s": 11.5e-12, "centre_s": 18.1e-12, "detector_split_s": 10.8e-12, "detector_aperture_s": 0.25e-12,
          "refbuf_delay_s": 29.0e-12, "clk4_delay_s": 97.4e-12, "ref4_delay_s": 37.6e-12, "phase_delay_s": 121.4e-12}
TABLE = modelbench.band_table(4, 0.945e9, 2.4e5, 1.085)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    path.write_text(modelbench.parameter_text("tt", VALUES, TABLE, {"band 4": "measured", "vdd": "of the fits"}))
    read = modelbench.read_parameters(path)
    assert read["corner"] == "tt"
    for key, value in VALUES.items():
        assert read[key] == pytest.approx(value, rel=1e-5)
    assert read["band"][4] == pytest.approx((0.945e9, 2.4e5), rel=1e-6)
    assert read["band"][0][0] > read["band"][7][0]
    assert "# measured" in path.read_text()


@pytest.mark.parametrize("change", ["missing", "nan", "negative_range", "negative_cap", "bands", "corner"])
def test_parameter_text_rejects_bad_values(change):
    values, table, corner = dict(VALUES), list(TABLE), "tt"
    if change == "missing":
        del values["centre_s"]
    elif change == "nan":
        values["vdd_coeff"] = float("nan")
    elif change == "negative_range":
        values["lock_range_hz"] = -1.0
    elif change == "negative_cap":
        values["pull_cap_s"] = -1e-12
    elif change == "bands":
        table = table[:-1]
    elif change == "corner":
        corner = "t t"
    with pytest.raises(BenchError):
        modelbench.parameter_text(corner, values, table)


def test_parameter_text_takes_a_zero_cap():
    assert "pull_cap_s 0\n" in modelbench.parameter_text("tt", dict(VALUES, pull_cap_s=0.0), TABLE)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("band 3 ", "band 3 x "),
    lambda text: text.replace("lock_range_hz", "lock_rang_hz"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("band 7")),
    lambda text: text.replace("vdd 0.7", "vdd abc"),
    lambda text: text + "trim 512\n",
])
def test_read_parameters_rejects_a_garbled_file(tmp_path, edit):
    path = tmp_path / "model.params"
    path.write_text(edit(modelbench.parameter_text("tt", VALUES, TABLE)))
    with pytest.raises(BenchError):
        modelbench.read_parameters(path)


def test_read_parameters_needs_the_file(tmp_path):
    with pytest.raises(BenchError):
        modelbench.read_parameters(tmp_path / "absent.params")


# ring-only states

def test_half_turn_moves_taps_and_banks():
    state = {"xcore.t0": 0.4, "xcore.t8": 0.0, "xcore.t3": 0.1, "xcore.t11": 0.3, "xcore.vring": 0.39,
             "xcore.xring.xbank2.x5": 0.2, "xcore.xring.xbank10.x5": -0.2, "xcore.pulse": 0.01}
    turned = modelbench.half_turn(state)
    assert turned == {"xcore.t8": 0.4, "xcore.t0": 0.0, "xcore.t11": 0.1, "xcore.t3": 0.3, "xcore.vring": 0.39,
                      "xcore.xring.xbank10.x5": 0.2, "xcore.xring.xbank2.x5": -0.2, "xcore.pulse": 0.01}
    assert modelbench.half_turn(turned) == state


def test_no_floating_node_on_the_pulsed_switch():
    assert modelbench.FLOATING_NODES == ()
    assert modelbench.floating_print() == ["let floating_last = length(time) - 1"]
    assert modelbench.read_floating("state_0 = 0.4\n") == {}


FLOATING = ("xcore.xa.n1", "xcore.xa.n2", "xcore.xb.n1")


def floating_log(values):
    return "\n".join(f"floating_{index} = {value}" for index, value in enumerate(values)) + "\n"


def test_read_floating_known_answer(monkeypatch):
    monkeypatch.setattr(modelbench, "FLOATING_NODES", FLOATING)
    floating = modelbench.read_floating("state_0 = 0.4\n" + floating_log([0.0, 0.001, 0.015]))
    assert floating == {"xcore.xa.n1": 0.0, "xcore.xa.n2": pytest.approx(0.001), "xcore.xb.n1": pytest.approx(0.015)}
    assert list(floating) == list(FLOATING)


def test_floating_print_names_every_node_once(monkeypatch):
    monkeypatch.setattr(modelbench, "FLOATING_NODES", FLOATING)
    lines = modelbench.floating_print()
    assert sum(line.startswith("print floating_") for line in lines) == 3
    assert "let floating_2 = v(xcore.xb.n1)[floating_last]" in lines


@pytest.mark.parametrize("edit", [lambda values: values[:-1], lambda values: values[:1] + ["nan"] + values[2:],
                                  lambda values: values[:1] + ["garbled"] + values[2:]])
def test_read_floating_rejects_a_missing_or_garbled_value(monkeypatch, edit):
    monkeypatch.setattr(modelbench, "FLOATING_NODES", FLOATING)
    with pytest.raises(BenchError):
        modelbench.read_floating(floating_log(edit(["0.0", "0.001", "0.002"])))


def test_period_change_known_answer_and_sign():
    slowing = np.cumsum([0.0, 1.0e-9, 1.0e-9, 1.01e-9])
    assert modelbench.period_change(slowing, 2) == pytest.approx(0.01e-9 / 1.005e-9)
    assert modelbench.period_change(slowing, 3) == pytest.approx(0.01e-9 / (3.01e-9 / 3))
    quickening = np.cumsum([0.0, 1.01e-9, 1.0e-9])
    assert modelbench.period_change(quickening, 2) == pytest.approx(-0.01e-9 / 1.005e-9)
    assert modelbench.period_change(np.arange(5) * 1e-9, 4) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("edges, count", [([0.0, 1e-9], 2), ([0.0, 1e-9, 2e-9], 1), ([0.0, 2e-9, 1e-9], 2),
                                          ([0.0, 1e-9, float("nan")], 2), ([[0.0, 1e-9, 2e-9]], 2)])
def test_period_change_rejects_bad_edges(edges, count):
    with pytest.raises(BenchError):
        modelbench.period_change(edges, count)


def test_with_klu_sets_the_solver_ahead_of_the_transient():
    deck = "title\n.option method=trap\n.tran 2.5e-12 5e-09 0 2.5e-12\n.control\nrun\n.endc\n.end\n"
    lines = modelbench.with_klu(deck).splitlines()
    assert lines == ["title", ".option method=trap", ".options klu", ".tran 2.5e-12 5e-09 0 2.5e-12", ".control",
                     "run", ".endc", ".end"]


@pytest.mark.parametrize("deck", ["title\n.op\n.end\n", "title\n.tran 1p 1n\n.tran 1p 2n\n.end\n",
                                  "title\n.tran 1p 1n\n.control\nnoise v(out) vin dec 10 1k 1g\n.endc\n.end\n",
                                  "title\n.options klu\n.tran 1p 1n\n.end\n"])
def test_with_klu_refuses_a_deck_without_one_transient_or_with_noise(deck):
    with pytest.raises(BenchError):
        modelbench.with_klu(deck)


# injected runs, the delay deck and the hand-over, in benches/model.py

def bench_script():
    import loop
    return loop.model_bench()


def test_lock_references_sit_either_side_of_the_ring():
    references = bench_script().lock_references(0.9e9)
    offset = bench_script().LOCK_OFFSET
    assert references["lock_above"] == pytest.approx(0.9e9 * (1 + offset), rel=1e-12)
    assert references["lock_below"] == pytest.approx(0.9e9 * (1 - offset), rel=1e-12)
    assert 0 < offset < 0.003


@pytest.mark.parametrize("free", [0.0, -0.9e9, float("nan"), float("inf")])
def test_lock_references_reject_a_bad_frequency(free):
    with pytest.raises(BenchError):
        bench_script().lock_references(free)


def cases(*detunings):
    return [{"name": f"cold_{index}", "fref": 0.9e9, "handover_detuning": value}
            for index, value in enumerate(detunings)]


def test_handovers_pick_the_widest_in_either_order():
    bench = bench_script()
    worst, beyond = bench.handovers(cases(0.001, -0.004, 0.002), 0.0015)
    assert worst["handover_detuning"] == -0.004
    assert [case["handover_detuning"] for case in beyond] == [-0.004, 0.002]
    worst, beyond = bench.handovers(cases(0.002, -0.004, 0.001)[::-1], 0.0015)
    assert worst["handover_detuning"] == -0.004
    assert len(beyond) == 2


def test_handovers_within_the_held_detuning():
    worst, beyond = bench_script().handovers(cases(0.001, -0.0005), 0.0015)
    assert worst["handover_detuning"] == 0.001
    assert beyond == []


def test_handovers_skip_a_start_that_never_enabled_injection():
    worst, _ = bench_script().handovers(cases(0.001) + [{"name": "cold_9", "fref": 0.9e9}], 0.0015)
    assert worst["name"] == "cold_0"


@pytest.mark.parametrize("starts, held", [
    (cases(float("nan")), 0.0015),
    (cases(0.001), 0.0),
    (cases(0.001), float("nan")),
    ([{"name": "cold_0", "fref": 0.9e9}], 0.0015),
    ([], 0.0015),
])
def test_handovers_reject_bad_input(starts, held):
    with pytest.raises(BenchError):
        bench_script().handovers(starts, held)


def subcircuit_ports():
    from napec import spice
    ports = {}
    for path in spice.CIRCUITS.glob("*.sp"):
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1].lower()] = len(words) - 2
    return ports


def test_delay_deck_calls_every_cell_with_its_own_ports(tmp_path):
    from napec import spice
    (tmp_path / "header.sp").write_text("* header\n")
    (tmp_path / "cells.sp").write_text("* cells\n")
    corner = spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, tmp_path, tmp_path / "header.sp",
                          tmp_path / "cells.sp", {"fref_ghz": "0.9"})
    deck, _ = bench_script().delay_deck(corner, 0.9e9, 0.41, 2.5e-12)
    ports = subcircuit_ports()
    calls = [line.split() for line in deck.splitlines() if line.startswith("X")]
    assert {"refbuf", "inj", "bbclk", "bbpd", "bbfront"} <= {words[-1] for words in calls}
    for words in calls:
        assert len(words) - 2 == ports[words[-1].lower()], words


def test_detector_split_lies_before_the_reference_for_a_positive_offset(tmp_path, monkeypatch):
    from napec import detector, spice
    bench = bench_script()
    sweep = {"nominal_ps": 1.5, "deltas": np.array([-2e-12, -1.5e-12, -1e-12]), "decisions": np.array([0, 1, 1]),
             "resolution": 0.5e-12}
    monkeypatch.setattr(detector, "nominal_sweep", lambda corner, folder: sweep)
    corner = spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, tmp_path, tmp_path / "header.sp",
                          tmp_path / "cells.sp", {"fref_ghz": "0.9"})
    split, spread = bench.detector_split(corner, tmp_path)
    assert split == pytest.approx(-1.5e-12, rel=1e-12)
    assert spread > 0
