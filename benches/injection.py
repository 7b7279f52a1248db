#!/usr/bin/env python3
"""Injection of napec_core at one corner and reference: zero-work instant, lock range, detector split
and tap spacing."""

import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from napec import closed_loop, core, detector, ringdeck, spice, waves  # noqa: E402
from napec import injection as cycles  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "napec.limits.toml"
PARENTS = ("ring.sp", "napec_core.sp")
MODELS = {"tt": "TT", "ss": "SS", "ff": "FF"}

STEP = loop.STEP
PARALLEL = 3
TAPS = 16

# injected runs
# The zero-detuning run starts on the zero-work instant within a few ps. The runs a quarter of the
# lock range off start from a guess of their phase and pull in for longer: at ss and 0.8 GHz their
# phase still moved 0.3 ps between the halves of six judged cycles after sixteen.
PULL_IN_CYCLES = 16
SIDE_PULL_IN_CYCLES = 26
JUDGED_CYCLES = 6
LEAST_JUDGED = 4
FLAT_LIMIT = 0.1e-12
# The detector's split is read in the zero-detuning run by moving single reference edges and
# reading each cycle's decision against that cycle's own tap phase. The edges alternate in sign,
# so the ring's mean phase stays put.
DISPLACEMENTS = tuple(sign * value * 1e-12 for value in (7, 5, 3.5, 2.5, 1.5, 0.5) for sign in (1, -1))
# each run stops after the last edge's decision
STOP_AFTER = 0.95
DECIDE_AT = 0.9

# free runs
FREE_SETTLE_CYCLES = 1
FREE_CYCLES = 6

# block deck of the reference tree
BLOCK_STEP = 0.5e-12
BLOCK_CYCLES = 4
PROBE_VOLTS = 5e-3
# the pulse lasts 12 to 22 ps over the corners, and a wider window adds the residue of the gate's coupling
CENTROID_WINDOW = 40e-12


class InjectionError(RuntimeError):
    pass


log = spice.note


# measurements

def flat_verdict(phases, limit=FLAT_LIMIT, least=LEAST_JUDGED):
    """Whether judged edges hold one phase: the means of the first and second half must agree within
    limit, over at least least edges. Returns (held, difference, reasons)."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or not np.all(np.isfinite(phases)):
        raise InjectionError("judged phases are not a finite list")
    if phases.size < least:
        return False, None, [f"{phases.size} judged edges, {least} needed"]
    half = phases.size // 2
    difference = float(np.mean(phases[-half:]) - np.mean(phases[:half]))
    reasons = []
    if abs(difference) > limit:
        reasons.append(f"second half {difference * 1e12:+.2f} ps against the first, over {limit * 1e12:.1f} ps")
    return not reasons, difference, reasons


def lock_side(detuning, phase, zero_work, period):
    """Lock range on one side by Adler's relation through one settled run.

    A short pulse corrects only while the pair is switching, so this reads the slope of the phase
    near lock and can lie well above the detuning at which lock is lost. detuning is the free-running frequency less the reference's, so a fast ring settles with its tap
    early: sin(2 pi (zero_work - phase) / T) = detuning / lock range.
    """
    values = (detuning, phase, zero_work, period)
    if not all(math.isfinite(value) for value in values) or period <= 0:
        raise InjectionError("lock range from values that are not finite")
    if detuning == 0:
        raise InjectionError("a run at zero detuning gives no lock range")
    share = math.sin(2 * math.pi * (zero_work - phase) / period)
    if share * detuning <= 0:
        raise InjectionError(f"the phase moves the wrong way for a detuning of {detuning / 1e6:+.3f} MHz")
    return detuning / share


def zero_work(detunings, phases):
    """Phase at zero detuning: a run's own when one ran there, otherwise the line through the nearest
    runs either side."""
    detunings = np.asarray(detunings, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if detunings.ndim != 1 or detunings.shape != phases.shape or detunings.size == 0:
        raise InjectionError("detunings and phases differ in shape or are empty")
    if not (np.all(np.isfinite(detunings)) and np.all(np.isfinite(phases))):
        raise InjectionError("detunings or phases are not finite")
    if np.any(detunings == 0):
        if np.count_nonzero(detunings == 0) > 1:
            raise InjectionError("two runs at zero detuning")
        return float(phases[detunings == 0][0])
    below, above = detunings < 0, detunings > 0
    if not below.any() or not above.any():
        raise InjectionError("no runs either side of zero detuning")
    low = np.argmax(np.where(below, detunings, -np.inf))
    high = np.argmin(np.where(above, detunings, np.inf))
    d1, d2, p1, p2 = detunings[low], detunings[high], phases[low], phases[high]
    if p2 >= p1:
        raise InjectionError("the phase does not fall as the ring runs faster")
    return float(p1 + (0 - d1) * (p2 - p1) / (d2 - d1))


def absorbed(free, fref):
    """Time that the injected stage absorbs every reference period."""
    if not (math.isfinite(free) and math.isfinite(fref)) or free <= 0 or fref <= 0:
        raise InjectionError("absorbed phase from a frequency that is not positive")
    return 1 / fref - 1 / free


def absorbed_at(flock, fref, gap):
    """Time absorbed a period by a ring tracked to a phase gap away from the zero-work instant."""
    return 2 * math.pi * flock / fref * gap


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise InjectionError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def tap_positions(t, taps, period, start, stop):
    """Mean time of each tap's rising crossing over its complement after tap 0's, less j T/16, over
    the tap 0 cycles from start that end by stop, for taps given as a list of sixteen arrays."""
    if len(taps) != TAPS:
        raise InjectionError(f"{len(taps)} taps, {TAPS} needed")
    rises = [waves.diff_crossings(t, taps[j], taps[(j + TAPS // 2) % TAPS], "rise") for j in range(TAPS)]
    anchors = rises[0][(rises[0] >= start) & (rises[0] + period * (1 + 1 / TAPS) <= stop)]
    if anchors.size == 0:
        raise InjectionError("no whole tap 0 cycle in the window")
    positions = np.zeros((anchors.size, TAPS))
    for row, anchor in enumerate(anchors):
        for j in range(TAPS):
            expected = anchor + j * period / TAPS
            near = rises[j][np.abs(rises[j] - expected) < period / 4]
            if near.size != 1:
                raise InjectionError(f"tap {j} crosses {near.size} times within a quarter period of "
                                     f"{expected:.4g} s")
            positions[row, j] = near[0] - expected
    return positions.mean(axis=0)


def spacing(positions, period):
    """Interval errors of the sixteen taps against T/16, tap j to tap j+1, and their spread."""
    positions = np.asarray(positions, dtype=float)
    if positions.shape != (TAPS,) or not np.all(np.isfinite(positions)):
        raise InjectionError("tap positions need sixteen finite values")
    closed = np.append(positions, positions[0])
    errors = np.diff(closed)
    return errors, float(np.ptp(positions))


def edge_offset(references, edges, period):
    """Mean signed time from each reference crossing to its nearest edge, positive when the edge is later."""
    references = np.asarray(references, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if references.ndim != 1 or references.size == 0 or not np.all(np.isfinite(references)):
        raise InjectionError("no finite reference crossings")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise InjectionError("edges are not a finite list")
    try:
        return float(np.mean(waves.delays(references, edges, period)))
    except waves.MeasurementError as error:
        raise InjectionError(f"edge offset: {error}") from error


def split_from(phases, decisions):
    """Tap phase at which the detector's decisions turn from early (0) to late (1)."""
    try:
        return cycles.split_phase(phases, decisions)
    except closed_loop.LoopError as error:
        raise InjectionError(f"detector split: {error}") from error


# corner and decks

def corner_of(name, folder):
    """The corner from the locked limits file, with a header and netlist like those that signoff writes."""
    rows = [row for row in tomllib.loads(LIMITS.read_text())["corner"] if row["name"] == name]
    if len(rows) != 1:
        raise InjectionError(f"no corner {name} in {LIMITS}")
    row = rows[0]
    folder.mkdir(parents=True, exist_ok=True)
    params = row["params"]
    pdk = Path(spice.OSDI).parents[2]
    header = folder / "header.sp"
    header.write_text(f'.include "{pdk}/models/ngspice/7nm_{MODELS[row["process"]]}.pm"\n'
                      f".option seed=1\n.temp {row['temp']}\n.param vdd={row['vdd']}\n"
                      + "".join(f".param {key}={value}\n" for key, value in params.items()))
    cells = sorted(path.name for path in spice.CIRCUITS.glob("*.sp") if path.name not in PARENTS)
    netlist = folder / "netlist.sp"
    netlist.write_text("".join(f'.include "{spice.CIRCUITS / cell}"\n' for cell in cells))
    return spice.Corner(name=name, process=row["process"], vdd=row["vdd"], temp=row["temp"],
                        cscale=params["cscale"], rscale=params["rscale"], wscale=params["wscale"], folder=folder,
                        header=header, netlist=netlist)


def tree_deck(corner, fref, probe):
    """The reference tree on its core loads, the switch across a pair held probe volts apart."""
    period = 1 / fref
    stop = BLOCK_CYCLES * period
    rises = [(k + 0.25) * period for k in range(1, BLOCK_CYCLES)]
    middle = detector.tap_level(corner) / 2
    lines = ["reference tree and switch", spice.header_text(corner), spice.netlist_text(corner),
             f"Vvdd vdd 0 PWL(0 0 {core.RAMP:.3e} {corner.vdd})", "Vvss vss 0 0",
             f"Ven en 0 PWL(0 0 {core.RAMP:.3e} {corner.vdd})"]
    lines += loop.reference_pwl(rises, period, corner.vdd, stop)
    lines += ["Xrefbuf ref_in en refp refn tree pulse vdd vss refbuf", "Xdiv refp ref4 vdd vss tspc_div4",
              "Xbbclk tree s sb clk clkb vdd vss bbclk", "Xbbpd tp tn s clk q vdd vss bbpd",
              "Xbbfront tp tn sb clkb vdd vss bbfront",
              f"Vtp tp 0 PWL(0 0 {core.RAMP:.3e} {middle + probe / 2:.5f})",
              f"Vtn tn 0 PWL(0 0 {core.RAMP:.3e} {middle - probe / 2:.5f})",
              "Vsw tp tps 0", "Xinj pulse tps tn vss inj"]
    lines += [f"C{node} {node} vss {{0.15f*cscale*wscale}}" for node in ("refp", "refn", "tree", "pulse", "s", "sb",
                                                                          "clk", "clkb", "q", "ref4")]
    lines += [".options method=trap", f".tran {BLOCK_STEP:.3e} {stop:.4e} 0 {BLOCK_STEP:.3e} uic",
              ".control", "set wr_singlescale", "run",
              "wrdata tree.txt v(ref_in) v(refp) v(refn) v(pulse) v(clk) v(s) i(vsw)", loop.RUSAGE, ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def tree_timing(corner, fref, folder, costs):
    """Buffer delay from the pin to the refp and refn crossing, and the switch's conduction centroid
    against that crossing, from two runs with the pair held apart one way and the other. Their
    difference removes the gate's coupling into the pair."""
    currents, data = [], None
    for sign in (1, -1):
        name = f"tree_{'plus' if sign > 0 else 'minus'}"
        deck, stop = tree_deck(corner, fref, sign * PROBE_VOLTS)
        loop.timed_run(folder / name, name, deck, stop, costs)
        data = spice.read_wrdata(folder / name / "tree.txt", ["ref_in", "refp", "refn", "pulse", "clk", "s", "i"])
        spice.require_end(data, stop, name)
        currents.append((data["time"], data["i"]))
    # the two runs step alike but for a point or two, so the second is read on the first's times
    t = currents[0][0]
    data = {key: np.interp(t, data["time"], value) for key, value in data.items()}
    period = 1 / fref
    conduction = (currents[0][1] - np.interp(t, *currents[1])) / 2
    pins = waves.crossings(t, data["ref_in"], corner.vdd / 2, "rise")
    crossings = waves.diff_crossings(t, data["refp"], data["refn"], "rise")
    crossings = crossings[crossings > 1.5 * period]
    delays = waves.delays(crossings, pins, period)
    centroids = []
    for crossing in crossings:
        inside = (t > crossing - CENTROID_WINDOW) & (t < crossing + CENTROID_WINDOW)
        current = conduction[inside] * np.sign(conduction[inside][np.argmax(np.abs(conduction[inside]))])
        current = np.clip(current, 0, None)
        centroids.append(float(np.sum(current * t[inside]) / np.sum(current)) - crossing)
    clock = edge_offset(crossings, waves.crossings(t, data["clk"], corner.vdd / 2, "fall"), period)
    sample = edge_offset(crossings, waves.crossings(t, data["s"], corner.vdd / 2, "fall"), period)
    return {"buffer": float(-np.mean(delays)), "centroid": float(np.mean(centroids)), "clock": clock, "sample": sample,
            "peak": float(np.max(np.abs(conduction))) / PROBE_VOLTS}


def tap_probes():
    return [f"v(xcore.t{tap})" for tap in range(TAPS)]


def free_run(corner, fit, nodes, enabled, taps_only, folder, costs):
    """The core free-running with the reference held, injection enabled or off, continuing a ring-only
    fit's state: its frequency, vring, tap positions and end state."""
    band, trim = fit["band"], fit["trim"]
    name = f"free_{'on' if enabled else 'off'}"
    ring_period = 1 / fit["frequency"]
    settle = FREE_SETTLE_CYCLES * ring_period
    stop = float(f"{settle + (FREE_CYCLES + 1.5) * ring_period:.4g}")
    state = loop.tap_only_state(fit["state"]) if taps_only else fit["state"]
    kept = loop.tap_only_nodes(nodes) if taps_only else nodes
    start = loop.warm_start(corner.vdd, state, loop.code_levels(corner.vdd, band, trim, int(enabled), 0), kept)
    probes = tap_probes() + ["v(xcore.vring)", "v(xcore.pulse)"]
    began = time.time()

    def make(step):
        deck = loop.free_deck(corner, band, trim, step, start, stop, taps_only)
        deck = deck.replace("wrdata free.txt v(xcore.t0) v(xcore.t8) v(xcore.vring)", "wrdata free.txt " + " ".join(probes))
        if enabled:
            deck = deck.replace("Vinj inj_en 0 0\n", f"Vinj inj_en 0 {corner.vdd}\n")
        deck = deck.replace(".endc", f"write {loop.STATE_FILE}\n.endc")
        return deck, stop

    text, _ = core.run_stepped(folder / name, "free", make, loop.steps_from(STEP), log)
    loop.note_cost(costs, name, text, began)
    names = [f"t{tap}" for tap in range(TAPS)] + ["vring", "pulse"]
    data = spice.read_wrdata(folder / name / "free.txt", names)
    spice.require_end(data, stop, name)
    end_state, end_time = loop.take_state(folder / name)
    t = data["time"]
    falls = waves.diff_crossings(t, data["t0"], data["t8"], "fall")
    measured = falls[falls > settle]
    if measured.size < FREE_CYCLES:
        raise InjectionError(f"{name}: {measured.size} tap edges after {settle * 1e9:.2f} ns")
    frequency = waves.frequency(measured, measured.size - 1)
    period = 1 / frequency
    change = closed_loop.drift(t, data["vring"], float(measured[0]), float(measured[-1]), period)
    level = waves.average(t, data["vring"], float(measured[0]), float(measured[-1]))
    positions = tap_positions(t, [data[f"t{tap}"] for tap in range(TAPS)], period, settle, stop)
    pulse = float(np.max(data["pulse"][t > settle]))
    log(f"{name}: {frequency / 1e9:.5f} GHz over {measured.size - 1} cycles, vring {level:.4f} V, drift "
        f"{change * 1e3:+.2f} mV, pulse node at most {pulse * 1e3:.1f} mV")
    return {"band": band, "trim": trim, "frequency": frequency, "vring": level, "drift": change,
            "positions": positions, "state": end_state, "last_fall": float(measured[-1]) - end_time,
            "data": data}


def injected_deck(corner, band, trim, rises, fref, stop, state, nodes, enable_at, taps_only, step):
    """The core with constant codes, continuing a free run's end state, injected from the rises given
    at the reference pin."""
    period = 1 / fref
    lines = loop.deck_head(corner, f"injected napec_core, band {band} trim {trim}, reference {fref / 1e9:.6f} GHz")
    lines += loop.warm_start(corner.vdd, state, loop.code_levels(corner.vdd, band, trim, 0, 0), nodes)
    lines += loop.reference_pwl(rises, period, corner.vdd, stop)
    codes = [line for line in core.constant_codes(band, trim, 0, 0, corner.vdd) if not line.startswith("Vinj ")]
    lines += codes + [f"Vinj inj_en 0 PWL(0 0 {enable_at:.4e} 0 {enable_at + core.EDGE:.4e} {corner.vdd})"]
    lines += loop.core_lines(taps_only)
    lines.append(".options method=trap")
    lines.append(f".tran {step:.4e} {stop:.9e} 0 {step:.4e}")
    probes = ["v(xcore.refp)", "v(xcore.refn)", "v(xcore.pulse)", "v(xcore.bbq)", "v(xcore.vring)"] + tap_probes()
    probes += ["v(xcore.bbs)", "v(xcore.bbclk)", "v(xcore.xbbpd.hp)", "v(xcore.xbbpd.hn)"]
    lines += [".control", "set wr_singlescale", "run", "wrdata inj.txt " + " ".join(probes), loop.RUSAGE, ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


INJECTED_NAMES = (["refp", "refn", "pulse", "bbq", "vring"] + [f"t{tap}" for tap in range(TAPS)]
                  + ["sample", "clock", "held_p", "held_n"])


def injected_run(corner, free, nodes, fref, label, predicted, buffer, taps_only, folder, costs, displaced=(),
                 pull_in=PULL_IN_CYCLES):
    """Injected run at fref from the free run's end state, the first reference edge placed so that the
    tap falls predicted after it. Pull-in, judged cycles, then one cycle for each displacement."""
    period = 1 / fref
    first = loop.first_fall(free, period)
    base = [first - predicted - buffer + n * period for n in range(pull_in + JUDGED_CYCLES)]
    rises = base + [base[-1] + (n + 1) * period + shift for n, shift in enumerate(displaced)]
    stop = float(f"{base[-1] + buffer + (len(displaced) + STOP_AFTER) * period:.9e}")
    enable_at = rises[0] - period / 2
    if enable_at <= 0:
        raise InjectionError(f"{label}: first reference edge too early")
    kept = loop.tap_only_nodes(nodes) if taps_only else nodes
    name = f"inj_{label}"
    began = time.time()

    def make(step):
        return injected_deck(corner, free["band"], free["trim"], rises, fref, stop, free["state"], kept, enable_at,
                             taps_only, step), stop

    text, _ = core.run_stepped(folder / name, "inj", make, loop.steps_from(STEP), log)
    loop.note_cost(costs, name, text, began)
    data = spice.read_wrdata(folder / name / "inj.txt", INJECTED_NAMES)
    spice.require_end(data, stop, name)
    t = data["time"]
    edges, phase = closed_loop.tap_phase(t, data["refp"], data["refn"], data["t0"], data["t8"], period,
                                         rises[0] - period / 4, stop)
    if edges.size != len(rises):
        raise InjectionError(f"{name}: {edges.size} reference crossings for {len(rises)} edges")
    judged = slice(pull_in, pull_in + JUDGED_CYCLES)
    held, difference, reasons = flat_verdict(phase[judged])
    faults = closed_loop.slips(phase, period) + reasons
    decisions = detector.read_decisions(t, data["bbq"], edges + DECIDE_AT * period, corner.vdd)
    settled = float(np.mean(phase[judged]))
    window = (float(edges[pull_in]), float(edges[pull_in + JUDGED_CYCLES - 1]) + period / 2)
    positions = tap_positions(t, [data[f"t{tap}"] for tap in range(TAPS)], period, *window)
    change = closed_loop.drift(t, data["vring"], window[0] - period / 2, window[1], period)
    judged_edges = edges[judged]
    sample = edge_offset(judged_edges, waves.crossings(t, data["sample"], corner.vdd / 2, "fall"), period)
    clock = edge_offset(judged_edges, waves.crossings(t, data["clock"], corner.vdd / 2, "fall"), period)
    log(f"{name}: sampling gate {sample * 1e12:+.2f} ps and detector clock {clock * 1e12:+.2f} ps from the refp and "
        "refn crossing")
    log(f"{name}: reference {fref / 1e9:.6f} GHz, phase " + " ".join(f"{value * 1e12:.2f}" for value in phase)
        + " ps")
    log(f"{name}: decisions " + "".join(str(value) for value in decisions) + f", vring drift {change * 1e3:+.2f} mV "
        f"over the judged cycles, halves differ by "
        + (f"{difference * 1e12:+.3f} ps" if difference is not None else "nothing"))
    return {"label": label, "fref": fref, "phase": settled, "held": held and not faults, "faults": faults,
            "phases": phase, "decisions": decisions, "positions": positions, "drift": change,
            "displaced": slice(pull_in + JUDGED_CYCLES, None), "data": data, "edges": edges}


def print_spacing(label, positions, period):
    errors, spread = spacing(positions, period)
    log(f"{label}: tap positions against j T/16 " + " ".join(f"{value * 1e12:+.2f}" for value in positions)
        + f" ps, spread {spread * 1e12:.2f} ps")
    log(f"{label}: intervals less T/16 " + " ".join(f"{value * 1e12:+.2f}" for value in errors)
        + f" ps, worst {worst(errors) * 1e12:+.2f} ps")
    return errors, spread


# Tap levels of the fits' starts as shares of vring, tried in turn. With both taps of the detector's
# pair equal the comparator sits on its balance point, and the operating point failed at tt with the
# switch across the pair; from the first start below it failed at ss, every node going to nan in gmin
# stepping, while the same start served at tt.
STARTS = ([1] * 8 + [0] * 8, [0] * 8 + [1] * 8, [1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1])
VRING_OFFSETS = (0.0, -0.008, 0.008)


def tap_start(vdd, levels):
    """Ring-only fits start from the given tap levels, with the reference tree's root, the detector's
    sampling gate and clock, the pulse and the detector's reset nodes at their levels under a held
    reference."""
    def initial_state(start, vbp, vring, vdd=None):
        taps = " ".join(f"v(xcore.t{tap})={vring * level:.4f}" for tap, level in enumerate(levels))
        return [f".ic v(xcore.vbp)={vbp:.4f} v(xcore.vring)={vring:.4f} {taps}",
                f".ic v(xcore.tree)={vdd:.4f} v(xcore.bbs)={vdd:.4f} v(xcore.bbclk)={vdd:.4f} v(xcore.pulse)=0 "
                f"v(xcore.xbbpd.tail)={vdd:.4f}",
                ".ic " + " ".join(f"v(xcore.xbbpd.{node})=0" for node in ("xp", "xn", "sb", "rb"))]

    ringdeck.initial_state = initial_state


def ring_fit(corner, fref, netlist, band, trim, vbp, folder, costs):
    """A ring-only fit, from the next start of STARTS, and then from vring a little off its planning
    value, when its operating point fails."""
    guess = loop.vring_guess(corner, trim)
    tries = [(levels, guess + offset) for offset in VRING_OFFSETS for levels in STARTS]
    for index, (levels, vring) in enumerate(tries):
        tap_start(corner.vdd, levels)
        try:
            return loop.fit_run(corner, fref, netlist, band, trim, vbp, folder, costs, vring)
        except spice.SimulationError:
            if index == len(tries) - 1 or not loop.no_operating_point(folder / f"fit_b{band}_t{trim}"):
                raise
            log(f"fit_b{band}_t{trim}: no operating point from start {index}, repeated from the next")
    raise InjectionError("no start given")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("corner", choices=sorted(MODELS))
    parser.add_argument("fref_ghz", type=float)
    parser.add_argument("band", type=int)
    parser.add_argument("trim", type=int)
    parser.add_argument("--lock-guess", type=float, default=0.025,
                        help="lock range on each side as a share of fref, to place the quarter-range runs")
    parser.add_argument("--whole", action="store_true", help="the whole core rather than the tap-only cut")
    args = parser.parse_args(argv)

    began = time.time()
    costs = []
    folder = args.folder.resolve()
    corner = corner_of(args.corner, folder)
    fref = args.fref_ghz * 1e9
    taps_only = not args.whole
    netlist = spice.netlist_text(corner, extra=list(PARENTS))
    cut = "tap-only cut" if taps_only else "whole core"
    log(f"injection bench, {args.corner}, reference near {args.fref_ghz} GHz, band {args.band} trim {args.trim}, {cut}")

    with ThreadPoolExecutor(PARALLEL) as pool:
        bias_job = pool.submit(loop.bias_point, corner, folder, costs)
        tree_job = pool.submit(tree_timing, corner, fref, folder, costs)
        nodes_job = pool.submit(loop.core_nodes, corner, folder, costs)
        bias = bias_job.result()
        fit = ring_fit(corner, fref, netlist, args.band, args.trim, bias["vbp"], folder, costs)
        nodes = nodes_job.result()
        tree = tree_job.result()
        log(f"reference tree: buffer {tree['buffer'] * 1e12:.2f} ps, switch conduction centroid "
            f"{tree['centroid'] * 1e12:+.2f} ps from the refp and refn crossing, sampling gate "
            f"{tree['sample'] * 1e12:+.2f} ps, detector clock {tree['clock'] * 1e12:+.2f} ps, peak conductance "
            f"{tree['peak'] * 1e3:.3f} mS")

        frees = {enabled: pool.submit(free_run, corner, fit, nodes, enabled, taps_only, folder, costs)
                 for enabled in (False, True)}
        off, on = frees[False].result(), frees[True].result()
        free = off["frequency"]
        guess = args.lock_guess * free
        plan = {"zero": (free, 0.0, DISPLACEMENTS, PULL_IN_CYCLES),
                "above": (free + guess / 4, None, (), SIDE_PULL_IN_CYCLES),
                "below": (free - guess / 4, None, (), SIDE_PULL_IN_CYCLES)}
        jobs = {}
        for label, (reference, predicted, displaced, pull_in) in plan.items():
            detuning = free - reference
            if predicted is None:
                predicted = -math.asin(detuning / guess) / (2 * math.pi * reference)
            jobs[label] = pool.submit(injected_run, corner, off, nodes, reference, label, predicted,
                                      tree["buffer"], taps_only, folder, costs, displaced, pull_in)
        runs = {label: job.result() for label, job in jobs.items()}

    period = 1 / free
    spice.figure("free_ghz", free / 1e9)
    spice.figure("free_vring_v", off["vring"])
    spice.figure("tree_buffer_ps", tree["buffer"] * 1e12)
    spice.figure("tree_centroid_ps", tree["centroid"] * 1e12)
    spice.figure("tree_sample_ps", tree["sample"] * 1e12)
    failures = []
    for label, run in runs.items():
        for fault in run["faults"]:
            failures.append(f"{label}: {fault}")
            log(f"inj_{label}: {fault}")
    zero = runs["zero"]["phase"]
    spice.figure("zero_work_ps", zero * 1e12)
    for label in ("above", "below"):
        run = runs[label]
        detuning = free - run["fref"]
        if not run["held"]:
            log(f"reference {label} the ring by {-detuning / 1e6:+.3f} MHz "
                f"({-100 * detuning / free:+.2f}%): not locked, so the lock range on that side is smaller")
            continue
        try:
            flock = lock_side(detuning, run["phase"], zero, 1 / run["fref"])
        except InjectionError as error:
            failures.append(f"{label}: {error}")
            log(f"inj_{label}: {error}")
            continue
        log(f"reference {label} the ring by {-detuning / 1e6:+.3f} MHz: settled {run['phase'] * 1e12:.2f} ps, "
            f"lock range from the phase slope {flock / 1e6:.2f} MHz ({100 * flock / free:.2f}% of the free-running "
            "frequency, Adler's relation through this run and the zero-work instant), "
            f"absorbed {absorbed(free, run['fref']) * 1e12:+.2f} ps a period")
        spice.figure(f"lock_{label}_pct", 100 * flock / free)
        spice.figure(f"absorbed_{label}_ps", absorbed(free, run["fref"]) * 1e12)
        run["flock"] = flock

    zero_run = runs["zero"]
    tail = zero_run["displaced"]
    # Every cycle after the first of every run is a tap phase with its decision, and the pull-in of the
    # runs off zero detuning sweeps the phase over tens of ps, so they widen the displaced cycles' range.
    phases = np.concatenate([run["phases"][1:] for run in runs.values()])
    decisions = np.concatenate([run["decisions"][1:] for run in runs.values()])
    order = np.argsort(phases, kind="stable")
    keep = np.concatenate(([True], np.diff(phases[order]) > 0))
    try:
        split = split_from(phases[order][keep], decisions[order][keep])
        gap = split - zero
        spice.figure("split_ps", split * 1e12)
        spice.figure("split_from_zero_work_ps", gap * 1e12)
        ranges = [run["flock"] for run in runs.values() if "flock" in run]
        if ranges:
            spice.figure("absorbed_at_split_ps", absorbed_at(min(ranges), free, gap) * 1e12)
    except InjectionError as error:
        failures.append(str(error))
        log(f"all runs: {error}, displaced phases "
            + " ".join(f"{value * 1e12:.2f}" for value in zero_run["phases"][tail]) + " decisions "
            + "".join(str(value) for value in zero_run["decisions"][tail]))

    for label, result in (("reference held, injection off", off["positions"]),
                          ("reference held, injection enabled", on["positions"]),
                          ("zero detuning, judged cycles", zero_run["positions"])):
        errors, spread = print_spacing(label, result, period)
    spice.figure("held_off_worst_interval_ps", worst(spacing(off["positions"], period)[0]) * 1e12)
    spice.figure("held_on_worst_interval_ps", worst(spacing(on["positions"], period)[0]) * 1e12)
    spice.figure("zero_worst_interval_ps", worst(spacing(zero_run["positions"], period)[0]) * 1e12)

    for cost in costs:
        cpu = f"{cost['cpu']:.1f} s" if cost["cpu"] is not None else "not logged"
        points = f", {cost['points']} points" if cost["points"] else ""
        log(f"cost, {cost['run']}: cpu {cpu}{points}, {cost['wall']:.0f} s wall")
    log(f"bench time: wall {time.time() - began:.0f} s, ngspice cpu {loop.cpu_seconds():.0f} s")
    for failure in failures:
        log(f"failure: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
