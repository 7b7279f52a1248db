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
    assert np.allclose(np.sort(detector.fine_order()), np.sort(detector.FINE))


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


def test_nominal_cells_merge_while_drawn_copies_keep_every_instance(tmp_path):
    from napec.spice import Corner
    (tmp_path / "netlist.sp").write_text("* no cells\n")
    (tmp_path / "header.sp").write_text("* tt\n.option seed=1\n")
    corner = Corner(name="tt", process="tt", vdd=0.7, temp=25.0, cscale=1.0, rscale=1.0, wscale=1.0,
                    folder=tmp_path, header=tmp_path / "header.sp", netlist=tmp_path / "netlist.sp")
    text = detector.detector_netlist(corner)
    drawn_source = detector.CIRCUITS / "bbpd.sp"
    instances = [line for line in drawn_source.read_text().splitlines() if re.match(r"\s*N\w*\s", line)]

    def transistors(cell):
        return [line for line in detector._subckt(text, cell).splitlines() if re.match(r"\s*N\w*\s", line)]

    assert len(transistors("bbpd_mc")) == len(instances)
    merged = transistors("bbpd")
    assert len(merged) < len(instances)
    assert sum(float(re.search(r"\bm=(\S+)", line).group(1)) if " m=" in line else 1.0 for line in merged) \
        == len(instances)


def test_missing_cell_raises():
    with pytest.raises(detector.spice.SimulationError):
        detector._subckt(BBPD, "refbuf")


def test_warm_up_swings_to_both_sides():
    warm = detector.warm_up_shifts()
    assert warm.shape == (detector.WARM_UP,)
    assert np.all(np.abs(warm) >= 20 * PS)
    assert warm.min() < 0 < warm.max()


def test_copies_get_their_own_taps_and_only_drawn_ones_the_suffix():
    cycles = detector.cycle_count()
    nominal = detector.copy_lines(0, 1e9, 0.405, 0.7, cycles)
    drawn = detector.copy_lines(4, 1e9, 0.405, 0.7, cycles)
    assert "Xbbpd0 tp0 tn0 s0 clk0 q0 vdd vss bbpd" in nominal
    assert "Xbbpd4 tp4 tn4 s4 clk4 q4 vdd vss bbpd_mc" in drawn
    assert "Xfront4 tp4 tn4 sb4 clkb4 vdd vss bbfront_mc" in drawn
    assert "Xbuf4 ref_in4 vdd refp4 refn4 a4 pulse4 vdd vss refbuf_mc" in drawn
    assert "Xclk4 a4 s4 sb4 clk4 clkb4 vdd vss bbclk_mc" in drawn
    # the copy's own pulse switches its own pair, and the switch is not drawn
    assert "Xinj4 pulse4 tp4 tn4 vss inj" in drawn
    assert "Rref4 ref_src ref_in4 100" in drawn
    assert not any("_mc" in line for line in nominal)
    # each copy moves its own shift node by its own decision
    assert "Bsh4 0 sh4 I = 1.000e-03 * v(rate) * (v(q4) > 0.3500 ? -1 : 1)" in drawn
    assert any(line.startswith("Btp4 tp_src4 0 V = pwl(time - (v(sh4) + v(shift))") for line in drawn)


def source_points(lines, name):
    """Times and levels of a PWL source line or of a behavioural source's pwl."""
    first = next(index for index, line in enumerate(lines) if line.startswith(name))
    if "pwl(time" in lines[first]:
        text = ""
        for line in lines[first + 1:]:
            if not line.startswith("+"):
                break
            text += line[1:].strip()
        values = [float(value) for value in text.rstrip(")").split(",")]
    else:
        source = lines[first]
        values = [float(value) for value in source[source.index("(") + 1:source.index(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_behavioural_tap_plays_the_unshifted_wave():
    fref, high = 1e9, 0.405
    cycles = detector.cycle_count()
    lines = detector.copy_lines(2, fref, high, 0.7, cycles)
    tp, tn = detector.tap_sources(np.zeros(cycles), fref, high)
    for name, points in (("Btp2", tp), ("Btn2", tn)):
        times, levels = source_points(lines, name)
        assert np.allclose(times[1:-1], [t for t, _ in points], rtol=0, atol=1e-18)
        assert np.allclose(levels[1:-1], [v for _, v in points], rtol=0, atol=1e-5)
        assert np.all(np.diff(times) > 0)
        # held flat well beyond both ends of the run, whatever the shift
        assert levels[0] == levels[1] and levels[-1] == levels[-2]
        assert times[0] < -0.5e-9 and times[-1] > detector.RAMP + (cycles + 0.5) / fref + 1e-9
    assert "(v(sh2) + v(shift)) * 1.000e-10" in lines[[line.startswith("Btp2") for line in lines].index(True)]


def test_tap_shift_moves_only_its_own_cycle():
    fref = 1e9
    base = detector.tap_sources(np.zeros(3), fref, 0.405)[0]
    moved = detector.tap_sources(np.array([0.0, 5 * PS, 0.0]), fref, 0.405)[0]
    t0, v0 = np.array(base).T
    t1, v1 = np.array(moved).T
    assert np.all(v0 == v1)
    assert np.count_nonzero(np.abs(t1 - t0) > 1e-15) == 4
    assert np.allclose((t1 - t0)[np.abs(t1 - t0) > 1e-15], 5 * PS, rtol=0, atol=1e-16)
    assert v1.min() == 0.0 and v1.max() == 0.405

    # tp falls faster than tn rises, and the pair crosses at half the swing on the shifted instant
    tn_t, tn_v = np.array(detector.tap_sources(np.array([0.0, 5 * PS, 0.0]), fref, 0.405)[1]).T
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
    deck, _ = detector.detector_deck(corner, 1e9)
    lines = deck.splitlines()
    assert not any("sink" in line for line in lines)
    for index in (0, detector.SEEDS):
        _, levels = source_points(lines, f"Btp{index} ")
        assert set(levels) == {0.0, 0.418}
    assert "Vvdd vdd 0 PWL(0 0 5.000e-10 0.665)" in lines
    assert "Bsh0 0 sh0 I = 1.000e-03 * v(rate) * (v(q0) > 0.3325 ? -1 : 1)" in lines


def test_deck_runs_every_cycle_for_every_copy(tmp_path):
    corner = make_corner(tmp_path)
    deck, stop = detector.detector_deck(corner, 1e9)
    cycles = detector.WARM_UP + detector.SEARCH_CYCLES + detector.FINE.size
    assert detector.cycle_count() == cycles
    # the last decision is read 0.9 of a period after the last clock edge
    assert stop == pytest.approx(detector.RAMP + (cycles + 0.5) * 1e-9)
    assert deck.count("Xbbpd") == detector.SEEDS + 1
    times, levels = source_points(deck.splitlines(), "Vref ")
    assert np.count_nonzero(np.diff(levels) > 0) == cycles
    assert "rusage time tranpoints" in deck
    alone, _ = detector.detector_deck(corner, 1e9, copies=1)
    assert alone.count("Xbbpd") == 1 and "Btp1" not in alone
    with pytest.raises(detector.spice.SimulationError):
        detector.detector_deck(corner, 1e9, copies=0)


# search and fine sweep

def test_search_halves_down_to_the_fine_step():
    start, moves = detector.search_moves()
    low, high = detector.SEARCH
    assert start == pytest.approx((low + high) / 2)
    assert moves.size == detector.SEARCH_CYCLES
    assert np.allclose(moves[1:] / moves[:-1], 0.5)
    # the final interval is one fine step wide, and the fine sweep straddles its middle
    assert 2 * moves[-1] == pytest.approx(detector.FINE_STEP)
    assert np.allclose(np.sort(detector.FINE), (np.arange(8) - 3.5) * detector.FINE_STEP)
    assert low < -5 * PS and high > 40 * PS


def test_planned_shifts_known_walk():
    # late, early, late, late, early, early, late from the middle of -12 to +52 ps
    shifts = detector.planned_shifts([1, 0, 1, 1, 0, 0, 1]) / PS
    assert np.allclose(shifts[:7], [20, 4, 12, 8, 6, 7, 7.5])
    centre = 7.25
    assert np.allclose(shifts[7:], centre + np.array([-1.75, 1.75, -1.25, 1.25, -0.75, 0.75, -0.25, 0.25]))


def test_planned_shifts_at_both_ends():
    low = detector.planned_shifts([1] * 7) / PS
    high = detector.planned_shifts([0] * 7) / PS
    assert np.allclose(low[:7], [20, 4, -4, -8, -10, -11, -11.5])
    assert np.allclose(high[:7], [20, 36, 44, 48, 50, 51, 51.5])
    assert np.mean(low[7:]) == pytest.approx(-11.75)
    assert np.mean(high[7:]) == pytest.approx(51.75)


@pytest.mark.parametrize("flip", [-11.6, -3.3, 7.1, 15.0, 21.8, 29.26, 51.6])
def test_search_brackets_any_flip_in_its_range(flip):
    # a detector that calls every crossing past the flip late
    decisions = []
    for _ in range(detector.SEARCH_CYCLES):
        shift = detector.planned_shifts(decisions + [0] * (detector.SEARCH_CYCLES - len(decisions)))[len(decisions)]
        decisions.append(int(shift / PS > flip))
    fine = detector.planned_shifts(decisions)[detector.SEARCH_CYCLES:]
    assert abs(np.mean(fine) / PS - flip) <= 0.25 + 1e-9
    found = detector.flip_time(fine, (fine / PS > flip).astype(int)) / PS
    assert abs(found - flip) <= 0.25 + 1e-9


@pytest.mark.parametrize("decisions", [[1] * 6, [1] * 8, [0, 1, 2, 0, 1, 0, 1], [0, 1, np.nan, 0, 1, 0, 1],
                                       [0, 1, "x", 0, 1, 0, 1], []])
def test_planned_shifts_reject_garbled_decisions(decisions):
    with pytest.raises(MeasurementError):
        detector.planned_shifts(decisions)


def sweep(flip, lag=-11 * PS, search=None):
    """Crossing times and decisions of a detector with a clean flip at crossing time flip."""
    decisions = []
    for cycle in range(detector.SEARCH_CYCLES):
        padded = decisions + [0] * (detector.SEARCH_CYCLES - cycle)
        delta = detector.planned_shifts(padded)[cycle] + lag
        decisions.append(int(delta > flip) if search is None else search[cycle])
    deltas = detector.planned_shifts(decisions) + lag
    return deltas, np.concatenate((decisions, (deltas[detector.SEARCH_CYCLES:] > flip).astype(int)))


def test_copy_flip_known_offset():
    deltas, decisions = sweep(10.9 * PS)
    offset, fine_deltas, fine_decisions, spread = detector.copy_flip(deltas, decisions, "test")
    assert abs(offset / PS + 10.9) <= 0.25
    assert spread < 1e-3 * PS
    assert fine_deltas.size == detector.FINE.size
    assert 0 < fine_decisions.sum() < fine_decisions.size
    # the flip is placed between the fine points on each side of it
    assert offset == pytest.approx(-detector.flip_time(fine_deltas, fine_decisions))


def test_copy_flip_rejects_crossings_off_the_plan():
    deltas, decisions = sweep(10.9 * PS)
    # one search decision read the other way from the one that moved the shift
    flipped = decisions.copy()
    flipped[3] = 1 - flipped[3]
    with pytest.raises(MeasurementError, match="plan"):
        detector.copy_flip(deltas, flipped, "test")
    strayed = deltas.copy()
    strayed[9] += 0.45 * PS
    with pytest.raises(MeasurementError, match="plan"):
        detector.copy_flip(strayed, decisions, "test")
    # a search crossing pulled by the switch is allowed more than a fine one
    pulled = deltas.copy()
    pulled[0] -= 0.7 * PS
    assert detector.copy_flip(pulled, decisions, "test")[0] == pytest.approx(detector.copy_flip(deltas, decisions,
                                                                                                "test")[0])
    pulled[0] -= 1.0 * PS
    with pytest.raises(MeasurementError, match="plan"):
        detector.copy_flip(pulled, decisions, "test")


def test_copy_flip_rejects_a_flip_outside_the_fine_sweep():
    # a search misled by a stray decision leaves the fine sweep all early
    deltas, decisions = sweep(10.9 * PS, search=[1, 1, 0, 0, 0, 0, 0])
    decisions[detector.SEARCH_CYCLES:] = 0
    with pytest.raises(MeasurementError):
        detector.copy_flip(deltas, decisions, "test")


def test_copy_flip_rejects_reversed_and_garbled_sweeps():
    deltas, decisions = sweep(10.9 * PS)
    reversed_fine = decisions.copy()
    reversed_fine[detector.SEARCH_CYCLES:] = 1 - reversed_fine[detector.SEARCH_CYCLES:]
    with pytest.raises(MeasurementError):
        detector.copy_flip(deltas, reversed_fine, "test")
    with pytest.raises(MeasurementError):
        detector.copy_flip(deltas[:-1], decisions[:-1], "test")
    broken = deltas.copy()
    broken[2] = np.nan
    with pytest.raises(MeasurementError):
        detector.copy_flip(broken, decisions, "test")


def test_evidence_lists_decisions_in_crossing_order():
    text = detector.evidence(np.array([2.0, -1.0, 0.5]) * PS, np.array([1, 0, 1]))
    assert text == "-1.00:0 0.50:1 2.00:1"


# the shift schedule shared by every copy

def window_integral(points, begin, end):
    times, levels = np.array(points).T
    grid = np.linspace(begin, end, 20001)
    return np.trapezoid(np.interp(grid, times, levels), grid)


@pytest.mark.parametrize("fref", [0.8e9, 0.9e9, 1.0e9])
def test_schedule_moves_each_search_cycle_by_its_step(fref):
    shift, rate = detector.schedule_sources(fref)
    _, moves = detector.search_moves()
    gain = detector.MOVE_SIEMENS / detector.SHIFT_FARADS / detector.SHIFT_VOLTS
    for cycle in range(detector.cycle_count() - 1):
        begin, end = detector.update_window(cycle, fref)
        moved = window_integral(rate, begin, end) * gain
        search = cycle - detector.WARM_UP
        expected = moves[search] if 0 <= search < detector.SEARCH_CYCLES else 0.0
        assert moved == pytest.approx(expected, abs=1e-4 * PS)
    # the fixed part holds each cycle's warm-up, search start or fine offset between the windows
    times, levels = np.array(shift).T
    start, _ = detector.search_moves()
    fixed = np.concatenate((detector.warm_up_shifts(), np.full(detector.SEARCH_CYCLES, start),
                            start + detector.fine_order()))
    for cycle, value in enumerate(fixed):
        middle = detector.RAMP + (cycle + 0.25 + 0.5) / fref
        assert np.interp(middle, times, levels) / detector.SHIFT_VOLTS == pytest.approx(value, abs=1e-6 * PS)


@pytest.mark.parametrize("fref", [0.8e9, 0.9e9, 1.0e9])
def test_shift_moves_only_while_both_taps_are_flat(fref):
    cycles = detector.cycle_count()
    tp, tn = detector.tap_sources(np.zeros(cycles), fref, 0.405)
    low, high = detector.SEARCH
    reach = max(abs(value) for value in detector.warm_up_shifts())
    for cycle in range(cycles - 1):
        begin, end = detector.update_window(cycle, fref)
        grid = np.linspace(begin, end, 201)
        for shift in (low - 2 * PS, high + 2 * PS, -reach, reach):
            for points in (tp, tn):
                times, levels = np.array(points).T
                played = np.interp(grid - shift, times, levels)
                assert np.ptp(played) == 0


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


SEARCH_DECIDED = [1, 0, 1, 1, 0, 0, 1]
PLANNED = detector.planned_shifts(SEARCH_DECIDED)
SHIFTS = np.concatenate((detector.warm_up_shifts(), PLANNED))
# a copy whose decisions flip at a shift of 7.25 ps
DECIDED = [0, 1] + SEARCH_DECIDED + list((PLANNED[detector.SEARCH_CYCLES:] > 7.25 * PS).astype(int))


def test_copy_decisions_known_crossings(tmp_path):
    corner = make_corner(tmp_path, "ss", 0.665)
    data, index = copy_waves(corner, SHIFTS, DECIDED, 0.418)
    deltas, decisions = detector.copy_decisions(data, index, corner, 1e9, "test")
    # the filtered pair crosses 19 ps behind its shift, under the 22 ps time constant because
    # the ramps last only about two of it
    lag = deltas - SHIFTS[detector.WARM_UP:]
    assert np.ptp(lag) < 0.05 * PS and lag[0] == pytest.approx(19 * PS, abs=1 * PS)
    assert list(decisions) == DECIDED[detector.WARM_UP:]

    offset, _, _, spread = detector.copy_flip(deltas, decisions, "test")
    assert spread < 0.05 * PS
    assert offset == pytest.approx(-(7.25 * PS + lag[0]), abs=0.05 * PS)


def test_copy_decisions_rejects_a_full_swing_tap(tmp_path):
    # a tap swinging to vdd - 50 mV has a fast edge against the vring thresholds
    corner = make_corner(tmp_path, "ss", 0.665)
    data, index = copy_waves(corner, SHIFTS, DECIDED, 0.615)
    with pytest.raises(MeasurementError, match="tap-like"):
        detector.copy_decisions(data, index, corner, 1e9, "test")


def test_copy_decisions_rejects_a_missing_clock_edge(tmp_path):
    corner = make_corner(tmp_path, "tt")
    data, index = copy_waves(corner, SHIFTS, DECIDED, 0.405, drop=4)
    with pytest.raises(MeasurementError):
        detector.copy_decisions(data, index, corner, 1e9, "test")


def test_copy_decisions_rejects_a_slow_tap(tmp_path):
    corner = make_corner(tmp_path, "tt")
    data, index = copy_waves(corner, SHIFTS, DECIDED, 0.405, tau=44 * PS)
    with pytest.raises(MeasurementError):
        detector.copy_decisions(data, index, corner, 1e9, "test")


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
    assert DECIDED[2] == 1
    middle = detector.RAMP + (2 + 0.25) * period + detector.REF_EDGE / 2
    t = data["time"]
    q = data[f"q{index}"]
    q[(t > middle + 0.15 * period) & (t < middle + 0.4 * period)] = corner.vdd
    q[(t >= middle + 0.4 * period) & (t < middle + 1.15 * period)] = 0.0
    _, decisions = detector.copy_decisions(data, index, corner, 1e9, "test")
    assert decisions[2 - detector.WARM_UP] == 0
