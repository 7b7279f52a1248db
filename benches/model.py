#!/usr/bin/env python3
"""Model bench: block runs at one corner, the real-number model's parameters from them, and the
model's cold starts, drift and frequency steps around the real logic, with the noise budget."""

import dataclasses
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import loop  # noqa: E402
import ring as ring_bench  # noqa: E402
from napec import closed_loop, core, detector, injection, modelbench, ringdeck, spice, waves  # noqa: E402
from napec.closed_loop import LoopError  # noqa: E402
from napec.modelbench import BenchError  # noqa: E402

# The repository root goes first, so that model names the model package and not this script. loop
# and ring put benches/ first when they are imported, so it is placed after them.
sys.path.insert(0, str(BENCHES.parent))

# After the first fit six block runs are independent, and the bench's ngspice runs are niced, so they
# take the cores that the loop runs leave, six at a time; the model cases also run six at a time, with
# the noise budget's runs beside them once the tracked cold start has run.
PARALLEL = 6
FREF = 0.9e9
SUPPLY_RANGE = (0.665, 0.735)
TEMPERATURE_RANGE = modelbench.TEMPERATURE_RANGE
TYPICAL_TEMP = 25.0
SUPPLY_STEP = 0.05

# ring-only fits
FIT_CODES = (400, 560)
PROBES = ["v(xcore.t0)", "v(xcore.t8)", "v(xcore.vring)"]
# A ring started from quiet or latched taps pulls vring down by about 85 mV as they charge and
# needs 8 ns to recover, so the first fit starts from taps already running, at the ring bench's
# vring for the code. Its third cycle came within 0.03% of the end at tt and ff, and 0.1% at ss.
FIRST_SETTLE_CYCLES = 2
WINDOW_CYCLES = 2
# Cycles ahead of the window in fits that continue the first fit's state. At tt the cycle
# frequencies after a new code, band or supply came within 0.025% of their end by the third cycle.
# At ss the supply fit's vring still drifted 0.1 mV two cycles in, and a continuation costs three
# cycles and more, so the supply fit waits three. The temperature fit moves vring by 15 to 25 mV,
# which falls to 0.4 of itself each cycle, and at tt its cycles came within 0.015% of their end by
# the sixth.
CODE_SETTLE_CYCLES = 2
BAND_SETTLE_CYCLES = 2
SUPPLY_SETTLE_CYCLES = 3
TEMPERATURE_SETTLE_CYCLES = 5
# a window is sized for a ring this much slower than its guess
FIRST_SLOW = 1.1
SLOW = 1.05
# Since 0.05 mV of vring moves the ring by about 0.015%, a tenth of the change that a coefficient
# fit measures, those fits continue until their vring drifts less.
COEFFICIENT_DRIFT = 0.05e-3
# At ff the kit's gate-tunnelling model fails Newton at 4 ps and more on full-swing edges, and at
# 3.3 ps two of five fits stopped with a timestep too small, so ff runs at 2.5 ps.
FIT_STEPS = {"ss": (5e-12, 2.5e-12), "tt": (5e-12, 2.5e-12), "ff": (2.5e-12, 2e-12)}
CONTINUATIONS = 1
# A run far slower than its guess (a band whose capacitor is far off its design) continues once from its
# end state, settling this many of its own cycles, before the drift continuations. Where that end state
# gives no operating point (at ff and -20 C), the run starts again from the state that gave one, with
# its window sized at the pace of its falls.
SHORT_CONTINUATIONS = 1
SHORT_SETTLE_CYCLES = 1

# Injected runs continue the first fit's state with the reference's first edge on the tap's next
# fall, one reference this share above the fit's frequency and one below it. The pulsed switch held
# the ring 0.3% off on both sides at every corner but did not hold it 1.25% off at tt, while its
# phase slope reads a lock range of 7 to 9% of fref, so the runs stay well inside the range that held.
LOCK_OFFSET = 0.0015
# At 0.15% off the phase falls to about 0.6 of its error each cycle, and at tt it still moved 0.105 ps
# half against half after six cycles, while after ten it held within 0.03 ps.
LOCK_PULL_IN = 10
# at 3.3 ps one of two injected runs stopped with a timestep too small at ff
LOCK_STEPS = {"ss": (3.3e-12, 2.5e-12), "tt": (3.3e-12, 2.5e-12), "ff": (2.5e-12, 2e-12)}
# a run whose detuning exceeds this share of the lock range has failed
LOCK_SHARE = 0.25

# block delays
DELAY_CYCLES = 5
# the taps and the reference start once the supply ramp is over
DELAY_START = core.RAMP + 0.1e-9
DELAY_FROM_CYCLES = 1
# at 5 ps the deck stopped with a timestep too small at tt, and read the delays 0.5 to 1.6 ps long
DELAY_STEPS = (loop.STEP, 2e-12)
EVEN_TAPS = range(0, ringdeck.TAPS, 2)
DELAY_WIRES = ("refp", "refn", "tree", "pulse", "s", "sb", "clk", "clkb", "q", "ref4")
DELAY_SPREAD = 1e-12
PHASE_SPREAD = 2e-12

# model runs
PHASES = 8
STEP_CODES = 4
STEP_REFERENCES = (0.8e9, 0.9e9, 1.0e9)
# After lock the trim goes on creeping for tens of microseconds as tracking's gain falls, and it
# dithers by about a code, so a step's rise depends on the instant: 100 pclk cycles after the
# testbench's lock wait, the trim at ss and 0.9 GHz moved 1.51 times the step over the next 9 us,
# against 1.09 and 0.97 at 1,000 and 2,000 cycles with the level before the step read over the 100
# cycles ahead of it, and those two instants read 0.06 to 0.78 MHz over the references and corners
# (CI run of b69a7d9). Each reference is stepped at these two instants (pclk cycles after the wait),
# each read over STEP_AFTER cycles, and the widest bandwidth counts.
STEP_LEADS = (1000, 2000)
STEP_AFTER = 1000
# Supply and temperature ramp over many tracking time constants (0.32 us at 0.5 MHz), so the
# case checks the trim's span, not its rate.
RAMP_S = 20e-6
STEP_MOVE = (0.5, 1.5)
CROSS_CHECK_SHARE = 0.1

PARAMETER_FILE = "model.params"
# checks of a cold start that lock_time_us judges in place of a bench failure
JUDGED_BY_FIGURE = ("lock_within_10us", "no_cal_fail")
# A start in a band that no injected run showed to lock has no credited lock, so the checks that read the
# lock flag are judged by lock_time_us too.
JUDGED_WITHOUT_LOCK = JUDGED_BY_FIGURE + ("outputs_after_lock", "no_slip_while_locked", "no_short_pulse")
# the testbench's wait for a cold start's lock, 1,500 pclk cycles of 10 ns
COLD_WAIT_S = 15e-6


class NoOperatingPoint(BenchError):
    pass


class NotSettled(BenchError):
    """An injected run that slipped, or whose phase or vring still moved over its judged cycles."""


class NoModel(BenchError):
    """Block runs that give the model no band table, so that none of its figures can be printed."""


class ShortWindow(BenchError):
    """A ring-only run too slow for its window, with its end state and the frequency of its falls."""

    def __init__(self, message, state, frequency):
        super().__init__(message)
        self.state, self.frequency = state, frequency


log = spice.note


children_cpu = spice.children_cpu


# corners at another supply or temperature

def condition_corner(corner, folder, vdd=None, temp=None):
    """The corner at another supply or temperature, with its own header in folder."""
    vdd = corner.vdd if vdd is None else vdd
    temp = corner.temp if temp is None else temp
    text = corner.header.read_text()
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE | re.IGNORECASE)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text,
                             flags=re.MULTILINE | re.IGNORECASE)
    if temps != 1 or supplies != 1:
        raise BenchError(f"{corner.header}: {temps} .temp lines and {supplies} vdd lines, one of each needed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(text)
    return dataclasses.replace(corner, vdd=vdd, temp=temp, header=header, folder=folder)


# ring-only fits

def vring_start(corner, code):
    low, high = ring_bench.GUESS_VRING.get(corner.process, ring_bench.GUESS_VRING["tt"])
    return low + (high - low) * code / ringdeck.TOP


# A band spans about 26% over the trim. These place trim 400 where the ring-only core ran on the pulsed
# switch (tt band 4 at 0.92104 GHz, ss band 2 at 0.97287 GHz, ff band 5 at 0.95770 GHz). They choose
# the first fit's band and size the fits' windows, and the fits then measure the bands.
TRIM_SPAN_GUESS = 0.26
BAND_GUESS = 4
BAND_GUESS_HZ = {"ss": 0.843e9, "tt": 0.948e9, "ff": 1.0745e9}


def frequency_guess(corner, band, code):
    """A planning value of a band and code."""
    middle = BAND_GUESS_HZ.get(corner.process, BAND_GUESS_HZ["tt"])
    middle *= loop.BAND_GUESS_RATIO ** (BAND_GUESS - band)
    return middle * (1 + TRIM_SPAN_GUESS * (code - core.TRIM_MID) / ringdeck.TOP)


def first_band(corner):
    """Band whose first code runs nearest FREF, by the ring bench's guesses."""
    return min(range(modelbench.BANDS), key=lambda band: abs(math.log(frequency_guess(corner, band, FIT_CODES[0]) / FREF)))


def lock_references(free):
    """References of the two injected runs, LOCK_OFFSET above and below the ring's free-running frequency."""
    if not (math.isfinite(free) and free > 0):
        raise BenchError("injected runs need a positive free-running frequency")
    return {"lock_above": free * (1 + LOCK_OFFSET), "lock_below": free * (1 - LOCK_OFFSET)}


def running_state(vring, vbp):
    """The taps of a running ring, tap j a sixteenth of a period behind tap j-1, with vring and vbp.

    The cycle starts half a tap after tap 0's crossing, so that tap 0 and tap 8 differ, since with the
    pair equal the detector sits on its balance point, where the injection bench's fits lost their
    operating point.
    """
    state = {"xcore.vring": vring, "xcore.vbp": vbp}
    for tap in range(ringdeck.TAPS):
        level = 0.5 + 0.5 * math.tanh(3 * math.sin(-2 * math.pi * (tap + 0.5) / ringdeck.TAPS))
        state[f"xcore.t{tap}"] = vring * level
    state.update(dict.fromkeys(modelbench.FLOATING_NODES, 0.0))
    return state


def stepped_state(vring, vbp):
    """Taps 0 to 7 at vring and 8 to 15 at zero, with vring and vbp."""
    state = {"xcore.vring": vring, "xcore.vbp": vbp}
    state.update({f"xcore.t{tap}": vring if tap < ringdeck.TAPS // 2 else 0.0 for tap in range(ringdeck.TAPS)})
    return state


def read_end_state(text, vdd):
    """A run's printed end state, the ring's nodes and the floating nodes, with the held detector's
    nodes, which stay put while the reference is held."""
    return {**ringdeck.read_state(text), **modelbench.read_floating(text), **modelbench.held_detector(vdd)}


def ring_window(corner, netlist, name, band, code, state, settle_cycles, guess_hz, slow, folder, costs):
    """One ring-only run from a state of the ring's own nodes, read over its last WINDOW_CYCLES.

    The held detector's nodes are set at the operating point too, as the injection bench's fits set them.
    """
    state = {**state, **modelbench.held_detector(corner.vdd)}
    period = slow / guess_hz
    settle = settle_cycles * period
    stop = spice.deck_stop(settle + (WINDOW_CYCLES + 1.2) * period)
    began = time.time()

    def make(step):
        deck = ringdeck.ring_deck(corner, netlist, f"ring-only napec_core, band {band} trim {code}", band, code,
                                  "quiet", state["xcore.vbp"], state["xcore.vring"], step, stop, PROBES,
                                  state=state, print_state=True)
        deck = deck.replace(".endc", "\n".join(modelbench.floating_print() + [loop.RUSAGE, ".endc"]))
        return deck, stop

    text = ring_bench.continued(folder / name, make, state, FIT_STEPS.get(corner.process, FIT_STEPS["tt"]), log)
    if text is None:
        costs.append({"run": name, "cpu": None, "wall": time.time() - began, "points": None})
        raise NoOperatingPoint(f"{name}: no operating point at {corner.vdd:.4g} V and {corner.temp:g} C")
    loop.note_cost(costs, name, text, began)
    data = spice.read_wrdata(folder / name / "ring.txt", ["t0", "t8", "vring"])
    spice.require_end(data, stop, name)
    t = data["time"]
    every = waves.diff_crossings(t, data["t0"], data["t8"], "fall")
    falls = every[every > settle]
    if falls.size < WINDOW_CYCLES + 1:
        message = f"{name}: {falls.size} tap edges after {settle * 1e9:.2f} ns, {WINDOW_CYCLES + 1} needed"
        if every.size < 2:
            raise BenchError(message)
        raise ShortWindow(message, read_end_state(text, corner.vdd), 1 / float(np.mean(np.diff(every))))
    frequency = waves.frequency(falls, WINDOW_CYCLES)
    start, end = float(falls[-1 - WINDOW_CYCLES]), float(falls[-1])
    drift = closed_loop.drift(t, data["vring"], start, end, (end - start) / WINDOW_CYCLES)
    level = waves.average(t, data["vring"], start, end)
    change = modelbench.period_change(falls, WINDOW_CYCLES)
    log(f"{name}: band {band} trim {code}, {corner.vdd:.4g} V, {corner.temp:g} C: {frequency / 1e9:.5f} GHz over "
        f"{WINDOW_CYCLES} cycles from {start * 1e9:.2f} ns, vring {level:.4f} V, drift {drift * 1e3:+.3f} mV, last "
        f"period {100 * change:+.4f}% against the first")
    return {"name": name, "band": band, "trim": code, "frequency": float(frequency), "vring": level, "drift": drift,
            "change": change, "state": read_end_state(text, corner.vdd), "last_fall": end - float(t[-1]), "vdd": corner.vdd,
            "temp": corner.temp}


def ring_fit(corner, netlist, name, band, code, state, settle_cycles, guess_hz, slow, folder, costs,
             limit=loop.DRIFT_LIMIT, turn=True):
    """A ring-only window, continued from its end state when vring drifts past limit, the project's unless
    given.

    At -20 C the kit's model returns nan now and then within the operating point, and which held state
    gives one is erratic, so a run without one is repeated once from the same state half a period on
    unless turn is off.
    """
    runs, shorts, restart = 0, 0, None
    while runs <= CONTINUATIONS:
        label = name if runs + shorts == 0 else f"{name}_more{runs + shorts}"
        try:
            try:
                run = ring_window(corner, netlist, label, band, code, state, settle_cycles, guess_hz, slow, folder,
                                  costs)
            except NoOperatingPoint as error:
                if not turn:
                    raise
                log(f"{error}, repeated from the state half a period on")
                run = ring_window(corner, netlist, f"{label}_turned", band, code, modelbench.half_turn(state),
                                  settle_cycles, guess_hz, slow, folder, costs)
        except ShortWindow as short:
            # a ring far slower than its guess continues once from its end state at the pace of its falls
            if shorts == SHORT_CONTINUATIONS:
                raise
            shorts += 1
            log(f"{short}; continued at the {short.frequency / 1e9:.5f} GHz of its falls")
            restart = (state, settle_cycles, short.frequency, FIRST_SLOW)
            state, settle_cycles, guess_hz, slow = short.state, SHORT_SETTLE_CYCLES, short.frequency, FIRST_SLOW
            continue
        except NoOperatingPoint as error:
            if restart is None:
                raise
            log(f"{error}; started again from the first state at the pace of its falls")
            (state, settle_cycles, guess_hz, slow), restart = restart, None
            shorts += 1
            continue
        runs += 1
        if abs(run["drift"]) <= limit:
            return run
        state, settle_cycles, guess_hz, slow = run["state"], 0, run["frequency"], SLOW
    raise BenchError(f"{name}: vring drifts {run['drift'] * 1e3:.3f} mV over the window after {CONTINUATIONS} "
                     f"continuation, over {limit * 1e3:.2f} mV")


def first_fit(corner, netlist, band, code, vbp, folder, costs):
    """The first fit, from running taps and then from stepped ones where neither the running state nor its
    half turn gives an operating point, as at ff and -20 C."""
    vring = vring_start(corner, code)
    starts = (("", running_state(vring, vbp)), ("_stepped", stepped_state(vring, vbp)))
    for suffix, state in starts:
        try:
            return ring_fit(corner, netlist, f"fit_b{band}_t{code}{suffix}", band, code, state, FIRST_SETTLE_CYCLES,
                            frequency_guess(corner, band, code), FIRST_SLOW, folder, costs)
        except NoOperatingPoint as error:
            log(f"{error}; the first fit moves to the next start")
    raise NoOperatingPoint(f"fit_b{band}_t{code}: no operating point from any start")


def moved_state(run, vring=None, vbp=None):
    """A fit's end state with vring or vbp set anew."""
    state = dict(run["state"])
    if vring is not None:
        state["xcore.vring"] = vring
    if vbp is not None:
        state["xcore.vbp"] = vbp
    return state


# injected runs

def first_fall(run, earliest):
    """The first tap 0 fall from earliest on, of a ring continuing a fit's end state."""
    period = 1 / run["frequency"]
    return run["last_fall"] + math.ceil((earliest - run["last_fall"]) / period) * period


def injected_run(corner, netlist, fit, fref, buffer, folder, costs, name, pull_in, phase=0.0):
    """injected_window, repeated once from the fit's state half a period on where its state gives no
    operating point."""
    try:
        return injected_window(corner, netlist, fit, fref, buffer, folder, costs, name, pull_in, phase)
    except NoOperatingPoint as error:
        log(f"{error}, repeated from the state half a period on")
    ring_period = 1 / fit["frequency"]
    last = fit["last_fall"] + ring_period / 2
    turned = dict(fit, state=modelbench.half_turn(fit["state"]), last_fall=last if last <= 0 else last - ring_period)
    return injected_window(corner, netlist, turned, fref, buffer, folder, costs, f"{name}_turned", pull_in, phase)


def injected_window(corner, netlist, fit, fref, buffer, folder, costs, name, pull_in, phase=0.0):
    """The ring-only core at a fit's band and code, continuing its end state, injected from the first tap fall
    that leaves room for the enable, and its settled tap phase over the injection.JUDGED_EDGES reference edges
    after pull_in cycles. The first refp and refn crossing comes phase before that tap fall."""
    period = 1 / fref
    first = first_fall(fit, period / 2 + buffer + core.EDGE + abs(phase))
    judged = first + (pull_in - 0.5) * period
    stop = spice.deck_stop(judged + (injection.JUDGED_EDGES + 0.25) * period)
    rises = loop.aligned_rises(first - phase, fref, buffer, stop)
    enable = rises[0] - period / 2
    source = loop.reference_pwl(rises, period, corner.vdd, stop)[0]
    probes = ["v(xcore.t0)", "v(xcore.t8)", "v(xcore.refp)", "v(xcore.refn)", "v(xcore.vring)"]
    began = time.time()

    def make(step):
        deck = ringdeck.ring_deck(corner, netlist, f"injected ring-only napec_core, band {fit['band']} trim "
                                  f"{fit['trim']}, reference {fref / 1e9:.5f} GHz", fit["band"], fit["trim"], "quiet",
                                  fit["state"]["xcore.vbp"], fit["state"]["xcore.vring"], step, stop, probes,
                                  reference=fref, state=fit["state"], enable_at=enable)
        deck, count = re.subn(r"^Vref ref_src 0 PWL\(.*\)$", lambda _: source, deck, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{name}: the deck has {count} reference sources, not one")
        return deck.replace(".endc", f"{loop.RUSAGE}\n.endc"), stop

    text = ring_bench.continued(folder / name, make, fit["state"], LOCK_STEPS.get(corner.process, LOCK_STEPS["tt"]),
                                log)
    if text is None:
        costs.append({"run": name, "cpu": None, "wall": time.time() - began, "points": None})
        raise NoOperatingPoint(f"{name}: no operating point at {corner.vdd:.4g} V and {corner.temp:g} C")
    loop.note_cost(costs, name, text, began)
    data = spice.read_wrdata(folder / name / "ring.txt", ["t0", "t8", "refp", "refn", "vring"])
    spice.require_end(data, stop, name)
    t = data["time"]
    edges, phase = closed_loop.tap_phase(t, data["refp"], data["refn"], data["t0"], data["t8"], period,
                                         first - period / 4, stop)
    inside = edges >= judged
    if np.count_nonzero(inside) < injection.JUDGED_EDGES:
        raise BenchError(f"{name}: {np.count_nonzero(inside)} reference edges in the judged window, "
                         f"{injection.JUDGED_EDGES} needed")
    faults = closed_loop.slips(phase, period) + injection.drift_faults(phase[inside])
    drift = closed_loop.drift(t, data["vring"], float(edges[inside][0]) - 0.6 * period,
                              min(float(edges[inside][-1]) + 0.6 * period, stop), period)
    spread = float(np.ptp(phase[inside]))
    log(f"{name}: reference {fref / 1e9:.5f} GHz, the ring free-running {fit['frequency'] / 1e9:.5f} GHz, "
        f"{100 * (fit['frequency'] / fref - 1):.2f}% above it, phase " + " ".join(f"{value * 1e12:.2f}" for value in phase)
        + f" ps, vring {waves.average(t, data['vring'], float(edges[inside][0]), stop):.4f} V, drift "
        f"{drift * 1e3:+.3f} mV over the judged cycles")
    if abs(drift) > loop.DRIFT_LIMIT:
        faults.append(f"vring drifts {drift * 1e3:.2f} mV, over {loop.DRIFT_LIMIT * 1e3:.1f} mV")
    if faults:
        raise NotSettled(f"{name}: " + "; ".join(faults))
    return {"name": name, "phase": float(np.mean(phase[inside])), "detuning": fit["frequency"] - fref,
            "spread": spread, "halves": injection.halves(phase[inside]), "drift": drift}


def lock_figures(runs, fref, unheld):
    """Lock range and phase at zero detuning from the two injected runs, with the reasons they show no lock.

    Runs that did not hold (unheld, not empty) give no figures. Runs that held give none either where their
    phases fit no lock range, or where a run sits further off than LOCK_SHARE of the range read.
    """
    unheld = list(unheld)
    if unheld:
        return None, None, unheld
    if len(runs) != 2:
        raise BenchError(f"{len(runs)} injected runs, two needed")
    try:
        flock, phase_zero = closed_loop.lock_range([run["detuning"] for run in runs], [run["phase"] for run in runs],
                                                   1 / fref)
    except LoopError as error:
        return None, None, [f"lock range: {error}"]
    wide = [f"{run['name']}: detuning {abs(run['detuning']) / flock:.2f} of the lock range, over {LOCK_SHARE}"
            for run in runs if abs(run["detuning"]) > LOCK_SHARE * flock]
    if wide:
        return None, None, wide
    return flock, phase_zero, []


def supply_fit(supply, netlist, first, vbp, folder, costs):
    """The first fit's band and code at the raised supply, from the first fit's end state, and from the
    stepped start at its vring where neither that state nor its half turn gives an operating point."""
    name = f"fit_b{first['band']}_t{first['trim']}_vdd"
    try:
        return ring_fit(supply, netlist, name, first["band"], first["trim"], moved_state(first, vbp=vbp),
                        SUPPLY_SETTLE_CYCLES, first["frequency"], SLOW, folder, costs, COEFFICIENT_DRIFT)
    except NoOperatingPoint as error:
        log(f"{error}; the supply fit starts from stepped taps")
    return ring_fit(supply, netlist, f"{name}_stepped", first["band"], first["trim"],
                    stepped_state(first["vring"], vbp), FIRST_SETTLE_CYCLES, first["frequency"], FIRST_SLOW, folder,
                    costs, COEFFICIENT_DRIFT)


# block delays

def tap_source(tap, period, high, start, stop):
    """Tap tap of a running ring from a ramped source, rising at start plus tap sixteenths of a period."""
    rise, fall = detector.TAP_RISE_RAMP * period, detector.TAP_FALL_RAMP * period
    points = [(0.0, 0.0)]
    edge = start + tap * period / ringdeck.TAPS
    while edge <= stop + period:
        back = edge + period / 2
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, high), (back - fall / 2, high), (back + fall / 2, 0.0)]
        edge += period
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def delay_deck(corner, fref, high, step):
    """The reference tree and divider driving the switch and both samplers, and the even taps from ring-like
    sources through the tap buffers into the ring divider and combiners 0 and 2, whose drivers feed the lane
    loads. The taps and the reference start at DELAY_START."""
    period = 1 / fref
    start = DELAY_START
    stop = spice.deck_stop(start + DELAY_CYCLES * period, 6)
    vdd = corner.vdd
    lines = ["napec block delays", spice.header_text(corner), spice.netlist_text(corner),
             f"Vvdd vdd 0 PWL(0 0 {core.RAMP:.3e} {vdd})", "Vvss vss 0 0",
             f"Ven en 0 PWL(0 0 {core.RAMP:.3e} {vdd})"]
    lines += loop.reference_pwl([start + (k + 0.25) * period for k in range(DELAY_CYCLES)], period, vdd, stop)

    # reference tree with the switch and both samplers on a pair held at mid-swing
    lines += ["Xrefbuf ref_in en refp refn tree pulse vdd vss refbuf", "Xdivref refp ref4 vdd vss tspc_div4",
              f"Vsink sink 0 {high / 2:.4f}", "Xinj pulse sink sink vss inj",
              "Xbbclk tree s sb clk clkb vdd vss bbclk", "Xbbpd sink sink s clk q vdd vss bbpd",
              "Xbbfront sink sink sb clkb vdd vss bbfront"]
    for node in DELAY_WIRES:
        lines.append(f"Cw{node} {node} vss {{0.15f*cscale*wscale}}")

    # even taps, each behind the detector bench's tap resistance and capacitance
    for tap in EVEN_TAPS:
        lines += [f"Vt{tap} src{tap} 0 PWL({tap_source(tap, period, high, start, stop)})",
                  f"Rt{tap} src{tap} t{tap} {detector.TAP_OHMS}", f"Ct{tap} t{tap} vss {detector.TAP_FARADS}",
                  f"Cwt{tap} t{tap} vss {{0.5f*cscale*wscale}}", f"Cb{tap} b{tap} vss {{0.5f*cscale*wscale}}"]
        if tap:
            lines += [f"Nddp{tap} dd{tap} b{tap} vdd vdd pmos_rvt l=20n nfin=2",
                      f"Nddn{tap} dd{tap} b{tap} vss vss nmos_rvt l=20n nfin=2",
                      f"Cdd{tap} dd{tap} vss {{0.15f*cscale*wscale}}"]

    lines += [f"Xtapbuf{tap} t{tap} t{tap + 8} b{tap} b{tap + 8} vdd vss tapbuf" for tap in EVEN_TAPS if tap < 8]

    # ring divider and retime flop, combiners 0 and 2 with their drivers and lane loads
    lines += ["Xdivring b0 clk4 vdd vss tspc_div4", "Vbbq bbq 0 0", "Xretime bbq clk4 bb vdd vss retime",
              "Cclk4 clk4 vss {0.15f*cscale*wscale}", "Cbb bb vss {0.15f*cscale*wscale}",
              "Xcombiner0 b0 b4 b8 b12 b10 b14 b2 b6 y0 vdd vss combiner",
              "Xcombiner2 b2 b6 b10 b14 b12 b0 b4 b8 y2 vdd vss combiner", f"Voe oe 0 {vdd}"]
    for lane in (0, 2):
        lines += [f"Cy{lane} y{lane} vss {{1f*cscale*wscale}}", f"Xdriver{lane} y{lane} oe ph{lane} vdd vss driver",
                  f"Rlane{lane} ph{lane} lane{lane} {{200*rscale}}", f"Clane{lane} lane{lane} 0 {{30f*cscale}}"]
    probes = ["v(ref_in)", "v(refp)", "v(refn)", "v(ref4)", "v(clk4)", "v(lane0)", "v(lane2)", "v(pulse)"]
    probes += [f"v(t{tap})" for tap in EVEN_TAPS]
    lines += [".options method=trap", f".tran {step:.4e} {spice.time_text(stop)} 0 {step:.4e} uic", ".control",
              "set wr_singlescale", "run", "wrdata delays.txt " + " ".join(probes), loop.RUSAGE, ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def delay_text(corner, fref, high, step):
    deck, stop = delay_deck(corner, fref, high, step)
    return modelbench.with_klu(deck), stop


def block_delays(corner, fref, high, folder, costs):
    """Reference pin to refp, tap 0 to clk4, refp to ref4 and tap to phase at the lane load, from one deck."""
    period = 1 / fref
    began = time.time()
    start = DELAY_START
    text, stop = core.run_stepped(folder / "delays", "delays", lambda step: delay_text(corner, fref, high, step),
                                  DELAY_STEPS, log)
    loop.note_cost(costs, "delays", text, began)
    names = ["ref_in", "refp", "refn", "ref4", "clk4", "lane0", "lane2", "pulse"] + [f"t{tap}" for tap in EVEN_TAPS]
    data = spice.read_wrdata(folder / "delays" / "delays.txt", names)
    spice.require_end(data, stop, "delays")
    t = data["time"]
    begin = start + DELAY_FROM_CYCLES * period
    level = corner.vdd / 2

    def rises(name):
        edges = waves.crossings(t, data[name], level, "rise")
        return edges[edges > begin]

    # the supply ramp leaves the pairs near zero together before start, which gives stray crossings
    def tap_rises(tap):
        edges = waves.diff_crossings(t, data[f"t{tap}"], data[f"t{(tap + 8) % 16}"], "rise")
        return edges[edges > start - period / 4]

    # a tree that drives no pulse would leave the ring uninjected
    pulse = float(np.max(data["pulse"][t > begin]))
    if pulse < corner.vdd / 2:
        raise BenchError(f"delays: the pulse reaches {pulse:.3f} V, under vdd/2")
    reference = waves.diff_crossings(t, data["refp"], data["refn"], "rise")
    reference = reference[reference > start]
    buffer = modelbench.following_delays(waves.crossings(t, data["ref_in"], level, "rise"), reference[reference > begin],
                                         period / 4)
    ref4 = modelbench.following_delays(reference, rises("ref4"), period)
    clk4 = modelbench.following_delays(tap_rises(0), rises("clk4"), period)
    lanes = []
    for lane in (0, 2):
        taps = np.concatenate([tap_rises(lane + 4 * m) for m in range(4)])
        lanes.append(modelbench.following_delays(taps, rises(f"lane{lane}"), period / 4))
    phase = np.concatenate(lanes)
    log("delays: reference buffer " + " ".join(f"{value * 1e12:.2f}" for value in buffer) + " ps, ref4 "
        + " ".join(f"{value * 1e12:.2f}" for value in ref4) + " ps, clk4 "
        + " ".join(f"{value * 1e12:.2f}" for value in clk4) + " ps, lane 0 "
        + " ".join(f"{value * 1e12:.2f}" for value in lanes[0]) + " ps, lane 2 "
        + " ".join(f"{value * 1e12:.2f}" for value in lanes[1]) + " ps")
    return {"buffer": modelbench.steady_delay(buffer, DELAY_SPREAD), "ref4": modelbench.steady_delay(ref4, DELAY_SPREAD),
            "clk4": modelbench.steady_delay(clk4, DELAY_SPREAD), "phase": modelbench.steady_delay(phase, PHASE_SPREAD),
            "spread": float(max(np.ptp(buffer), np.ptp(ref4), np.ptp(clk4))), "phase_spread": float(np.ptp(phase))}


# detector

def detector_split(corner, folder):
    """Split and aperture of the nominal detector at FREF, from the offset bench with the nominal copy alone."""
    local = dataclasses.replace(corner, conditions={**corner.conditions, "fref_ghz": str(FREF / 1e9)})
    sweep = detector.nominal_sweep(local, folder / "detector")
    deltas, decisions = sweep["deltas"], sweep["decisions"]
    # a positive offset calls a crossing that early still late, so the split lies that much before the reference
    split = -sweep["nominal_ps"] * 1e-12
    spread = modelbench.aperture(deltas, decisions, sweep["resolution"])
    log(f"detector: nominal offset {sweep['nominal_ps']:.2f} ps at {FREF / 1e9:.2f} GHz, so the decisions split "
        f"with the tap {split * 1e12:.2f} ps after the reference; fine sweep "
        + " ".join(f"{delta * 1e12:.2f}:{int(bit)}" for delta, bit in sorted(zip(deltas, decisions)))
        + f"; aperture {spread * 1e12:.2f} ps")
    return split, spread


def temperature_fit(corner, netlist, first, folder, costs):
    """The first fit's band and code at the far end of the temperature range.

    At ss the ring-only deck found no operating point at -20 C from any state tried, nor with no node
    held, because the kit's model returns nan within the operating point there, while it found one at
    0 C and 105 C. Where that happens the fit moves to the other end of the range, and then to 25 C, and
    the log and the parameter file say so.
    """
    low, high = TEMPERATURE_RANGE
    far = modelbench.other_temperature(corner.temp)
    temps = [temp for temp in (far, low + high - far, TYPICAL_TEMP) if temp != corner.temp]
    for temp in dict.fromkeys(temps):
        heat = condition_corner(corner, folder / f"temperature_{temp:g}", temp=temp)
        heat_bias = loop.bias_point(heat, heat.folder, costs)
        try:
            return ring_fit(heat, netlist, f"fit_b{first['band']}_t{first['trim']}_temp", first["band"], first["trim"],
                            moved_state(first, vbp=heat_bias["vbp"]), TEMPERATURE_SETTLE_CYCLES, first["frequency"],
                            SLOW, heat.folder, costs, COEFFICIENT_DRIFT, turn=False)
        except NoOperatingPoint as error:
            log(f"{error}; the temperature fit moves on")
    raise NoOperatingPoint("no operating point for the temperature fit at any of " + ", ".join(f"{t:g}" for t in temps)
                           + " C")


# block runs

def block_runs(corner, folder, costs):
    """Every block figure of the parameter file, from runs at this corner."""
    netlist = spice.netlist_text(corner, extra=["ring.sp", "napec_core.sp"])
    supply = condition_corner(corner, folder / "supply", vdd=corner.vdd * (1 + SUPPLY_STEP))
    bias = loop.bias_point(corner, folder, costs)
    supply_bias = loop.bias_point(supply, supply.folder, costs)
    log(f"bias: vbp {bias['vbp']:.4f} V and vbn {bias['vbn']:.4f} V, vbp {supply_bias['vbp']:.4f} V at "
        f"{supply.vdd:.4g} V")

    band = first_band(corner)
    neighbour = band + 1 if band + 1 < modelbench.BANDS else band - 1
    low, high = FIT_CODES
    failures, done = [], {}
    # A fit without an operating point leaves the model no band table, and injected runs that do not hold
    # leave it no lock range. Either fails the model's rows instead of stopping the bench.
    no_table, unheld = [], []
    references = {}
    errors = (BenchError, LoopError, spice.SimulationError, waves.MeasurementError)

    def collect(key, job):
        try:
            done[key] = job.result()
        except (NoOperatingPoint, NotSettled) as error:
            (unheld if key in references else no_table).append(str(error))
        except errors as error:
            failures.append(f"{key}: {error}")

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        detector_job = pool.submit(detector_split, corner, folder)
        try:
            first = first_fit(corner, netlist, band, low, bias["vbp"], folder, costs)
        except NoOperatingPoint as error:
            raise NoModel(f"band {band}: {error}") from error
        references = lock_references(first["frequency"])

        span = frequency_guess(corner, band, high) / frequency_guess(corner, band, low)
        vring = first["vring"] + vring_start(corner, high) - vring_start(corner, low)
        upper = pool.submit(ring_fit, corner, netlist, f"fit_b{band}_t{high}", band, high,
                            moved_state(first, vring=vring), CODE_SETTLE_CYCLES, first["frequency"] * span, SLOW,
                            folder, costs)
        delays = pool.submit(block_delays, corner, FREF, first["vring"], folder, costs)
        jobs = {
            "beside": pool.submit(ring_fit, corner, netlist, f"fit_b{neighbour}_t{low}", neighbour, low,
                                  first["state"], BAND_SETTLE_CYCLES,
                                  first["frequency"] * loop.BAND_GUESS_RATIO ** (band - neighbour), SLOW, folder,
                                  costs),
            "raised": pool.submit(supply_fit, supply, netlist, first, supply_bias["vbp"], supply.folder, costs),
            "heated": pool.submit(temperature_fit, corner, netlist, first, folder, costs),
        }
        jobs["upper"] = upper
        collect("delays", delays)
        if "delays" in done:
            buffer = done["delays"]["buffer"]
            for name, reference in references.items():
                jobs[name] = pool.submit(injected_run, corner, netlist, first, reference, buffer, folder, costs, name,
                                         LOCK_PULL_IN)
        jobs["detector"] = detector_job
        for key, job in jobs.items():
            collect(key, job)
    if failures:
        raise BenchError("; ".join(failures))
    if no_table:
        raise NoModel("; ".join(no_table))

    upper, delays = done["upper"], done["delays"]
    split, spread = done["detector"]
    buffer = delays["buffer"]
    centre, slope = modelbench.trim_line([first["trim"], upper["trim"]], [first["frequency"], upper["frequency"]])
    ratio = modelbench.band_ratio(band, first["frequency"], neighbour, done["beside"]["frequency"])
    table = modelbench.band_table(band, centre, slope, ratio)
    log(f"band table: band {band} measured at trim {low} and {high} ({centre / 1e9:.5f} GHz at trim "
        f"{modelbench.TRIM_MID}, {slope / 1e3:.2f} kHz a code), band {neighbour} measured at trim {low} for the band "
        f"ratio {ratio:.5f}; every other band, and the slope of band {neighbour}, carried from band {band} by that ratio")

    heated = done["heated"]
    vdd_coeff = modelbench.coefficient(first["frequency"], done["raised"]["frequency"], supply.vdd - corner.vdd)
    temp_coeff = modelbench.coefficient(first["frequency"], heated["frequency"], heated["temp"] - corner.temp)
    log(f"drift coefficients: {100 * (done['raised']['frequency'] / first['frequency'] - 1):+.3f}% at {supply.vdd:.4g} V, "
        f"{100 * (heated['frequency'] / first['frequency'] - 1):+.3f}% at {heated['temp']:g} C, so {vdd_coeff:.4g} a "
        f"volt and {temp_coeff:.4g} a kelvin")

    # the two references are 0.3% apart, so one period for both moves their phase angles by 0.3%
    runs = [done[name] for name in references if name in done]
    fref = sum(references.values()) / len(references)
    held = " and ".join(f"{100 * (reference / first['frequency'] - 1):+.2f}%" for reference in references.values())
    flock, phase_zero, unheld = lock_figures(runs, fref, unheld)
    unable = ()
    if unheld:
        # The lock range is read on this band alone and every band carries it, so no band is shown to lock.
        # The model still needs a range, and the runs' own detuning is the widest that they can stand for.
        flock = max(abs(reference - first["frequency"]) for reference in references.values())
        phase_zero = 0.0
        unable = tuple(range(modelbench.BANDS))
        log(f"injected runs at {held} from the ring's {first['frequency'] / 1e9:.5f} GHz give no lock range: "
            + "; ".join(unheld) + f". Band {band} carries the lock range to every band, so no band is shown to "
            f"lock, and no cold start's lock is credited. The model runs with a lock range of {flock / 1e6:.3f} MHz, "
            "the runs' detuning, and its phase at zero detuning at 0.")
    else:
        log(f"injected runs at {held} from the ring's {first['frequency'] / 1e9:.5f} GHz: lock range from the phase "
            f"slope {flock / 1e6:.2f} MHz ({100 * flock / fref:.2f}% of the reference, Adler's relation), phase at "
            f"zero detuning {phase_zero * 1e12:.2f} ps")
        log(f"lock range: the slope's figure sets the model's small-signal pull (settling, tracking, the noise "
            f"high-pass), while the core's range in large signal is narrower, because the pulse's correction "
            f"saturates within tens of ps. These runs held lock at {held} only, and the model's cold starts pull in "
            f"by Adler's relation at the slope's range.")

    values = {"vdd": corner.vdd, "temp": corner.temp, "vdd_coeff": vdd_coeff, "temp_coeff": temp_coeff,
              "lock_range_hz": flock, "pull_cap_s": 0.0, "centre_s": phase_zero, "detector_split_s": split,
              "detector_aperture_s": spread, "refbuf_delay_s": buffer, "clk4_delay_s": delays["clk4"],
              "ref4_delay_s": delays["ref4"], "phase_delay_s": delays["phase"]}
    notes = {"vdd": "supply of the fits (V)", "temp": "temperature of the fits (C)",
             "vdd_coeff": f"fit at {supply.vdd:.4g} V against {corner.vdd:.4g} V, band {band} trim {low}",
             "temp_coeff": f"fit at {heated['temp']:g} C against {corner.temp:g} C, band {band} trim {low}"
                           + ("" if heated["temp"] == modelbench.other_temperature(corner.temp) else
                              f", no operating point at {modelbench.other_temperature(corner.temp):g} C"),
             "lock_range_hz": (f"detuning of injected runs at {held} from band {band} trim {low}, which gave no "
                               "lock range, so no lock is credited" if unable else
                               f"phase slope of injected runs at {held} from band {band} trim {low}, Adler's "
                               "relation; the core loses lock at a smaller detuning"),
             "pull_cap_s": "0 leaves Adler's correction uncapped: these runs stay within the switch's linear pull, so "
                           "they do not show its saturation",
             "centre_s": "not measured, since the same runs gave no lock range" if unable else
                         "phase at zero detuning, same runs",
             "detector_split_s": f"nominal detector at {FREF / 1e9:.2f} GHz, offset bench",
             "detector_aperture_s": "mixed decisions of the fine sweep, at least half its step",
             "refbuf_delay_s": "pin to refp and refn crossing", "clk4_delay_s": "tap 0 rise to clk4 rise",
             "ref4_delay_s": "refp rise to ref4 rise", "phase_delay_s": "tap k rise to lane k rise, lanes 0 and 2"}
    fits = [first, upper, done["beside"], done["raised"], heated]
    worst_drift = max(fits, key=lambda run: abs(run["drift"]))
    worst_change = max(fits, key=lambda run: abs(run["change"]))
    if unable:
        injected_evidence = "injected runs that gave no lock range"
    else:
        worst_halves = max(runs, key=lambda run: abs(run["halves"]))
        worst_lock_drift = max(runs, key=lambda run: abs(run["drift"]))
        injected_evidence = (f"injected runs' largest phase change half against half "
                             f"{worst_halves['halves'] * 1e12:+.3f} ps ({worst_halves['name']}, limit "
                             f"{injection.AGREEMENT * 1e12:.2f} ps) and drift "
                             f"{worst_lock_drift['drift'] * 1e3:+.3f} mV ({worst_lock_drift['name']})")
    evidence = (f"fits' largest window drift {worst_drift['drift'] * 1e3:+.3f} mV ({worst_drift['name']}), largest "
                f"change of the last period against the first {100 * worst_change['change']:+.4f}% "
                f"({worst_change['name']}); {injected_evidence}; delays spread "
                f"{delays['spread'] * 1e12:.2f} ps and {delays['phase_spread'] * 1e12:.2f} ps at the lanes")
    log(f"block runs: {evidence}")

    for row in table:
        notes[f"band {row[0]}"] = (f"measured at trim {low} and {high}" if row[0] == band else
                                   f"ratio measured at trim {low}, slope carried" if row[0] == neighbour else
                                   f"carried from band {band}")
    return {"values": values, "table": table, "notes": notes, "bias": bias, "lock_reference": fref,
            "held": [reference / first["frequency"] - 1 for reference in references.values()], "evidence": evidence,
            "unable": unable}


# model runs

def failed_checks(name, result):
    """The testbench's own failed checks of a case, one failure each."""
    return [f"{name}: check {check} failed: {detail}" for check, passed, detail in result.get("checks", ())
            if not passed]


def model_case(model_run, executable, simulator, params, case, folder, seed, **plusargs):
    began = time.time()
    result = model_run.run(executable, simulator, params, case, folder, seed=seed, **plusargs)
    result["wall"] = time.time() - began
    return result


def tracked_start(fref, phase):
    """The cold start whose tracked point the noise budget takes."""
    return abs(fref - FREF) < modelbench.MERGE_HZ and phase == 0


def submit_cold_starts(model_run, executable, params, table, folder, pool):
    """Reset to lock over the reference range, PHASES ring phases at each reference, the noise budget's own
    start first."""
    references = modelbench.start_frequencies(modelbench.band_edges(table))
    log("cold starts at " + ", ".join(f"{value / 1e9:.5f}" for value in references) + " GHz, "
        f"{PHASES} ring phases each")
    starts = [(index, fref, k) for index, fref in enumerate(references) for k in range(PHASES)]
    starts.sort(key=lambda start: not tracked_start(start[1], start[2] / PHASES))
    jobs = {}
    for index, fref, k in starts:
        name = f"cold_{index}_{k}"
        jobs[name] = (fref, k / PHASES, pool.submit(
            model_case, model_run, executable, "icarus", params, "cold", folder / name, index * PHASES + k + 1,
            fref_hz=fref, ring_phase=k / PHASES))
    return dict(sorted(jobs.items(), key=lambda item: [int(part) for part in item[0].split("_")[1:]]))


def tracked_case(model_run, jobs):
    """The result of the cold start at FREF from phase 0 once it has run, or None if it did not lock."""
    for name, (fref, phase, job) in jobs.items():
        if tracked_start(fref, phase):
            try:
                results = job.result()["results"]
            except model_run.ModelError:
                return None
            case = dict(results, name=name, fref=fref, phase=phase)
            locked = math.isfinite(float(case.get("lock_time_s", math.inf))) and float(case.get("cal_fail", 1)) == 0
            return case if locked else None
    return None


def cold_starts(model_run, jobs, unable=()):
    """The cold starts' results and failures. A start that ends in a band of unable has no credited lock,
    and lock_time_us judges its lock checks."""
    cases, failures = [], []
    for name, (fref, phase, job) in jobs.items():
        try:
            result = job.result()
        except model_run.ModelError as error:
            failures.append(f"{name}: {error}")
            log(f"{name}: {fref / 1e9:.5f} GHz, ring phase {phase:.3f}: {error}")
            continue
        results = result["results"]
        # the lock figure judges these, with a start that did not lock counted as its wait
        judged = JUDGED_WITHOUT_LOCK if results.get("band") in unable else JUDGED_BY_FIGURE
        failures += failed_checks(name, dict(result, checks=[check for check in result.get("checks", ())
                                                             if check[0] not in judged]))
        case = dict(results, name=name, fref=fref, phase=phase)
        cases.append(case)
        log(f"{name}: {fref / 1e9:.5f} GHz, ring phase {phase:.3f}: lock "
            + (f"{results['lock_time_s'] * 1e6:.3f} us" if "lock_time_s" in results else "time missing")
            + f", band {results.get('band', float('nan')):.0f}, trim {results.get('trim', float('nan')):.0f}, "
            f"cal_fail {results.get('cal_fail', float('nan')):.0f}, "
            f"waited {results.get('waited_s', float('nan')) * 1e6:.3f} us")
    return cases, failures


def handovers(cases, held):
    """The cold start whose ring sat furthest from the reference when injection came on, and the starts
    further off than held, the largest detuning at which an injected transistor run held lock.

    A start that never enabled injection has no hand-over, and the lock figure judges it."""
    if not (math.isfinite(held) and held > 0):
        raise BenchError("the held detuning must be positive")
    values = []
    for case in cases:
        if "handover_detuning" not in case:
            continue
        value = float(case["handover_detuning"])
        if not math.isfinite(value):
            raise BenchError(f"{case.get('name', 'a cold start')}: the detuning at the hand-over is not finite")
        values.append((abs(value), case))
    if not values:
        raise BenchError("no cold start handed over to injection")
    worst = max(values, key=lambda item: item[0])[1]
    beyond = [case for value, case in values if value > held]
    return worst, beyond


def drift_cases(corner):
    """Supply and temperature targets after lock, each end of the ranges that the corner is not at."""
    cases = [(f"vdd_{vdd:.3f}", vdd, corner.temp) for vdd in SUPPLY_RANGE if abs(vdd - corner.vdd) > 1e-6]
    cases += [(f"temp_{temp:g}", corner.vdd, temp) for temp in TEMPERATURE_RANGE if abs(temp - corner.temp) > 1e-6]
    return cases


def submit_drift_runs(model_run, executable, params, corner, folder, pool):
    return [(name, vdd, temp, pool.submit(model_case, model_run, executable, "icarus", params, "drift",
                                          folder / f"drift_{name}", 1, fref_hz=FREF, vdd_to=vdd, temp_to=temp,
                                          ramp_s=RAMP_S))
            for name, vdd, temp in drift_cases(corner)]


def drift_runs(model_run, jobs):
    failures = []
    for name, vdd, temp, job in jobs:
        label = f"drift to {vdd:.3f} V and {temp:g} C over {RAMP_S * 1e6:.0f} us at {FREF / 1e9:.2f} GHz"
        try:
            result = job.result()
        except model_run.ModelError as error:
            failures.append(f"drift {name}: {error}")
            log(f"{label}: {error}")
            continue
        results = result["results"]
        failures += failed_checks(f"drift {name}", result)
        unlocked, restarts, end = (results.get(key) for key in ("unlocked_s", "restarts", "lock_end"))
        if None in (unlocked, restarts, end):
            failures.append(f"drift {name}: results lack unlocked_s, restarts or lock_end")
            log(f"{label}: results lack unlocked_s, restarts or lock_end")
            continue
        if end != 1:
            outcome = f"lost lock and did not regain it ({restarts:.0f} restarts, unlocked {unlocked * 1e6:.3f} us)"
            failures.append(f"drift {name}: {outcome}")
        elif unlocked == 0 and restarts == 0:
            outcome = "kept lock throughout"
        elif restarts == 0:
            outcome = f"the lock flag fell for {unlocked * 1e6:.3f} us in all and rose again, with no restart"
        else:
            outcome = (f"relocked after {restarts:.0f} restarts of the sequence, the flag low for {unlocked * 1e6:.3f} us "
                       "in all")
        log(f"{label}: {outcome}")
    return failures


def submit_frequency_steps(model_run, executable, params, folder, pool):
    return [(fref, lead, pool.submit(model_case, model_run, executable, "icarus", params, "freq_step",
                                     folder / f"step_{fref / 1e9:.1f}_{lead}", 1, fref_hz=fref, step_codes=STEP_CODES,
                                     step_lead=lead, step_cycles=lead + STEP_AFTER))
            for fref in STEP_REFERENCES for lead in STEP_LEADS]


def frequency_steps(model_run, jobs):
    steps, failures = [], []
    for fref, lead, job in jobs:
        name = f"frequency step at {fref / 1e9:.2f} GHz, {lead} pclk cycles after the lock wait"
        try:
            result = job.result()
            if any(check == "lock_before_step" and not passed for check, passed, _ in result.get("checks", ())):
                # the cold starts' figure judges a start that does not lock, and this step has no bandwidth
                log(f"{name}: no lock before the step, so no bandwidth; track_bw_mhz is not printed")
                continue
            if "trim" not in result["traces"]:
                raise BenchError("no trim trace")
            if "step_at_s" not in result["results"]:
                raise BenchError("no step_at_s result, the time of the step")
            times, codes = result["traces"]["trim"]
            start = float(result["results"]["step_at_s"])
            initial, final = modelbench.step_levels(times, codes, start)
            move = (final - initial) / STEP_CODES
            if not STEP_MOVE[0] <= move <= STEP_MOVE[1]:
                raise BenchError(f"the trim moves {final - initial:+.2f} codes for a step of {STEP_CODES}")
            rise = modelbench.rise_time(times, codes, start)
            strayed = modelbench.strays(times, codes, start)
        except (model_run.ModelError, BenchError) as error:
            failures.append(f"{name}: {error}")
            log(f"{name}: {error}")
            continue
        bandwidth = modelbench.tracking_bandwidth(rise)
        log(f"{name}: trim {initial:.2f} to {final:.2f}, 10 to 90% in {rise * 1e6:.3f} us, bandwidth "
            f"{bandwidth / 1e6:.4f} MHz")
        failures += failed_checks(name, result)
        if strayed is not None:
            at = float(np.interp(strayed, times, codes))
            failures.append(f"{name}: the trim leaves the step's span {(strayed - start) * 1e6:.3f} us after it, "
                            f"at {at:.2f}, so its bandwidth is not that of tracking and is left out")
            log(failures[-1])
            continue
        steps.append({"name": name, "fref": fref, "bandwidth_hz": bandwidth, "rise": rise})
    return steps, failures


def cross_check(model_run, folder, params, reference_case):
    """One cold start in Verilator against the same case in Icarus."""
    executable = model_run.build("verilator", folder / "build_verilator")
    # its log carries the lock transient that tools/plot_lock.py draws
    results = model_case(model_run, executable, "verilator", params, "cold", folder / "cold_verilator", 1,
                         fref_hz=reference_case["fref"], ring_phase=reference_case["phase"], trace_lock=1)["results"]
    log(f"Verilator cold start at {reference_case['fref'] / 1e9:.5f} GHz, ring phase {reference_case['phase']:.3f}: "
        f"lock {results.get('lock_time_s', float('nan')) * 1e6:.3f} us, band {results.get('band', float('nan')):.0f}, "
        f"trim {results.get('trim', float('nan')):.0f}; Icarus {reference_case['lock_time_s'] * 1e6:.3f} us, band "
        f"{reference_case['band']:.0f}, trim {reference_case['trim']:.0f}")
    if "lock_time_s" not in results or results.get("band") != reference_case["band"]:
        return ["Verilator cross-check: no lock time or another band than Icarus"]
    share = abs(results["lock_time_s"] / reference_case["lock_time_s"] - 1)
    if share > CROSS_CHECK_SHARE:
        return [f"Verilator cross-check: lock time {100 * share:.1f}% from Icarus's"]
    return []


def model_runs(corner, folder, params, table, bias, lock_range, held, timing, evidence, costs, unable=()):
    """Every model case, and the noise budget at the tracked point of FREF beside them, printing each figure
    it has; only the cold starts where unable names bands that no injected run showed to lock."""
    try:
        import model.run as model_run
    except ImportError as error:
        raise BenchError(f"the model runner is missing: {error}") from error
    # the model's children are counted apart, since the noise budget's ngspice runs beside them
    before, model_before = children_cpu(), model_run.cpu_seconds()
    try:
        if unable:
            return unlocked_cases(model_run, folder, params, table, unable)
        return model_cases(model_run, corner, folder, params, table, bias, lock_range, held, evidence, costs)
    finally:
        timing["model"] = model_run.cpu_seconds() - model_before
        timing["noise"] = children_cpu() - before - timing["model"]


def model_cases(model_run, corner, folder, params, table, bias, lock_range, held, evidence, costs):
    """Cold starts, drift and frequency steps in Icarus, one cold start in Verilator, and the noise budget
    from the cold start at FREF from phase 0 on; the failures."""
    failures = []
    executable = model_run.build("icarus", folder / "build_icarus")
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool, ThreadPoolExecutor(max_workers=1) as beside:
        cold_jobs = submit_cold_starts(model_run, executable, params, table, folder, pool)
        drift_jobs = submit_drift_runs(model_run, executable, params, corner, folder, pool)
        step_jobs = submit_frequency_steps(model_run, executable, params, folder, pool)
        tracked = tracked_case(model_run, cold_jobs)
        budget = None
        if tracked is not None:
            budget = beside.submit(noise_budget, corner, folder, tracked, lock_range, bias, costs)
        cases, failed = cold_starts(model_run, cold_jobs)
        failures += failed
        failures += drift_runs(model_run, drift_jobs)
        # a failed frequency step leaves track_bw_mhz unprinted, so that row fails, while the cold starts'
        # and the noise budget's figures still stand for their own rows
        steps, failed_steps = frequency_steps(model_run, step_jobs)

        # every cold start must have run for the worst of them to stand
        if len(cases) == len(cold_jobs):
            try:
                worst, case, bound = modelbench.worst_lock_time(cases)
                spice.figure("lock_time_us", worst * 1e6)
                unlocked = [item["name"] for item in cases if modelbench.worst_lock_time([item])[2]]
                log(f"lock_time_us: model, cold start {case['name']} at {case['fref'] / 1e9:.5f} GHz, ring phase "
                    f"{case['phase']:.3f}, worst of {len(cases)}"
                    + (f"; {len(unlocked)} starts did not lock ({', '.join(unlocked)}), each counted as its wait from "
                       "reset, so the figure is a lower bound" if bound else
                       f", each locked within the testbench's wait; parameters from block runs with {evidence}"))
            except BenchError as error:
                failures.append(f"lock time: {error}")
            try:
                worst, beyond = handovers(cases, max(abs(value) for value in held))
                log(f"hand-over: the ring sat {100 * worst['handover_detuning']:+.3f}% from the reference when "
                    f"injection came on in {worst['name']} ({worst['fref'] / 1e9:.5f} GHz), the widest of "
                    f"{len(cases)}; {len(beyond)} starts handed over further off than the "
                    f"{100 * max(abs(value) for value in held):.2f}% at which the injected transistor runs held lock, "
                    "and the model pulls those in at the slope's lock range, which the core may not")
            except BenchError as error:
                failures.append(f"hand-over: {error}")
        if failed_steps:
            log(f"track_bw_mhz: not printed, because {'; '.join(failed_steps)}")
        elif len(steps) == len(STEP_REFERENCES) * len(STEP_LEADS):
            worst, step = modelbench.worst_bandwidth(steps)
            spice.figure("track_bw_mhz", worst / 1e6)
            log(f"track_bw_mhz: model, {step['name']}, widest of {len(steps)}, its rise {step['rise'] * 1e6:.3f} us "
                f"within the {STEP_AFTER} pclk cycles read after the step, where the trim stayed within its span; "
                f"parameters from block runs with {evidence}")
        else:
            log(f"track_bw_mhz: not printed, {len(steps)} of {len(STEP_REFERENCES) * len(STEP_LEADS)} frequency steps "
                "measured")

        if tracked is None:
            failures.append(f"no cold start locked at {FREF / 1e9:.2f} GHz with the ring at phase 0, so the noise "
                            "budget has no tracked point")
        else:
            try:
                failures += cross_check(model_run, folder, params, tracked)
            except (model_run.ModelError, BenchError) as error:
                failures.append(f"Verilator cross-check: {error}")
            failures += budget.result()
    return failures


def unlocked_cases(model_run, folder, params, table, unable):
    """The cold starts alone, for a model in which the bands of unable are not shown to lock. lock_time_us
    counts every start that ends in one of them as the testbench's whole wait, and the other figures are
    not printed."""
    executable = model_run.build("icarus", folder / "build_icarus")
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = submit_cold_starts(model_run, executable, params, table, folder, pool)
        cases, failures = cold_starts(model_run, jobs, unable)
    if len(cases) == len(jobs):
        try:
            worst, case, _ = modelbench.worst_lock_time(cases, unable, COLD_WAIT_S)
            spice.figure("lock_time_us", worst * 1e6)
            uncredited = [item["name"] for item in cases if item.get("band") in unable]
            log(f"lock_time_us: model, cold start {case['name']} at {case['fref'] / 1e9:.5f} GHz, ring phase "
                f"{case['phase']:.3f}, worst of {len(cases)}, a lower bound; {len(uncredited)} starts ended in a "
                f"band that no injected run showed to lock, each counted as the testbench's "
                f"{COLD_WAIT_S * 1e6:.0f} us wait")
        except BenchError as error:
            failures.append(f"lock time: {error}")
    log("track_bw_mhz and rj_ps: not printed, and the drift runs, frequency steps, Verilator cross-check and "
        "noise budget not run, because no band of the model is shown to lock")
    return failures


def noise_budget(corner, folder, tracked, lock_range, bias, costs):
    try:
        import model.noise_budget as noise
        import model.run as model_run
    except ImportError as error:
        return [f"the noise budget is missing: {error}"]
    band, code = int(round(tracked["band"])), int(round(tracked["trim"]))
    try:
        result = noise.budget(corner, folder / "noise", band, code, FREF, lock_range, bias, costs=costs,
                              other_cpu=model_run.cpu_seconds)
        rj = float(result["rj_ps"])
    except Exception as error:  # noqa: BLE001, the budget is another module and any failure of it fails rj_ps
        return [f"noise budget: {type(error).__name__}: {error}"]
    spice.figure("rj_ps", rj)
    log(f"rj_ps: an estimate from the noise budget at band {band} trim {code}, the model's tracked point at "
        f"{FREF / 1e9:.2f} GHz, lock range {lock_range / 1e6:.1f} MHz; "
        + ", ".join(f"{name} {value:.3f}" for name, value in sorted(result.get("sources", {}).items())) + " ps rms; "
        f"kick fit residual {result['kick_fit_residual_ps']:.3f} ps, twice the charge "
        f"{100 * result['kick_nonlinearity']:.1f}% off twice the shift (limit {100 * noise.LINEAR_LIMIT:.0f}%)")
    return []


# bench

def report_costs(costs, began, timing):
    """Each run's own analysis time, which the detector's decks do not log, and the children's clock over
    each part of the bench."""
    for cost in costs:
        cpu = f"{cost['cpu']:.1f} s analysis" if cost["cpu"] is not None else "analysis time not logged"
        points = f", {cost['points']} time points" if cost["points"] is not None else ""
        log(f"cost, {cost['run']}: {cpu}, {cost['wall']:.0f} s wall{points}")
    ngspice = 0.0
    for part, label in (("block", "block runs, ngspice"), ("model", "model runs, Icarus and Verilator with their builds"),
                        ("noise", "noise budget, ngspice")):
        if part in timing:
            log(f"{label}: cpu {timing[part]:.0f} s")
            ngspice += timing[part] if part != "model" else 0.0
    log(f"bench time: wall {time.time() - began:.0f} s, ngspice cpu {ngspice:.0f} s")


def bench(costs, timing):
    corner = spice.corner_from_env()
    folder = corner.folder
    # the sign-off runs every bench at once, and the loop runs' serial chains set its length
    spice.NICE = 10
    before = children_cpu()
    try:
        blocks = block_runs(corner, folder, costs)
    except NoModel as error:
        log(f"model: {error}, so the model has no band table; lock_time_us, track_bw_mhz and rj_ps are not "
            "printed")
        return
    finally:
        timing["block"] = children_cpu() - before

    params = folder / PARAMETER_FILE
    params.write_text(modelbench.parameter_text(corner.name, blocks["values"], blocks["table"], blocks["notes"]))
    modelbench.read_parameters(params)
    log(f"parameters in {params}:\n" + params.read_text().rstrip())

    failures = model_runs(corner, folder, params, blocks["table"], blocks["bias"], blocks["values"]["lock_range_hz"],
                          blocks["held"], timing, blocks["evidence"], costs, blocks["unable"])
    if failures:
        raise BenchError("; ".join(failures))


def main():
    began = time.time()
    costs, timing = [], {}
    try:
        bench(costs, timing)
    finally:
        report_costs(costs, began, timing)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, LoopError, spice.SimulationError, waves.MeasurementError) as error:
        log(f"model: {error}")
        sys.exit(1)
