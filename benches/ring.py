#!/usr/bin/env python3
"""Ring bench: band range, start-up, lock range and trim DAC steps at one corner."""

import math
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from napec import core, injection, ringdeck, spice, waves  # noqa: E402
from napec.closed_loop import LoopError  # noqa: E402
from napec.spice import SimulationError  # noqa: E402
from napec.waves import MeasurementError  # noqa: E402

BANDS = 8
TOP = ringdeck.TOP
ENDS = (0, TOP)
SEEDS = range(1, 9)
REFERENCE_RANGE = (0.8e9, 1.0e9)

CYCLES = 4
# At ff the kit's gate-tunnelling model (igcmod) fails ngspice's Newton step at 4 ps and more
# wherever a full-swing edge drives a gate, the buffered taps first, so ff runs at 2.5 ps. The
# latched starts there run at 3.3 ps, which read a settled run 0.007% slower than 2.5 ps at 24%
# less cost and ran all eight bands clean, while three of eight quiet starts stopped at 3.3 ps
# about 2 ns in. At tt and ss the same decks stop now and then at 5 ps too, so a stopped run is
# repeated at the smaller steps, and a stop at the last fails the bench.
STEPS = {"ff": {"latched": (3.3e-12, 2.5e-12, 2e-12), "quiet": (2.5e-12, 2e-12)}}
DEFAULT_STEPS = (5e-12, 2.5e-12)

# The kit's devices return nan now and then in the operating point of a deck started from scratch,
# with the same held levels failing at every step and a millivolt less on vring serving (tt, band 4,
# latched start). Such a deck is built again with vring and the high taps this much lower.
START_NUDGES = (0.0, -1e-3, -2e-3)

# a full-swing cycle reaches within 10% of both rails of the tap
SWING_FRACTION = 0.1

# The two halves of the window must agree this closely. After a latched start the swing and the
# frequency settle over about 10 ns at ss, halving the period error every cycle, so a 0.1% rule
# leaves the window within about 0.1% of the settled frequency, half the agreement that a figure
# must keep from run to run.
STABILITY = 0.001

# A millivolt of vring moves the ring by about 0.5% at ss, the agreement that the fits to the
# whole core need. The limit was set on ten-cycle windows, so the four-cycle window takes half of
# it, and a run whose vring moves more goes on from where it ended.
VRING_DRIFT = 0.5e-3

# A continued run starts from the last one's end state, so the ring needs only a cycle or two of
# margin before its window.
CONTINUATIONS = 3
CONTINUED_SETTLE = 1e-9

# Expected frequency of band 0 at trim 0, band step and trim span, from the bench's own runs (CI
# run of 79f4d77). Every band and trim end lies within 2% of them at its corner.
EXPECTED_BAND0_HZ = {"ss": 1.067e9, "tt": 1.139e9, "ff": 1.177e9}
EXPECTED_STEP = {"ss": 1.1045, "tt": 1.0893, "ff": 1.0719}
EXPECTED_TRIM_SPAN = {"ss": 1.258, "tt": 1.296, "ff": 1.318}
# a first run is sized for a ring this much slower than expected
SLOW_MARGIN = 0.02

# Length of a first run after settle_time, as a time and a count of cycles, by corner and start.
# A latched start leaves the alternating state about three cycles in, and its swing and vring
# then settle over a few nanoseconds, longest at ss. A quiet start swings fully within a cycle
# and then settles over a similar time at tt and ss, and within eight cycles at ff. These cover
# the earliest end at which the window of CYCLES read within 0.05% of the settled frequency with
# its halves within 0.05%, in every band of each corner's development runs, with 0.4 ns or more
# to spare. A run that ends unsettled all the same goes on from its end state.
FIRST_RUN = {"tt": {"latched": (4.6e-9, 7.5), "quiet": (5.5e-9, 2.5)},
             "ss": {"latched": (8.5e-9, 7.5), "quiet": (8e-9, 3.5)},
             "ff": {"latched": (1e-9, 8.5), "quiet": (0.0, 8.0)}}

# vring at the trim ends, from the bench's own runs, where the model bench's fits start too
GUESS_VRING = {"ss": (0.397, 0.437), "tt": (0.388, 0.4225), "ff": (0.3756, 0.408)}
# Free runs start vring at its settled level. At ff and trim 1023 that is 4 mV under the guess
# above, and a quiet start from the guess was still falling 0.1 mV over its window.
START_VRING = {**GUESS_VRING, "ff": (0.3756, 0.4041)}

# Injected runs at a small detuning on each side of the free-running frequency, well inside the
# 0.3% that held lock at every corner. The switch holds lock only near the free-running frequency,
# so the trim step is read from the slope of the injected phase between the two runs.
DETUNINGS = (-0.0015, 0.0015)
LOCK_BAND_HZ = 0.9e9
# The reference is placed so that its first refp and refn crossing meets the free-running tap 0
# fall. The switch holds the ring as firmly half a period off, where the phase slope reverses, so
# the run must not start near that state.
LOCK_LEAD = 1e-9
LOCK_PULL_IN = 12
LOCK_JUDGED = 6
LOCK_MORE = 8
# the reference's full-swing edges stop injected runs at 5 ps at tt
LOCK_STEPS = (2.5e-12, 2e-12)
# a locked ring's tap 0 falls at fref within this share
LOCK_TOLERANCE = 1e-3

# buffer delay from the reference pin to the refp and refn crossing, on the tree's loads in the cut
TREE_STEP = 1e-12
TREE_CYCLES = 4
TREE_SPLIT = 0.02


# measurement

def oscillation(t, a, b, rail, cycles=CYCLES):
    """Reading of a tap pair: latched, started but not yet settled, or settled with its frequency.

    A cycle runs between two rising crossings of a over b. It counts as full when tap a comes within
    SWING_FRACTION of vss and of rail inside it. The ring has started when its last cycle is full and
    ends less than two periods before the run does, and start-up ends at the first full cycle that
    every later cycle follows. The ring has settled when at least cycles full cycles follow that and
    the two halves of the last cycles agree within STABILITY. spread is the late half's frequency
    less the early half's, as a share of the late half's.
    """
    if not rail > 0:
        raise MeasurementError("the tap rail must be positive")
    t = np.asarray(t, dtype=float)
    a = np.asarray(a, dtype=float)
    edges = waves.diff_crossings(t, a, b, "rise")
    if edges.size < 3:
        return {"state": "latched"}
    full = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t <= stop)
        low, high = a[inside].min(), a[inside].max()
        full.append(low <= SWING_FRACTION * rail and high >= (1 - SWING_FRACTION) * rail)
    full = np.array(full)
    if not full[-1] or t[-1] - edges[-1] > 2 * (edges[-1] - edges[-2]):
        return {"state": "latched"}
    first = len(full) - 1
    while first > 0 and full[first - 1]:
        first -= 1
    settled = edges[first:]
    reading = {"state": "unsettled", "start": float(settled[0]),
               "frequency": float(waves.frequency(settled, min(cycles, settled.size - 1)))}
    if settled.size < cycles + 1:
        return reading
    window = settled[-(cycles + 1):]
    half = cycles // 2
    early = waves.frequency(window[:half + 1], half)
    late = waves.frequency(window[half:], cycles - half)
    reading["spread"] = float((late - early) / late)
    if abs(late - early) > STABILITY * late:
        return reading
    reading.update(state="settled", frequency=float(waves.frequency(window, cycles)),
                   window=(float(window[0]), float(window[-1])), edges=window)
    return reading


def drift(t, v, edges):
    """Change of v between the first and the last half of a window, each averaged over whole cycles."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasurementError("a drift needs at least two cycles")
    half = (edges.size - 1) // 2
    early = waves.average(t, v, edges[0], edges[half])
    late = waves.average(t, v, edges[-1 - half], edges[-1])
    return float(late - early)


def band_overlap(spans):
    """Least overlap of adjacent bands, in percent of the wider band of each pair.

    spans[b] holds band b's frequencies at its trim ends, in either order. A gap between two bands
    gives a negative overlap.
    """
    if len(spans) < 2:
        raise MeasurementError("fewer than two bands")
    least = None
    for first, second in zip(spans[:-1], spans[1:]):
        values = [float(value) for value in (*first, *second)]
        if len(first) != 2 or len(second) != 2 or not all(np.isfinite(values)) or min(values) <= 0:
            raise MeasurementError(f"band span {first} or {second} is not two positive frequencies")
        low_a, high_a = sorted(first)
        low_b, high_b = sorted(second)
        wider = max(high_a - low_a, high_b - low_b)
        if not wider > 0:
            raise MeasurementError("a band has no width")
        share = 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / wider
        least = share if least is None else min(least, share)
    return least


def code_currents(basis):
    """Current of every code from the basis currents, by superposition.

    basis holds the current at code 0, at each binary bit alone (ringdeck.BINARY_BITS of them), and at
    the thermometer codes 64, 128 and so on up to the top cell. In dc every element of the DAC carries
    its own current whatever the others do, because vring and vbp are held.
    """
    basis = np.asarray(basis, dtype=float)
    bits, cells = ringdeck.BINARY_BITS, ringdeck.CELLS
    if basis.shape != (1 + bits + cells,) or not np.all(np.isfinite(basis)):
        raise MeasurementError(f"{basis.size} basis currents for {1 + bits + cells}")
    fixed = basis[0]
    bit = basis[1:1 + bits] - fixed
    thermometer = np.concatenate(([fixed], basis[1 + bits:]))
    codes = np.arange(2 ** core.TRIM_BITS)
    low = codes % ringdeck.CELL_CODES
    binary = np.zeros(codes.size)
    for k in range(bits):
        binary += ((low >> k) & 1) * bit[k]
    return thermometer[codes // ringdeck.CELL_CODES] + binary


def worst_step(currents):
    """Largest step between adjacent codes in units of the mean step, with the code it leaves."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 3 or not np.all(np.isfinite(currents)):
        raise MeasurementError("the code currents are not a finite list")
    mean = (currents[-1] - currents[0]) / (currents.size - 1)
    if not mean > 0:
        raise MeasurementError("the DAC current does not rise with the code")
    steps = np.diff(currents) / mean
    index = int(np.argmax(np.abs(steps)))
    return float(steps[index]), index


def phase_slope(detunings, delays, free):
    """Slope of the injected delay against the reference frequency, in s per Hz, from one locked run
    on each side of the free-running frequency.

    detunings are shares of free by which the reference runs above it, and delays the mean time from
    the refp and refn crossing to the tap 0 fall. The ring lags a faster reference, so the slope is
    positive.
    """
    try:
        detunings = np.asarray(detunings, dtype=float)
        delays = np.asarray(delays, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"detunings or delays are not numbers: {error}") from error
    if detunings.shape != (2,) or delays.shape != (2,):
        raise MeasurementError("the slope needs two detunings and two delays")
    if not (np.all(np.isfinite(detunings)) and np.all(np.isfinite(delays)) and free > 0):
        raise MeasurementError("a detuning, delay or the free-running frequency is not finite and positive")
    order = np.argsort(detunings)
    detunings, delays = detunings[order], delays[order]
    if not detunings[0] < 0 < detunings[1]:
        raise MeasurementError("the slope needs one detuning on each side of the free-running frequency")
    slope = (delays[1] - delays[0]) / ((detunings[1] - detunings[0]) * free)
    if not slope > 0:
        raise MeasurementError(f"the injected delay moves {slope * 1e21:+.3f} ps a GHz of reference, "
                               "not later with a faster reference as in lock")
    return float(slope)


def slope_lock_range(slope, fref):
    """Lock range as a share of fref that Adler's relation gives at the centre for a delay slope in s per Hz."""
    if not (slope > 0 and fref > 0):
        raise MeasurementError("slope and reference frequency must be positive")
    return 1.0 / (2 * math.pi * fref ** 2 * slope)


def phase_step_ps(step_hz, lock_hz, frequency):
    """Injected phase moved by a free-running frequency step, at the centre of the lock range."""
    if not (lock_hz > 0 and frequency > 0):
        raise MeasurementError("lock range and frequency must be positive")
    return 1e12 * abs(step_hz) / lock_hz / (2 * math.pi * frequency)


def trim_steps(spans, current_ends, step_current, lock, references=REFERENCE_RANGE):
    """Injected phase moved by the worst DAC step in every band that holds each reference, as
    (fref, band, frequency step in Hz, ps), and the worst of them.

    lock is the lock range as a share of the reference, the same at every reference.
    """
    if not (np.isfinite(lock) and lock > 0 and np.isfinite(step_current)):
        raise MeasurementError("the lock range or the DAC step is not finite")
    rows = []
    for fref in references:
        for band, (low, high) in enumerate(spans):
            if low <= fref <= high:
                step_hz = step_current * trim_gain(fref, (low, high), current_ends)
                rows.append((fref, band, step_hz, phase_step_ps(step_hz, lock * fref, fref)))
    if not rows:
        raise MeasurementError("no band holds the reference range")
    return rows, max(row[3] for row in rows)


def trim_gain(frequency, band_ends, current_ends):
    """Frequency step a unit of DAC current gives at frequency, in a band with these trim ends.

    The band is taken as f = k * I**alpha between its two ends, alpha fitted to them.
    """
    (f0, f1), (i0, i1) = band_ends, current_ends
    if not (0 < f0 < f1 and 0 < i0 < i1):
        raise MeasurementError("band ends must rise with the current")
    alpha = math.log(f1 / f0) / math.log(i1 / i0)
    current = i0 * (frequency / f0) ** (1 / alpha)
    return alpha * frequency / current


# runs

def expected_frequency(corner, band, code):
    """Free-running frequency expected at a band and trim end."""
    process = corner.process if corner.process in EXPECTED_BAND0_HZ else "tt"
    frequency = EXPECTED_BAND0_HZ[process] / EXPECTED_STEP[process] ** band
    return frequency * (EXPECTED_TRIM_SPAN[process] if code == TOP else 1.0)


def first_stop(corner, band, code, start):
    """Stop time of a free run's first run, rounded as the deck writes it."""
    slowest = expected_frequency(corner, band, code) * (1 - SLOW_MARGIN)
    settling, cycles = FIRST_RUN.get(corner.process, FIRST_RUN["tt"])[start]
    return float(f"{settle_time(corner) + settling + cycles / slowest:.4g}")


def steps(corner, start):
    return STEPS[corner.process][start] if corner.process in STEPS else DEFAULT_STEPS


def settle_time(corner):
    # vring dips as the ring starts and recovers in about 1.5 ns, Cdec against the ring's own resistance
    return 2e-9


def no_operating_point(folder):
    """True when a run in folder stopped at its operating point, before its first time step."""
    log_path = Path(folder) / "ring.log"
    text = log_path.read_text().lower() if log_path.exists() else ""
    return any(words in text for words in ("initial timepoint", "operating point could not be simulated",
                                           "transient op failed"))


def continued(folder, make_deck, state, step_list, log):
    """run_stepped for a deck, or None when a deck continued from an end state finds no operating point.

    A deck finds the same operating point or none at every step, so each deck tries its first step
    alone before the smaller ones. A deck from the start is built again with its start moved by each of
    START_NUDGES in turn while it finds no operating point.
    """
    if state is None:
        for index, nudge in enumerate(START_NUDGES):
            make = lambda step: make_deck(step, nudge)
            try:
                return core.run_stepped(folder, "ring", make, step_list[:1], log)[0]
            except SimulationError:
                if not no_operating_point(folder):
                    if len(step_list) < 2:
                        raise
                    return core.run_stepped(folder, "ring", make, step_list[1:], log)[0]
                if index == len(START_NUDGES) - 1:
                    raise
                log(f"{Path(folder).name}: no operating point from the start, repeated with vring and the high "
                    f"taps {1e3 * -START_NUDGES[index + 1]:.0f} mV lower")
    try:
        return core.run_stepped(folder, "ring", make_deck, step_list[:1], log)[0]
    except SimulationError:
        if no_operating_point(folder):
            return None
        if len(step_list) < 2:
            raise
    return core.run_stepped(folder, "ring", make_deck, step_list[1:], log)[0]


def tree_levels(vdd, enabled):
    """Levels of the reference tree and the detector clocks under a reference held low, and of the
    comparator in reset, by node inside the core."""
    level = lambda high: vdd if high else 0.0
    levels = {"tree": vdd, "refp": 0.0, "refn": vdd, "pulse": 0.0, "bbs": vdd, "bbsb": 0.0, "bbclk": vdd,
              "bbclkb": 0.0, "xrefbuf.yb": level(not enabled), "xrefbuf.dummy": 0.0, "xrefbuf.dummyb": vdd,
              "xbbclk.ca": 0.0, "xbbclk.da": vdd, "xbbpd.tail": vdd}
    # the pass gates on the refn branch and its copy keep the root's level, every inverter turns it
    for stage in range(1, 7):
        levels[f"xrefbuf.p{stage}"] = level(stage % 2 == 0)
        levels[f"xrefbuf.n{stage}"] = level(stage % 2 == 1)
        levels[f"xrefbuf.y{stage}"] = level(stage % 2 == 0)
        levels[f"xbbclk.s{stage}"] = level(stage % 2 == 1)
        levels[f"xbbclk.b{stage}"] = level(stage % 2 == 0)
    for stage in range(1, 5):
        levels[f"xrefbuf.e{stage}"] = level(stage % 2 == 0)
    levels.update({f"xbbpd.{node}": 0.0 for node in ("xp", "xn", "sb", "rb")})
    return levels


def held_detector(deck, vdd, enabled=False):
    """A ring deck whose start from scratch also holds the reference tree, the detector clocks and the
    comparator's reset at their levels under a reference held low.

    Both starts leave taps 0 and 8 equal, where the comparator sits on its balance point. With only
    the tree's root, the clocks and the comparator held, the operating point still failed now and then
    with every node at nan (tt, bands 1 and 6, latched start).
    """
    if deck.count(".option method=trap") != 1:
        raise SimulationError("the ring deck has no single options line to hold the detector ahead of")
    values = [f"v(xcore.{node})={value:.4f}" for node, value in tree_levels(vdd, enabled).items()]
    held = "".join(".ic " + " ".join(values[k:k + 8]) + "\n" for k in range(0, len(values), 8))
    return deck.replace(".option method=trap", held + ".option method=trap")


def free_run(corner, netlist, vbp, band, code, start, log):
    """One band and code free-running, continued from its end state until it has settled.

    A run that ends without a full-swing oscillation is latched and fails the start. A run that has
    started but not yet settled, or whose vring moved more than VRING_DRIFT over its window, goes on
    from its end state for at most CONTINUATIONS more runs. Where the end state gives no operating
    point, the run is repeated from the start to the same end time instead.
    """
    name = f"b{band}_t{code}_{start}"
    vring = START_VRING.get(corner.process, START_VRING["tt"])[0 if code == 0 else 1]
    stop = first_stop(corner, band, code, start)
    state, startup, cost, elapsed = None, None, 0.0, 0.0
    probes = ["v(xcore.t0)", "v(xcore.t8)", "v(xcore.vring)", "i(vvdd)"]
    for run in range(1 + CONTINUATIONS):
        folder = corner.folder / (name if run == 0 else f"{name}_more{run}")
        began = time.time()

        def make(step, nudge=0.0):
            deck = ringdeck.ring_deck(corner, netlist, f"ring {name}", band, code, start, vbp, vring + nudge, step,
                                      stop, probes, state=state, print_state=True)
            return (deck if state is not None else held_detector(deck, corner.vdd)), stop

        text = continued(folder, make, state, steps(corner, start), log)
        if text is None:
            stop = float(f"{elapsed + stop:.4g}")
            log(f"{name}: no operating point from the end state of run {run}, repeated from the start to "
                f"{stop * 1e9:.3g} ns")
            state, startup, elapsed = None, None, 0.0
            folder = corner.folder / f"{name}_again{run}"
            text = continued(folder, make, None, steps(corner, start), log)
        cost += time.time() - began
        elapsed += stop
        data = spice.read_wrdata(folder / "ring.txt", ["t0", "t8", "vring", "supply"])
        spice.require_end(data, stop, name)
        rail = float(np.median(data["vring"][data["time"] > stop / 2]))
        reading = oscillation(data["time"], data["t0"], data["t8"], rail)
        if reading["state"] == "latched":
            log(f"{name}: no full-swing oscillation at the end of run {run + 1}")
            return {"band": band, "code": code, "start": start, "ok": False, "frequency": float("nan")}
        if startup is None:
            startup = reading["start"]
        state = ringdeck.read_state(text)
        if reading["state"] == "settled":
            moved = drift(data["time"], data["vring"], reading["edges"])
            if abs(moved) <= VRING_DRIFT:
                begin, end = reading["window"]
                falls = waves.diff_crossings(data["time"], data["t0"], data["t8"], "fall")
                return {"band": band, "code": code, "start": start, "ok": True, "frequency": reading["frequency"],
                        "last_fall": float(falls[-1] - stop),
                        "startup": startup, "drift": moved, "spread": reading["spread"], "simulated": elapsed,
                        "runs": run + 1, "wall": cost, "state": state,
                        "vbp": vbp, "vring": waves.average(data["time"], data["vring"], begin, end),
                        "supply": -waves.average(data["time"], data["supply"], begin, end)}
            log(f"{name}: vring moved {moved * 1e3:.2f} mV over the window of run {run + 1}, continued")
        else:
            log(f"{name}: started at {reading['start'] * 1e9:.2f} ns of run {run + 1} but not settled, continued")
        stop = float(f"{CONTINUED_SETTLE + (CYCLES + 1) / reading['frequency']:.4g}")
    raise SimulationError(f"{name}: not settled within vring's drift limit after {CONTINUATIONS} continued runs")


def dac_run(corner, netlist, vring, seed):
    folder = corner.folder / f"dac_seed{seed}"
    codes = ringdeck.basis_codes()
    log = spice.run(folder, "dac", ringdeck.dac_deck(corner, netlist, codes, vring, seed), 0)
    basis, vbp = ringdeck.read_dac_log(log, codes)
    return code_currents(basis), vbp


def tree_deck(corner, netlist, fref):
    """The reference tree on the loads that it has in the ring-only cut, the switch and detector
    across a pair held either side of half of vring."""
    period = 1 / fref
    stop = TREE_CYCLES * period
    middle = START_VRING.get(corner.process, START_VRING["tt"])[0] / 2
    rises = [(k + 0.25) * period for k in range(1, TREE_CYCLES)]
    # the pair is held apart, so that the comparators resolve at once
    lines = ["reference tree", spice.header_text(corner), netlist,
             f"Vvdd vdd 0 {corner.vdd}", "Vvss vss 0 0",
             f"Vtp tp 0 {middle + TREE_SPLIT / 2:.4f}", f"Vtn tn 0 {middle - TREE_SPLIT / 2:.4f}",
             "Xrefbuf ref_in vdd refp refn tree pulse vdd vss refbuf",
             "Xbbclk tree s sb clk clkb vdd vss bbclk", "Xinj pulse tp tn vss inj",
             "Xbbpd tp tn s clk q vdd vss bbpd", "Xbbfront tp tn sb clkb vdd vss bbfront"]
    lines += reference_lines(rises, fref, corner.vdd, stop)
    lines += [f"C{node} {node} vss {{0.15f*cscale*wscale}}"
              for node in ("refp", "refn", "tree", "pulse", "s", "sb", "clk", "clkb", "q")]
    lines += [".options method=trap", f".tran {TREE_STEP:.3e} {spice.time_text(stop)} 0 {TREE_STEP:.3e}",
              ".control", "set wr_singlescale", "run", "wrdata tree.txt v(ref_in) v(refp) v(refn)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def buffer_delay(corner, netlist, fref):
    """Mean time from the reference pin's rising vdd/2 crossing to the refp and refn crossing."""
    deck, stop = tree_deck(corner, netlist, fref)
    folder = corner.folder / "tree"
    spice.run(folder, "tree", deck, stop)
    data = spice.read_wrdata(folder / "tree.txt", ["ref_in", "refp", "refn"])
    spice.require_end(data, stop, "tree")
    t = data["time"]
    pins = waves.crossings(t, data["ref_in"], corner.vdd / 2, "rise")
    crossings = waves.diff_crossings(t, data["refp"], data["refn"], "rise")
    crossings = crossings[crossings > pins[0]]
    if pins.size != TREE_CYCLES - 1 or crossings.size != pins.size:
        raise MeasurementError(f"tree: {pins.size} pin edges and {crossings.size} refp crossings "
                               f"for {TREE_CYCLES - 1} reference edges")
    return float(np.mean(crossings - pins))


def reference_lines(rises, fref, vdd, stop):
    """The reference through its source resistance, each rise and fall centred on its pin crossing."""
    period = 1 / fref
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        points += [(rise - core.EDGE / 2, 0.0), (rise + core.EDGE / 2, vdd),
                   (fall - core.EDGE / 2, vdd), (fall + core.EDGE / 2, 0.0)]
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points if t <= stop + period)
    return [f"Vref ref_src 0 PWL({text})", f"Rref ref_src ref_in {core.REF_OHMS}"]


def aligned_rises(free, fref, buffer, cycles):
    """Pin crossings whose first refp crossing meets the first tap 0 fall of the continued free run
    at least LOCK_LEAD in, and the rest a reference period apart."""
    ring_period = 1 / free["frequency"]
    fall = free["last_fall"] + math.ceil((LOCK_LEAD + buffer - free["last_fall"]) / ring_period) * ring_period
    return [fall - buffer + k / fref for k in range(cycles)]


def injected_delays(t, t0, t8, refp, refn, fref, first):
    """Time from each refp and refn crossing after first to the nearest tap 0 fall, or None when the
    ring does not run at fref over the judged edges."""
    if not fref > 0:
        raise MeasurementError("the reference frequency must be positive")
    reference = waves.diff_crossings(t, refp, refn, "rise")
    reference = reference[reference > first]
    tap = waves.diff_crossings(t, t0, t8, "fall")
    late = tap[tap > reference[0] - 0.5 / fref] if reference.size else tap[:0]
    if reference.size < injection.JUDGED_EDGES or late.size < 2:
        raise MeasurementError(f"{reference.size} reference edges and {late.size} tap falls to judge")
    if abs(waves.frequency(late, late.size - 1) / fref - 1) > LOCK_TOLERANCE:
        return None
    return waves.delays(reference, tap, 1 / fref)


def lock_run(corner, netlist, band, free, fref, buffer, name, log):
    """Injected ring at fref, continued from the free run's end state with the reference aligned to
    its tap 0, and the judged delays, or None when the ring does not hold lock."""
    probes = ["v(xcore.t0)", "v(xcore.t8)", "v(xcore.refp)", "v(xcore.refn)", "v(xcore.vring)",
              "v(xcore.pulse)"]
    for pull_in, suffix in ((LOCK_PULL_IN, ""), (LOCK_PULL_IN + LOCK_MORE, "_longer")):
        folder = corner.folder / (name + suffix)
        rises = aligned_rises(free, fref, buffer, pull_in + LOCK_JUDGED)
        stop = float(f"{rises[-1] + buffer + 0.5 / fref:.6e}")

        def make(state):
            def deck(step, nudge=0.0):
                text = ringdeck.ring_deck(corner, netlist, f"ring {name}", band, 0, "quiet", free["vbp"],
                                          free["vring"] + nudge, step, stop, probes, reference=fref, state=state)
                if state is None:
                    text = held_detector(text, corner.vdd, enabled=True)
                lines = [line for line in text.splitlines() if not line.startswith(("Vref ", "Rref "))]
                title = lines.index(f"ring {name}")
                return "\n".join(lines[:title + 1] + reference_lines(rises, fref, corner.vdd, stop)
                                 + lines[title + 1:]) + "\n", stop
            return deck

        if continued(folder, make(free["state"]), free["state"], LOCK_STEPS, log) is None:
            log(f"{name}: no operating point from the free run's end state, started from quiet taps")
            continued(folder, make(None), None, LOCK_STEPS, log)
        data = spice.read_wrdata(folder / "ring.txt", ["t0", "t8", "refp", "refn", "vring", "pulse"])
        spice.require_end(data, stop, name)
        first = rises[pull_in] + buffer - 0.5 / fref
        delays = injected_delays(data["time"], data["t0"], data["t8"], data["refp"], data["refn"], fref, first)
        if delays is None:
            log(f"{name}: tap 0 not at {fref / 1e9:.6f} GHz over the last {LOCK_JUDGED} of {len(rises)} cycles")
            continue
        faults = injection.drift_faults(delays)
        series = " ".join(f"{value * 1e12:.2f}" for value in delays)
        if faults:
            log(f"{name}: not held after {pull_in} cycles ({'; '.join(faults)}), delays {series} ps")
            continue
        log(f"{name}: held after {pull_in} cycles, delays {series} ps")
        return {"delay": float(np.mean(delays)), "spread": float(np.ptp(delays)),
                "moved": injection.halves(delays), "cycles": len(rises)}
    return None


def main():
    began = time.time()
    # no serial tail of its own, so it fills the cores that the loop runs leave
    spice.NICE = 10
    corner = spice.corner_from_env()
    netlist = spice.netlist_text(corner, extra=["ring.sp", "napec_core.sp"])
    dac_netlist = spice.netlist_text(corner, mismatch=True)
    workers = max(1, int(os.environ.get("RING_WORKERS", "3")))
    notes = []
    log = lambda text: (notes.append(text), print(text, file=sys.stderr, flush=True))

    # settled vbp at each trim end from the bias and dac without mismatch
    vbp = {}
    for index, code in enumerate(ENDS):
        guess_dc = GUESS_VRING.get(corner.process, GUESS_VRING["tt"])[index]
        nominal_log = spice.run(corner.folder / f"dac_nominal_t{code}", "dac",
                                ringdeck.dac_deck(corner, netlist, [code], guess_dc, 1), 0)
        vbp[code] = ringdeck.read_dac_log(nominal_log, [code])[1]
    buffer = buffer_delay(corner, netlist, LOCK_BAND_HZ)

    # Every band at both trim ends, trim 0 from the alternating state and the top from quiet taps.
    # The latched starts go first, so that the lock runs, the longest of all, can start once they
    # have given the lock band, and the dac draws, which need the mean vring, go last.
    free_keys = [(band, 0, "latched") for band in range(BANDS)] + [(band, TOP, "quiet") for band in range(BANDS)]
    queue = [("free", key) for key in free_keys]
    results, phases, seeded, costs = {}, {}, {}, {}
    band = vring_dc = None
    lock_keys = []

    def job(kind, key):
        began_job = time.time()
        if kind == "free":
            value = free_run(corner, netlist, vbp[key[1]], *key, log)
        elif kind == "lock":
            value = lock_run(corner, netlist, band, results[(band, 0, "latched")], key[0], buffer, key[1], log)
        else:
            value = dac_run(corner, dac_netlist, vring_dc, key)
        costs[(kind, key)] = time.time() - began_job
        return value

    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = {}
        while queue or running:
            while queue and len(running) < workers:
                kind, key = queue.pop(0)
                running[pool.submit(job, kind, key)] = (kind, key)
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                kind, key = running.pop(future)
                {"free": results, "lock": phases, "dac": seeded}[kind][key] = future.result()
            latched = [results.get((b, 0, "latched")) for b in range(BANDS)]
            if band is None and all(latched):
                if not all(row["ok"] for row in latched):
                    band = -1
                else:
                    band = min(range(BANDS), key=lambda b: abs(math.log(latched[b]["frequency"] / LOCK_BAND_HZ)))
                    free = latched[band]["frequency"]
                    lock_keys = [(free * (1 + detuning), f"lock_{100 * detuning:+.2f}pct") for detuning in DETUNINGS]
                    queue[:0] = [("lock", key) for key in lock_keys]
            if vring_dc is None and len(results) == 2 * BANDS:
                # a run that did not oscillate fails the bench below, so the draws are not run
                if all(row["ok"] for row in results.values()):
                    vring_dc = float(np.mean([row["vring"] for row in results.values()]))
                    queue += [("dac", seed) for seed in SEEDS]
                else:
                    vring_dc = float("nan")
    results = [results[key] for key in free_keys]
    table = {(row["band"], row["code"]): row for row in results}

    rows = ["band trim start f_ghz startup_ns vring_v drift_mv supply_ua runs wall_s spread_pct simulated_ns"]
    for row in results:
        if row["ok"]:
            rows.append(f"{row['band']} {row['code']} {row['start']} {row['frequency'] / 1e9:.4f} "
                        f"{row['startup'] * 1e9:.2f} {row['vring']:.4f} {row['drift'] * 1e3:.2f} "
                        f"{row['supply'] * 1e6:.1f} {row['runs']} {row['wall']:.0f} {100 * row['spread']:+.3f} "
                        f"{row['simulated'] * 1e9:.2f}")
        else:
            rows.append(f"{row['band']} {row['code']} {row['start']} no-oscillation")
    (corner.folder / "ring_table.txt").write_text("\n".join(rows) + "\n")

    start_ok = all(row["ok"] for row in results)
    fmin = table[(BANDS - 1, 0)]["frequency"]
    fmax = table[(0, TOP)]["frequency"]
    spans = [(table[(index, 0)]["frequency"], table[(index, TOP)]["frequency"]) for index in range(BANDS)]
    overlap = band_overlap(spans) if np.all(np.isfinite(spans)) else float("nan")
    worst_drift = max(abs(row["drift"]) for row in results if row["ok"]) if start_ok else float("nan")
    worst_spread = max(abs(row["spread"]) for row in results if row["ok"]) if start_ok else float("nan")
    print("\n".join(rows), file=sys.stderr, flush=True)

    # the settled spread and vring drift of the window that gave each figure
    evidence = []
    for name, row in (("fmin", table[(BANDS - 1, 0)]), ("fmax", table[(0, TOP)])):
        if row["ok"]:
            evidence.append(f"{name} {row['frequency'] / 1e9:.4f} GHz from band {row['band']} trim {row['code']} "
                            f"({row['start']} start): window spread {100 * row['spread']:+.3f}%, vring drift "
                            f"{row['drift'] * 1e3:+.2f} mV, {row['simulated'] * 1e9:.2f} ns in {row['runs']} run(s)")
    if start_ok:
        evidence.append(f"overlap and start from all {len(results)} runs: worst window spread "
                        f"{100 * worst_spread:.3f}% (limit {100 * STABILITY:.1f}%), worst vring drift "
                        f"{1e3 * worst_drift:.2f} mV (limit {1e3 * VRING_DRIFT:.1f} mV), "
                        f"{sum(row['runs'] > 1 for row in results)} continued")
    print("\n".join(evidence), file=sys.stderr, flush=True)

    # a run that never started leaves its figures missing, which fails the bench after the others print
    missing = []
    for name, value in (("fmin_ghz", fmin / 1e9), ("fmax_ghz", fmax / 1e9), ("overlap_pct", overlap),
                        ("vring_drift_mv", 1e3 * worst_drift)):
        if np.isfinite(value):
            spice.figure(name, value)
        else:
            missing.append(name)
    spice.figure("start_ok", 1.0 if start_ok else 0.0)
    if missing:
        raise SimulationError("no value for " + ", ".join(missing))
    rows = evidence

    free = table[(band, 0)]["frequency"]
    locks = [phases[key] for key in lock_keys]
    seeded = [seeded[seed] for seed in SEEDS]
    nominal = np.mean([currents for currents, _ in seeded], axis=0)
    held = " and ".join(f"{100 * detuning:+.2f}%" for detuning in DETUNINGS)
    rows.append(f"tree: refp and refn cross {buffer * 1e12:.2f} ps after the reference pin")
    # a ring that does not hold lock leaves the trim step without a figure, so its row fails
    if None in locks:
        lock = float("nan")
        rows.append(f"lock band {band} trim 0: free {free / 1e9:.4f} GHz, not held at {held}, "
                    "so the phase slope and the trim step have no value")
    else:
        slope = phase_slope(DETUNINGS, [item["delay"] for item in locks], free)
        lock = slope_lock_range(slope, free)
        rows.append(f"lock band {band} trim 0: free {free / 1e9:.4f} GHz, held at {held} with delays "
                    + " and ".join(f"{1e12 * item['delay']:+.3f} ps" for item in locks)
                    + " from the refp and refn crossing (judged spread "
                    + " and ".join(f"{1e12 * item['spread']:.3f}" for item in locks)
                    + " ps, halves " + " and ".join(f"{1e12 * item['moved']:+.3f}" for item in locks)
                    + " ps, after " + " and ".join(str(item["cycles"] - LOCK_JUDGED) for item in locks)
                    + " cycles)")
        rows.append(f"lock range from the phase slope: {slope * 1e21:.3f} ps a GHz of detuning, "
                    f"{100 * lock:.2f}% of fref through Adler's relation at the centre; this is not the "
                    f"detuning at which lock is lost, which the slope overstates several times, and the runs "
                    f"show only that lock holds at {held}")

    # dac steps over the seeds, in injected phase at both ends of the reference range
    dac_steps = [worst_step(currents) for currents, _ in seeded]
    worst_seed = int(np.argmax([abs(step) for step, _ in dac_steps]))
    step_lsb, step_code = dac_steps[worst_seed]
    mean_lsb = (nominal[-1] - nominal[0]) / TOP
    rows.append(f"dac at vring {vring_dc:.3f} V: code 0 {nominal[0] * 1e6:.3f} uA, code {TOP} "
                f"{nominal[-1] * 1e6:.3f} uA, worst step {step_lsb:.2f} LSB at {step_code} to "
                f"{step_code + 1}, seed {SEEDS[worst_seed]}")
    step_ps = float("nan")
    if np.isfinite(lock):
        steps_found, step_ps = trim_steps(spans, (nominal[0], nominal[-1]), step_lsb * mean_lsb, lock)
        for fref, step_band, step_hz, ps in steps_found:
            rows.append(f"step at {fref / 1e9:.1f} GHz in band {step_band}: {abs(step_hz / step_lsb) / 1e3:.1f} kHz "
                        f"an LSB, worst step {abs(step_hz) / 1e3:.1f} kHz, {ps:.2f} ps")

    lock_wall = " and ".join(f"{costs[('lock', key)]:.0f}" for key in lock_keys)
    dac_wall = sum(costs[("dac", seed)] for seed in SEEDS)
    rows.append(f"run time: free runs {sum(row['wall'] for row in results):.0f} s wall in all, lock runs "
                f"{lock_wall} s, dac draws {dac_wall:.0f} s in all")
    rows.append(f"bench time: wall {time.time() - began:.0f} s, ngspice cpu "
                f"{spice.children_cpu():.0f} s")
    with open(corner.folder / "ring_table.txt", "a") as table_file:
        table_file.write("\n".join(rows + notes) + "\n")
    print("\n".join(rows), file=sys.stderr)
    if np.isfinite(lock):
        spice.figure("slope_lock_range_pct", 100 * lock)
        spice.figure("trim_step_ps", step_ps)


# drift of a locked ring against the trim left after band choice

DRIFT_CONDITIONS = (("nominal", 0.7, 25), ("vdd 0.665 V", 0.665, 25), ("vdd 0.735 V", 0.735, 25),
                    ("-20 C", 0.7, -20), ("105 C", 0.7, 105))
DRIFT_CELLS = ("refbuf", "bbclk", "ring_stage", "capbank", "trimdac", "bias", "tapbuf", "inj", "bbpd", "bbfront")


def drift_corner(folder, name, vdd, temp):
    """A tt corner at its own supply and temperature, with header and cell list written into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"
    header = folder / "header.spice"
    header.write_text(f"* tt {name}\n.include {models}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n"
                      ".param cscale=1.0\n.param rscale=1.0\n.param wscale=1.0\n")
    cells = folder / "cells.spice"
    cells.write_text("".join(f'.include "{spice.CIRCUITS / cell}.sp"\n' for cell in DRIFT_CELLS))
    return spice.Corner(name, "tt", vdd, temp, 1.0, 1.0, 1.0, folder, header, cells)


def drift_main(folder, band, code):
    """Free-running frequency at band and code under each condition, as a share of the trim left."""
    folder = Path(folder)
    runs = [(label, vdd, temp, band, code) for label, vdd, temp in DRIFT_CONDITIONS]
    runs += [("nominal", 0.7, 25, band, end) for end in ENDS]
    log = lambda text: print(text, file=sys.stderr, flush=True)

    def one(run):
        label, vdd, temp, run_band, run_code = run
        corner = drift_corner(folder / f"{label.replace(' ', '_')}_t{run_code}", label, vdd, temp)
        netlist = spice.netlist_text(corner, extra=["ring.sp", "napec_core.sp"])
        dac = spice.run(corner.folder / "dac_nominal", "dac",
                        ringdeck.dac_deck(corner, netlist, [run_code], GUESS_VRING["tt"][0], 1), 0)
        _, vbp = ringdeck.read_dac_log(dac, [run_code])
        return free_run(corner, netlist, vbp, run_band, run_code, "latched", log)

    workers = max(1, int(os.environ.get("RING_WORKERS", "3")))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, runs))
    if not all(row["ok"] for row in results):
        raise SimulationError("a drift run did not oscillate")
    nominal = results[0]["frequency"]
    low, high = results[-2]["frequency"], results[-1]["frequency"]
    rows = [f"band {band} trim {code} at tt: trim ends {low / 1e9:.4f} and {high / 1e9:.4f} GHz",
            "condition f_ghz change_pct share_of_trim_left_pct"]
    for (label, _, _, _, _), row in zip(runs, results[:len(DRIFT_CONDITIONS)]):
        change = row["frequency"] - nominal
        left = (nominal - low) if change > 0 else (high - nominal)
        share = 100 * abs(change) / left if left > 0 else float("inf")
        rows.append(f"{label} {row['frequency'] / 1e9:.4f} {100 * change / nominal:+.2f} {share:.1f}")
    (folder / "drift_table.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "--drift":
            drift_main(sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))
        else:
            main()
    except (SimulationError, MeasurementError, LoopError) as exc:
        print(f"ring: {exc}", file=sys.stderr)
        sys.exit(1)
