#!/usr/bin/env python3
"""Detector polarity in napec_core: each latched decision against the sign of the measured tap-to-reference time."""

import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from napec import core, ringdeck, spice, waves  # noqa: E402

# The swept phase must turn by a whole cycle over the sweep, so that both signs are judged from
# any start, and the sweep holds only the edges that the judged counts need.
DETUNE = (0.10, 0.16)
TARGET = 0.13
SWEEP_EDGES = 12
MIN_TURN = 1.0
SEARCH_RUNS = 4

# first code per corner, about 13% slow from the ring bench's trim ends, with the trim gain and
# band step near that code
FIRST_CODE = {"ss": (3, 370), "tt": (4, 215), "ff": (5, 105)}
GAIN_GUESS = 0.25e6
BAND_RATIO = 1.09

# decisions within this of the reference edge, or of a rising tap crossing, are not judged
CLEAR = 10e-12
MIN_EACH_SIGN = 3
MIN_DECISIONS = 10

# search on the ring-only core from its operating point, frequency over the last cycles
SEARCH_SETTLE = 3e-9
SEARCH_CYCLES = 3
VRING_ENDS = {"ss": (0.397, 0.438), "tt": (0.388, 0.4225), "ff": (0.376, 0.404)}

# At ff the kit's gate-tunnelling model fails Newton at 4 ps and more on every full-swing edge,
# so both decks run at 2.5 ps there. At tt the sweep stopped with a timestep too small at 5 ps on
# the first reference edge and ran at 4 ps.
SEARCH_STEPS = {"ff": (2.5e-12, 2e-12)}
DEFAULT_SEARCH_STEPS = (5e-12, 2.5e-12)
SWEEP_STEPS = {"tt": (4e-12, 2.5e-12), "ff": (2.5e-12, 2e-12)}
DEFAULT_SWEEP_STEPS = (5e-12, 2.5e-12)
PROBES = ["refp", "refn", "t0", "t8", "bbq"]
# the ring-only cut's dummy for the ring divider's clock inverter, absent from the whole core
RING_ONLY_NODES = re.compile(r"xcore\.dd0$")


log = spice.note


# measurement

def expected_signs(reference, falls, rises, period, clear=CLEAR):
    """Signed time from each reference edge to the nearest falling tap crossing, and the decision it calls for.

    The expected decision is 1 (late) for a positive time and 0 for a negative one, and -1 where the
    time lies within clear of zero, a rising crossing lies within clear of the reference edge, or a
    rising crossing lies between the edge and the falling crossing.
    """
    reference = np.asarray(reference, dtype=float)
    falls = np.asarray(falls, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if not clear > 0:
        raise waves.MeasurementError("the clearance must be positive")
    if falls.size == 0 or rises.size == 0:
        raise waves.MeasurementError("the tap pair has no crossings of one kind")
    delays = waves.delays(reference, falls, period)
    expected = np.where(delays > 0, 1, 0)
    for index, (edge, delay) in enumerate(zip(reference, delays)):
        gap = rises - edge
        between = (gap > min(0.0, delay)) & (gap < max(0.0, delay))
        if abs(delay) < clear or np.any(np.abs(gap) < clear) or np.any(between):
            expected[index] = -1
    return delays, expected


def agreement(decisions, expected, min_each=MIN_EACH_SIGN, min_total=MIN_DECISIONS):
    """1 when every judged decision matches and both signs are judged often enough, with the counts."""
    decisions = np.asarray(decisions)
    expected = np.asarray(expected)
    if decisions.shape != expected.shape or decisions.ndim != 1:
        raise waves.MeasurementError("decisions and expected signs differ in shape")
    if not np.all(np.isin(decisions, (0, 1))) or not np.all(np.isin(expected, (-1, 0, 1))):
        raise waves.MeasurementError("a decision or an expected sign is out of range")
    judged = expected >= 0
    counts = {
        "judged": int(np.count_nonzero(judged)),
        "wrong": int(np.count_nonzero(judged & (decisions != expected))),
        "late": int(np.count_nonzero(expected == 1)),
        "early": int(np.count_nonzero(expected == 0)),
        "skipped": int(np.count_nonzero(~judged)),
    }
    enough = counts["judged"] >= min_total and min(counts["late"], counts["early"]) >= min_each
    return int(enough and counts["wrong"] == 0), counts


def next_code(tried, fref, gain=GAIN_GUESS, ratio=BAND_RATIO, target=TARGET):
    """Band and trim to try next, from the frequencies measured so far, or None when one fits.

    tried maps (band, trim) to a frequency, in the order measured. The trim moves within the last
    band along its line, measured from its two codes nearest the goal or else the guessed gain, and
    the band moves by one where the trim would leave its range.
    """
    if not tried:
        raise waves.MeasurementError("no frequency measured yet")
    if not gain > 0 or not ratio > 1:
        raise waves.MeasurementError("the trim gain and band step must be positive")
    for f in tried.values():
        if DETUNE[0] <= abs(f / fref - 1) <= DETUNE[1]:
            return None
    band, last = list(tried)[-1]
    f = tried[(band, last)]
    goal = fref * (1 + target) if f > fref else fref * (1 - target)
    codes = {trim: value for (b, trim), value in tried.items() if b == band}
    if len(codes) >= 2:
        (c0, f0), (c1, f1) = sorted(codes.items(), key=lambda item: abs(item[1] - goal))[:2]
        if not (f1 - f0) / (c1 - c0) > 0:
            raise waves.MeasurementError(f"trim does not speed up band {band}")
        gain = (f1 - f0) / (c1 - c0)
        last, f = c0, f0
    trim = last + (goal - f) / gain
    top = 2 ** core.TRIM_BITS - 1
    if trim > top or trim < 0:
        # a higher band is slower
        move = -1 if trim > top else 1
        following = band + move
        if not 0 <= following <= core.BAND_BITS:
            raise waves.MeasurementError(f"no band reaches {goal / 1e9:.4f} GHz")
        trim = last + (goal - f * ratio ** -move) / gain
        band = following
    trim = int(round(min(top, max(0, trim))))
    if (band, trim) in tried:
        raise waves.MeasurementError(f"band {band} cannot reach {goal / 1e9:.4f} GHz")
    return band, trim


def turned(detune_fraction, edges):
    """Cycles by which the tap phase turns against the reference over a number of reference edges."""
    if edges < 2:
        raise waves.MeasurementError(f"{edges} reference edges cannot show a turn")
    return abs(detune_fraction) * (edges - 1)


# search on the ring-only core

def vring_start(corner, trim):
    low, high = VRING_ENDS.get(corner.process, VRING_ENDS["tt"])
    return low + (high - low) * trim / ringdeck.TOP


def run_cost(name, text, began):
    analysis = re.search(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", text)
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    if analysis is None or points is None:
        raise spice.SimulationError(f"{name}: no analysis time or time points in the log")
    return {"run": name, "cpu": float(analysis.group(1)), "wall": time.time() - began, "points": int(points.group(1))}


def search_run(corner, fref, netlist, bias, band, trim, folder, costs):
    """Free-running frequency of the ring-only core over its last cycles, and its last state."""
    name = f"search_b{band}_t{trim}"
    stop = spice.deck_stop(SEARCH_SETTLE + (SEARCH_CYCLES + 0.5) / (fref * (1 - DETUNE[1])))
    probes = ["v(xcore.t0)", "v(xcore.t8)", "v(xcore.vring)"]
    began = time.time()

    def make(step):
        deck = ringdeck.ring_deck(corner, netlist, f"ring-only napec_core, band {band} trim {trim}", band, trim,
                                  "quiet", bias["vbp"], vring_start(corner, trim), step, stop, probes)
        return deck.replace(".endc", f"write {loop.STATE_FILE}\n{loop.RUSAGE}\n.endc"), stop

    text, _ = core.run_stepped(folder / name, "ring", make, SEARCH_STEPS.get(corner.process, DEFAULT_SEARCH_STEPS), log)
    costs.append(run_cost(name, text, began))
    data = spice.read_wrdata(folder / name / "ring.txt", ["t0", "t8", "vring"])
    spice.require_end(data, stop, name)
    state, end = loop.take_state(folder / name)
    if not end >= stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name}: last state at {end:.4g} s of {stop:.4g} s")

    t = data["time"]
    falls = waves.diff_crossings(t, data["t0"], data["t8"], "fall")
    falls = falls[falls > SEARCH_SETTLE]
    # a ring far slower than the goal makes fewer cycles, which still place the next code
    cycles = min(SEARCH_CYCLES, falls.size - 1)
    if cycles < 2:
        raise waves.MeasurementError(f"{name}: {falls.size} falling crossings after {SEARCH_SETTLE * 1e9:.1f} ns")
    frequency = waves.frequency(falls, cycles)
    window = (float(falls[-1 - cycles]), float(falls[-1]))
    moved = (np.interp(window[1], t, data["vring"]) - np.interp(window[0], t, data["vring"]))
    log(f"band {band} trim {trim}: {frequency / 1e9:.4f} GHz, {100 * (frequency / fref - 1):+.2f}% from the "
        f"reference, vring {data['vring'][-1]:.4f} V, moved {moved * 1e3:+.2f} mV over the last {cycles} cycles")
    state = {node: value for node, value in state.items() if not RING_ONLY_NODES.match(node)}
    return frequency, state


def find_code(corner, fref, netlist, bias, folder, costs):
    tried = {}
    band, trim = FIRST_CODE.get(corner.process, FIRST_CODE["tt"])
    for _ in range(SEARCH_RUNS):
        frequency, state = search_run(corner, fref, netlist, bias, band, trim, folder, costs)
        tried[(band, trim)] = frequency
        if DETUNE[0] <= abs(frequency / fref - 1) <= DETUNE[1]:
            return band, trim, frequency, state
        band, trim = next_code(tried, fref)
    raise spice.SimulationError(f"no code within {SEARCH_RUNS} runs puts the ring "
                                f"{100 * DETUNE[0]:.0f} to {100 * DETUNE[1]:.0f}% off the reference")


# whole-core sweep

def subcircuits(text):
    """Ports and element lines of every subcircuit in a flattened netlist text."""
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            cells[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head.startswith(".ends"):
            name = None
        elif name is not None and head[0] in "ncrx":
            cells[name][1].append([word.lower() for word in words])
    return cells


def core_nodes(text, top="napec_core", prefix="xcore"):
    """Every node inside one instance of a subcircuit, by its flattened name."""
    cells = subcircuits(text)
    if top not in cells:
        raise spice.SimulationError(f"no subcircuit {top} in the netlist")
    found = set()

    def walk(cell, path, ports, depth):
        if depth > 20:
            raise spice.SimulationError(f"subcircuit {cell} nests too deep")
        names, elements = cells[cell]
        binding = dict(zip(names, ports))

        def full(node):
            if node == "0":
                return node
            return binding.get(node, f"{path}.{node}")

        for words in elements:
            kind = words[0][0]
            if kind == "n":
                nodes = words[1:5]
            elif kind in "cr":
                nodes = words[1:3]
            else:
                pins = [word for word in words[1:] if "=" not in word]
                if not pins or pins[-1] not in cells:
                    raise spice.SimulationError(f"{words[0]} in {cell} calls no known subcircuit")
                nodes = pins[:-1]
                walk(pins[-1], f"{path}.{words[0]}", [full(node) for node in nodes], depth + 1)
            found.update(full(node) for node in nodes)

    walk(top, prefix, cells[top][0], 0)
    return {node for node in found if node.startswith(prefix + ".")}


def held_state(state, nodes):
    """The search's last state on every node of the whole core, with the nodes that the ring-only
    cut lacks (dividers, retime flop, combiners and drivers) at zero."""
    held = {node: value for node, value in state.items() if node in nodes or "." not in node}
    held.update({node: 0.0 for node in nodes if node not in state})
    return held


def sweep_edges(fref):
    """Reference rises, the first and last half a slow ring period clear of the run's ends, and the stop."""
    period = 1 / fref
    margin = 0.5 * period / (1 - DETUNE[1])
    rises = [margin + k * period for k in range(SWEEP_EDGES)]
    return rises, spice.deck_stop(rises[-1] + margin + core.EDGE, 5)


def sweep_deck(corner, fref, netlist, band, trim, state, step):
    """The whole core from the search's last state, injection and outputs off, the reference running.

    Every node starts from an operating point that holds it at the state, and not under uic,
    because under uic the kit's devices start with their charges at zero bias and the first step
    shares that charge onto every node: vbp rose 35 mV and the ring ran 20% slow at ss.
    """
    rises, stop = sweep_edges(fref)
    lines = [f"detector polarity, band {band} trim {trim}, injection off", spice.header_text(corner), netlist]
    lines += loop.warm_start(corner.vdd, held_state(state, core_nodes(netlist)),
                             loop.code_levels(corner.vdd, band, trim, 0, 0))
    lines += loop.reference_pwl(rises, 1 / fref, corner.vdd, stop)
    lines += core.constant_codes(band, trim, 0, 0, corner.vdd)
    lines += core.lane_loads()
    lines.append(core.core_instance())
    lines.append(".options method=trap")
    lines.append(f".tran {step:.4e} {spice.time_text(stop)} 0 {step:.4e}")
    lines += [".control", "set wr_singlescale", "run",
              "wrdata polarity.txt " + " ".join(f"v(xcore.{name})" for name in PROBES), loop.RUSAGE, ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def sweep_run(corner, fref, netlist, band, trim, state, folder, costs):
    name = f"sweep_b{band}_t{trim}"
    began = time.time()
    text, stop = core.run_stepped(folder / name, "polarity",
                                  lambda step: sweep_deck(corner, fref, netlist, band, trim, state, step),
                                  SWEEP_STEPS.get(corner.process, DEFAULT_SWEEP_STEPS), log)
    costs.append(run_cost(name, text, began))
    data = spice.read_wrdata(folder / name / "polarity.txt", PROBES)
    spice.require_end(data, stop, name)
    return data, stop


def ring_frequency(data, start):
    t = data["time"]
    falls = waves.diff_crossings(t, data["t0"], data["t8"], "fall")
    falls = falls[falls > start]
    if falls.size < 3:
        raise waves.MeasurementError(f"the ring made {falls.size} falling crossings after {start:.3g} s")
    return waves.frequency(falls, falls.size - 1)


def pairing_window(falls, period):
    """Twice the farthest that a reference edge may lie from the falling crossing it is paired with.

    An edge lies at most half the interval around it from its nearest falling crossing, and the
    intervals of the swept ring differ by a few ps, so the window is the longer of the reference
    period and the longest interval between falling crossings, not their median.
    """
    falls = np.asarray(falls, dtype=float)
    if falls.ndim != 1 or falls.size < 2:
        raise waves.MeasurementError(f"{falls.size} falling crossings cannot set the pairing window")
    if not np.all(np.isfinite(falls)) or np.any(np.diff(falls) <= 0):
        raise waves.MeasurementError("falling crossings are not finite and in time order")
    if not period > 0:
        raise waves.MeasurementError("the reference period must be positive")
    return max(period, float(np.max(np.diff(falls))))


def analyse(data, corner, fref, stop, start=0.0):
    """Decisions against the expected signs, over reference edges half a ring period clear of the run's ends."""
    period = 1.0 / fref
    t = data["time"]
    falls = waves.diff_crossings(t, data["t0"], data["t8"], "fall")
    rises = waves.diff_crossings(t, data["t0"], data["t8"], "rise")
    if falls.size < 2:
        raise waves.MeasurementError(f"the ring made {falls.size} falling crossings in the sweep")
    window = pairing_window(falls, period)
    reference = waves.diff_crossings(t, data["refp"], data["refn"], "rise")
    reference = reference[(reference > max(start, t[0]) + window / 2) & (reference < stop - window / 2)]
    if reference.size < 2:
        raise waves.MeasurementError(f"{reference.size} reference edges in the sweep")
    delays, expected = expected_signs(reference, falls, rises, window)

    # bbq resolves within a few tens of ps and holds until the next reference edge
    levels = np.interp(reference + 0.4 * period, t, data["bbq"]) / corner.vdd
    if np.any((levels > 0.2) & (levels < 0.8)):
        raise waves.MeasurementError(f"{np.count_nonzero((levels > 0.2) & (levels < 0.8))} decisions unresolved")
    decisions = (levels >= 0.8).astype(int)
    agree, counts = agreement(decisions, expected)
    sweep = ring_frequency(data, reference[0] - window / 2)
    turn = turned(sweep / fref - 1, reference.size)

    for edge, delay, decision, want in zip(reference, delays, decisions, expected):
        mark = "skip" if want < 0 else ("ok" if decision == want else "WRONG")
        log(f"{edge * 1e9:8.3f} ns  tap {delay * 1e12:+7.1f} ps  decision {decision}  {mark}")
    log(f"{sweep / 1e9:.4f} GHz in the sweep, phase turned {turn:.2f} cycles over {reference.size} reference edges")
    counts["turned"] = turn
    return int(agree and turn >= MIN_TURN), counts, 100 * (sweep / fref - 1)


def report_costs(costs):
    for cost in costs:
        log(f"cost {cost['run']}: {cost['cpu']:.0f} s cpu, {cost['wall']:.0f} s wall, {cost['points']} time points")


def main():
    began = time.time()
    corner = spice.corner_from_env()
    fref = corner.condition("fref_ghz", 1.0) * 1e9
    folder = corner.folder
    netlist = spice.netlist_text(corner, extra=["ring.sp", "napec_core.sp"])
    costs = []

    bias = loop.bias_point(corner, folder, [])
    band, trim, searched, state = find_code(corner, fref, netlist, bias, folder, costs)
    data, stop = sweep_run(corner, fref, netlist, band, trim, state, folder, costs)
    agree, counts, detune = analyse(data, corner, fref, stop)
    log(f"band {band} trim {trim}, {searched / 1e9:.4f} GHz in the search, "
        f"{100 * (searched / fref - 1):+.2f}% from the reference")

    spice.figure("agree", agree)
    for key in ("judged", "wrong", "late", "early", "skipped"):
        spice.figure(key, counts[key])
    spice.figure("turned", counts["turned"])
    spice.figure("detune_pct", detune)
    spice.figure("search_detune_pct", 100 * (searched / fref - 1))
    report_costs(costs)
    log(f"bench time: wall {time.time() - began:.0f} s, ngspice cpu {spice.children_cpu():.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasurementError, loop.LoopError) as error:
        log(f"polarity: {error}")
        sys.exit(1)
