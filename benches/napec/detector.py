"""Input-referred timing offset of the bang-bang detector, nominal and under threshold mismatch.

The offset is the time by which the tap 0 / tap 8 crossing may come before the rising crossing of refp
and refn and still be called late (q = 1, tp above tn). A positive offset
therefore means that the loop settles with tap 0 falling early.
"""

import re
import sys
import time
from pathlib import Path

import numpy as np

from napec import spice, waves
from napec.spice import CIRCUITS

CELLS = ("refbuf", "bbclk", "inj", "bbpd", "bbfront", "retime", "tspc_div4")
# the detector's clock path sets its sampling instant against refp, so it draws mismatch too
MISMATCHED = ("refbuf", "bbclk", "bbpd", "bbfront")
SUFFIX = "_mc"
PROBES = ("refp", "refn", "pulse", "s", "tp", "tn", "q")
SEEDS = 8
REF_EDGE = 25e-12
REF_OHMS = 100
WARM_UP = 2
# supply ramp ahead of the first reference edge
RAMP = 0.5e-9

# tap-like pair: a ramped source behind a resistance into the tap capacitance
TAP_OHMS = 1000
TAP_FARADS = 20e-15

# In the ring bench at tt, 0.82 to 1.16 GHz, tap 0 fell in 0.056 and tap 8 rose in 0.075 of a
# period from 10 to 90%, and in 0.037 and 0.048 from 20 to 80%. These source ramps give those
# edges behind the tap's resistance and capacitance. The check uses 20 to 80%, clear of the
# detector's kickback near the rails.
TAP_FALL_RAMP = 0.040
TAP_RISE_RAMP = 0.072
TAP_FALL = 0.037
TAP_RISE = 0.048
TAP_EDGE_SPREAD = 0.25

# The ring's taps swing from vss to vring, so the pair does too, at the vring halfway between
# the ring bench's trim ends. The ring bench has no ff figure yet, so the ff level is an estimate.
TAP_LEVEL = {"tt": 0.405, "ss": 0.418, "ff": 0.400}

# One deck finds every copy's flip. Each copy's tap crossing is moved between cycles by its own
# decisions, a successive approximation over the search range that halves its step each cycle down
# to the fine resolution, and then a fine sweep around the result places the flip. Every copy's
# flip lay between tap shifts of +15 and +30 ps at tt, ss and ff and both reference ends (CI run of
# 3edc867), well inside the range.
SEARCH = (-12e-12, 52e-12)
SEARCH_CYCLES = 7
FINE_STEP = 0.5e-12
FINE = (np.arange(8) - 3.5) * FINE_STEP
SLACK = 2
# Measured crossings may stray this far from the planned shifts. The copy's injection switch pulls
# each crossing towards its pulse, so a crossing far from the pulse lags by up to 0.7 ps more than
# one near it (tt, 1.0 GHz), and the search cycles are held to a wider spread than the fine sweep.
LAG_SPREAD = 0.4e-12
SEARCH_LAG_SPREAD = 1.5e-12

# The shift moves within this part of each period after the reference rises, where both taps are
# flat for any shift in the range and q holds the cycle's decision.
UPDATE = (0.85, 0.90)
UPDATE_RAMP = 5e-12
# the shift node holds 1 V per 100 ps on 1 pF
SHIFT_VOLTS = 1e10
SHIFT_FARADS = 1e-12
MOVE_SIEMENS = 1e-3

# The retime flop's master takes q at the next rising reference edge, so a decision is read just
# before it. Read at 0.4 of a period, one copy at ss and 0.8 GHz was caught between the rails: close
# to its split its NAND latch was set at 0.15 of a period and reset at 0.4.
DECIDE_AT = 0.9

# at a 5 ps step the comparators stopped ngspice with a timestep too small as they reset, and at ff
# every pass stopped at 2.5 ps at 3.79 ns, so ff starts at 2 ps
STEPS = (2.5e-12, 2e-12, 1.6e-12)
STEPS_AT = {"ff": (2e-12, 1.6e-12)}


def flip_time(deltas, decisions, tolerance=SLACK):
    """Crossing time, relative to the clock edge, at which the decisions turn from 0 to 1.

    Decisions must be 0 for early crossings and 1 for late ones. The split with the fewest
    misplaced decisions wins, ties are averaged, and more than tolerance misplaced raises.
    """
    deltas = np.asarray(deltas, dtype=float)
    try:
        decisions = np.asarray(decisions, dtype=float)
    except (TypeError, ValueError) as error:
        raise waves.MeasurementError(f"decisions are not numbers: {error}") from error
    if deltas.ndim != 1 or deltas.shape != decisions.shape:
        raise waves.MeasurementError("crossing times and decisions differ in shape")
    if deltas.size < 4:
        raise waves.MeasurementError(f"{deltas.size} decisions are too few to place a flip")
    if not (np.all(np.isfinite(deltas)) and np.all(np.isfinite(decisions))):
        raise waves.MeasurementError("crossing times or decisions are not finite")
    if not np.all(np.isin(decisions, (0.0, 1.0))):
        raise waves.MeasurementError("a decision is neither 0 nor 1")

    order = np.argsort(deltas, kind="stable")
    deltas, decisions = deltas[order], decisions[order]
    if np.any(np.diff(deltas) <= 0):
        raise waves.MeasurementError("two decisions share one crossing time")

    # misplaced decisions for a split ahead of each index
    ones_before = np.concatenate(([0], np.cumsum(decisions)))
    zeros_after = np.concatenate((np.cumsum((1 - decisions)[::-1])[::-1], [0]))
    misplaced = ones_before + zeros_after
    inner = misplaced[1:-1]
    best = inner.min()
    if best > tolerance:
        raise waves.MeasurementError(f"no clean flip: {int(best)} decisions out of place")
    splits = np.nonzero(inner == best)[0] + 1
    if best >= min(misplaced[0], misplaced[-1]):
        raise waves.MeasurementError("the flip is not bracketed by the crossing times")
    return float(np.mean((deltas[splits - 1] + deltas[splits]) / 2))


def offset_from_decisions(deltas, decisions):
    """Signed detector offset: positive when early crossings are still called late."""
    return -flip_time(deltas, decisions)


def worst_offset(offsets):
    """The offset of largest magnitude, with its sign."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0:
        raise waves.MeasurementError("no offsets")
    if not np.all(np.isfinite(offsets)):
        raise waves.MeasurementError("an offset is not finite")
    return float(offsets[np.argmax(np.abs(offsets))])


def read_decisions(t, q, times, vdd):
    """q at each sampling time as 0 or 1; a level between 20% and 80% of vdd raises."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise waves.MeasurementError("no sampling times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise waves.MeasurementError("a sampling time is outside the run")
    levels = np.interp(times, t, np.asarray(q, dtype=float)) / vdd
    unresolved = (levels > 0.2) & (levels < 0.8)
    if np.any(unresolved):
        raise waves.MeasurementError(f"q unresolved at {times[unresolved][0]:.4g} s")
    return (levels >= 0.8).astype(int)


def _subckt(text, cell):
    match = re.search(rf"^[ \t]*\.subckt\s+{cell}\s.*?^[ \t]*\.ends\b.*?$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise spice.SimulationError(f"no {cell} subcircuit in the netlist")
    return match.group(0)


def mismatched_copy(block, cell):
    """A subcircuit renamed with the suffix and a threshold draw on every transistor."""
    block = re.sub(rf"^([ \t]*\.subckt\s+){cell}\b", rf"\g<1>{cell}{SUFFIX}", block, count=1,
                   flags=re.IGNORECASE | re.MULTILINE)
    block = re.sub(r"^([ \t]*\.ends)\b.*$", r"\1", block, flags=re.IGNORECASE | re.MULTILINE)
    if not re.search(rf"^[ \t]*\.subckt\s+{cell}{SUFFIX}\s", block, re.IGNORECASE | re.MULTILINE):
        raise spice.SimulationError(f"{cell} was not renamed")
    return "\n".join(spice.add_mismatch(block.splitlines()))


def detector_netlist(corner):
    """The corner's cells, plus drawn copies of the detector and its clock path.

    The nominal cells merge their parallel transistors, while the drawn copies keep every instance,
    each with its own draw.
    """
    whole = spice.netlist_text(corner, merged=False)
    text = spice.netlist_text(corner)
    for cell in CELLS:
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", whole, re.IGNORECASE | re.MULTILINE):
            block = (CIRCUITS / f"{cell}.sp").read_text()
            whole += block + "\n"
            text += "\n".join(spice.merge_parallel(block.splitlines())) + "\n"
    for cell in MISMATCHED:
        text += mismatched_copy(_subckt(whole, cell), cell) + "\n"
    return text


def tap_level(corner):
    """The ring's vring at mid trim, the top of the tap swing, at the corner's process."""
    level = TAP_LEVEL.get(corner.process)
    if level is None:
        raise spice.SimulationError(f"no tap level for process {corner.process}")
    if not 0 < level < corner.vdd:
        raise spice.SimulationError(f"tap level {level} V is outside the supply")
    return level


def _pwl(points):
    return " ".join(f"{t:.9e} {v:.4f}" for t, v in points)


def warm_up_shifts():
    """Shifts of the warm-up cycles, which swing far to both sides."""
    return np.array([-3, 3] * (WARM_UP // 2 + 1))[:WARM_UP] * 20e-12


def _interleave(values):
    """Both ends inwards, so that neighbouring cycles tend to decide opposite ways."""
    values = list(values)
    out = []
    while values:
        out.append(values.pop(0))
        if values:
            out.append(values.pop())
    return np.array(out)


def fine_order():
    return _interleave(FINE)


def cycle_count():
    return WARM_UP + SEARCH_CYCLES + FINE.size


def search_moves():
    """The search's first shift and its move after each decision, halving each cycle."""
    low, high = SEARCH
    return (low + high) / 2, (high - low) / 2.0 ** np.arange(2, SEARCH_CYCLES + 2)


def planned_shifts(decisions):
    """Shift of every search and fine cycle, from the search's decisions.

    A late decision (1) moves the next crossing earlier and an early one later. The last move
    lands on the middle of the final interval, around which the fine sweep runs.
    """
    try:
        decisions = np.asarray(decisions, dtype=float)
    except (TypeError, ValueError) as error:
        raise waves.MeasurementError(f"search decisions are not numbers: {error}") from error
    if decisions.shape != (SEARCH_CYCLES,):
        raise waves.MeasurementError(f"{decisions.size} search decisions for {SEARCH_CYCLES} cycles")
    if not np.all(np.isin(decisions, (0.0, 1.0))):
        raise waves.MeasurementError("a search decision is neither 0 nor 1")
    shift, moves = search_moves()
    shifts = []
    for decision, move in zip(decisions, moves):
        shifts.append(shift)
        shift += -move if decision else move
    return np.concatenate((shifts, shift + fine_order()))


def update_window(cycle, fref):
    period = 1.0 / fref
    rise = RAMP + (cycle + 0.25) * period
    return rise + UPDATE[0] * period, rise + UPDATE[1] * period


def schedule_sources(fref):
    """The fixed shift of every cycle and the search's move rate, shared by every copy.

    The fixed shift holds the warm-up shifts, the search's start and the fine sweep's offsets, and
    changes within each update window. The rate carries each search move, so that the shift node
    of a copy, charged in the direction of its decision, moves by exactly that amount.
    """
    start, moves = search_moves()
    fixed = np.concatenate((warm_up_shifts(), np.full(SEARCH_CYCLES, start), start + fine_order()))
    shift = [(0.0, fixed[0] * SHIFT_VOLTS)]
    rate = [(0.0, 0.0)]
    for cycle in range(fixed.size - 1):
        begin, end = update_window(cycle, fref)
        shift += [(begin, fixed[cycle] * SHIFT_VOLTS), (end, fixed[cycle + 1] * SHIFT_VOLTS)]
        search = cycle - WARM_UP
        if 0 <= search < SEARCH_CYCLES:
            level = moves[search] * SHIFT_VOLTS * SHIFT_FARADS / (MOVE_SIEMENS * (end - begin - UPDATE_RAMP))
            rate += [(begin, 0.0), (begin + UPDATE_RAMP, level), (end - UPDATE_RAMP, level), (end, 0.0)]
    return shift, rate


def tap_sources(shifts, fref, high):
    """Tap 0 falling and tap 8 rising, each centred on the shifted crossing, and back half a period later."""
    period = 1.0 / fref
    fall, rise = TAP_FALL_RAMP * period, TAP_RISE_RAMP * period
    tp, tn = [(0.0, high)], [(0.0, 0.0)]
    for k, shift in enumerate(shifts):
        cross = RAMP + (k + 0.25) * period + REF_EDGE / 2 + shift
        back = cross + period / 2
        tp += [(cross - fall / 2, high), (cross + fall / 2, 0.0), (back - rise / 2, 0.0), (back + rise / 2, high)]
        tn += [(cross - rise / 2, 0.0), (cross + rise / 2, high), (back - fall / 2, high), (back + fall / 2, 0.0)]
    return tp, tn


def shifted_source(name, node, points, shift):
    """A behavioural source that plays the unshifted tap wave late by the shift nodes' sum."""
    # the pwl function carries its end segments on linearly, so both ends are held flat
    points = [(points[0][0] - 1e-9, points[0][1])] + list(points) + [(points[-1][0] + 5e-9, points[-1][1])]
    pairs = [f"{t:.9e},{v:.4f}" for t, v in points]
    lines = [f"{name} {node} 0 V = pwl(time - ({shift}) * {1 / SHIFT_VOLTS:.3e},"]
    for first in range(0, len(pairs), 8):
        tail = "," if first + 8 < len(pairs) else ")"
        lines.append("+ " + ",".join(pairs[first:first + 8]) + tail)
    return lines


def copy_lines(index, fref, high, vdd, cycles):
    """One copy: its own reference tree, detector clocks, injection switch, loads, tap pair from 0 to
    high and shift node."""
    tp, tn = tap_sources(np.zeros(cycles), fref, high)
    suffix = SUFFIX if index else ""
    k = index
    shift = f"v(sh{k}) + v(shift)"
    lines = [
        f"Rref{k} ref_src ref_in{k} {REF_OHMS}",
        f"Xbuf{k} ref_in{k} vdd refp{k} refn{k} a{k} pulse{k} vdd vss refbuf{suffix}",
        f"Xclk{k} a{k} s{k} sb{k} clk{k} clkb{k} vdd vss bbclk{suffix}",
        f"Xdiv{k} refp{k} ref4_{k} vdd vss tspc_div4",
    ]
    lines += [f"Cw{node}{k} {node}{k} vss {{0.15f*cscale*wscale}}"
              for node in ("refp", "refn", "a", "pulse", "s", "sb", "clk", "clkb", "q", "bb")]
    lines += [f"Cw4{k} ref4_{k} vss {{0.15f*cscale*wscale}}",
              f"Csh{k} sh{k} 0 {SHIFT_FARADS:.3e}", f"Rsh{k} sh{k} 0 1e12",
              f"Bsh{k} 0 sh{k} I = {MOVE_SIEMENS:.3e} * v(rate) * (v(q{k}) > {vdd / 2:.4f} ? -1 : 1)"]
    lines += shifted_source(f"Btp{k}", f"tp_src{k}", tp, shift)
    lines += shifted_source(f"Btn{k}", f"tn_src{k}", tn, shift)
    lines += [
        f"Rtp{k} tp_src{k} tp{k} {TAP_OHMS}", f"Rtn{k} tn_src{k} tn{k} {TAP_OHMS}",
        f"Ctp{k} tp{k} vss {TAP_FARADS}", f"Ctn{k} tn{k} vss {TAP_FARADS}",
        f"Cwtp{k} tp{k} vss {{0.5f*cscale*wscale}}", f"Cwtn{k} tn{k} vss {{0.5f*cscale*wscale}}",
        # the tap pair carries the core's switch, detector and twin
        f"Xinj{k} pulse{k} tp{k} tn{k} vss inj",
        f"Xbbpd{k} tp{k} tn{k} s{k} clk{k} q{k} vdd vss bbpd{suffix}",
        f"Xfront{k} tp{k} tn{k} sb{k} clkb{k} vdd vss bbfront{suffix}",
        f"Xretime{k} q{k} ref4_{k} bb{k} vdd vss retime",
    ]
    return lines


def detector_deck(corner, fref, step=STEPS[0], copies=None):
    """Every copy in one deck, row 0 nominal, over the warm-up, search and fine cycles."""
    copies = SEEDS + 1 if copies is None else copies
    if copies < 1:
        raise spice.SimulationError("no detector copy to run")
    period = 1.0 / fref
    vdd = corner.vdd
    high = tap_level(corner)
    cycles = cycle_count()
    # the last decision is read 0.9 of a period after its clock edge
    stop = spice.deck_stop(RAMP + (cycles + 0.5) * period, 7)

    reference = [(0.0, 0.0)]
    for k in range(cycles):
        rise = RAMP + (k + 0.25) * period
        fall = rise + period / 2
        reference += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    shift, rate = schedule_sources(fref)

    lines = [f"detector offset, nominal and {copies - 1} drawn copies", spice.header_text(corner, 1),
             detector_netlist(corner)]
    # the kit's BSIM-CMG can return nan in ngspice's first operating-point iteration, so the
    # supply ramps from zero under uic and the warm-up cycles absorb the start. A 100 ps ramp
    # stopped the drawn copies with a timestep too small.
    lines += [f"Vvdd vdd 0 PWL(0 0 {RAMP:.3e} {vdd})", "Vvss vss 0 0",
              f"Vref ref_src 0 PWL({_pwl(reference)})",
              f"Vshift shift 0 PWL({_pwl(shift)})", f"Vrate rate 0 PWL({_pwl(rate)})"]
    for index in range(copies):
        lines += copy_lines(index, fref, high, vdd, cycles)

    probes = []
    for index in range(copies):
        probes += [f"v({name}{index})" for name in PROBES]
    lines += [".options method=trap", f".tran {step:.3e} {spice.time_text(stop)} 0 {step:.3e} uic", ".control",
              "set wr_singlescale", "run", "wrdata detector.txt " + " ".join(probes),
              "rusage time tranpoints", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def probe_names(copies=None):
    copies = SEEDS + 1 if copies is None else copies
    names = []
    for index in range(copies):
        names += [f"{name}{index}" for name in PROBES]
    return names


def run_cost(text):
    """Analysis time and time points from the deck's rusage lines."""
    analysis = re.search(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", text)
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    if analysis is None or points is None:
        raise spice.SimulationError("detector: no analysis time or time points in the log")
    return float(analysis.group(1)), int(points.group(1))


def run_deck(corner, folder, fref, copies):
    """Run the deck, repeated at a shorter step when ngspice stops with a timestep too small."""
    folder = Path(folder)
    steps = STEPS_AT.get(corner.process, STEPS)
    for step in steps:
        deck, stop = detector_deck(corner, fref, step, copies)
        began = time.time()
        try:
            text = spice.run(folder, "detector", deck, stop)
            break
        except spice.SimulationError:
            log = folder / "detector.log"
            stopped = re.search(r"timestep too small; time = (\S+)", log.read_text(), re.IGNORECASE) \
                if log.exists() else None
            if stopped is None or step == steps[-1]:
                raise
            _log(f"detector: stopped at {stopped.group(1).rstrip(',')} s with a {step * 1e12:.2g} ps step, "
                 "rerun at a shorter one")
    analysis, points = run_cost(text)
    _log(f"detector: cost {analysis:.1f} s analysis, {time.time() - began:.0f} s wall, {points} time points, "
         f"{copies} copies at a {step * 1e12:.2g} ps step")
    data = spice.read_wrdata(folder / "detector.txt", probe_names(copies))
    spice.require_end(data, stop, "detector")
    return data


def _log(text):
    print(text, file=sys.stderr, flush=True)


def copy_decisions(data, index, corner, fref, name):
    """Crossing time against the refp and refn crossing, and the decision, each cycle past the warm-up."""
    t = data["time"]
    period = 1.0 / fref
    refp, refn, tp, tn, q = (data[f"{key}{index}"] for key in ("refp", "refn", "tp", "tn", "q"))
    label = f"{name} copy {index}"

    clock = waves.diff_crossings(t, refp, refn, "rise")
    # refp and refn can cross once while the supply ramps, ahead of the first reference edge
    clock = clock[clock > RAMP + period / 4]
    tap = waves.diff_crossings(t, tp, tn, "fall")
    if clock.size != cycle_count():
        raise waves.MeasurementError(f"{label}: {clock.size} clock edges for {cycle_count()} cycles")
    clock = clock[WARM_UP:]
    deltas = waves.delays(clock, tap, period)

    high = tap_level(corner)
    for wave, edge, share in ((tp, "fall", TAP_FALL), (tn, "rise", TAP_RISE)):
        time_taken = edge_time(t, wave, high, edge, label)
        if abs(time_taken / (share * period) - 1) > TAP_EDGE_SPREAD:
            raise waves.MeasurementError(f"{label}: tap {edge} of {time_taken * 1e12:.1f} ps is not tap-like, "
                                         f"the ring's is {share * period * 1e12:.1f} ps")

    decisions = read_decisions(t, q, clock + DECIDE_AT * period, corner.vdd)
    return deltas, decisions


def edge_time(t, wave, high, edge, label):
    """Median 20 to 80% time of a tap's falling or rising edges, for a swing from 0 to high."""
    first, last = (0.8, 0.2) if edge == "fall" else (0.2, 0.8)
    start = waves.crossings(t, wave, first * high, edge)
    end = waves.crossings(t, wave, last * high, edge)
    if start.size == 0 or end.size == 0:
        raise waves.MeasurementError(f"{label}: no tap {edge}")
    if end[0] < start[0]:
        end = end[1:]
    if start.size != end.size or np.any(end <= start) or np.any(end[:-1] >= start[1:]):
        raise waves.MeasurementError(f"{label}: tap {edge} edges do not pair up")
    return float(np.median(end - start))


def copy_flip(deltas, decisions, label):
    """Offset from the fine sweep, once every crossing is checked against the search's plan.

    Returns the offset, the fine sweep's crossing times and decisions, and the spread of the fine
    sweep's crossings' lag behind their planned shifts.
    """
    deltas = np.asarray(deltas, dtype=float)
    decisions = np.asarray(decisions)
    cycles = SEARCH_CYCLES + FINE.size
    if deltas.shape != (cycles,) or decisions.shape != (cycles,):
        raise waves.MeasurementError(f"{label}: {deltas.size} crossings and {decisions.size} decisions "
                                     f"for {cycles} cycles")
    if not np.all(np.isfinite(deltas)):
        raise waves.MeasurementError(f"{label}: a crossing time is not finite")
    lag = deltas - planned_shifts(decisions[:SEARCH_CYCLES])
    spread = float(np.ptp(lag[SEARCH_CYCLES:]))
    if spread > LAG_SPREAD or np.ptp(lag) > SEARCH_LAG_SPREAD:
        raise waves.MeasurementError(f"{label}: crossings stray {np.ptp(lag) * 1e12:.2f} ps over the run and "
                                     f"{spread * 1e12:.2f} ps over the fine sweep from the search's plan")
    fine_deltas, fine_decisions = deltas[SEARCH_CYCLES:], decisions[SEARCH_CYCLES:]
    try:
        offset = offset_from_decisions(fine_deltas, fine_decisions)
    except waves.MeasurementError as error:
        raise waves.MeasurementError(f"{label}: {error}") from error
    return offset, fine_deltas, fine_decisions, spread


def evidence(deltas, decisions):
    """The sweep's crossing times in ps with their decisions, in time order."""
    order = np.argsort(deltas)
    return " ".join(f"{deltas[k] * 1e12:.2f}:{int(decisions[k])}" for k in order)


def measure(corner, folder, copies):
    fref = corner.condition("fref_ghz", 1.0) * 1e9
    data = run_deck(corner, folder, fref, copies)
    found = []
    for index in range(copies):
        deltas, decisions = copy_decisions(data, index, corner, fref, "detector")
        offset, fine_deltas, fine_decisions, spread = copy_flip(deltas, decisions, f"detector copy {index}")
        search = deltas[:SEARCH_CYCLES]
        _log(f"detector copy {index}: offset {offset * 1e12:.2f} ps; search "
             + " ".join(f"{delta * 1e12:.2f}:{int(bit)}" for delta, bit in zip(search, decisions[:SEARCH_CYCLES]))
             + "; fine " + evidence(fine_deltas, fine_decisions)
             + f" (crossing less clock in ps: decision); crossings within {spread * 1e12:.3f} ps of the plan")
        found.append({"offset": offset, "deltas": fine_deltas, "decisions": fine_decisions})
    return found


def offsets(corner, folder):
    """Signed offsets in ps of the nominal detector and of its drawn copies at one corner.

    One deck runs every copy: a search that halves its step each cycle finds each copy's flip,
    and a fine sweep around it places the flip.
    """
    found = measure(corner, folder, SEEDS + 1)
    values = [item["offset"] * 1e12 for item in found]
    return {"nominal_ps": values[0], "seeds_ps": values[1:]}


def nominal_sweep(corner, folder):
    """The nominal copy alone: its offset in ps, and the fine sweep's deltas and decisions."""
    (found,) = measure(corner, folder, 1)
    return {"nominal_ps": found["offset"] * 1e12, "deltas": found["deltas"], "decisions": found["decisions"],
            "resolution": FINE_STEP}
