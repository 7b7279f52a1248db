"""Input-referred timing offset of the bang-bang detector under threshold mismatch.

The offset is the time by which the tap 0 / tap 8 crossing may lead the reference edge
(the rising crossing of refp and refn) and still be called late (q = 1, tp above tn).
A positive offset therefore means that the loop settles with tap 0 falling early.
"""

import re
import sys
from pathlib import Path

import numpy as np

from napec import spice, waves
from napec.spice import CIRCUITS

CELLS = ("refbuf", "inj", "bbpd", "retime", "tspc_div4")
REF_EDGE = 25e-12
REF_OHMS = 100
WARM_UP = 2

# tap-like pair: a ramped source behind a resistance into the tap capacitance
TAP_RAMP = 60e-12
TAP_OHMS = 2000
TAP_FARADS = 20e-15
TAP_DROOP = 0.05
TAP_EDGE_RANGE = (50e-12, 90e-12)

COARSE = np.arange(-40, 40.1, 4) * 1e-12
FINE = np.arange(-3, 3.01, 0.25) * 1e-12
SLACK = 2
STEPS = (1e-12, 0.8e-12, 0.6e-12)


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


def detector_netlist(corner):
    """The corner's cells with the threshold draws on the detector alone."""
    text = spice.netlist_text(corner)
    for cell in CELLS:
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE):
            text += (CIRCUITS / f"{cell}.sp").read_text() + "\n"
    match = re.search(r"^\s*\.subckt\s+bbpd\s.*?^\s*\.ends\b.*?$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise spice.SimulationError("no bbpd subcircuit in the netlist")
    block = "\n".join(spice.add_mismatch(match.group(0).splitlines()))
    return text[:match.start()] + block + text[match.end():]


def _pwl(points):
    return " ".join(f"{t:.9e} {v:.4f}" for t, v in points)


def detector_deck(corner, seed, shifts, fref, step=1e-12):
    """One reference cycle for each shift of the tap crossing, after a short warm-up."""
    period = 1.0 / fref
    vdd = corner.vdd
    high = vdd - TAP_DROOP
    shifts = np.concatenate((np.array([-3, 3] * (WARM_UP // 2 + 1))[:WARM_UP] * 20e-12, shifts))
    stop = (shifts.size + 1) * period

    reference = [(0.0, 0.0)]
    tp = [(0.0, high)]
    for k, shift in enumerate(shifts):
        rise = (k + 0.25) * period
        fall = rise + period / 2
        reference += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
        down = rise + REF_EDGE / 2 + shift - TAP_RAMP / 2
        tp += [(down, high), (down + TAP_RAMP, 0.0),
               (down + period / 2, 0.0), (down + period / 2 + TAP_RAMP, high)]
    tn = [(t, high - v) for t, v in tp]

    lines = [f"detector offset, seed {seed}", spice.header_text(corner, seed), detector_netlist(corner)]
    # the kit's BSIM-CMG can return nan in ngspice's first operating-point iteration, so the
    # supply ramps from zero under uic and the warm-up cycles absorb the start
    lines += [f"Vvdd vdd 0 PWL(0 0 100p {vdd})", "Vvss vss 0 0"]
    lines += [f"Vref ref_src 0 PWL({_pwl(reference)})", f"Rref ref_src ref_in {REF_OHMS}",
              "Xbuf ref_in refp refn vdd vss refbuf",
              "Cwp refp vss {1f*cscale*wscale}", "Cwn refn vss {1f*cscale*wscale}"]

    # taps and their loads
    lines += [f"Vtp tp_src 0 PWL({_pwl(tp)})", f"Vtn tn_src 0 PWL({_pwl(tn)})",
              f"Rtp tp_src tp {TAP_OHMS}", f"Rtn tn_src tn {TAP_OHMS}",
              f"Ctp tp vss {TAP_FARADS}", f"Ctn tn vss {TAP_FARADS}",
              "Cwtp tp vss {0.5f*cscale*wscale}", "Cwtn tn vss {0.5f*cscale*wscale}"]

    # the injection pair loads refp and refn with its drains on a bench node, so that it leaves the
    # taps alone. Held off, its series nodes floated and ngspice stopped with a timestep too small.
    lines += [f"Vsink sink 0 {high / 2:.4f}", "Xinj refp refn vdd sink sink vss inj",
              "Xbbpd tp tn refp q vdd vss bbpd",
              "Xdiv refp ref4 vdd vss tspc_div4",
              "Xretime q ref4 bb vdd vss retime",
              "Cwq q vss {0.5f*cscale*wscale}", "Cw4 ref4 vss {1f*cscale*wscale}",
              "Cwb bb vss {1f*cscale*wscale}"]

    lines += [".options method=trap", f".tran {step:.3e} {stop:.6e} uic", ".control", "set wr_singlescale",
              "run", "wrdata detector.txt v(refp) v(refn) v(tp) v(tn) v(q)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop, shifts


def measure_decisions(corner, seed, folder, shifts, fref, name):
    """Crossing time against the clock edge and the decision, for each measured cycle."""
    # ngspice now and then stops at a source corner with a timestep too small in these decks,
    # at any corner and seed, and a different step gets past it, so the run is repeated at
    # the next step and the retry is logged
    for step in STEPS:
        deck, stop, all_shifts = detector_deck(corner, seed, shifts, fref, step)
        try:
            spice.run(folder, name, deck, stop)
            break
        except spice.SimulationError:
            log = Path(folder) / f"{name}.log"
            stopped = re.search(r"timestep too small; time = (\S+)", log.read_text(), re.IGNORECASE) \
                if log.exists() else None
            if stopped is None or step == STEPS[-1]:
                raise
            print(f"detector: {name} pass of seed {seed} stopped at {stopped.group(1).rstrip(',')} s "
                  f"with a {step * 1e12:.2g} ps step, rerun at a shorter one", file=sys.stderr, flush=True)
    data = spice.read_wrdata(folder / "detector.txt", ["refp", "refn", "tp", "tn", "q"])
    spice.require_end(data, stop, name)
    t = data["time"]
    period = 1.0 / fref

    clock = waves.diff_crossings(t, data["refp"], data["refn"], "rise")
    # refp and refn can cross once while the supply ramps, ahead of the first reference edge
    clock = clock[clock > period / 4]
    tap = waves.diff_crossings(t, data["tp"], data["tn"], "fall")
    if clock.size != all_shifts.size:
        raise waves.MeasurementError(f"{name}: {clock.size} clock edges for {all_shifts.size} cycles")
    clock = clock[WARM_UP:]
    deltas = waves.delays(clock, tap, period)

    high = corner.vdd - TAP_DROOP
    lower = waves.crossings(t, data["tp"], 0.8 * high, "fall")
    upper = waves.crossings(t, data["tp"], 0.2 * high, "fall")
    if lower.size != upper.size or lower.size == 0:
        raise waves.MeasurementError(f"{name}: tap edges do not pair up")
    edge = float(np.median(upper - lower))
    if not TAP_EDGE_RANGE[0] <= edge <= TAP_EDGE_RANGE[1]:
        raise waves.MeasurementError(f"{name}: tap edge of {edge * 1e12:.1f} ps is not tap-like")

    decisions = read_decisions(t, data["q"], clock + 0.4 * period, corner.vdd)
    return deltas, decisions, all_shifts[WARM_UP:]


def _interleave(values):
    """Both ends inwards, so that neighbouring cycles tend to decide opposite ways."""
    values = list(values)
    out = []
    while values:
        out.append(values.pop(0))
        if values:
            out.append(values.pop())
    return np.array(out)


def detector_offset_ps(corner, seed, folder):
    """Signed input-referred offset in ps of the detector for one mismatch seed at a corner.

    A coarse sweep of the tap crossing finds the flip, and a fine sweep around it places it.
    """
    fref = corner.condition("fref_ghz", 1.0) * 1e9
    folder = Path(folder)

    deltas, decisions, shifts = measure_decisions(corner, seed, folder / "coarse", _interleave(COARSE),
                                                  fref, "coarse")
    flip = flip_time(deltas, decisions)
    lag = deltas - shifts
    if np.ptp(lag) > 1e-12:
        raise waves.MeasurementError(f"tap crossing lag spreads by {np.ptp(lag) * 1e12:.2f} ps")
    centre = flip - float(np.mean(lag))

    deltas, decisions, _ = measure_decisions(corner, seed, folder / "fine", _interleave(centre + FINE),
                                             fref, "fine")
    return offset_from_decisions(deltas, decisions) * 1e12
