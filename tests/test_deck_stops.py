import re

import numpy as np
import pytest

import loop
import model as model_package  # noqa: F401
import polarity
from napec import detector, ringdeck, spice

# a reference whose period has many digits
FREF = 0.93e9


class Recorded(Exception):
    pass


@pytest.fixture
def decks(monkeypatch):
    """Every deck handed to ngspice, with the stop that its run is checked against, in place of the run."""
    seen = []

    def run(folder, name, deck, stop_time):
        seen.append((name, deck, stop_time))
        raise Recorded(name)

    monkeypatch.setattr(spice, "run", run)
    return seen


def printed_stop(deck):
    runs = re.findall(r"^\.tran\s+\S+\s+(\S+)", deck, flags=re.MULTILINE | re.IGNORECASE)
    assert len(runs) == 1, runs
    return float(runs[0])


def corner(tmp_path, process="tt"):
    (tmp_path / "header.sp").write_text("* header\n.option seed=1\n")
    (tmp_path / "cells.sp").write_text("* cells\n")
    return spice.Corner(process, process, 0.7, 25.0, 1.0, 1.0, 1.0, tmp_path, tmp_path / "header.sp",
                        tmp_path / "cells.sp", {"fref_ghz": str(FREF / 1e9)})


def ring_state():
    state = {node: 0.2 for node in ringdeck.state_nodes()}
    state.update({"xcore.vbp": 0.28, "xcore.vring": 0.41})
    return state


def fit(trim=500):
    return {"band": 3, "trim": trim, "frequency": 1.02 * FREF, "vring": 0.41, "last_fall": -0.2e-9,
            "state": ring_state(), "end": 0.41}


def assert_reaches(seen, count=1):
    assert len(seen) >= count
    for name, deck, stop in seen:
        assert printed_stop(deck) == stop, name
        spice.require_end({"time": np.array([0.0, printed_stop(deck)])}, stop, name)


def test_buffer_deck_prints_the_stop_it_checks(tmp_path, decks):
    with pytest.raises(Recorded):
        loop.buffer_delay(corner(tmp_path), FREF, tmp_path, [])
    assert_reaches(decks)
    # six periods, not the four-digit text of an unrounded stop
    assert decks[0][2] == pytest.approx(6 / FREF, rel=1e-3)


def test_buffer_deck_stop_at_a_reference_end(tmp_path):
    deck, stop = loop.buffer_deck(corner(tmp_path), 1.0e9)
    assert stop == 6e-9 and printed_stop(deck) == stop


def test_fit_decks_print_the_stop_they_check(tmp_path, decks):
    for judged in (True, False):
        with pytest.raises(Recorded):
            loop.fit_window(corner(tmp_path), FREF, "", 3, 500, 0.28, 0.41, None, 0, tmp_path, [], judged)
    assert_reaches(decks, 2)


def test_free_running_deck_prints_the_stop_it_checks(tmp_path, decks):
    with pytest.raises(Recorded):
        loop.free_wave(corner(tmp_path), fit(), tmp_path, [], ["xcore.t0", "xcore.vring"])
    assert_reaches(decks)


def loop_fits():
    return {"band": 3, "nodes": ["xcore.t0", "xcore.vring"], "low": fit(480), "high": fit(640), "tracked": 561.3,
            "gain": 0.26e6, "band_ratio": 1.09, "free": 470.0}


def test_ten_cycle_and_phase_step_decks_print_the_stop_they_check(tmp_path, decks):
    with pytest.raises(Recorded):
        loop.ten_cycle_run(corner(tmp_path), FREF, loop_fits(), "low", 29e-12, tmp_path, [])
    with pytest.raises(Recorded):
        loop.step_run(corner(tmp_path), FREF, loop_fits(), fit(561), 29e-12, tmp_path, [])
    assert_reaches(decks, 2)
    # the phase-step run alone saves every tap
    probes = [next(line for line in deck.splitlines() if line.startswith("wrdata")) for _, deck, _ in decks]
    assert "v(xcore.t15)" in probes[-1] and "v(xcore.t15)" not in probes[0]


def test_settling_deck_prints_the_stop_it_checks(tmp_path, decks):
    with pytest.raises(Recorded):
        loop.settling_run(corner(tmp_path), FREF, loop_fits(), 0.7 * FREF, tmp_path, [], 1)
    assert_reaches(decks)


def model_bench():
    return loop.model_bench()


def test_model_bench_decks_print_the_stop_they_check(tmp_path, decks):
    bench = model_bench()
    with pytest.raises(Recorded):
        bench.ring_window(corner(tmp_path), "", "fit", 3, 400, ring_state(), 2, 1.02 * FREF, 1.1, tmp_path, [])
    with pytest.raises(Recorded):
        bench.block_delays(corner(tmp_path), FREF, 0.41, tmp_path, [])
    assert_reaches(decks, 2)


def test_polarity_decks_print_the_stop_they_check(tmp_path, decks, monkeypatch):
    monkeypatch.setattr(polarity, "core_nodes", lambda netlist: ["xcore.t0"])
    with pytest.raises(Recorded):
        polarity.search_run(corner(tmp_path), FREF, "", {"vbp": 0.28}, 3, 500, tmp_path, [])
    with pytest.raises(Recorded):
        polarity.sweep_run(corner(tmp_path), FREF, "", 3, 500, ring_state(), tmp_path, [])
    assert_reaches(decks, 2)


def test_detector_deck_prints_the_stop_it_checks(tmp_path, monkeypatch):
    monkeypatch.setattr(detector, "detector_netlist", lambda corner: "* cells\n")
    deck, stop = detector.detector_deck(corner(tmp_path), FREF, 2.5e-12, 1)
    assert printed_stop(deck) == stop


@pytest.mark.parametrize("value", [0.0, -1e-9, float("nan"), float("inf")])
def test_deck_stop_rejects_a_stop_that_is_not_positive(value):
    with pytest.raises(spice.SimulationError):
        spice.deck_stop(value)


def test_time_text_reads_back_exactly():
    for value in (6 / FREF, spice.deck_stop(6 / FREF), 1e-13, 12.345678901234e-9):
        assert float(spice.time_text(value)) == value
    assert spice.deck_stop(6 / FREF) == 6.452e-9
    with pytest.raises(spice.SimulationError):
        spice.time_text(float("nan"))
