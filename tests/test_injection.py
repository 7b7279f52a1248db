import numpy as np
import pytest

import loop
from napec import injection
from napec.closed_loop import LoopError
from test_deck_stops import FREF, Recorded, assert_reaches, corner, decks, fit  # noqa: F401

PS = 1e-12


def test_a_run_losing_lock_fails():
    # ff, 1.0 GHz, 1.03% above fref: the phase rose 1.1 ps a cycle and its spread passed the old test
    phase = np.array([18.35, 19.42, 20.46, 21.55, 22.87]) * PS
    faults = injection.drift_faults(phase)
    assert len(faults) == 1 and "half against half" in faults[0]
    assert injection.halves(phase) == pytest.approx((22.21 - 18.885) * PS)


def test_a_flat_run_passes():
    assert injection.drift_faults(np.array([6.13, 6.14, 6.14, 6.14]) * PS) == []
    assert injection.drift_faults(np.full(6, 14.6 * PS)) == []


@pytest.mark.parametrize("slope", [0.06, -0.06])
def test_a_slow_drift_either_way_fails(slope):
    # halves two edges apart differ by twice the slope
    phase = (10 + slope * np.arange(4)) * PS
    assert injection.halves(phase) == pytest.approx(2 * slope * PS)
    assert len(injection.drift_faults(phase)) == 1


def test_the_agreement_is_a_tenth_of_a_ps():
    assert injection.AGREEMENT == pytest.approx(0.1 * PS)
    assert injection.drift_faults(np.array([10, 10, 10.09, 10.09]) * PS) == []
    assert len(injection.drift_faults(np.array([10, 10, 10.11, 10.11]) * PS)) == 1
    assert len(injection.drift_faults(np.array([10.11, 10.11, 10, 10]) * PS)) == 1


def test_fewer_than_four_edges_fail():
    faults = injection.drift_faults(np.full(3, 10 * PS))
    assert faults == ["3 judged edges, 4 needed"]
    assert injection.drift_faults(np.array([])) == ["0 judged edges, 4 needed"]


def test_an_odd_middle_edge_counts_in_neither_half():
    assert injection.halves(np.array([10, 11, 50, 10, 11]) * PS) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("phase", [[1e-11, float("nan"), 1e-11, 1e-11], [[1e-11, 1e-11], [1e-11, 1e-11]]])
def test_garbled_phases_raise(phase):
    with pytest.raises(LoopError):
        injection.drift_faults(np.array(phase))
    with pytest.raises(LoopError):
        injection.halves(np.array(phase))


def test_one_pull_in_for_both_benches():
    assert injection.PULL_IN_CYCLES >= 2 and injection.JUDGED_EDGES == 4


def test_injected_deck_runs_pull_in_and_four_judged_edges(tmp_path, decks):  # noqa: F811
    bench = loop.model_bench()
    for pull_in in (2, 6):
        with pytest.raises(Recorded):
            bench.injected_window(corner(tmp_path), "", fit(), FREF, 29e-12, tmp_path, [], "lock", pull_in)
    assert_reaches(decks, 2)
    # four more pull-in cycles lengthen the run by four reference periods
    assert decks[1][2] - decks[0][2] == pytest.approx(4 / FREF, rel=2e-3)


def injected_case(tmp_path, monkeypatch, slope):
    """The model bench's injected run on a written waveform whose tap phase moves slope a cycle."""
    bench = loop.model_bench()
    period = 1 / FREF
    ring = fit()
    buffer = 29e-12
    first = bench.first_fall(ring, period / 2 + buffer + bench.core.EDGE)

    def continued(folder, make, state, steps, log):
        deck, stop = make(steps[0])
        t = np.arange(0, stop + 1e-12, 0.5e-12)
        edges = first + period * np.arange(int((stop - first) / period) + 1)
        phase = 10 * PS + slope * np.arange(edges.size)
        # the reference difference rises through zero at each edge and the tap difference falls
        reference = np.zeros_like(t)
        tap = np.zeros_like(t)
        for edge, value in zip(edges, phase):
            reference += np.clip((t - edge) / 10e-12, -1, 1) * (np.abs(t - edge) < period / 4)
            tap -= np.clip((t - edge - value) / 30e-12, -1, 1) * (np.abs(t - edge - value) < period / 4)
        columns = [t, 0.2 + 0.1 * tap, 0.2 - 0.1 * tap, 0.35 + 0.3 * reference, 0.35 - 0.3 * reference,
                   np.full_like(t, 0.41)]
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "ring.txt", np.column_stack(columns))
        return ""

    monkeypatch.setattr(bench.ring_bench, "continued", continued)
    return bench, lambda: bench.injected_window(corner(tmp_path), "", ring, FREF, buffer, tmp_path, [], "lock",
                                                injection.PULL_IN_CYCLES)


def test_model_bench_injected_run_rising_a_ps_a_cycle_fails(tmp_path, monkeypatch):
    bench, run = injected_case(tmp_path, monkeypatch, 1.1 * PS)
    with pytest.raises(bench.BenchError, match="half against half"):
        run()


def test_model_bench_injected_run_that_holds_passes(tmp_path, monkeypatch):
    _, run = injected_case(tmp_path, monkeypatch, 0.0)
    result = run()
    assert result["phase"] == pytest.approx(10 * PS, abs=0.05 * PS) and abs(result["halves"]) < 0.01 * PS


# the core's split from displaced edges

def test_displaced_edges_move_single_edges_on_the_grid():
    rises = injection.displaced_rises(2e-9, 1e-9, 3, (4e-12, -4e-12))
    assert rises == pytest.approx([2e-9, 3e-9, 4e-9, 5e-9 + 4e-12, 6e-9 - 4e-12])
    default = injection.displaced_rises(0.0, 1e-9, 1)
    assert len(default) == 1 + len(injection.DISPLACEMENTS)
    assert sum(injection.DISPLACEMENTS) == pytest.approx(0.0)
    with pytest.raises(LoopError):
        injection.displaced_rises(0.0, 1e-9, 2, (0.3e-9,))
    with pytest.raises(LoopError):
        injection.displaced_rises(0.0, 1e-9, 0)


def test_split_phase_known_answer_and_sign():
    phases = np.array([-4.0, 2.0, -1.0, 0.5, 3.0, -2.5]) * PS
    # late (1) from 0.5 ps on: the split lies midway between -1 and 0.5
    late = (phases >= 0.4 * PS).astype(int)
    assert injection.split_phase(phases, late) == pytest.approx(-0.25 * PS)
    assert injection.split_phase(phases[::-1], late[::-1]) == pytest.approx(-0.25 * PS)
    # swapped decisions have no clean split
    with pytest.raises(LoopError):
        injection.split_phase(phases, 1 - late)


def test_split_phase_keeps_the_first_of_a_shared_phase():
    phases = np.array([-3.0, -1.0, -1.0, 1.0, 2.0]) * PS
    assert injection.split_phase(phases, [0, 0, 1, 1, 1]) == pytest.approx(0.0)


@pytest.mark.parametrize("phases, decisions", [([0.0, 1e-12, 2e-12], [0, 1]), ([0.0, np.nan, 2e-12, 3e-12], [0, 0, 1, 1]),
                                               ([0.0, 1e-12, 2e-12, 3e-12], [0, 2, 1, 1]),
                                               ([0.0, 1e-12], [0, 1])])
def test_split_phase_refuses_missing_or_garbled_input(phases, decisions):
    with pytest.raises(LoopError):
        injection.split_phase(phases, decisions)
