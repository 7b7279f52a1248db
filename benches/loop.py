"""Closed loop of napec_core in the two-run form of the check."""

import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from behavioural import loop_behavioural as behavioural  # noqa: E402
from napec import closed_loop, core, cosim, detector, injection, lanes, modelbench, ringdeck, spice, waves  # noqa: E402
from napec.closed_loop import LoopError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import run as model_run  # noqa: E402

# edge timing at 100 steps of the 4 GHz cycle
STEP = 2.5e-12
# Whole-core runs with merged devices stop now and then with a timestep too small at ff, at a point
# that moves with the step, so such a run is repeated at the next step.
RETRY_STEPS = (2e-12, 1.5e-12)
# ngspice runs at once, the detector's deck included
PARALLEL = 3

# Ring-only fits from an operating point. The window is sized for FIT_CYCLES + 2 cycles of a ring
# FIT_SLOW slower than fref, so a ring near fref is read over 8 or 9 cycles. A window of 4 cycles
# gave end states from which three of the four ring-only edge runs at ff (0.8 and 0.9 GHz) found no
# operating point, so the fits keep the window that the edge runs are known to start from.
FIT_CYCLES = 6
# The taps charging at the start pull vring down by about 85 mV, and vring recovers with a time
# constant near 1.3 ns whatever its own starting value, so windows open 8 ns in. At ss it recovers
# more slowly: at 0.8 GHz vring still rose 1.7 mV from 8 to 12 ns and 0.2 mV after, so every fit
# opened at 8 ns drifted about 1.2 mV and ran a continuation; there windows open 11 ns in.
FIT_SETTLE = 8e-9
FIT_SETTLE_AT = {"ss": 11e-9}
# the ring-only deck stalls at a 10 ps step at its start, so fits begin at 5 ps, and at 2.5 ps at ff
FIT_STEPS = {"ss": (5e-12, 2.5e-12), "tt": (5e-12, 2.5e-12), "ff": (2.5e-12,)}
# a fit's window is sized for a ring this much slower than fref
FIT_SLOW = 1.2
SPAN_CODES = (256, 768)
# A span fit only places the band and the lock fits, so it is read sooner and shorter: 5 ns in, vring
# lies within about 2 mV of its own level, about 0.5% in frequency.
SPAN_SETTLE = 5e-9
SPAN_CYCLES = 3
BAND_TRIES = 3
# the band search starts mid-range and moves by the measured band ratio, by this one until a second
# band is fitted (bands 3 and 4 at tt part by 1.09)
START_BAND = 4
# Development runs of the injection bench held the ring at bands 3 and 1 at 1.0 GHz at tt and ss, and a
# search that starts there spends no span pair on a wrong band. At ff band 5 runs 0.987 GHz at mid trim
# and band 6 0.915 GHz (loop bench at 0.9 GHz), so 1.0 GHz lies in band 5 and a start at band 4 spent
# a span pair.
BAND_AT_1GHZ = {"tt": 3, "ss": 1, "ff": 5}
BAND_GUESS_RATIO = 1.09
# The presets sit PRESET_DISTANCE codes below and above the code at which the core's own decisions
# split, or nearer where a quarter of the lock range allows, and never nearer than PRESET_MARGIN: the
# split code comes from fits good to about 0.02% (a code) and a split phase read to about 0.5 ps.
PRESET_DISTANCE = 2.5
PRESET_MARGIN = 1.0
# The lock range is established on each side by a ring-only injected run this far off fref, the
# next one when it loses lock. The slope near lock reads 7 to 9% of fref, and the ring did not hold
# 1.25% off at tt while it held 0.3% on both sides at every point.
LOCK_EDGES = (0.006, 0.004)
EDGE_PULL_IN = 12
# The split run sits at the code nearest zero detuning on the tap-only cut with constant codes: pull-in
# from the tap aligned to the refp and refn crossing, judged cycles for the phase at zero detuning, then
# single displaced edges.
SPLIT_PULL_IN = 8
SPLIT_JUDGED = 4
VRING_GUESS = {"ss": (0.397, 0.438), "tt": (0.40, 0.445), "ff": (0.39, 0.435)}
START_OFFSETS = (0.0, -0.008, 0.008)
# a judged fit whose vring still drifts continues from its end state, at most this many times
FIT_CONTINUATIONS = 2
# A fit continues from the end state of a judged fit this many codes off or nearer, and its window opens
# as a continuation's does. vring moves by less than 0.1 mV a code, so it starts within about a mV of its
# own level and recovers with the same 1.3 ns, where a start from an operating point is 85 mV off.
NEAR_CODES = 12
TRIM_DAC_NODES = "xcore.xtrimdac."
# ten-cycle pairs, the first at the presets and the next placed from its settled phases
PRESET_ROUNDS = 2
# presets whose own fits run over a quarter of the lock range are placed again at most this often
PLACE_ROUNDS = 3

# the whole core must run within this share of the ring-only fit at the same code
FIT_AGREEMENT = 0.005
# The nodes that the ring-only cut lacks are held at zero at the operating point and settle within a few
# hundred ps of its release, on vdd and away from vring.
FREE_SETTLE_CYCLES = 1
FREE_CYCLES = 4
# The ten-cycle runs and the agreement's comparison run hold the core less its output path, with the
# combiner inputs as a bench-side load. Their tap 0 and tap 8 crossings must lie this near the whole
# core's over the agreement run's window.
TAP_AGREEMENT = 0.1e-12

# ten-cycle runs, whose tap phase settled within 0.2 ps of its end by the fifth cycle at tt and ff
PULL_IN_CYCLES = 5
JUDGED_CYCLES = 10
# The logic decides at a rising clk4 edge on bb, which the retimer took at the falling edge two cycles
# earlier from the detector's latest sample, so a decision carries the sample of a reference edge two
# to three cycles before it. A decision is judged only when that edge lies within the judged cycles.
DECISION_LAG_CYCLES = 3.5

# phase-step run
# The pulsed switch's correction saturates within tens of ps, so the T/16 step takes about seven
# cycles to settle at tt, and settling needs eight cycles to spare.
LEAD_CYCLES = 6
SETTLED_CYCLES = 32
AFTER_STEP_CYCLES = 16

# behavioural settling run, napec_track blanking 50 clk4 cycles after injection is enabled
BLANK_CYCLES = 50
SETTLE_FROM = 4
WALK_MARGIN = 1.2
HELD_DECISIONS = 64
HELD_CODES = 1

# The ring moves about 0.3% a mV of vring at tt, so half a mV of drift over a window already
# costs a tenth of a 2% lock range.
DRIFT_LIMIT = 0.5e-3

BIAS_SINK = 10e-6


log = spice.note


cpu_seconds = spice.children_cpu


def timed_run(folder, name, deck, stop, costs):
    """Run a deck and note its cost. Two runs share the children's CPU clock, so each run's own
    analysis time and time points come from ngspice's rusage lines in its log."""
    began = time.time()
    text = spice.run(folder, name, deck, stop)
    note_cost(costs, Path(folder).name, text, began)
    return text


RUSAGE = "rusage time tranpoints"


def note_cost(costs, name, text, began):
    analysis = re.search(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", text)
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    costs.append({"run": name, "cpu": float(analysis.group(1)) if analysis else None,
                  "wall": time.time() - began, "points": int(points.group(1)) if points else None})


def deck_head(corner, title):
    return [title, spice.header_text(corner), spice.netlist_text(corner, extra=["ring.sp", "napec_core.sp"])]


# nodes that the bench or the logic drives
DRIVEN = re.compile(r"(vdd|vss|ref_src|rst_n|inj_en|band\d|trim\d|oe\d)$")


def warm_start(vdd, state, levels, nodes=(), solved=()):
    """Supply at vdd from time zero and every node at its value in an earlier run's last point.

    A cold ring pulls vring down by tens of mV as its taps charge, and vring then recovers with a time
    constant of about 2 ns, so a run started cold reads its ring slow for a dozen cycles. levels gives
    the code nodes' starting values, and every node of nodes that the state lacks starts at zero. Nodes
    under the instance prefixes of solved are left to the operating point.

    The deck must take its operating point with these nodes held, not start under uic. The kit's
    BSIM-CMG has internal drain and thermal nodes that the raw file names with a '#', which .ic
    cannot set, so under uic they start at zero and their first step kicks vbp up by 35 mV and vring
    down by 18 mV (ring-only core, tt, band 4 trim 796). With every node held the operating point is
    trivial, and the internal nodes follow.
    """
    lines = [f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0", f"Ibias ibias 0 {BIAS_SINK}"]
    def held(node):
        return not DRIVEN.match(node) and not node.startswith(tuple(solved))

    values = [f"v({node})={value:.6f}" for node, value in sorted(state.items()) if held(node)]
    values += [f"v({node})=0" for node in sorted(set(nodes) - set(state)) if held(node)]
    values += [f"v(vdd)={vdd:.6f}"] + [f"v({node})={value:.6f}" for node, value in sorted(levels.items())]
    for k in range(0, len(values), 8):
        lines.append(".ic " + " ".join(values[k:k + 8]))
    return lines


def code_levels(vdd, band, trim, inj_en, oe):
    """Starting levels of the nodes that carry the logic's outputs."""
    levels = {f"band{i}": level * vdd for i, level in enumerate(core.band_levels(band))}
    levels.update({f"trim{i}": level * vdd for i, level in enumerate(core.trim_levels(trim))})
    levels["inj_en"] = inj_en * vdd
    levels.update({f"oe{k}": oe * vdd for k in range(4)})
    return levels


def final_state(path):
    """Node voltages at the last point of an ngspice binary raw file, and that time."""
    raw = Path(path).read_bytes()
    head, found, body = raw.partition(b"Binary:\n")
    if not found:
        raise LoopError(f"{path}: not a binary raw file")
    text = head.decode(errors="replace")
    count = re.search(r"No\. Variables:\s*(\d+)", text)
    points = re.search(r"No\. Points:\s*(\d+)", text)
    if count is None or points is None or "Variables:" not in text:
        raise LoopError(f"{path}: raw header has no variable or point count")
    count, points = int(count.group(1)), int(points.group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", text.split("\nVariables:")[-1], re.MULTILINE)
    if len(names) != count or names[0] != "time" or points < 1 or len(body) < 8 * count * points:
        raise LoopError(f"{path}: raw file is short or garbled")
    last = np.frombuffer(body, dtype="<f8", count=count, offset=8 * count * (points - 1))
    state = {}
    for name, value in zip(names[1:], last[1:]):
        match = re.fullmatch(r"v\(([^#()]+)\)", name)
        if match:
            state[match.group(1).lower()] = float(value)
    if not state or not np.all(np.isfinite(list(state.values()))):
        raise LoopError(f"{path}: no finite node voltages")
    return state, float(last[0])


STATE_FILE = "state.raw"


def take_state(folder):
    """A run's last state, with its raw file removed, since raw files are not kept."""
    path = Path(folder) / STATE_FILE
    if not path.exists():
        raise LoopError(f"{path}: the run wrote no state")
    try:
        return final_state(path)
    finally:
        path.unlink()


def transistor_count(text, top="napec_core"):
    """Transistor instances under one subcircuit of a flattened netlist text."""
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif head.startswith(".ends"):
            name = None
        elif name is not None and head[0] in "nx":
            cells[name].append(words)
    if top not in cells:
        raise LoopError(f"no subcircuit {top} in the netlist")

    def count(cell, depth=0):
        if depth > 20:
            raise LoopError(f"subcircuit {cell} nests too deep")
        total = 0
        for words in cells[cell]:
            if words[0][0] in "nN":
                total += 1
                continue
            calls = [word.lower() for word in words[1:] if "=" not in word and word.lower() in cells]
            if not calls:
                raise LoopError(f"{words[0]} in {cell} calls no known subcircuit")
            total += count(calls[-1], depth + 1)
        return total

    return count(top.lower())


# bias and reference buffer

def bias_point(corner, folder, costs):
    """Settled vbp and vbn of the bias block alone at the 10 uA input current."""
    lines = [f"bias block operating point", spice.header_text(corner), spice.netlist_text(corner),
             f"Vvdd vdd 0 {corner.vdd}", f"Ibias ibias 0 {BIAS_SINK}", "Xbias ibias vbp vbn vdd 0 bias",
             ".control", "op", "print v(vbp) v(vbn)", RUSAGE, ".endc", ".end"]
    text = timed_run(folder / "bias", "bias", "\n".join(lines) + "\n", 0, costs)
    values = {}
    for name in ("vbp", "vbn"):
        match = re.search(rf"^v\({name}\)\s*=\s*(\S+)", text, re.MULTILINE)
        if match is None:
            raise LoopError(f"bias operating point: no {name} in the log")
        values[name] = float(match.group(1))
    if not 0 < values["vbp"] < corner.vdd or not 0 < values["vbn"] < corner.vdd:
        raise LoopError(f"bias operating point out of the rails: {values}")
    return values


def buffer_deck(corner, fref):
    """The reference buffer on its core loads, five reference edges, and the deck's stop."""
    period = 1 / fref
    stop = spice.deck_stop(6 * period)
    rises = [(k + 0.25) * period for k in range(1, 6)]
    lines = [f"reference buffer delay", spice.header_text(corner), spice.netlist_text(corner),
             f"Vvdd vdd 0 PWL(0 0 {core.RAMP:.3e} {corner.vdd})", "Vvss vss 0 0"]
    lines += reference_pwl(rises, period, corner.vdd, stop)
    lines += [f"Ven en 0 PWL(0 0 {core.RAMP:.3e} {corner.vdd})", f"Vtap tap 0 {corner.vdd / 2:.4f}",
              "Xrefbuf ref_in en refp refn tree pulse vdd vss refbuf", "Xdiv refp ref4 vdd vss tspc_div4",
              "Xinj pulse tap tap vss inj", "Xbbclk tree s sb clk clkb vdd vss bbclk",
              "Xbbpd tap tap s clk q vdd vss bbpd", "Xbbfront tap tap sb clkb vdd vss bbfront"]
    lines += [f"C{node} {node} vss {{0.15f*cscale*wscale}}" for node in ("refp", "refn", "tree", "pulse", "s", "sb",
                                                                          "clk", "clkb", "q", "ref4")]
    lines += [".options method=trap", f".tran 1e-12 {spice.time_text(stop)} 0 1e-12 uic",
              ".control", "set wr_singlescale", "run", "wrdata buffer.txt v(ref_in) v(refp) v(refn)",
              RUSAGE, ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def buffer_delay(corner, fref, folder, costs):
    """Delay from the reference pin's vdd/2 crossing to the refp over refn crossing, on its core loads."""
    period = 1 / fref
    deck, stop = buffer_deck(corner, fref)
    timed_run(folder / "buffer", "buffer", deck, stop, costs)
    data = spice.read_wrdata(folder / "buffer" / "buffer.txt", ["ref_in", "refp", "refn"])
    spice.require_end(data, stop, "buffer")
    pins = waves.crossings(data["time"], data["ref_in"], corner.vdd / 2, "rise")
    crossings = waves.diff_crossings(data["time"], data["refp"], data["refn"], "rise")
    pins = pins[pins > 2 * period]
    delays = waves.delays(pins, crossings, period)
    if np.ptp(delays) > 1e-12 or not 0 < np.mean(delays) < period / 4:
        raise LoopError("reference buffer delay is not steady: "
                        + ", ".join(f"{value * 1e12:.2f}" for value in delays) + " ps")
    return float(np.mean(delays))


def reference_pwl(rises, period, vdd, stop):
    """The reference through 100 ohm, each rise and fall centred on its vdd/2 crossing."""
    edge = core.EDGE
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points if t <= stop + period)
    return [f"Vref ref_src 0 PWL({text})", f"Rref ref_src ref_in {core.REF_OHMS}"]


# ring-only fits

def vring_guess(corner, code):
    low, high = VRING_GUESS.get(corner.process, VRING_GUESS["tt"])
    return low + (high - low) * code / ringdeck.TOP


def fit_run(corner, fref, netlist, band, code, vbp, folder, costs, vring=None, judged=True, near=None):
    """Free-running frequency and vring of the ring-only core at one band and code, from an operating
    point with vbp, vring and the taps held, or continuing the end state of a nearby fit (near). A
    judged run whose vring moves over its window continues from its end state, and fails when it still
    moves after FIT_CONTINUATIONS more runs."""
    guess = vring_guess(corner, code)
    # which held vring gives an operating point is erratic, so a start that finds none is repeated from
    # the planning start and then a little off it
    starts = []
    for value in ([] if vring is None else [vring]) + [guess + offset for offset in START_OFFSETS]:
        if all(abs(value - start) > 1e-6 for start in starts):
            starts.append(value)
    name = f"fit_b{band}_t{code}" + ("" if judged else "_span")
    run = None
    if near is not None:
        # The trim DAC's own nodes are left to the operating point at the new code. Held at another code's
        # values they kicked vbp at the release, and the fit 308 of 307's state at ff and 0.8 GHz read
        # 0.1% slow with vring drifting 0.28 mV, against 0.01 mV without them.
        state = {node: value for node, value in near["state"].items()
                 if near["trim"] == code or not node.startswith(TRIM_DAC_NODES)}
        try:
            run = fit_window(corner, fref, netlist, band, code, vbp, near["vring"], state, 0, folder, costs, judged)
            log(f"{name}: continued from the end state of the fit at trim {near['trim']}")
        except (spice.SimulationError, LoopError) as error:
            log(f"{name}: the continuation from trim {near['trim']} failed ({error}), started from an operating point")
    for index, start in enumerate(starts if run is None else []):
        try:
            run = fit_window(corner, fref, netlist, band, code, vbp, start, None, 0, folder, costs, judged)
            break
        except spice.SimulationError:
            if index == len(starts) - 1 or not no_operating_point(folder / name):
                raise
            log(f"{name}: no operating point from vring {start:.4f} V, repeated from {starts[index + 1]:.4f} V")
    for attempt in range(1, FIT_CONTINUATIONS + 1):
        if not judged or abs(run["drift"]) <= DRIFT_LIMIT:
            return run
        run = fit_window(corner, fref, netlist, band, code, vbp, run["vring"], run["state"], attempt, folder, costs,
                         judged)
    if not judged or abs(run["drift"]) <= DRIFT_LIMIT:
        return run
    raise LoopError(f"fit_b{band}_t{code}: vring drifts {run['drift'] * 1e3:.2f} mV over the window after "
                    f"{FIT_CONTINUATIONS} continuations, over {DRIFT_LIMIT * 1e3:.1f} mV")


class FitBook:
    """Judged ring-only fits of the run by band and code, so that a code fitted once is not fitted again
    and a new fit can continue from the nearest one's end state."""

    def __init__(self):
        self.fits = {}
        self.guard = threading.Lock()

    def add(self, fit):
        with self.guard:
            self.fits.setdefault((fit["band"], fit["trim"]), fit)

    def exact(self, band, code):
        with self.guard:
            return self.fits.get((band, code))

    def nearest(self, band, code):
        with self.guard:
            found = [fit for (known, trim), fit in self.fits.items() if known == band and abs(trim - code) <= NEAR_CODES]
        return min(found, key=lambda fit: (abs(fit["trim"] - code), fit["trim"]), default=None)


FITS = FitBook()


def booked_fit(corner, fref, netlist, band, code, vbp, folder, costs, vring=None):
    """A judged fit at a code, the one already made there or a new one continuing the nearest fit."""
    known = FITS.exact(band, code)
    if known is not None:
        log(f"fit_b{band}_t{code}: the fit made at this code serves again")
        return known
    run = fit_run(corner, fref, netlist, band, code, vbp, folder, costs, vring, near=FITS.nearest(band, code))
    FITS.add(run)
    return run


def no_operating_point(folder):
    path = Path(folder) / "ring.log"
    return path.exists() and "operating point could not be simulated" in path.read_text()


def fit_window(corner, fref, netlist, band, code, vbp, vring, state, attempt, folder, costs, judged=True):
    """One ring-only run, from the operating point or continuing a state, read over its window."""
    name = f"fit_b{band}_t{code}" + (f"_c{attempt}" if attempt else "") + ("" if judged else "_span")
    first = FIT_SETTLE_AT.get(corner.process, FIT_SETTLE) if judged else SPAN_SETTLE
    cycles = FIT_CYCLES if judged else SPAN_CYCLES
    settle = first if state is None else first / 4
    stop = spice.deck_stop(settle + (cycles + 2) * FIT_SLOW / fref)
    probes = ["v(xcore.t0)", "v(xcore.t8)", "v(xcore.vring)"]
    began = time.time()
    held = None if state is None else {node: value for node, value in state.items() if not DRIVEN.match(node)}

    def make(step):
        deck = ringdeck.ring_deck(corner, netlist, f"ring-only napec_core, band {band} trim {code}", band, code,
                                  "running", vbp, vring, step, stop, probes, state=held)
        return deck.replace(".endc", f"write {STATE_FILE}\n{RUSAGE}\n.endc"), stop

    text, _ = core.run_stepped(folder / name, "ring", make, FIT_STEPS[corner.process], log)
    note_cost(costs, name, text, began)
    data = spice.read_wrdata(folder / name / "ring.txt", ["t0", "t8", "vring"])
    spice.require_end(data, stop, name)
    end_state, end_time = take_state(folder / name)
    t = data["time"]
    falls = waves.diff_crossings(t, data["t0"], data["t8"], "fall")
    measured = falls[falls > settle]
    if measured.size < cycles // 2 + 1:
        raise LoopError(f"{name}: {measured.size} tap edges after {settle * 1e9:.1f} ns, "
                        "the ring does not oscillate near fref")
    frequency = waves.frequency(measured, measured.size - 1)
    start, end = float(measured[0]), float(measured[-1])
    change = closed_loop.drift(t, data["vring"], start, end, 1 / frequency)
    level = waves.average(t, data["vring"], start, end)
    log(f"fit, band {band} trim {code}" + (f", continuation {attempt}" if attempt else "")
        + f": {frequency / 1e9:.5f} GHz over {measured.size - 1} cycles, vring {level:.4f} V, "
        f"drift {change * 1e3:+.2f} mV")
    return {"band": band, "trim": code, "frequency": frequency, "vring": level, "drift": change,
            "end": float(data["vring"][-1]), "state": end_state, "last_fall": end - end_time}


def fits_at(corner, fref, netlist, band, codes, vrings, bias, folder, costs, pool, judged=True, booked=False):
    """Fits at several codes at once. Booked fits reuse or continue the judged fits made before."""
    jobs = {}
    for code, vring in zip(codes, vrings):
        if code in jobs:
            continue
        if booked:
            jobs[code] = pool.submit(booked_fit, corner, fref, netlist, band, code, bias["vbp"], folder, costs, vring)
        else:
            jobs[code] = pool.submit(fit_run, corner, fref, netlist, band, code, bias["vbp"], folder, costs, vring,
                                     judged)
    runs = {code: job.result() for code, job in jobs.items()}
    if judged:
        for run in runs.values():
            FITS.add(run)
    return [runs[code] for code in codes]


def ends_line(runs, codes):
    """vring at each code, on the line through the ends of two fits."""
    first, second = runs
    slope = (second["end"] - first["end"]) / (second["trim"] - first["trim"])
    return [first["end"] + slope * (code - first["trim"]) for code in codes]


def start_band(corner, fref):
    """The band that a search starts at, moved from its 1 GHz band by the planning band ratio."""
    moved = BAND_AT_1GHZ.get(corner.process, START_BAND) + math.log(1e9 / fref) / math.log(BAND_GUESS_RATIO)
    return min(core.BAND_BITS, max(0, round(moved)))


def band_search(corner, fref, netlist, bias, folder, costs, pool, shares, start=START_BAND):
    """The band whose mid trim runs nearest fref, with the codes that run the ring shares off fref inside
    its trim range, from span pairs, starting at start and moving by the band ratio, measured once two
    bands are fitted. The current DAC has equal steps, so a pair of codes gives the band's trim line."""
    band, seen = start, {}
    for _ in range(BAND_TRIES):
        # the span pair only places the band and the lock fits, so its drift is not judged
        lower, upper = fits_at(corner, fref, netlist, band, SPAN_CODES, [vring_guess(corner, code) for code in SPAN_CODES],
                               bias, folder, costs, pool, judged=False)
        _, gain = closed_loop.trim_fit([lower["trim"], upper["trim"]], [lower["frequency"], upper["frequency"]],
                                       fref, True)
        centre = lower["frequency"] + gain * (core.TRIM_MID - lower["trim"])
        seen[band] = centre
        codes = [round(lower["trim"] + (fref * (1 + share) - lower["frequency"]) / gain) for share in shares]
        log(f"fit, band {band}: {gain / 1e6:.4f} MHz a code, {centre / 1e9:.5f} GHz at mid trim, lock fits at "
            + ", ".join(str(code) for code in codes))
        # a higher band is slower
        move = round(math.log(centre / fref) / math.log(ratio_of(seen)))
        inside = 0 <= min(codes) and max(codes) <= ringdeck.TOP
        if move == 0 and inside:
            return band, (lower, upper), codes, ratio_of(seen), len(seen) >= 2
        move = move or (-1 if max(codes) > ringdeck.TOP else 1)
        following = min(core.BAND_BITS, max(0, band + move))
        if following == band or following in seen:
            # an end band, or one that the next band sends back, serves while its trim reaches
            if inside:
                return band, (lower, upper), codes, ratio_of(seen), len(seen) >= 2
            raise LoopError(f"no band holds the lock fits of {fref / 1e9:.4f} GHz inside its trim range")
        band = following
    raise LoopError(f"no band found for {fref / 1e9:.4f} GHz in {BAND_TRIES} pairs of fits")


MODEL_BENCH_LOCK = threading.Lock()


def model_bench():
    """benches/model.py, whose injected ring-only runs this bench reuses. Its name is that of the model
    package, so it is loaded from its path."""
    import importlib.util

    name = "model_bench"
    with MODEL_BENCH_LOCK:
        if name in sys.modules:
            return sys.modules[name]
        spec = importlib.util.spec_from_file_location(name, Path(__file__).resolve().with_name("model.py"))
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        # registered only once whole, since the injected runs load it from two threads
        sys.modules[name] = module
    return module


def injected(corner, netlist, fit, fref, buffer, folder, costs, pull_in=injection.PULL_IN_CYCLES):
    """Settled phase of the ring-only core injected at fref from a fit's end state, by the model bench's run."""
    missing = [node for node in ringdeck.state_nodes() if node not in fit["state"]]
    if missing:
        raise LoopError(f"fit_b{fit['band']}_t{fit['trim']}: its end state lacks {missing[0]}")
    state = {node: fit["state"][node] for node in ringdeck.state_nodes()}
    bench = model_bench()
    try:
        return bench.injected_run(corner, netlist, dict(fit, state=state), fref, buffer, folder, costs,
                                  f"lock_t{fit['trim']}", pull_in)
    except bench.BenchError as error:
        raise LoopError(str(error)) from error


def lock_edge(corner, fref, netlist, band, fit, bias, buffer, folder, costs, side, line):
    """Lock range established on one side (-1 below fref, +1 above): a ring-only injected run from a fit
    LOCK_EDGES off fref on that side, and from the next edge inward while the run loses lock. Returns
    the share of fref that held, with its run."""
    free, gain = line
    for index, share in enumerate(LOCK_EDGES):
        if index:
            code = int(round(free + side * share * fref / gain))
            near = fit if abs(code - fit["trim"]) <= NEAR_CODES else None
            fit = fit_run(corner, fref, netlist, band, code, bias["vbp"], folder, costs, fit["vring"], near=near)
            FITS.add(fit)
        detuning = fit["frequency"] - fref
        if detuning * side <= 0:
            raise LoopError(f"lock fit at trim {fit['trim']} runs {detuning / 1e6:+.2f} MHz from fref, "
                            f"not on the {'upper' if side > 0 else 'lower'} side")
        try:
            run = injected(corner, netlist, fit, fref, buffer, folder, costs, EDGE_PULL_IN)
        except LoopError as error:
            log(f"lock edge {100 * detuning / fref:+.2f}% (trim {fit['trim']}): not held, {error}")
            continue
        log(f"lock edge {100 * detuning / fref:+.2f}% (trim {fit['trim']}): held at {run['phase'] * 1e12:.2f} ps, "
            f"halves {run['halves'] * 1e12:+.3f} ps")
        return abs(detuning) / fref, dict(run, trim=fit["trim"], share=detuning / fref)
    raise LoopError(f"the ring holds lock {'above' if side > 0 else 'below'} fref at none of "
                    + ", ".join(f"{100 * share:.1f}%" for share in LOCK_EDGES) + ", so no lock range is established there")


def split_deck(corner, band, trim, rises, fref, stop, state, nodes, step):
    """The tap-only cut with constant codes, continuing a fit's end state, injected from the rises given at
    the reference pin."""
    period = 1 / fref
    lines = deck_head(corner, f"napec split run, tap-only core, band {band} trim {trim}")
    lines += warm_start(corner.vdd, tap_only_state(state), code_levels(corner.vdd, band, trim, 0, 0),
                        tap_only_nodes(nodes))
    lines += reference_pwl(rises, period, corner.vdd, stop)
    enable = rises[0] - period / 2
    lines += [line for line in core.constant_codes(band, trim, 0, 0, corner.vdd) if not line.startswith("Vinj ")]
    lines.append(f"Vinj inj_en 0 PWL(0 0 {enable:.4e} 0 {enable + core.EDGE:.4e} {corner.vdd})")
    lines += core_lines(True)
    lines.append(".options method=trap")
    lines.append(f".tran {step:.4e} {spice.time_text(stop)} 0 {step:.4e}")
    lines += [".control", "set wr_singlescale", "run",
              "wrdata split.txt v(xcore.refp) v(xcore.refn) v(xcore.t0) v(xcore.t8) v(xcore.bbq) v(xcore.vring)",
              RUSAGE, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def split_run(corner, fref, band, fit, buffer, nodes, folder, costs):
    """The core's own split: the tap-only cut at the code nearest zero detuning, its tap first aligned to the
    refp and refn crossing, then judged cycles, then single displaced edges. Every cycle after the first
    gives a tap phase with the detector's decision on it."""
    period = 1 / fref
    first = first_fall(fit, period)
    count = SPLIT_PULL_IN + SPLIT_JUDGED
    crossings = injection.displaced_rises(first, period, count)
    rises = [crossing - buffer for crossing in crossings]
    stop = spice.deck_stop(crossings[-1] + detector.DECIDE_AT * period + period / 20, 10)
    name = f"split_t{fit['trim']}"
    began = time.time()

    def make(step):
        return split_deck(corner, band, fit["trim"], rises, fref, stop, fit["state"], nodes, step), stop

    text, _ = core.run_stepped(folder / name, "split", make, steps_from(STEP), log)
    note_cost(costs, name, text, began)
    data = spice.read_wrdata(folder / name / "split.txt", ["refp", "refn", "t0", "t8", "bbq", "vring"])
    spice.require_end(data, stop, name)
    t = data["time"]
    edges, phase = closed_loop.tap_phase(t, data["refp"], data["refn"], data["t0"], data["t8"], period,
                                         first - period / 4, stop)
    if edges.size != len(rises):
        raise LoopError(f"{name}: {edges.size} reference crossings for {len(rises)} edges")
    decisions = detector.read_decisions(t, data["bbq"], edges + detector.DECIDE_AT * period, corner.vdd)
    judged = phase[SPLIT_PULL_IN:count]
    faults = closed_loop.slips(phase, period) + injection.drift_faults(judged)
    log(f"{name}: phase " + " ".join(f"{value * 1e12:.2f}" for value in phase) + " ps, decisions "
        + "".join(str(value) for value in decisions))
    if faults:
        raise LoopError(f"{name}: " + "; ".join(faults))
    split = injection.split_phase(phase[1:], decisions[1:])
    settled = float(np.mean(judged))
    log(f"{name}: settled {settled * 1e12:.2f} ps over {SPLIT_JUDGED} judged cycles at "
        f"{(fit['frequency'] - fref) / 1e6:+.3f} MHz detuning, the core's decisions split at {split * 1e12:.2f} ps")
    return {"trim": fit["trim"], "phase": settled, "split": split, "detuning": fit["frequency"] - fref}


def block_fits(corner, fref, folder, bias, buffer, costs, pool, nodes_job):
    """Band, lock range, the core's split and presets about it, with their ring-only fits.

    Span pairs place the band. Fits at the code nearest zero detuning and LOCK_EDGES off it give the trim
    line, ring-only injected runs from the edge fits establish the lock range on each side, and the split
    run at the middle code reads the phase where the core's decisions split. The edge runs' phases place
    the split code, and the presets go about it.
    """
    netlist = spice.netlist_text(corner, extra=["ring.sp", "napec_core.sp"])
    edge = LOCK_EDGES[0]
    band, span, codes, ratio, fitted = band_search(corner, fref, netlist, bias, folder, costs, pool, (-edge, 0, edge),
                                                   start_band(corner, fref))
    lock = fits_at(corner, fref, netlist, band, codes, ends_line((span[0], span[1]), codes), bias, folder, costs, pool)
    below, middle, above = lock
    line = closed_loop.trim_fit(codes, [fit["frequency"] for fit in lock], fref, True)
    log(f"lock fits at trim {codes[0]}, {codes[1]} and {codes[2]}: "
        + ", ".join(f"{100 * (fit['frequency'] / fref - 1):+.3f}%" for fit in lock)
        + f" from fref, free-running at fref at trim {line[0]:.2f}, {line[1] / 1e6:.4f} MHz a code")
    nodes = nodes_job.result()
    split_job = pool.submit(split_run, corner, fref, band, middle, buffer, nodes, folder, costs)
    edge_jobs = [pool.submit(lock_edge, corner, fref, netlist, band, fit, bias, buffer, folder, costs, side, line)
                 for fit, side in ((below, -1), (above, 1))]
    (low_reach, low_run), (high_reach, high_run) = (job.result() for job in edge_jobs)
    split = split_job.result()
    log(f"lock range established by ring-only injected runs: {100 * low_reach:.2f}% below fref and "
        f"{100 * high_reach:.2f}% above it (lower bounds; the ring held at both)")

    # The split is carried as a detuning, so that the split code and the window of the presets come from
    # one trim line: the lock fits' line here and the presets' own when they are placed again.
    share = closed_loop.split_share((low_run, high_run), {"share": split["detuning"] / fref, "phase": split["phase"]},
                                    split["split"])
    estimate = closed_loop.line_split(share, line[0], line[1], fref)
    presets = place(estimate, line[0], line[1], fref, (low_reach, high_reach))
    log(f"rule: split {split['split'] * 1e12:.2f} ps at {100 * share:+.4f}% detuning by the edge runs' phase line, "
        f"trim {estimate:.2f} on the lock fits' line, presets {presets[0]} and {presets[1]}")
    code = int(round(estimate))
    placed = list(presets) + [code]
    fitted_low, fitted_high, origin = fits_at(corner, fref, netlist, band, placed, ends_line((below, above), placed),
                                              bias, folder, costs, pool, booked=True)
    fits = preset_fits(band, fitted_low, fitted_high, fref, ratio, fitted)
    fits.update(origin=origin, middle=middle, estimate=estimate, split=split, reach=(low_reach, high_reach),
                edges=(low_run, high_run), line=line, nodes=nodes, share=share)

    def again(fits, outside):
        moved = closed_loop.line_split(share, fits["free"], fits["gain"], fref)
        presets = place(moved, fits["free"], fits["gain"], fref, fits["reach"])
        log(f"preset {' and '.join(outside)} runs over a quarter of the established lock range from fref, presets "
            f"placed again on their own line, which puts the split at trim {moved:.2f}, at {presets[0]} and "
            f"{presets[1]}")
        return replaced_fits(corner, fref, folder, bias, costs, pool, fits, presets)

    return inside_quarter(fits, fref, again)


def inside_quarter(fits, fref, again, rounds=PLACE_ROUNDS):
    """Fits whose presets lie within a quarter of the established range, placed again at most rounds times.

    The lock fits' line spans tens of codes, so a preset near the quarter can land past it, and the
    presets' own fits move the line again by a few hundredths of a per cent, so a preset placed at the
    window's edge on one line can lie past it on the next.
    """
    for _ in range(rounds):
        outside = [side for side in ("low", "high") if outside_quarter(fits[side], fref, fits["reach"])]
        if not outside:
            break
        fits = again(fits, outside)
    return fits


def place(split, free, gain, fref, reach):
    """Presets about a split code on one trim line, with a note of any that the window holds inside the margin."""
    presets = closed_loop.place_presets(split, free, gain, fref, reach, PRESET_DISTANCE, PRESET_MARGIN, ringdeck.TOP)
    for name, gap in closed_loop.margin_shortfall(presets, split, PRESET_MARGIN):
        log(f"{name} preset {presets[0 if name == 'low' else 1]} lies {gap:.2f} codes from the split code "
            f"{split:.2f}, inside the {PRESET_MARGIN:.2f} margin, at the outermost code that a quarter of the "
            "lock range allows")
    return presets


def quarter_range(share, reach):
    """A quarter of the lock range established on the side of fref where a ring share of fref off runs."""
    return (reach[0] if share < 0 else reach[1]) / 4


def outside_quarter(fit, fref, reach):
    """Whether a preset's fit runs over a quarter of the lock range established on its side of fref."""
    share = fit["frequency"] / fref - 1
    return abs(share) > quarter_range(share, reach)


def preset_fits(band, low, high, fref, ratio, fitted):
    free, gain = closed_loop.trim_fit([low["trim"], high["trim"]], [low["frequency"], high["frequency"]], fref, True)
    log(f"fit, band {band}: presets {low['trim']} ({(low['frequency'] - fref) / 1e6:+.2f} MHz) and {high['trim']} "
        f"({(high['frequency'] - fref) / 1e6:+.2f} MHz), {gain / 1e6:.4f} MHz a code, fref free-running at "
        f"trim {free:.2f}")
    return {"band": band, "gain": gain, "free": free, "low": low, "high": high, "band_ratio": ratio,
            "band_ratio_fitted": fitted}


def replaced_fits(corner, fref, folder, bias, costs, pool, fits, presets):
    """Fits at presets placed anew from a ten-cycle pair, starting vring on the line through the old fits."""
    netlist = spice.netlist_text(corner, extra=["ring.sp", "napec_core.sp"])
    ends = fits["low"], fits["high"]
    slope = (ends[1]["end"] - ends[0]["end"]) / (ends[1]["trim"] - ends[0]["trim"])
    vrings = [ends[0]["end"] + slope * (code - ends[0]["trim"]) for code in presets]
    low, high = fits_at(corner, fref, netlist, fits["band"], list(presets), vrings, bias, folder, costs, pool,
                        booked=True)
    keep = {key: fits[key] for key in ("nodes", "origin", "middle", "estimate", "split", "reach", "edges", "line",
                                       "share")}
    return dict(preset_fits(fits["band"], low, high, fref, fits["band_ratio"], fits["band_ratio_fitted"]), **keep)


def ratio_of(seen):
    if len(seen) < 2:
        return BAND_GUESS_RATIO
    known = sorted(seen)
    return (seen[known[0]] / seen[known[-1]]) ** (1 / (known[-1] - known[0]))


# whole-core free runs

def steps_from(step):
    """A run's step and the smaller retry steps."""
    return (step,) + tuple(value for value in RETRY_STEPS if value < step)


def tap_only_nodes(nodes):
    """The nodes of the whole core that the tap-only cut keeps."""
    gone = re.compile(r"(xcore\.(xcombiner|xdriver)\d+\..*|xcore\.y\d+|ph\d+|lane\d+)$")
    return [node for node in nodes if not gone.match(node)]


def tap_only_state(state):
    kept = set(tap_only_nodes(state))
    return {node: value for node, value in state.items() if node in kept}


def core_lines(taps_only):
    """Core instance and its loads: the whole core on its lane loads, or the tap-only cut."""
    if taps_only:
        return [core.tap_only_core(), core.tap_only_instance()]
    return core.lane_loads() + [core.core_instance()]


def free_deck(corner, band, trim, step, start, stop, taps_only=False):
    cut = "tap-only" if taps_only else "whole"
    lines = deck_head(corner, f"free-running napec_core, {cut} core, band {band} trim {trim}")
    lines += start
    lines += ["Vref ref_src 0 0", f"Rref ref_src ref_in {core.REF_OHMS}"]
    lines += core.constant_codes(band, trim, 0, 0, corner.vdd)
    lines += core_lines(taps_only)
    lines.append(".options method=trap")
    lines.append(f".tran {step:.4e} {spice.time_text(stop)} 0 {step:.4e}")
    lines += [".control", "set wr_singlescale", "run", "wrdata free.txt v(xcore.t0) v(xcore.t8) v(xcore.vring)",
              RUSAGE, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def free_wave(corner, fit, folder, costs, nodes, taps_only=False, steps=None):
    """Taps and vring of the core free-running at a fitted band and code, continuing the fit's last
    state, with the settling time, the stop of its window and the step that ran.

    These runs step at STEP, the ten-cycle runs' own step, because the tap-only comparison stands for
    those runs, and a free-running ring at another step drifts off in phase: at tt the tap-only cut at
    2 ps read its crossings 2.5 ps off the whole core's at 5 ps after four cycles."""
    band, trim = fit["band"], fit["trim"]
    name = f"free_b{band}_t{trim}" + ("_taps" if taps_only else "")
    ring_period = 1 / fit["frequency"]
    settle = FREE_SETTLE_CYCLES * ring_period
    stop = spice.deck_stop(settle + (FREE_CYCLES + 1.5) * ring_period)
    state = tap_only_state(fit["state"]) if taps_only else fit["state"]
    if taps_only:
        nodes = tap_only_nodes(nodes)
    start = warm_start(corner.vdd, state, code_levels(corner.vdd, band, trim, 0, 0), nodes)
    began = time.time()

    tried = []

    def make(step):
        tried.append(step)
        return free_deck(corner, band, trim, step, start, stop, taps_only), stop

    text, _ = core.run_stepped(folder / name, "free", make, steps or steps_from(STEP), log)
    note_cost(costs, name, text, began)
    data = spice.read_wrdata(folder / name / "free.txt", ["t0", "t8", "vring"])
    spice.require_end(data, stop, name)
    return data, settle, stop, tried[-1]


def tap_comparison(corner, fit, folder, costs, nodes, whole):
    """The tap-only cut free-running beside the whole core's agreement run, its tap 0 and tap 8
    crossings against the whole core's."""
    # the cut runs at the whole core's step, and fails rather than compare runs at two steps
    data, settle, _, step = free_wave(corner, fit, folder, costs, nodes, taps_only=True, steps=(whole["step"],))
    shift = closed_loop.tap_shift(whole["wave"], data, settle, 1 / fit["frequency"])
    log(f"tap-only core, band {fit['band']} trim {fit['trim']}: tap 0 and tap 8 crossings within "
        f"{shift * 1e12:.3f} ps of the whole core's over {FREE_CYCLES} cycles, limit "
        f"{TAP_AGREEMENT * 1e12:.1f} ps")
    if shift > TAP_AGREEMENT:
        raise LoopError(f"tap-only core moves the tap crossings by {shift * 1e12:.3f} ps against the whole "
                        f"core, over {TAP_AGREEMENT * 1e12:.1f} ps")
    return shift


def free_run(corner, fit, folder, costs, nodes):
    """The whole core free-running at a fitted band and code, continuing the fit's last state, against
    the fit's frequency."""
    band, trim = fit["band"], fit["trim"]
    name = f"free_b{band}_t{trim}"
    data, settle, stop, step = free_wave(corner, fit, folder, costs, nodes)

    t = data["time"]
    falls = waves.diff_crossings(t, data["t0"], data["t8"], "fall")
    measured = falls[falls > settle]
    if measured.size < FREE_CYCLES:
        raise LoopError(f"{name}: {measured.size} tap edges after {settle * 1e9:.2f} ns, "
                        f"{FREE_CYCLES} needed")
    frequency = waves.frequency(measured, measured.size - 1)
    change = closed_loop.drift(t, data["vring"], float(measured[0]), float(measured[-1]), 1 / frequency)
    level = waves.average(t, data["vring"], float(measured[0]), float(measured[-1]))
    error = closed_loop.fit_error(frequency, fit["frequency"])
    log(f"whole core, band {band} trim {trim}: {frequency / 1e9:.5f} GHz over {measured.size - 1} cycles "
        f"({100 * error:+.3f}% against the ring-only fit), vring {level:.4f} V "
        f"({1e3 * (level - fit['vring']):+.2f} mV), drift {change * 1e3:+.2f} mV")
    faults = []
    if abs(error) > FIT_AGREEMENT:
        faults.append(f"whole core {100 * error:+.3f}% against the ring-only fit, over {100 * FIT_AGREEMENT:.1f}%")
    if abs(change) > DRIFT_LIMIT:
        faults.append(f"vring drifts {change * 1e3:.2f} mV over the window, over {DRIFT_LIMIT * 1e3:.1f} mV")
    if faults:
        raise LoopError(f"{name}: " + "; ".join(faults))
    return {"band": band, "trim": trim, "frequency": frequency, "vring": level, "drift": change, "error": error,
            "wave": data, "step": step}


def core_nodes(corner, folder, costs):
    """Every node of the whole core's decks, from one time step under uic, so that a start from a
    ring-only state can hold the nodes that the ring-only cut lacks."""
    lines = deck_head(corner, "napec_core node list") + core.supplies(corner.vdd)
    lines += ["Vref ref_src 0 0", f"Rref ref_src ref_in {core.REF_OHMS}"]
    lines += core.constant_codes(0, 0, 0, 0, corner.vdd) + core.lane_loads() + [core.core_instance()]
    lines += [".tran 1e-13 1e-13 0 1e-13 uic", ".control", "run", f"write {STATE_FILE}", RUSAGE, ".endc", ".end"]
    timed_run(folder / "nodes", "nodes", "\n".join(lines) + "\n", 1e-13, costs)
    state, _ = take_state(folder / "nodes")
    if not any(node.startswith("xcore.xdivring.") for node in state):
        raise LoopError("the node list has no ring divider nodes")
    return sorted(state)


# closed-loop transistor decks

def aligned_rises(fall, fref, buffer, stop, step_at=None, step=0.0):
    """Reference pin crossings whose first refp crossing meets the free-running tap 0 edge at fall,
    and every later one a reference period on, delayed by step from step_at."""
    period = 1 / fref
    rises = []
    n = 0
    while True:
        rise = fall - buffer + n * period
        if step_at is not None and rise + buffer >= step_at:
            rise += step
        if rise > stop:
            return rises
        rises.append(rise)
        n += 1


def first_fall(run, period):
    """The first tap 0 edge, at least a reference period in, of a ring continuing a run's last state."""
    ring_period = 1 / run["frequency"]
    cycles = math.ceil((period - run["last_fall"]) / ring_period)
    return run["last_fall"] + cycles * ring_period


def loop_deck(corner, fref, band, trim, rises, stop, state, unblank, title, nodes=(), solved=(), step=STEP,
              taps_only=False, extra=()):
    """The core with the logic preset in lock. Injection comes on half a period ahead of the first
    rising reference edge, where refn would have risen in a running reference."""
    period = 1 / fref
    release = rises[0] - period / 2
    if release <= 0:
        raise LoopError(f"first reference edge at {rises[0] * 1e9:.3f} ns is too early")
    if taps_only:
        nodes, state = tap_only_nodes(nodes), tap_only_state(state)
    lines = deck_head(corner, title)
    lines += warm_start(corner.vdd, state, code_levels(corner.vdd, band, trim, 0, 1), nodes, solved)
    lines += reference_pwl(rises, period, corner.vdd, stop)
    lines.append(f"Vrst rst_n 0 {corner.vdd}")
    lines += cosim.logic_lines(corner.vdd, band, trim, force_oe=0b1111, warm=True, release=release,
                               unblank=unblank)
    lines += core_lines(taps_only)
    # trap, because gear stopped with a timestep too small where refn rose at the injection gates
    # (ten-cycle run from below at tt and 1.0 GHz, 3.39 ns) and trap ran on at a third less cost
    lines.append(".options method=trap")
    lines.append(f".tran {step:.4e} {spice.time_text(stop)} 0 {step:.4e}")
    probes = [probe for name, probe in PROBES if not (taps_only and name in OUTPUT_NAMES)]
    probes += [probe for _, probe in extra]
    lines += [".control", "set wr_singlescale", "run", "wrdata loop.txt " + " ".join(probes), RUSAGE, ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


PROBES = [("refp", "v(xcore.refp)"), ("refn", "v(xcore.refn)"), ("t0", "v(xcore.t0)"), ("t8", "v(xcore.t8)"),
          ("ref_in", "v(ref_in)"), ("lane0", "v(lane0)"), ("lane1", "v(lane1)"), ("lane2", "v(lane2)"),
          ("lane3", "v(lane3)"), ("ivdd", "i(vvdd)"), ("vring", "v(xcore.vring)")]
# probes of the output path and supply, which the tap-only cut does not carry
OUTPUT_NAMES = ("lane0", "lane1", "lane2", "lane3", "ivdd")
# the taps that PROBES lacks, saved by the phase-step run
TAP_PROBES = [(f"t{tap}", f"v(xcore.t{tap})") for tap in range(16) if tap not in (0, 8)]
# the pulse and the retimed decision, saved by the phase-step run for its waveforms
STEP_PROBES = TAP_PROBES + [("pulse", "v(xcore.pulse)"), ("bb", "v(bb)")]


def transistor_run(corner, name, make_deck, stop, folder, costs, taps_only=False, extra=()):
    """A closed-loop run at STEP, repeated at the retry steps when it stops with a timestep too small."""
    began = time.time()

    def make(step):
        return make_deck(step), stop

    text, _ = core.run_stepped(folder / name, "loop", make, steps_from(STEP), log)
    note_cost(costs, name, text, began)
    cosim.check_log(text)
    names = [name for name, _ in PROBES if not (taps_only and name in OUTPUT_NAMES)] + [name for name, _ in extra]
    data = spice.read_wrdata(folder / name / "loop.txt", names)
    spice.require_end(data, stop, name)
    return data, cosim.decisions(text)


def window_drift(data, start, stop, period, name):
    """Faults, if any, of vring's drift over a measuring window."""
    change = closed_loop.drift(data["time"], data["vring"], start, stop, period)
    log(f"{name}: vring drift {change * 1e3:+.2f} mV over the measuring window")
    if abs(change) > DRIFT_LIMIT:
        return [f"vring drifts {change * 1e3:.2f} mV, over {DRIFT_LIMIT * 1e3:.1f} mV"]
    return []


def ten_cycle_run(corner, fref, fits, side, buffer, folder, costs):
    """Pull-in with blanking on, then ten judged cycles with blanking expired."""
    period = 1 / fref
    run = fits[side]
    first = first_fall(run, period)
    unblank = first + (PULL_IN_CYCLES - 0.5) * period
    judged_stop = unblank + JUDGED_CYCLES * period
    stop = spice.deck_stop(judged_stop + period / 2, 10)
    rises = aligned_rises(first, fref, buffer, stop)
    name = f"ten_{side}"
    title = f"napec ten cycles, band {fits['band']} trim {run['trim']}, blanking expired at {unblank * 1e9:.3f} ns"
    # the decisions and tap phase need no output path, so the run holds the tap-only cut
    def make(step):
        return loop_deck(corner, fref, fits["band"], run["trim"], rises, stop, run["state"], unblank, title,
                         fits["nodes"], step=step, taps_only=True)

    data, decisions = transistor_run(corner, name, make, stop, folder, costs, taps_only=True)

    t = data["time"]
    edges, phase = closed_loop.tap_phase(t, data["refp"], data["refn"], data["t0"], data["t8"], period,
                                         first - period / 4, stop)
    judged = edges >= unblank
    faults = closed_loop.slips(phase[judged], period)
    faults += window_drift(data, unblank, judged_stop, period, f"ten-cycle run {side}")
    window = (unblank + DECISION_LAG_CYCLES * period, judged_stop)
    inside = [row for row in decisions if window[0] <= row[0] < window[1]]
    log(f"ten-cycle run {side} (trim {run['trim']}): phase "
        + " ".join(f"{value * 1e12:.1f}" for value in phase) + " ps")
    log(f"ten-cycle run {side}: decisions judged from {window[0] * 1e9:.2f} ns, " + "; ".join(
        f"{row[0] * 1e9:.2f} ns bb={row[1]} {row[2]:.4f} to {row[3]:.4f}" for row in inside))
    return {"side": side, "trim": run["trim"], "phase": float(np.mean(phase[judged])),
            "detuning": run["frequency"] - fref, "faults": faults, "decisions": decisions, "window": window}


def ten_cycle_pair(corner, fref, fits, buffer, folder, costs, pool):
    return {side: pool.submit(ten_cycle_run, corner, fref, fits, side, buffer, folder, costs)
            for side in ("high", "low")}


def collect(jobs, failures, errors):
    """Results of the ten-cycle runs, raising with every failure so far when any run failed."""
    runs = {}
    for side, job in jobs.items():
        try:
            runs[side] = job.result()
        except errors as error:
            failures.append(f"ten-cycle run {side}: {error}")
    if failures:
        raise LoopError("; ".join(failures))
    for side, run in runs.items():
        log(f"ten-cycle run {side} (trim {run['trim']}): settled phase {run['phase'] * 1e12:.2f} ps, "
            f"detuning {run['detuning'] / 1e6:+.2f} MHz")
    return runs


def judge_corrections(run, tracked, period):
    """Decision faults of a ten-cycle run, every correction moving the accumulator towards the tracked code."""
    towards = 1 if run["trim"] < tracked else -1
    faults = run["faults"] + closed_loop.decision_faults(run["decisions"], period, *run["window"], towards)
    for fault in faults:
        log(f"ten-cycle run {run['side']}: {fault}")
    return faults


def step_run(corner, fref, fits, origin, buffer, folder, costs, name="step"):
    """From a ring-only fit at the split code, 32 settled cycles and then a T/16 reference step, in one run.

    A run that continued a preset's state at another code crept, and one that continued it a few codes
    off kicked the ring at its release, so the split code gets its own fit, and the settled cycles begin
    LEAD_CYCLES in.
    """
    period = 1 / fref
    step = period / 16
    code = origin["trim"]
    first = first_fall(origin, period)

    settled_start = first + (LEAD_CYCLES - 0.5) * period
    step_at = settled_start + SETTLED_CYCLES * period
    stop = spice.deck_stop(step_at + AFTER_STEP_CYCLES * period, 10)
    rises = aligned_rises(first, fref, buffer, stop, step_at, step)
    title = f"napec phase step, band {fits['band']} trim {code}, T/16 at {step_at * 1e9:.3f} ns"
    # blanking stays on through the run, so the codes hold the tracked preset
    def make(step):
        return loop_deck(corner, fref, fits["band"], code, rises, stop, origin["state"], None, title, fits["nodes"],
                         step=step, extra=STEP_PROBES)

    data, _ = transistor_run(corner, name, make, stop, folder, costs, extra=STEP_PROBES)
    result = analyse_step(corner, fref, data, first, settled_start, step_at, stop)
    result["code"] = code
    # the correction of one reference edge, the ring's own drift a period taken out
    drift = (1 - origin["frequency"] / fref) * period
    result["pull"] = closed_loop.largest_pull(result["edges"], result["trace"], step_at, result["phase"], drift)
    log(f"phase-step run: largest correction of one reference edge {result['pull'] * 1e12:.2f} ps, the ring at "
        f"trim {code} drifting {drift * 1e12:+.2f} ps a period")
    return result


def tracked_fit(corner, fref, fits, bias, folder, costs):
    """A ring-only fit at the split code of the ten-cycle runs, starting vring between the presets'."""
    code = int(round(fits["tracked"]))
    netlist = spice.netlist_text(corner, extra=["ring.sp", "napec_core.sp"])
    low, high = fits["low"], fits["high"]
    level = low["vring"] + (high["vring"] - low["vring"]) * (code - low["trim"]) / (high["trim"] - low["trim"])
    return booked_fit(corner, fref, netlist, fits["band"], code, bias["vbp"], folder, costs, level)


def tracked_step(corner, fref, fits, bias, buffer, folder, costs):
    origin = tracked_fit(corner, fref, fits, bias, folder, costs)
    return step_run(corner, fref, fits, origin, buffer, folder, costs)


def analyse_step(corner, fref, data, first, settled_start, step_at, stop):
    """Settled phase, settling, toggling, drift, power and delay of a phase-step run."""
    period = 1 / fref
    step = period / 16
    t = data["time"]
    edges, phase = closed_loop.tap_phase(t, data["refp"], data["refn"], data["t0"], data["t8"], period,
                                         first - period / 4, stop)
    before = (edges >= settled_start) & (edges < step_at)
    if np.count_nonzero(before) < SETTLED_CYCLES - 1:
        raise LoopError(f"phase-step run: {np.count_nonzero(before)} reference edges before the step")
    settled = float(np.mean(phase[before]))
    faults = closed_loop.slips(phase[edges >= settled_start], period)
    spread = float(np.ptp(phase[before]))
    if spread > closed_loop.SETTLE_SHARE * step:
        faults.append(f"phase spreads {spread * 1e12:.2f} ps over the settled cycles")
    settle = closed_loop.settling(edges, phase, step_at, step, settled)
    if settle is None:
        faults.append("phase has not settled within 10% of the step with eight cycles to spare")
    faults += closed_loop.toggle_faults(t, [data[f"lane{k}"] for k in range(4)], corner.vdd / 2, settled_start,
                                        stop, period)
    faults += window_drift(data, settled_start, step_at, period, "phase-step run")

    start, end = settled_start, step_at
    power = -waves.average(t, data["ivdd"], start, end) * corner.vdd
    pins = waves.crossings(t, data["ref_in"], corner.vdd / 2, "rise")
    lane0 = waves.crossings(t, data["lane0"], corner.vdd / 2, "rise")
    delays = []
    for pin in pins[(pins > start) & (pins < end - period)]:
        later = lane0[lane0 > pin]
        if later.size == 0:
            raise LoopError("phase 0 has no edge after a reference edge")
        delays.append(later[0] - pin)
    if not delays:
        raise LoopError("phase-step run: no reference pin edge in the settled window")
    log("phase-step run: phase " + " ".join(f"{value * 1e12:.1f}" for value in phase) + " ps")
    shape = lane_figures(corner, fref, data, settled_start, step_at)
    log(f"phase-step run: settled phase {settled * 1e12:.2f} ps, spread {spread * 1e12:.2f} ps, "
        + (f"settled {settle * 1e9:.2f} ns after the step" if settle is not None else "not settled"))
    for fault in faults:
        log(f"phase-step run: {fault}")
    return {"phase": settled, "settle": settle, "faults": faults, "power": power, "spread": spread,
            "drift": closed_loop.drift(t, data["vring"], settled_start, step_at, period),
            "delay": float(np.mean(delays)), "edges": edges, "trace": phase, **shape}


def lane_figures(corner, fref, data, start, end):
    """Lane spacing, duty and lines and the tap intervals over the settled cycles, nominal."""
    t = data["time"]
    level = corner.vdd / 2
    loads = [data[f"lane{k}"] for k in range(lanes.LANES)]
    spacing, lane = lanes.spacing_error(t, loads, level, start, end)
    duty = lanes.duties(t, loads, level, start, end)
    line, line_lane, harmonic = lanes.worst_line(t, loads, fref, end - lanes.LINE_PERIODS / fref)
    interval, tap, ring_period = lanes.tap_intervals(t, [data[f"t{j}"] for j in range(lanes.TAPS)], start, end)
    log(f"phase-step run: lane spacing {spacing * 1e12:+.2f} ps off a quarter output period at worst (lane {lane} "
        f"to lane {(lane + 1) % lanes.LANES}), duty " + " ".join(f"{100 * value:.1f}" for value in duty)
        + f"%, worst line {line:.2f} dBc at {harmonic}·fref (lane {line_lane}); tap intervals {interval * 1e12:+.2f} ps "
        f"off T/16 at worst (tap {tap} to tap {(tap + 1) % lanes.TAPS}), ring period {ring_period * 1e12:.2f} ps")
    return {"spacing": spacing, "duty": duty, "line": line, "interval": interval}


# behavioural settling run

def fitted_ring(fits, fref, flock):
    """Behavioural oscillator whose chosen band has the measured trim line through the tracked code.

    The model locks with its tap on the reference at zero detuning, so the line is moved to meet fref at
    the tracked code, which stands for the transistor ring's phase at zero detuning and the detector's
    nominal offset together. The settling run is judged on the trim alone.
    """
    band, tracked, gain = fits["band"], fits["tracked"], fits["gain"]
    middle = fref + gain * (core.TRIM_MID - tracked)
    ratio = fits["band_ratio"]
    return behavioural.Ring(fc=middle * ratio ** band, ratio=ratio,
                            gain=gain * 2 ** core.TRIM_BITS / middle, flock=flock)


def settling_run(corner, fref, fits, flock, folder, costs, side):
    """The real logic around the fitted behavioural blocks, from a few codes below or above the tracked
    code (side -1 or +1) until the trim has held it for HELD_DECISIONS decisions."""
    period = 1 / fref
    ring = fitted_ring(fits, fref, flock)
    preset = int(round(fits["tracked"])) + side * SETTLE_FROM
    distance = abs(preset - fits["tracked"])
    decisions = distance / behavioural.TRACK_GAIN
    walk = WALK_MARGIN * decisions * behavioural.DECISION_CYCLES * period
    held_time = HELD_DECISIONS * behavioural.DECISION_CYCLES * period
    stop = spice.deck_stop(1e-9 + BLANK_CYCLES * behavioural.DECISION_CYCLES * period + walk + held_time, 7)
    edges = behavioural.reference_edges(fref, stop)
    title = f"napec behavioural settling run, band {fits['band']} trim {preset}"
    deck = behavioural.loop_deck(ring, fref, corner.vdd, fits["band"], preset, stop, edges, title)
    name = f"settle_{preset}"
    text = timed_run(folder / name, "loop", deck, stop, costs)
    cosim.check_log(text)
    data = spice.read_wrdata(folder / name / "loop.txt", behavioural.PROBES)
    spice.require_end(data, stop, name)
    injecting = waves.crossings(data["time"], data["inj_en"], corner.vdd / 2, "rise")
    if injecting.size == 0:
        raise LoopError(f"{name}: injection is never enabled")
    # the behavioural ring starts at an arbitrary phase, so its phase and slips are read from the
    # end of blanking
    references, phase = behavioural.tap_phase(
        data, period, after=injecting[0] + BLANK_CYCLES * behavioural.DECISION_CYCLES * period)
    codes = behavioural.trim_codes(data, corner.vdd, references)

    held = references > stop - held_time
    final, held_faults = closed_loop.held_trim(codes[held], fits["tracked"], HELD_CODES)
    faults = closed_loop.slips(phase, period) + held_faults
    arrived = np.nonzero(np.abs(codes - final) <= HELD_CODES)[0]
    reached = references[arrived[0]] if arrived.size else None
    log(f"settling run from trim {preset}: holds {final:.2f} (tracked {fits['tracked']:.2f}), "
        + (f"within {HELD_CODES} code from {reached * 1e6:.3f} us" if reached is not None else "never arrives")
        + f", run {stop * 1e6:.2f} us")
    for fault in faults:
        log(f"settling run from trim {preset}: {fault}")
    return {"final": final, "faults": faults}


# model against transistors

MODEL_SIMULATOR = "icarus"
# the offset bench's fine step, below which it resolves no split
MODEL_APERTURE = 0.25e-12
# delays after the ring move no tap phase, and this bench does not measure them
UNMEASURED_DELAYS = {"clk4_delay_s": 40e-12, "ref4_delay_s": 40e-12, "phase_delay_s": 60e-12}


def model_pull(fits, zero, fref):
    """The model's small-signal pull: Adler's lock range through each edge run's settled phase, and their
    mean, which spans the errors of the step's tail better than the ten-cycle runs' slope near zero."""
    ranges = [closed_loop.chord_lock_range(run["share"], run["phase"], zero, 1 / fref) for run in fits["edges"]]
    return float(np.mean(ranges)), ranges


def model_parameters(corner, fits, pull, centre, target, buffer):
    """The model's parameter file from this run's own fits, pull, detector split and buffer delay."""
    codes = [fits["low"]["trim"], fits["high"]["trim"]]
    middle, slope = modelbench.trim_line(codes, [fits["low"]["frequency"], fits["high"]["frequency"]])
    table = modelbench.band_table(fits["band"], middle, slope, fits["band_ratio"])
    values = {"vdd": corner.vdd, "temp": corner.temp, "vdd_coeff": 0.0, "temp_coeff": 0.0,
              "lock_range_hz": pull["range"], "pull_cap_s": pull["cap"], "centre_s": centre, "detector_split_s": target,
              "detector_aperture_s": MODEL_APERTURE, "refbuf_delay_s": buffer, **UNMEASURED_DELAYS}
    notes = {"vdd_coeff": "not measured here; the step case holds vdd",
             "temp_coeff": "not measured here; the step case holds temp",
             "lock_range_hz": "Adler's map through the edge runs' settled phases, "
                              + " and ".join(f"{value / 1e6:.1f}" for value in pull["ranges"]) + " MHz, mean",
             "pull_cap_s": "the phase-step run's largest correction of one reference edge",
             "centre_s": "zero-work instant, the split run moved to zero detuning on that slope",
             "detector_split_s": "the core's own split, from the split run's displaced edges",
             "detector_aperture_s": "the offset bench's fine step, not resolved",
             "refbuf_delay_s": "reference buffer run"}
    notes.update({key: "not measured here; moves no tap phase" for key in UNMEASURED_DELAYS})
    carried = (f"carried from band {fits['band']} by the fitted ratio of {fits['band_ratio']:.4f}"
               if fits.get("band_ratio_fitted") else
               f"carried from band {fits['band']} by the planning ratio of {fits['band_ratio']:.4f}, no second band fitted")
    notes.update({f"band {band}": f"fits at codes {codes[0]} and {codes[1]}" if band == fits["band"] else carried
                  for band in range(modelbench.BANDS)})
    return modelbench.parameter_text(corner.name, values, table, notes)


def model_settling(corner, fref, fits, pull, centre, target, buffer, folder):
    """Settling of the real-number model after the same T/16 reference step as the phase-step run.

    The transistor run steps the reference half a period before a reference edge and times settling from
    there, so the model's step instant is put at the same place before its first stepped edge.
    """
    step = 1 / fref / 16
    folder = Path(folder) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "loop.params"
    params.write_text(model_parameters(corner, fits, pull, centre, target, buffer))
    try:
        executable = model_run.build(MODEL_SIMULATOR, folder)
        run = model_run.run(executable, MODEL_SIMULATOR, params, "phase_step", folder, fref_hz=fref, step_s=step)
    except model_run.ModelError as error:
        raise LoopError(f"model phase step: {error}") from error
    failed = [f"{name} {detail}" for name, passed, detail in run["checks"] if not passed]
    if failed:
        raise LoopError("model phase step: " + "; ".join(failed))
    edges, phase = run["traces"]["phase"]
    settled, settle = step_settling(edges, phase, run["results"]["step_at_s"], fref)
    log(f"model phase step: settled phase {settled * 1e12:.2f} ps, "
        + (f"settled {settle * 1e9:.2f} ns after the step" if settle is not None else "not settled"))
    return settle


def step_settling(edges, phase, first, fref):
    """Settled phase before a T/16 step whose first stepped reference edge is at first, and the settling
    time from an instant half a period and the step before that edge, as the phase-step run has it."""
    period = 1 / fref
    step = period / 16
    edges, phase = np.asarray(edges, dtype=float), np.asarray(phase, dtype=float)
    before = edges < first - period / 4
    if np.count_nonzero(before) < SETTLED_CYCLES // 2:
        raise LoopError(f"model phase step: {np.count_nonzero(before)} reference edges before the step")
    settled = float(np.mean(phase[before][-(SETTLED_CYCLES // 2):]))
    return settled, closed_loop.settling(edges, phase, first - step - period / 2, step, settled)


def settle_error(model, transistor):
    """Settling time of the model against the transistors' in per cent of the transistors'."""
    if model is None or transistor is None:
        raise LoopError("settle_err_pct: " + ("the model" if model is None else "the phase-step run")
                        + " did not settle")
    if not transistor > 0 or not model > 0:
        raise LoopError(f"settle_err_pct: settling times must be positive, not {model!r} and {transistor!r}")
    return 100 * abs(model - transistor) / transistor


# bench

def timed_offsets(corner, folder, costs):
    """Detector offsets, whose deck prints its own analysis cost, so only their wall time is noted here."""
    began = time.time()
    try:
        return detector.offsets(corner, folder / "detector")
    finally:
        costs.append({"run": "detector", "cpu": None, "wall": time.time() - began, "points": None})


def report_costs(costs, began):
    for cost in costs:
        cpu = f"{cost['cpu']:.1f} s analysis" if cost["cpu"] is not None else "analysis time not logged"
        points = f", {cost['points']} time points" if cost["points"] is not None else ""
        log(f"cost, {cost['run']}: {cpu}, {cost['wall']:.0f} s wall{points}")
    log(f"bench time: wall {time.time() - began:.0f} s, ngspice cpu {cpu_seconds():.0f} s")


def main():
    began = time.time()
    costs = []
    try:
        bench(costs)
    finally:
        # a failed run reports the cost of what it ran, too
        report_costs(costs, began)


def bench(costs):
    corner = spice.corner_from_env()
    fref = corner.condition("fref_ghz") * 1e9
    period = 1 / fref
    folder = corner.folder
    errors = (LoopError, spice.SimulationError, waves.MeasurementError, cosim.CosimError)

    log(f"napec_core: {transistor_count(spice.netlist_text(corner, extra=['ring.sp', 'napec_core.sp'], merged=False))} "
        "transistor instances")
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        offsets_job = pool.submit(timed_offsets, corner, folder, costs)
        bias = bias_point(corner, folder, costs)
        buffer = buffer_delay(corner, fref, folder, costs)
        log(f"bias: vbp {bias['vbp']:.4f} V, vbn {bias['vbn']:.4f} V; reference buffer delay {buffer * 1e12:.2f} ps")

        nodes = pool.submit(core_nodes, corner, folder, costs)
        fits = block_fits(corner, fref, folder, bias, buffer, costs, pool, nodes)
        split = fits["split"]["split"]

        # the whole-core agreement run and its tap-only comparison run beside the ten-cycle runs
        ten = ten_cycle_pair(corner, fref, fits, buffer, folder, costs, pool)
        agreement = pool.submit(free_run, corner, fits["middle"], folder, costs, fits["nodes"])
        failures = []
        try:
            whole = agreement.result()
        except errors as error:
            failures.append(f"agreement check: {error}")
        else:
            # the ten-cycle runs stand on the tap-only cut, so its taps are compared with the whole core's
            compared = pool.submit(tap_comparison, corner, fits["middle"], folder, costs, fits["nodes"], whole)
            try:
                compared.result()
            except errors as error:
                failures.append(f"tap-only comparison: {error}")
        runs = collect(ten, failures, errors)

        for _ in range(PRESET_ROUNDS - 1):
            code = closed_loop.line_code([runs["low"]["trim"], runs["high"]["trim"]],
                                         [runs["low"]["phase"], runs["high"]["phase"]], split)
            # a preset nearer the split code than the margin can decide either way
            if min(code - runs["low"]["trim"], runs["high"]["trim"] - code) >= PRESET_MARGIN:
                break
            log(f"ten-cycle runs at {runs['low']['trim']} and {runs['high']['trim']} do not bracket the split "
                f"{split * 1e12:.2f} ps by {PRESET_MARGIN:.1f} codes, their line puts it at trim {code:.2f}")
            presets = place(code, fits["free"], fits["gain"], fref, fits["reach"])
            if presets == (runs["low"]["trim"], runs["high"]["trim"]):
                log(f"presets placed about trim {code:.2f} are the same, {presets[0]} and {presets[1]}, so the runs stand")
                break
            log(f"presets placed at {presets[0]} and {presets[1]}")
            fits = replaced_fits(corner, fref, folder, bias, costs, pool, fits, presets)
            runs = collect(ten_cycle_pair(corner, fref, fits, buffer, folder, costs, pool), failures, errors)
        low, high = runs["low"], runs["high"]
        fits["tracked"] = closed_loop.tracked_code([low["trim"], high["trim"]], [low["phase"], high["phase"]], split)
        log(f"split code {fits['tracked']:.2f}: the ten-cycle runs' phase line meets the core's split "
            f"{split * 1e12:.2f} ps there (estimated at {fits['estimate']:.2f} from the edge runs), free-running "
            f"code {fits['free']:.2f}; the split within one code was not confirmed by runs either side of it")
        code = int(round(fits["tracked"]))
        if code == fits["origin"]["trim"]:
            stepped = pool.submit(step_run, corner, fref, fits, fits["origin"], buffer, folder, costs)
        else:
            log(f"phase-step run from a fit at the split code {code}, not at the estimate's {fits['origin']['trim']}")
            stepped = pool.submit(tracked_step, corner, fref, fits, bias, buffer, folder, costs)

        flock, _ = closed_loop.slope_lock([low["detuning"], high["detuning"]], [low["phase"], high["phase"]], period)
        zero = fits["split"]["phase"] - fits["split"]["detuning"] * (high["phase"] - low["phase"]) / (
            high["detuning"] - low["detuning"])
        reach = fits["reach"]
        log(f"lock range: established {100 * reach[0]:.2f}% below and {100 * reach[1]:.2f}% above fref by the "
            f"ring-only edge runs (lower bounds); from the ten-cycle runs' phase slope {flock / 1e6:.2f} MHz "
            f"({100 * flock / fref:.2f}% of fref), which overstates it")
        log(f"zero-work instant {zero * 1e12:+.3f} ps from the refp and refn crossing: the split run's "
            f"{fits['split']['phase'] * 1e12:+.3f} ps at {fits['split']['detuning'] / 1e6:+.3f} MHz, moved to zero "
            "detuning on the ten-cycle runs' slope")
        faults = []
        for side, run in runs.items():
            faults += judge_corrections(run, fits["tracked"], period)
            away = abs(run["trim"] - fits["tracked"]) * fits["gain"] / fref
            detuning = run["detuning"] / fref
            quarter = quarter_range(detuning, reach)
            log(f"ten-cycle run {side}: {100 * away:.3f}% of fref from the split code and {100 * detuning:+.3f}% "
                f"from fref, against a quarter of the established range, {100 * quarter:.3f}%")
            if away > quarter or abs(detuning) > quarter:
                faults.append(f"ten-cycle run {side}: over a quarter of the established lock range")
                log(faults[-1])
        bits = [{row[1] for row in runs[side]["decisions"] if runs[side]["window"][0] <= row[0] < runs[side]["window"][1]}
                for side in ("low", "high")]
        if len(bits[0]) != 1 or len(bits[1]) != 1 or bits[0] == bits[1]:
            faults.append(f"ten-cycle decisions do not split: low {sorted(bits[0])}, high {sorted(bits[1])}")
            log(faults[-1])

        settles = [pool.submit(settling_run, corner, fref, fits, flock, folder, costs, side) for side in (-1, 1)]
        try:
            stepped = stepped.result()
        except errors as error:
            failures.append(f"phase-step run: {error}")
            stepped = None
        for job in settles:
            try:
                faults += job.result()["faults"]
            except errors + (behavioural.LoopError,) as error:
                failures.append(f"settling run: {error}")

    # a run that stopped short fails the bench, after the figures of the runs that finished
    spice.figure("zero_work_ps", abs(zero) * 1e12)
    if stepped is not None:
        spice.figure("power_mw", stepped["power"] * 1e3)
        spice.figure("ref_to_p0_ps", stepped["delay"] * 1e12)
        log(f"power_mw and ref_to_p0_ps: phase-step run at trim {stepped['code']}, over its {SETTLED_CYCLES} settled "
            f"cycles, phase spread {stepped['spread'] * 1e12:.2f} ps, vring drift {stepped['drift'] * 1e3:+.2f} mV")
        # figures of the core as it is, which carry no row yet
        spice.figure("lane_spacing_err_ps", abs(stepped["spacing"]) * 1e12)
        spice.figure("lane_duty_min_pct", 100 * min(stepped["duty"]))
        spice.figure("lane_duty_max_pct", 100 * max(stepped["duty"]))
        spice.figure("lane_line_dbc", stepped["line"])
        spice.figure("tap_interval_ps", abs(stepped["interval"]) * 1e12)
        free_running = fref + fits["gain"] * (fits["tracked"] - fits["free"])
        spice.figure("absorbed_ps", lanes.absorbed_phase(free_running, fref) * 1e12)
        log(f"absorbed_ps: the split code {fits['tracked']:.2f} free-running {(free_running - fref) / 1e6:+.2f} MHz "
            "from fref on the presets' trim line")
        if stepped["settle"] is None:
            log("settle_err_pct: not printed, because the phase-step run did not settle")
        else:
            try:
                model_range, ranges = model_pull(fits, zero, fref)
                log(f"model pull: lock range {model_range / 1e6:.2f} MHz, the mean of "
                    + " and ".join(f"{value / 1e6:.2f}" for value in ranges) + " MHz through the edge runs, capped "
                    f"at {stepped['pull'] * 1e12:.2f} ps a reference edge")
                model_settle = model_settling(corner, fref, fits, {"range": model_range, "ranges": ranges,
                                                                   "cap": stepped["pull"]}, zero, split, buffer, folder)
                spice.figure("settle_err_pct", settle_error(model_settle, stepped["settle"]))
                log(f"settle_err_pct: the model's settling {model_settle * 1e9:.3f} ns against the phase-step "
                    f"run's {stepped['settle'] * 1e9:.3f} ns")
            except LoopError as error:
                # the missing figure fails model_match, and the transistor rows keep theirs
                log(f"settle_err_pct: not printed, because {error}")
        faults += stepped["faults"]
        locked = int(not faults and not failures)
        log(f"locked {locked}: settling runs, ten-cycle runs and phase-step run "
            + ("hold" if locked else f"show {len(faults)} faults"))
        spice.figure("locked", locked)
    try:
        offsets = offsets_job.result()
        log("detector offsets: nominal {:.2f} ps, seeds {}".format(
            offsets["nominal_ps"], " ".join(f"{value:.2f}" for value in offsets["seeds_ps"])))
    except errors as error:
        failures.append(f"detector offsets: {error}")
        offsets = None
    if offsets is not None and stepped is not None:
        spice.figure("static_err_ps", closed_loop.static_error(stepped["phase"] * 1e12, offsets, "tracking"))
        log(f"static_err_ps: phase-step run, {abs(stepped['phase']) * 1e12:.2f} ps at trim {stepped['code']} (split "
            f"code {fits['tracked']:.2f}), spread {stepped['spread'] * 1e12:.2f} ps over its settled cycles, plus the "
            "offset bench's worst seed less its nominal")
    if failures:
        raise LoopError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (LoopError, spice.SimulationError, waves.MeasurementError, cosim.CosimError,
            behavioural.LoopError) as error:
        log(f"loop: {error}")
        sys.exit(1)
