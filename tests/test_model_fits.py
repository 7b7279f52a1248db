import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import loop

bench = loop.model_bench()


def scripted(monkeypatch, outcomes):
    """ring_window replaced by a script of outcomes, each an exception to raise or a run to return; the
    labels, states and guesses it was called with are recorded."""
    calls = []

    def window(corner, netlist, label, band, code, state, settle_cycles, guess_hz, slow, folder, costs):
        calls.append((label, state.get("tag"), guess_hz))
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(bench, "ring_window", window)
    monkeypatch.setattr(bench.modelbench, "half_turn", lambda state: dict(state, tag=state["tag"] + "~"))
    return calls


def fit(name="fit"):
    return bench.ring_fit(None, "", name, 6, 400, {"tag": "first"}, 2, 1.0e9, 1.1, None, [])


RUN = {"drift": 0.0, "frequency": 0.52e9}


def test_short_window_continues_from_its_end_state(monkeypatch):
    short = bench.ShortWindow("short", {"tag": "end"}, 0.52e9)
    calls = scripted(monkeypatch, [short, RUN])
    assert fit() is RUN
    assert calls == [("fit", "first", 1.0e9), ("fit_more1", "end", 0.52e9)]


def test_end_state_without_an_operating_point_starts_again_from_the_first(monkeypatch):
    # the first state gives no operating point and its half turn runs short; the end state and its
    # half turn give none, so the first state runs again, sized at the pace of the short run's falls
    short = bench.ShortWindow("short", {"tag": "end"}, 0.52e9)
    none = bench.NoOperatingPoint("none")
    calls = scripted(monkeypatch, [none, short, none, none, none, RUN])
    assert fit() is RUN
    assert calls == [("fit", "first", 1.0e9), ("fit_turned", "first~", 1.0e9),
                     ("fit_more1", "end", 0.52e9), ("fit_more1_turned", "end~", 0.52e9),
                     ("fit_more2", "first", 0.52e9), ("fit_more2_turned", "first~", 0.52e9)]


def test_no_operating_point_without_a_short_run_raises(monkeypatch):
    none = bench.NoOperatingPoint("none")
    scripted(monkeypatch, [none, none])
    with pytest.raises(bench.NoOperatingPoint):
        fit()


def test_restart_that_gives_no_operating_point_raises(monkeypatch):
    short = bench.ShortWindow("short", {"tag": "end"}, 0.52e9)
    none = bench.NoOperatingPoint("none")
    scripted(monkeypatch, [short, none, none, none, none])
    with pytest.raises(bench.NoOperatingPoint):
        fit()


def test_supply_fit_falls_back_to_stepped_taps(monkeypatch):
    calls = []

    def ring(corner, netlist, name, band, code, state, settle, guess, slow, folder, costs, limit=None, turn=True):
        calls.append((name, state["xcore.t0"], state["xcore.t15"]))
        if len(calls) == 1:
            raise bench.NoOperatingPoint("none")
        return {"name": name}

    monkeypatch.setattr(bench, "ring_fit", ring)
    first = {"band": 6, "trim": 400, "frequency": 0.9e9, "vring": 0.39,
             "state": {"xcore.t0": 0.1, "xcore.t15": 0.2, "xcore.vbp": 0.3, "xcore.vring": 0.39}}
    assert bench.supply_fit(None, "", first, 0.36, None, []) == {"name": "fit_b6_t400_vdd_stepped"}
    # the end state first, then taps 0 to 7 at vring and 8 to 15 at zero
    assert calls == [("fit_b6_t400_vdd", 0.1, 0.2), ("fit_b6_t400_vdd_stepped", 0.39, 0.0)]


# injected runs that do not hold, and fits that give no table

def adler_runs(flock, centre, fref, detunings):
    period = 1 / fref
    return [{"name": f"lock_{index}", "detuning": value,
             "phase": centre - period * math.asin(value / flock) / (2 * math.pi)}
            for index, value in enumerate(detunings)]


def test_lock_figures_known_answer():
    fref = 0.9e9
    runs = adler_runs(60e6, 3e-12, fref, (1.35e6, -1.35e6))
    flock, centre, reasons = bench.lock_figures(runs, fref, [])
    assert flock == pytest.approx(60e6, rel=1e-6) and centre == pytest.approx(3e-12, rel=1e-6) and reasons == []


def test_lock_figures_pass_on_runs_that_did_not_hold():
    runs = adler_runs(60e6, 3e-12, 0.9e9, (1.35e6,))
    assert bench.lock_figures(runs, 0.9e9, ["lock_below: slipped"]) == (None, None, ["lock_below: slipped"])


def test_lock_figures_read_phases_moving_the_wrong_way_as_no_lock():
    runs = adler_runs(60e6, 3e-12, 0.9e9, (1.35e6, -1.35e6))
    runs[0]["phase"], runs[1]["phase"] = runs[1]["phase"], runs[0]["phase"]
    flock, centre, reasons = bench.lock_figures(runs, 0.9e9, [])
    assert flock is None and centre is None and reasons[0].startswith("lock range:")


def test_lock_figures_read_a_range_too_narrow_for_the_runs_as_no_lock():
    runs = adler_runs(4e6, 3e-12, 0.9e9, (1.35e6, -1.35e6))
    flock, centre, reasons = bench.lock_figures(runs, 0.9e9, [])
    assert flock is None and len(reasons) == 2 and "of the lock range" in reasons[0]


def test_lock_figures_need_both_runs():
    with pytest.raises(bench.BenchError):
        bench.lock_figures(adler_runs(60e6, 3e-12, 0.9e9, (1.35e6,)), 0.9e9, [])


def test_cold_wait_is_the_testbench_wait():
    text = (Path(__file__).resolve().parents[1] / "model" / "tb" / "napec_model_tb.sv").read_text()
    cycles = int(re.search(r"localparam int\s+LOCK_CYCLES\s*=\s*(\d+);", text).group(1))
    pclk = float(re.search(r"localparam real\s+PCLK_S\s*=\s*(\S+);", text).group(1))
    task = re.search(r"task automatic cold_start\(.*?endtask", text, re.DOTALL).group(0)
    assert "wait_lock(LOCK_CYCLES * 3 / 2, locked);" in task
    assert bench.COLD_WAIT_S == pytest.approx(cycles * 3 / 2 * pclk, rel=1e-12)


class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        if isinstance(self.value, Exception):
            raise self.value
        return self.value


class ModelRun:
    class ModelError(RuntimeError):
        pass


def start(band, *failed):
    return {"results": {"lock_time_s": 6e-6, "waited_s": 6e-6, "band": float(band), "trim": 500.0, "cal_fail": 0.0},
            "checks": [(check, False, "") for check in failed] + [("register_access", True, "")]}


def test_cold_starts_in_unable_bands_leave_their_lock_checks_to_the_figure():
    jobs = {"cold_0_0": (0.8e9, 0.0, Done(start(6, "no_slip_while_locked", "no_short_pulse"))),
            "cold_0_1": (0.8e9, 0.125, Done(start(4, "no_slip_while_locked")))}
    cases, failures = bench.cold_starts(ModelRun, jobs, unable=(6,))
    assert [case["name"] for case in cases] == ["cold_0_0", "cold_0_1"]
    assert len(failures) == 1 and failures[0].startswith("cold_0_1: check no_slip_while_locked")


def test_cold_starts_in_unable_bands_still_fail_on_the_logic_checks():
    jobs = {"cold_0_0": (0.8e9, 0.0, Done(start(6, "register_access", "oe_on_clk4_edges")))}
    _, failures = bench.cold_starts(ModelRun, jobs, unable=tuple(range(8)))
    assert len(failures) == 2


def test_cold_starts_without_unable_bands_judge_as_before():
    jobs = {"cold_0_0": (0.8e9, 0.0, Done(start(6, "no_slip_while_locked", "lock_within_10us")))}
    _, failures = bench.cold_starts(ModelRun, jobs)
    assert failures == ["cold_0_0: check no_slip_while_locked failed: "]


def fake_blocks(monkeypatch, tmp_path, outcomes):
    """block_runs with every block run replaced: each key of outcomes gives a run's result or the exception
    it raises."""
    corner = SimpleNamespace(name="ff", process="ff", vdd=0.735, temp=-20.0, folder=tmp_path)
    ring = {"name": "fit", "band": 6, "trim": 400, "frequency": 0.52e9, "vring": 0.4, "drift": 0.0, "change": 0.0,
            "state": {"xcore.vbp": 0.3, "xcore.vring": 0.4}, "last_fall": -0.5e-9, "temp": -20.0}

    def outcome(key, default):
        value = outcomes.get(key, default)
        if isinstance(value, Exception):
            raise value
        return value

    def fit(corner, netlist, name, band, code, *args, **kwargs):
        key = "upper" if code == 560 else "beside"
        return outcome(key, dict(ring, name=name, band=band, trim=code,
                                 frequency=0.52e9 * (1.18 if code == 560 else 1 / 1.05)))

    def injected(corner, netlist, fit, fref, buffer, folder, costs, name, pull_in):
        return outcome(name, {"name": name, "phase": 3e-12, "detuning": fit["frequency"] - fref, "spread": 0.0,
                              "halves": 0.0, "drift": 0.0})

    monkeypatch.setattr(bench.spice, "netlist_text", lambda corner, extra=(): "")
    monkeypatch.setattr(bench, "condition_corner", lambda corner, folder, vdd=None, temp=None: SimpleNamespace(
        name="ff", process="ff", vdd=vdd or corner.vdd, temp=corner.temp, folder=tmp_path))
    monkeypatch.setattr(bench.loop, "bias_point", lambda corner, folder, costs: {"vbp": 0.3, "vbn": 0.4})
    monkeypatch.setattr(bench, "first_band", lambda corner: 6)
    monkeypatch.setattr(bench, "detector_split", lambda corner, folder: (1e-12, 0.25e-12))
    monkeypatch.setattr(bench, "first_fit", lambda *args: outcome("first", ring))
    monkeypatch.setattr(bench, "ring_fit", fit)
    monkeypatch.setattr(bench, "block_delays", lambda *args: {"buffer": 30e-12, "ref4": 40e-12, "clk4": 40e-12,
                                                              "phase": 60e-12, "spread": 0.1e-12,
                                                              "phase_spread": 0.2e-12})
    monkeypatch.setattr(bench, "supply_fit", lambda *args: outcome("raised", dict(ring, frequency=0.53e9)))
    monkeypatch.setattr(bench, "temperature_fit", lambda *args: outcome("heated", dict(ring, frequency=0.51e9,
                                                                                       temp=105.0)))
    monkeypatch.setattr(bench, "injected_run", injected)
    return bench.block_runs(corner, tmp_path, [])


def test_injected_runs_that_do_not_settle_mark_every_band_unable(monkeypatch, tmp_path):
    blocks = fake_blocks(monkeypatch, tmp_path, {"lock_below": bench.NotSettled("lock_below: phase moves")})
    assert blocks["unable"] == tuple(range(8))
    assert blocks["values"]["lock_range_hz"] == pytest.approx(0.52e9 * bench.LOCK_OFFSET, rel=1e-9)
    assert blocks["values"]["centre_s"] == 0.0
    assert "gave no lock range" in blocks["notes"]["lock_range_hz"]


def test_injected_runs_without_an_operating_point_mark_every_band_unable(monkeypatch, tmp_path):
    blocks = fake_blocks(monkeypatch, tmp_path, {"lock_above": bench.NoOperatingPoint("none")})
    assert blocks["unable"] == tuple(range(8))


def test_injected_runs_that_hold_give_the_slope_figures(monkeypatch, tmp_path):
    below, above = adler_runs(30e6, 3e-12, 0.52e9, (0.52e9 * bench.LOCK_OFFSET, -0.52e9 * bench.LOCK_OFFSET))
    quiet = {"halves": 0.01e-12, "drift": 0.0}
    blocks = fake_blocks(monkeypatch, tmp_path, {"lock_below": dict(below, **quiet), "lock_above": dict(above, **quiet)})
    assert blocks["unable"] == ()
    assert blocks["values"]["lock_range_hz"] == pytest.approx(30e6, rel=1e-3)


@pytest.mark.parametrize("key", ["first", "upper", "beside", "raised", "heated"])
def test_a_fit_without_an_operating_point_leaves_no_model(monkeypatch, tmp_path, key):
    with pytest.raises(bench.NoModel):
        fake_blocks(monkeypatch, tmp_path, {key: bench.NoOperatingPoint("none")})


@pytest.mark.parametrize("key", ["first", "beside", "lock_below"])
def test_other_block_failures_still_stop_the_bench(monkeypatch, tmp_path, key):
    with pytest.raises(bench.BenchError) as caught:
        fake_blocks(monkeypatch, tmp_path, {key: bench.BenchError("timestep too small")})
    assert not isinstance(caught.value, bench.NoModel)


class LockingModel(ModelRun):
    """Every cold start locks in band 6 after 6 us."""

    @staticmethod
    def build(simulator, folder):
        return Path(folder) / "napec_model_tb"

    @staticmethod
    def run(executable, simulator, params, case, folder, seed=1, **plusargs):
        return start(6, "no_slip_while_locked")


def test_a_model_not_shown_to_lock_prints_the_wait_alone(tmp_path, capsys):
    table = bench.modelbench.band_table(6, 0.9e9, 0.23e6, 1.05)
    failures = bench.unlocked_cases(LockingModel, tmp_path, tmp_path / "model.params", table, tuple(range(8)))
    printed = capsys.readouterr().out.splitlines()
    assert failures == []
    assert printed == ["lock_time_us = 15"]


def scripted_injection(monkeypatch, phase):
    """injected_window with the deck's run replaced: the judged tap phases are given, one a reference edge."""
    fref = 0.52e9
    period = 1 / fref

    def tap_phase(t, refp, refn, t0, t8, period, start, stop):
        edges = stop - period * np.arange(len(phase), 0, -1)
        return edges, np.asarray(phase, dtype=float)

    monkeypatch.setattr(bench.ring_bench, "continued", lambda folder, make, state, steps, log: "text")
    monkeypatch.setattr(bench.loop, "note_cost", lambda *args: None)
    monkeypatch.setattr(bench.spice, "read_wrdata", lambda path, names: dict(
        {name: np.full(5, 0.38) for name in names}, time=np.linspace(0, 40e-9, 5)))
    monkeypatch.setattr(bench.spice, "require_end", lambda *args: None)
    monkeypatch.setattr(bench.closed_loop, "tap_phase", tap_phase)
    monkeypatch.setattr(bench.closed_loop, "drift", lambda *args: 0.0)
    fit = {"band": 6, "trim": 400, "frequency": fref * (1 + bench.LOCK_OFFSET), "last_fall": -0.4 * period,
           "state": {"xcore.vbp": 0.32, "xcore.vring": 0.385}}
    corner = SimpleNamespace(process="ff", vdd=0.735, temp=-20.0)
    return bench.injected_window(corner, "", fit, fref, 36e-12, Path("/nonexistent"), [], "lock_below", 10)


def test_an_injected_run_whose_phase_still_moves_has_not_settled(monkeypatch):
    # the faulted band's run below its ring at ff, its last edges still falling by 0.3 ps to 0.03 ps
    phase = [-9.19e-12, -9.75e-12, -10.14e-12, -10.43e-12, -10.62e-12, -10.76e-12, -10.83e-12, -10.86e-12]
    with pytest.raises(bench.NotSettled, match="half against half"):
        scripted_injection(monkeypatch, phase)


def test_an_injected_run_that_holds_gives_its_phase(monkeypatch):
    phase = [-8.0e-12, -9.0e-12, -9.5e-12, -9.52e-12, -9.50e-12, -9.51e-12, -9.52e-12, -9.50e-12]
    run = scripted_injection(monkeypatch, phase)
    assert run["phase"] == pytest.approx(-9.51e-12, abs=0.01e-12)
    assert run["detuning"] == pytest.approx(0.52e9 * bench.LOCK_OFFSET, rel=1e-9)


def test_the_loop_bench_still_reads_a_run_that_has_not_settled_as_a_bench_error():
    assert issubclass(bench.NotSettled, bench.BenchError) and issubclass(bench.NoOperatingPoint, bench.BenchError)
