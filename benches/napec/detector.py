"""Input-referred timing offset of the bang-bang detector, nominal and under threshold mismatch.

The offset is the time by which the tap 0 / tap 8 crossing may come before the rising crossing of refp
and refn at the injection gates and still be called late (q = 1, tp above tn). A positive offset
therefore means that the loop settles with tap 0 falling early.
"""

import re
import sys
from pathlib import Path

import numpy as np

from napec import spice, waves
from napec.spice import CIRCUITS

CELLS = ("refbuf", "bbclk", "inj", "bbpd", "retime", "tspc_div4")
# the detector's clock path sets its sampling instant against refp, so it draws mismatch too
MISMATCHED = ("refbuf", "bbclk", "bbpd")
SUFFIX = "_mc"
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

# Every copy's coarse flip lay between tap shifts of +15 and +30 ps at tt, ss and ff and both
# reference ends (CI run of 3edc867), and points below -5 ps never decided late.
COARSE = np.arange(-5, 40.1, 5) * 1e-12
FINE = np.arange(-3.5, 3.51, 0.5) * 1e-12
SLACK = 2

# The retime flop's master takes q at the next rising reference edge, so a decision is read just
# before it. Read at 0.4 of a period, one copy at ss and 0.8 GHz was caught between the rails: close
# to its split its NAND latch was set at 0.15 of a period and reset at 0.4.
DECIDE_AT = 0.9

# at a 5 ps step the comparators stopped ngspice with a timestep too small as they reset, and at ff
# both passes stopped at 2.5 ps at 3.79 ns in every run, so ff starts at 2 ps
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
    """The corner's cells as they are, plus drawn copies of the detector and its clock path."""
    text = spice.netlist_text(corner, merged=False)
    for cell in CELLS:
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE):
            text += (CIRCUITS / f"{cell}.sp").read_text() + "\n"
    for cell in MISMATCHED:
        text += mismatched_copy(_subckt(text, cell), cell) + "\n"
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


def with_warm_up(shifts):
    """Each copy's shifts behind the warm-up cycles, which swing far to both sides."""
    shifts = np.atleast_2d(np.asarray(shifts, dtype=float))
    warm = np.array([-3, 3] * (WARM_UP // 2 + 1))[:WARM_UP] * 20e-12
    return np.hstack((np.tile(warm, (shifts.shape[0], 1)), shifts))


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


def copy_lines(index, shifts, fref, high):
    """One copy: its own reference buffer, detector clock, loads and a tap pair from 0 to high."""
    tp, tn = tap_sources(shifts, fref, high)
    suffix = SUFFIX if index else ""
    k = index
    return [
        f"Rref{k} ref_src ref_in{k} {REF_OHMS}",
        f"Xbuf{k} ref_in{k} refp{k} refn{k} vdd vss refbuf{suffix}",
        f"Xclk{k} ref_in{k} clk{k} vdd vss bbclk{suffix}",
        f"Cwp{k} refp{k} vss {{0.15f*cscale*wscale}}", f"Cwn{k} refn{k} vss {{0.15f*cscale*wscale}}",
        f"Cwc{k} clk{k} vss {{0.15f*cscale*wscale}}",
        # the injection pair loads refp and refn with its drains on the bench sink, clear of the taps
        f"Xinj{k} refp{k} refn{k} vdd sink sink vss inj",
        f"Xdiv{k} refp{k} ref4_{k} vdd vss tspc_div4", f"Cw4{k} ref4_{k} vss {{0.15f*cscale*wscale}}",
        f"Vtp{k} tp_src{k} 0 PWL({_pwl(tp)})", f"Vtn{k} tn_src{k} 0 PWL({_pwl(tn)})",
        f"Rtp{k} tp_src{k} tp{k} {TAP_OHMS}", f"Rtn{k} tn_src{k} tn{k} {TAP_OHMS}",
        f"Ctp{k} tp{k} vss {TAP_FARADS}", f"Ctn{k} tn{k} vss {TAP_FARADS}",
        f"Cwtp{k} tp{k} vss {{0.5f*cscale*wscale}}", f"Cwtn{k} tn{k} vss {{0.5f*cscale*wscale}}",
        f"Xbbpd{k} tp{k} tn{k} clk{k} q{k} vdd vss bbpd{suffix}",
        f"Cwq{k} q{k} vss {{0.15f*cscale*wscale}}",
        f"Xretime{k} q{k} ref4_{k} bb{k} vdd vss retime", f"Cwb{k} bb{k} vss {{0.15f*cscale*wscale}}",
    ]


def detector_deck(corner, shifts, fref, step=STEPS[0]):
    """One reference cycle for each column of shifts, a copy for each row, row 0 nominal."""
    shifts = with_warm_up(shifts)
    if shifts.shape[0] != SEEDS + 1:
        raise spice.SimulationError(f"{shifts.shape[0]} rows of shifts for {SEEDS + 1} copies")
    period = 1.0 / fref
    vdd = corner.vdd
    high = tap_level(corner)
    cycles = shifts.shape[1]
    stop = RAMP + (cycles + 1) * period

    reference = [(0.0, 0.0)]
    for k in range(cycles):
        rise = RAMP + (k + 0.25) * period
        fall = rise + period / 2
        reference += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]

    lines = [f"detector offset, nominal and {SEEDS} drawn copies", spice.header_text(corner, 1),
             detector_netlist(corner)]
    # the kit's BSIM-CMG can return nan in ngspice's first operating-point iteration, so the
    # supply ramps from zero under uic and the warm-up cycles absorb the start. A 100 ps ramp
    # stopped the drawn copies with a timestep too small.
    lines += [f"Vvdd vdd 0 PWL(0 0 {RAMP:.3e} {vdd})", "Vvss vss 0 0",
              f"Vref ref_src 0 PWL({_pwl(reference)})", f"Vsink sink 0 {high / 2:.4f}"]
    for index in range(SEEDS + 1):
        lines += copy_lines(index, shifts[index], fref, high)

    probes = []
    for index in range(SEEDS + 1):
        probes += [f"v(refp{index})", f"v(refn{index})", f"v(tp{index})", f"v(tn{index})", f"v(q{index})"]
    lines += [".options method=trap", f".tran {step:.3e} {stop:.6e} 0 {step:.3e} uic", ".control",
              "set wr_singlescale", "run", "wrdata detector.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop, shifts


def probe_names():
    names = []
    for index in range(SEEDS + 1):
        names += [f"{name}{index}" for name in ("refp", "refn", "tp", "tn", "q")]
    return names


def run_pass(corner, folder, name, shifts, fref):
    """Run one pass, repeated at a shorter step when ngspice stops with a timestep too small."""
    steps = STEPS_AT.get(corner.process, STEPS)
    for step in steps:
        deck, stop, all_shifts = detector_deck(corner, shifts, fref, step)
        try:
            spice.run(folder, name, deck, stop)
            break
        except spice.SimulationError:
            log = Path(folder) / f"{name}.log"
            stopped = re.search(r"timestep too small; time = (\S+)", log.read_text(), re.IGNORECASE) \
                if log.exists() else None
            if stopped is None or step == steps[-1]:
                raise
            print(f"detector: {name} pass stopped at {stopped.group(1).rstrip(',')} s with a "
                  f"{step * 1e12:.2g} ps step, rerun at a shorter one", file=sys.stderr, flush=True)
    data = spice.read_wrdata(Path(folder) / "detector.txt", probe_names())
    spice.require_end(data, stop, name)
    return data, all_shifts


def copy_decisions(data, index, shifts, corner, fref, name):
    """Crossing time against the reference at the injection gates, and the decision, each cycle."""
    t = data["time"]
    period = 1.0 / fref
    refp, refn, tp, tn, q = (data[f"{key}{index}"] for key in ("refp", "refn", "tp", "tn", "q"))
    label = f"{name} copy {index}"

    clock = waves.diff_crossings(t, refp, refn, "rise")
    # refp and refn can cross once while the supply ramps, ahead of the first reference edge
    clock = clock[clock > RAMP + period / 4]
    tap = waves.diff_crossings(t, tp, tn, "fall")
    if clock.size != shifts.size:
        raise waves.MeasurementError(f"{label}: {clock.size} clock edges for {shifts.size} cycles")
    clock = clock[WARM_UP:]
    deltas = waves.delays(clock, tap, period)

    high = tap_level(corner)
    for wave, edge, share in ((tp, "fall", TAP_FALL), (tn, "rise", TAP_RISE)):
        time = edge_time(t, wave, high, edge, label)
        if abs(time / (share * period) - 1) > TAP_EDGE_SPREAD:
            raise waves.MeasurementError(f"{label}: tap {edge} of {time * 1e12:.1f} ps is not tap-like, "
                                         f"the ring's is {share * period * 1e12:.1f} ps")

    decisions = read_decisions(t, q, clock + DECIDE_AT * period, corner.vdd)
    return deltas, decisions, shifts[WARM_UP:]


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


def _interleave(values):
    """Both ends inwards, so that neighbouring cycles tend to decide opposite ways."""
    values = list(values)
    out = []
    while values:
        out.append(values.pop(0))
        if values:
            out.append(values.pop())
    return np.array(out)


def fine_centres(deltas, decisions, shifts):
    """Tap shift at the coarse flip, from the lag of the crossing behind its shift."""
    flip = flip_time(deltas, decisions)
    lag = deltas - shifts
    if np.ptp(lag) > 1e-12:
        raise waves.MeasurementError(f"tap crossing lag spreads by {np.ptp(lag) * 1e12:.2f} ps")
    return flip - float(np.mean(lag))


def offsets(corner, folder):
    """Signed offsets in ps of the nominal detector and of its drawn copies at one corner.

    A coarse sweep of the tap crossing, shared by all copies, finds each flip, and a fine
    sweep around each copy's own flip places it. Both passes are one deck each.
    """
    fref = corner.condition("fref_ghz", 1.0) * 1e9
    folder = Path(folder)
    copies = SEEDS + 1

    coarse = np.tile(_interleave(COARSE), (copies, 1))
    data, shifts = run_pass(corner, folder / "coarse", "coarse", coarse, fref)
    centres = []
    for index in range(copies):
        deltas, decisions, used = copy_decisions(data, index, shifts[index], corner, fref, "coarse")
        centres.append(fine_centres(deltas, decisions, used))

    fine = np.array([_interleave(centre + FINE) for centre in centres])
    data, shifts = run_pass(corner, folder / "fine", "fine", fine, fref)
    values = []
    for index in range(copies):
        deltas, decisions, _ = copy_decisions(data, index, shifts[index], corner, fref, "fine")
        values.append(offset_from_decisions(deltas, decisions) * 1e12)
    return {"nominal_ps": values[0], "seeds_ps": values[1:]}


def nominal_sweep(corner, folder):
    """The nominal copy alone: its offset in ps, and the fine sweep's deltas and decisions."""
    global SEEDS
    seeds, SEEDS = SEEDS, 0
    try:
        found = offsets(corner, folder)
        data = spice.read_wrdata(Path(folder) / "fine" / "detector.txt", probe_names())
        cycles = np.zeros(WARM_UP + FINE.size)
        fref = corner.condition("fref_ghz", 1.0) * 1e9
        deltas, decisions, _ = copy_decisions(data, 0, cycles, corner, fref, "fine")
    finally:
        SEEDS = seeds
    return {"nominal_ps": found["nominal_ps"], "deltas": deltas, "decisions": decisions,
            "resolution": float(np.min(np.diff(FINE)))}
