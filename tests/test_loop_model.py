import numpy as np
import pytest

import loop
from napec.closed_loop import LoopError

FREF = 1e9
PERIOD = 1 / FREF
STEP = PERIOD / 16


def stepped_trace(residual, settled=10e-12, before=20, after=20):
    """Reference edges one period apart and a phase that drops by the step at the first stepped edge,
    then keeps residual of the error at each edge after it."""
    first = before * PERIOD + STEP
    edges = np.concatenate([np.arange(before) * PERIOD, first + np.arange(after) * PERIOD])
    error = np.concatenate([np.zeros(before), -STEP * residual ** np.arange(after)])
    return edges, settled + error, first


def test_step_settling_known_answer():
    # 1% left after one edge: the 10% crossing lies 0.909 of a period after the first stepped edge,
    # which is half a period and the step after the step instant
    edges, phase, first = stepped_trace(0.01)
    settled, settle = loop.step_settling(edges, phase, first, FREF)
    assert settled == pytest.approx(10e-12)
    expected = PERIOD / 2 + STEP + (1 - 0.1) / (1 - 0.01) * PERIOD
    assert settle == pytest.approx(expected, abs=1e-15)


def test_step_settling_slower_ring_settles_later():
    fast = loop.step_settling(*stepped_trace(0.01), FREF)[1]
    slow = loop.step_settling(*stepped_trace(0.5), FREF)[1]
    # 0.5 a cycle leaves 12.5% after three edges and 6.25% after four
    assert slow == pytest.approx(PERIOD / 2 + STEP + 3 * PERIOD + (0.125 - 0.1) / (0.125 - 0.0625) * PERIOD)
    assert slow > fast + 2 * PERIOD


def test_step_settling_needs_edges_before_the_step():
    edges, phase, first = stepped_trace(0.01, before=4)
    with pytest.raises(LoopError, match="before the step"):
        loop.step_settling(edges, phase, first, FREF)


def test_step_settling_missing_step_fails():
    edges, phase, first = stepped_trace(0.01)
    with pytest.raises(LoopError, match="never moves"):
        loop.step_settling(edges, np.full_like(phase, 10e-12), first, FREF)


def test_settle_error_against_the_transistors():
    assert loop.settle_error(1.2e-9, 1.0e-9) == pytest.approx(20.0)
    assert loop.settle_error(1.0e-9, 1.2e-9) == pytest.approx(100 * 0.2 / 1.2)


@pytest.mark.parametrize("model, transistor", [(None, 1e-9), (1e-9, None), (0.0, 1e-9), (1e-9, -1e-9)])
def test_settle_error_without_a_settling_time_fails(model, transistor):
    with pytest.raises(LoopError):
        loop.settle_error(model, transistor)


def test_model_parameters_carry_the_fits(tmp_path):
    from napec import spice
    corner = spice.Corner("tt", "tt", 0.7, 25, 1, 1, 1, tmp_path, tmp_path, tmp_path)
    fits = {"band": 3, "band_ratio": 1.09,
            "low": {"trim": 400, "frequency": 0.99e9}, "high": {"trim": 600, "frequency": 1.04e9},
            "middle": {"trim": 500, "frequency": 1.015e9}}
    pull = {"range": 7e8, "ranges": [6e8, 8e8], "cap": 11.5e-12}
    text = loop.model_parameters(corner, fits, pull, 20e-12, 10e-12, 30e-12)
    lines = {line.split()[0] + (" " + line.split()[1] if line.startswith("band") else ""): line.split("#")[0].split()
             for line in text.splitlines() if line.strip()}
    assert float(lines["band 3"][2]) == pytest.approx(0.99e9 + 0.25e6 * 112)
    assert float(lines["band 3"][3]) == pytest.approx(0.25e6)
    assert float(lines["band 4"][2]) == pytest.approx((0.99e9 + 0.25e6 * 112) / 1.09)
    assert float(lines["lock_range_hz"][1]) == pytest.approx(7e8)
    assert float(lines["pull_cap_s"][1]) == pytest.approx(11.5e-12)
    assert "600.0 and 800.0 MHz" in text
    assert float(lines["detector_split_s"][1]) == pytest.approx(10e-12)


def test_model_pull_is_the_mean_of_the_edge_runs():
    # a ring 0.5% slow held 10 ps late and one 0.5% fast held 10 ps early of a zero at 0 ps
    fits = {"edges": ({"share": -0.005, "phase": 10e-12}, {"share": 0.005, "phase": -16e-12})}
    mean, ranges = loop.model_pull(fits, 0.0, FREF)
    assert ranges[0] > ranges[1]
    assert mean == pytest.approx((ranges[0] + ranges[1]) / 2)


@pytest.mark.parametrize("frequency, outside", [(0.9985e9, False), (0.9983e9, True), (1.0011e9, False),
                                                (1.0013e9, True)])
def test_outside_quarter_reads_its_own_side(frequency, outside):
    # 0.64% held below fref and 0.48% above: quarters of 0.16% and 0.12%
    assert loop.outside_quarter({"frequency": frequency}, 1e9, (0.0064, 0.0048)) is outside
