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
