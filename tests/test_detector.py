import re

import numpy as np
import pytest

from napec import detector
from napec.waves import MeasurementError

PS = 1e-12


def test_flip_between_known_steps():
    deltas = np.arange(-10, 10.5, 1.0) * PS
    decisions = (deltas > 2.3 * PS).astype(int)
    assert detector.flip_time(deltas, decisions) == pytest.approx(2.5 * PS, abs=1e-16)


def test_flip_in_either_order():
    deltas = np.arange(-8, 8.5, 0.5) * PS
    decisions = (deltas > -3.2 * PS).astype(int)
    forward = detector.flip_time(deltas, decisions)
    backward = detector.flip_time(deltas[::-1], decisions[::-1])
    shuffled = np.random.default_rng(4).permutation(deltas.size)
    assert forward == pytest.approx(-3.25 * PS, abs=1e-16)
    assert backward == forward
    assert detector.flip_time(deltas[shuffled], decisions[shuffled]) == forward


def test_offset_sign():
    # called late (q = 1) for crossings up to 2.5 ps ahead of the clock: positive offset
    deltas = np.arange(-10, 10.5, 1.0) * PS
    early_flip = (deltas > -2.7 * PS).astype(int)
    late_flip = (deltas > 4.2 * PS).astype(int)
    assert detector.offset_from_decisions(deltas, early_flip) == pytest.approx(2.5 * PS, abs=1e-16)
    assert detector.offset_from_decisions(deltas, late_flip) == pytest.approx(-4.5 * PS, abs=1e-16)


def test_one_stray_decision_is_tolerated():
    deltas = np.arange(-10, 10.5, 1.0) * PS
    decisions = (deltas > 0.5 * PS).astype(int)
    decisions[3] = 1
    assert detector.flip_time(deltas, decisions) == pytest.approx(0.5 * PS, abs=1e-16)


def test_tied_splits_are_averaged():
    deltas = np.arange(6) * PS
    decisions = np.array([0, 0, 1, 0, 1, 1])
    assert detector.flip_time(deltas, decisions) == pytest.approx(2.5 * PS, abs=1e-16)


@pytest.mark.parametrize("decisions", [
    [1] * 21,
    [0] * 21,
    [1] * 10 + [0] * 11,
    [0, 1] * 10 + [0],
    [0] * 10 + [2] + [1] * 10,
    [0] * 10 + [np.nan] + [1] * 10,
    [0] * 10 + ["x"] + [1] * 10,
    [0] * 10 + [1] * 10,
    [],
])
def test_bad_decisions_raise(decisions):
    deltas = np.arange(-10, 10.5, 1.0) * PS
    with pytest.raises(MeasurementError):
        detector.flip_time(deltas, decisions)


def test_repeated_crossing_time_raises():
    deltas = np.array([-2.0, -1.0, -1.0, 1.0, 2.0]) * PS
    with pytest.raises(MeasurementError):
        detector.flip_time(deltas, [0, 0, 1, 1, 1])


def test_worst_offset_keeps_sign_in_both_orders():
    assert detector.worst_offset([1.0, -2.5, 0.3]) == -2.5
    assert detector.worst_offset([-2.5, 1.0, 0.3]) == -2.5
    assert detector.worst_offset([2.5, -1.0]) == 2.5
    assert detector.worst_offset([-1.0, 2.5]) == 2.5
    for bad in ([], [1.0, np.nan]):
        with pytest.raises(MeasurementError):
            detector.worst_offset(bad)


def test_read_decisions_from_a_wave():
    vdd = 0.7
    t = np.linspace(0, 4e-9, 4001)
    q = np.where((t > 1e-9) & (t < 3e-9), vdd, 0.0)
    levels = detector.read_decisions(t, q, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], vdd)
    assert list(levels) == [0, 1, 1, 0]


def test_read_decisions_rejects_unresolved_and_outside():
    vdd = 0.7
    t = np.linspace(0, 2e-9, 2001)
    q = np.full_like(t, vdd / 2)
    with pytest.raises(MeasurementError):
        detector.read_decisions(t, q, [1e-9], vdd)
    with pytest.raises(MeasurementError):
        detector.read_decisions(t, np.zeros_like(t), [3e-9], vdd)
    with pytest.raises(MeasurementError):
        detector.read_decisions(t, np.zeros_like(t), [], vdd)


def test_interleave_alternates_ends():
    assert list(detector._interleave([1, 2, 3, 4, 5])) == [1, 5, 2, 4, 3]


# one deck for the nominal detector and its drawn copies

BBPD = """.subckt bbpd tp tn clk q vdd vss
Nt1 tail clk vss vss nmos_rvt l=20n nfin=12 $ wide tail
Ctail tail vss {1f*cscale*wscale}
.ends"""


def test_drawn_copy_is_renamed_and_drawn():
    block = detector.mismatched_copy(BBPD, "bbpd")
    lines = block.splitlines()
    assert lines[0] == ".subckt bbpd_mc tp tn clk q vdd vss"
    assert lines[1].startswith("Nt1 tail clk vss vss nmos_rvt l=20n nfin=12 delvtrand={agauss(0,0.015,1)}")
    assert lines[1].endswith("$ wide tail")
    assert lines[2] == BBPD.splitlines()[2]
    assert lines[3] == ".ends"


def test_netlist_holds_nominal_and_drawn_cells(tmp_path):
    from napec.spice import Corner
    (tmp_path / "netlist.sp").write_text("* no cells\n")
    (tmp_path / "header.sp").write_text("* tt\n.option seed=1\n")
    corner = Corner(name="tt", process="tt", vdd=0.7, temp=25.0, cscale=1.0, rscale=1.0, wscale=1.0,
                    folder=tmp_path, header=tmp_path / "header.sp", netlist=tmp_path / "netlist.sp")
    text = detector.detector_netlist(corner)
    for cell in detector.CELLS:
        assert len(re.findall(rf"^\.subckt {cell}\s", text, re.MULTILINE)) == 1
    for cell in detector.MISMATCHED:
        assert len(re.findall(rf"^\.subckt {cell}_mc\s", text, re.MULTILINE)) == 1
    nominal = detector._subckt(text, "bbpd")
    assert "delvtrand" not in nominal
    drawn = detector._subckt(text, "bbpd_mc")
    transistors = [line for line in drawn.splitlines() if line.startswith("N")]
    assert transistors and all("delvtrand" in line for line in transistors)


def test_missing_cell_raises():
    with pytest.raises(detector.spice.SimulationError):
        detector._subckt(BBPD, "refbuf")


def test_warm_up_goes_ahead_of_every_copy():
    shifts = np.array([[1.0, 2.0], [3.0, 4.0]]) * PS
    out = detector.with_warm_up(shifts)
    assert out.shape == (2, detector.WARM_UP + 2)
    assert np.all(out[:, detector.WARM_UP:] == shifts)
    assert np.all(out[0, :detector.WARM_UP] == out[1, :detector.WARM_UP])
    assert np.all(np.abs(out[:, :detector.WARM_UP]) >= 20 * PS)


def test_copies_get_their_own_taps_and_only_drawn_ones_the_suffix():
    nominal = detector.copy_lines(0, np.zeros(3), 1e9, 0.7)
    drawn = detector.copy_lines(4, np.zeros(3), 1e9, 0.7)
    assert any(line.startswith("Xbbpd0 tp0 tn0 clk0 q0 vdd vss bbpd") and not line.endswith("_mc")
               for line in nominal)
    assert "Xbbpd4 tp4 tn4 clk4 q4 vdd vss bbpd_mc" in drawn
    assert "Xbuf4 ref_in4 refp4 refn4 vdd vss refbuf_mc" in drawn
    assert "Rref4 ref_src ref_in4 100" in drawn
    assert not any("_mc" in line for line in nominal)


def tap_corners(lines, name):
    source = next(line for line in lines if line.startswith(name))
    values = [float(v) for v in source[source.index("(") + 1:source.index(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_tap_shift_moves_only_its_own_cycle():
    fref = 1e9
    base = detector.copy_lines(1, np.zeros(3), fref, 0.405)
    moved = detector.copy_lines(1, np.array([0.0, 5 * PS, 0.0]), fref, 0.405)
    t0, v0 = tap_corners(base, "Vtp1")
    t1, v1 = tap_corners(moved, "Vtp1")
    assert np.all(v0 == v1)
    assert np.count_nonzero(np.abs(t1 - t0) > 1e-15) == 4
    assert np.allclose((t1 - t0)[np.abs(t1 - t0) > 1e-15], 5 * PS, rtol=0, atol=1e-16)
    assert v1.min() == 0.0 and v1.max() == 0.405

    # tp falls faster than tn rises, and the pair crosses at half the swing on the shifted instant
    tn_t, tn_v = tap_corners(moved, "Vtn1")
    centre = detector.RAMP + 1.25e-9 + detector.REF_EDGE / 2 + 5 * PS
    assert np.interp(centre, t1, v1) == pytest.approx(0.2025, abs=1e-6)
    assert np.interp(centre, tn_t, tn_v) == pytest.approx(0.2025, abs=1e-6)
    slope_tp = abs(np.interp(centre + PS, t1, v1) - np.interp(centre - PS, t1, v1))
    slope_tn = abs(np.interp(centre + PS, tn_t, tn_v) - np.interp(centre - PS, tn_t, tn_v))
    assert slope_tp / slope_tn == pytest.approx(detector.TAP_RISE_RAMP / detector.TAP_FALL_RAMP, rel=1e-6)


def make_corner(folder, process="tt", vdd=0.7):
    from napec.spice import Corner
    (folder / "netlist.sp").write_text("* no cells\n")
    (folder / "header.sp").write_text(f"* {process}\n.option seed=1\n")
    return Corner(name=process, process=process, vdd=vdd, temp=25.0, cscale=1.0, rscale=1.0, wscale=1.0,
                  folder=folder, header=folder / "header.sp", netlist=folder / "netlist.sp")


def test_tap_level_follows_the_process(tmp_path):
    assert detector.tap_level(make_corner(tmp_path, "tt")) == 0.405
    assert detector.tap_level(make_corner(tmp_path, "ss", 0.665)) == 0.418
    assert detector.tap_level(make_corner(tmp_path, "ff", 0.735)) == 0.400
    with pytest.raises(detector.spice.SimulationError):
        detector.tap_level(make_corner(tmp_path, "nokit"))
    with pytest.raises(detector.spice.SimulationError):
        detector.tap_level(make_corner(tmp_path, "tt", 0.3))


def test_deck_taps_swing_to_vring(tmp_path):
    corner = make_corner(tmp_path, "ss", 0.665)
    deck, _, _ = detector.detector_deck(corner, np.zeros((detector.SEEDS + 1, 2)), 1e9)
    lines = deck.splitlines()
    assert "Vsink sink 0 0.2090" in lines
    for index in (0, detector.SEEDS):
        _, levels = tap_corners(lines, f"Vtp{index} ")
        assert set(levels) == {0.0, 0.418}
    assert "Vvdd vdd 0 PWL(0 0 5.000e-10 0.665)" in lines


def test_deck_needs_one_row_a_copy(tmp_path):
    corner = make_corner(tmp_path)
    deck, stop, shifts = detector.detector_deck(corner, np.zeros((detector.SEEDS + 1, 4)), 1e9)
    assert shifts.shape == (detector.SEEDS + 1, detector.WARM_UP + 4)
    assert stop == pytest.approx(detector.RAMP + (detector.WARM_UP + 5) * 1e-9)
    assert deck.count("Xbbpd") == detector.SEEDS + 1
    with pytest.raises(detector.spice.SimulationError):
        detector.detector_deck(corner, np.zeros((3, 4)), 1e9)


def test_fine_centre_from_the_coarse_flip():
    shifts = np.arange(-12, 12.1, 3) * PS
    lag = -21 * PS
    deltas = shifts + lag
    decisions = (deltas > -19.4 * PS).astype(int)
    # flip at -19.5 ps of crossing time, which is 1.5 ps of shift
    assert detector.fine_centres(deltas, decisions, shifts) == pytest.approx(1.5 * PS, abs=1e-16)
    wobbly = deltas + np.where(np.arange(shifts.size) % 2, 1.5 * PS, 0.0)
    with pytest.raises(MeasurementError):
        detector.fine_centres(wobbly, decisions, shifts)


# decisions read from waves with known crossings

def filtered(t, points, tau):
    source = np.interp(t, *zip(*points))
    out = np.empty_like(source)
    out[0] = source[0]
    share = 1 - np.exp(-(t[1] - t[0]) / tau)
    for k in range(1, t.size):
        out[k] = out[k - 1] + (source[k - 1] - out[k - 1]) * share
    return out


def copy_waves(corner, shifts, decided, level, fref=1e9, drop=None, tau=22 * PS):
    period = 1 / fref
    vdd = corner.vdd
    clock = [detector.RAMP + (k + 0.25) * period + detector.REF_EDGE / 2 for k in range(len(shifts))]
    stop = detector.RAMP + (len(shifts) + 1) * period
    t = np.arange(0, stop, 0.25 * PS)
    ref = [(0.0, 0.0)]
    for k, middle in enumerate(clock):
        if k == drop:
            continue
        rise = middle - detector.REF_EDGE / 2
        ref += [(rise, 0.0), (rise + detector.REF_EDGE, vdd), (rise + period / 2, vdd),
                (rise + period / 2 + detector.REF_EDGE, 0.0)]
    tp_points, tn_points = detector.tap_sources(shifts, fref, level)
    refp = np.interp(t, *zip(*ref))
    tp, tn = filtered(t, tp_points, tau), filtered(t, tn_points, tau)
    q = np.zeros_like(t)
    # the latch sets q 0.15 of a period after its clock edge and holds it until the next decision
    for middle, value in zip(clock, decided):
        q[(t > middle + 0.15 * period) & (t < middle + 1.15 * period)] = value * vdd
    index = 3
    data = {"time": t, f"refp{index}": refp, f"refn{index}": vdd - refp, f"tp{index}": tp,
            f"tn{index}": tn, f"q{index}": q}
    return data, index


SHIFTS = np.array([-60, 60, -7.5, 4.0, 11.0, -2.0]) * PS
DECIDED = [0, 1, 0, 1, 1, 0]


def test_copy_decisions_known_crossings(tmp_path):
    corner = make_corner(tmp_path, "ss", 0.665)
    data, index = copy_waves(corner, SHIFTS, DECIDED, 0.418)
    deltas, decisions, used = detector.copy_decisions(data, index, SHIFTS, corner, 1e9, "test")
    # the filtered pair crosses 19 ps behind its shift, under the 22 ps time constant because
    # the ramps last only about two of it
    lag = deltas - SHIFTS[detector.WARM_UP:]
    assert np.ptp(lag) < 0.05 * PS and lag[0] == pytest.approx(19 * PS, abs=1 * PS)
    assert list(decisions) == DECIDED[detector.WARM_UP:]
    assert np.all(used == SHIFTS[detector.WARM_UP:])


def test_copy_decisions_rejects_a_full_swing_tap(tmp_path):
    # a tap swinging to vdd - 50 mV has a fast edge against the vring thresholds
    corner = make_corner(tmp_path, "ss", 0.665)
    data, index = copy_waves(corner, SHIFTS, DECIDED, 0.615)
    with pytest.raises(MeasurementError, match="tap-like"):
        detector.copy_decisions(data, index, SHIFTS, corner, 1e9, "test")


def test_copy_decisions_rejects_a_missing_clock_edge(tmp_path):
    corner = make_corner(tmp_path, "tt")
    data, index = copy_waves(corner, SHIFTS, DECIDED, 0.405, drop=4)
    with pytest.raises(MeasurementError):
        detector.copy_decisions(data, index, SHIFTS, corner, 1e9, "test")


def test_copy_decisions_rejects_a_slow_tap(tmp_path):
    corner = make_corner(tmp_path, "tt")
    data, index = copy_waves(corner, SHIFTS, DECIDED, 0.405, tau=44 * PS)
    with pytest.raises(MeasurementError):
        detector.copy_decisions(data, index, SHIFTS, corner, 1e9, "test")


def test_edge_time_of_known_ramps():
    t = np.arange(0, 2e-9, 0.5 * PS)
    fall = np.interp(t, [0, 0.5e-9, 0.6e-9, 1.2e-9, 1.25e-9], [0.4, 0.4, 0.0, 0.0, 0.4])
    assert detector.edge_time(t, fall, 0.4, "fall", "test") == pytest.approx(60 * PS, abs=0.01 * PS)
    assert detector.edge_time(t, fall, 0.4, "rise", "test") == pytest.approx(30 * PS, abs=0.01 * PS)
    with pytest.raises(MeasurementError):
        detector.edge_time(t, np.zeros_like(t), 0.4, "fall", "test")


def test_copy_decisions_read_the_final_value_of_a_late_reversal(tmp_path):
    corner = make_corner(tmp_path, "ss", 0.665)
    data, index = copy_waves(corner, SHIFTS, DECIDED, 0.418)
    # near its split the latch set q at 0.15 of a period and reset it at 0.4 (ss, 0.8 GHz)
    period = 1e-9
    middle = detector.RAMP + (3 + 0.25) * period + detector.REF_EDGE / 2
    t = data["time"]
    q = data[f"q{index}"]
    q[(t > middle + 0.15 * period) & (t < middle + 0.4 * period)] = corner.vdd
    q[(t >= middle + 0.4 * period) & (t < middle + 1.15 * period)] = 0.0
    _, decisions, _ = detector.copy_decisions(data, index, SHIFTS, corner, 1e9, "test")
    assert decisions[3 - detector.WARM_UP] == 0
