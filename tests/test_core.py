import numpy as np
import pytest

from napec import core, spice


def fake_runs(monkeypatch, outcomes):
    """spice.run stand-in: each outcome is 'ok', 'stall' (timestep too small) or 'error'."""
    decks = []

    def run(folder, name, deck, stop):
        decks.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        outcome = outcomes[len(decks) - 1]
        if outcome == "stall":
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4.1e-09\n")
            raise spice.SimulationError(f"{name}: ngspice exit 1")
        if outcome == "error":
            (folder / f"{name}.log").write_text("Error on line 3\n")
            raise spice.SimulationError(f"{name}: ngspice exit 1")
        return "log"

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_stall_is_repeated_at_the_next_step(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["stall", "ok"])
    log, stop = core.run_stepped(tmp_path, "loop", lambda step: (f"step {step}", 2e-9), [2.5e-12, 2.25e-12])
    assert (log, stop) == ("log", 2e-9)
    assert decks == ["step 2.5e-12", "step 2.25e-12"]


def test_other_errors_are_not_repeated(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["error", "ok"])
    with pytest.raises(spice.SimulationError):
        core.run_stepped(tmp_path, "loop", lambda step: (f"step {step}", 2e-9), [2.5e-12, 2.25e-12])
    assert len(decks) == 1


def test_last_step_stall_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, ["stall", "stall"])
    with pytest.raises(spice.SimulationError):
        core.run_stepped(tmp_path, "loop", lambda step: (f"step {step}", 2e-9), [2.5e-12, 2.25e-12])


def test_band_and_trim_levels():
    assert core.band_levels(3) == [1, 1, 1, 0, 0, 0, 0]
    assert core.trim_levels(0b1000000001) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        core.band_levels(8)
    with pytest.raises(ValueError):
        core.trim_levels(1024)


def test_reference_step_delays_later_edges_only():
    rises, falls = core.reference_edges(1e9, 20e-9, step_time=10e-9, step=62.5e-12)
    rises = np.array(rises)
    assert rises[0] >= 2 * core.RAMP
    early = rises[rises < 10e-9]
    late = rises[rises >= 10e-9]
    assert np.allclose(np.diff(early), 1e-9)
    assert np.allclose((late - 0.25e-9) % 1e-9, 62.5e-12, atol=1e-15)
    assert np.allclose(np.array(falls) - rises, 0.5e-9)
