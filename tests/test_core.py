import numpy as np
import pytest

import loop
from napec import core


def test_band_and_trim_levels():
    assert core.band_levels(3) == [1, 1, 1, 0, 0, 0, 0]
    assert core.trim_levels(0b1000000001) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        core.band_levels(8)
    with pytest.raises(ValueError):
        core.trim_levels(1024)


def test_aligned_rises_meet_the_tap_edge_and_step_once():
    period = 1.25e-9
    buffer = 30e-12
    rises = np.array(loop.aligned_rises(3.1e-9, 1 / period, buffer, 60e-9, step_at=40e-9, step=period / 16))
    assert rises[0] + buffer == pytest.approx(3.1e-9)
    crossings = rises + buffer
    early, late = crossings[crossings < 40e-9], crossings[crossings >= 40e-9]
    assert np.allclose(np.diff(early), period) and np.allclose(np.diff(late), period)
    assert late[0] - early[-1] == pytest.approx(period + period / 16)
    assert rises[-1] <= 60e-9 < rises[-1] + period


def test_reference_pwl_centres_each_edge():
    period = 1e-9
    lines = loop.reference_pwl([2e-9, 3e-9], period, 0.7, 5e-9)
    values = [float(x) for x in lines[0][lines[0].index("(") + 1:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[1] == pytest.approx((2e-9 - core.EDGE / 2, 0.0))
    assert points[2] == pytest.approx((2e-9 + core.EDGE / 2, 0.7))
    assert points[3] == pytest.approx((2.5e-9 - core.EDGE / 2, 0.7))
    assert lines[1] == f"Rref ref_src ref_in {core.REF_OHMS}"


def test_first_fall_and_missing_edges():
    run = {"trim": 300, "falls": np.array([1.1e-9, 2.3e-9, 3.5e-9])}
    assert loop.first_fall(run) == (2, 3.5e-9)
    with pytest.raises(loop.LoopError):
        loop.first_fall({"trim": 300, "falls": np.array([1.1e-9])})
