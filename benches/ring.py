#!/usr/bin/env python3
"""Ring bench: band range, start-up, lock range and trim DAC steps at one corner."""

import math
import os
import resource
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from napec import core, ringdeck, spice, waves  # noqa: E402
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

# Injection below the free-running frequency at two detunings, phase read over the last cycles. A
# ring slower than the reference does not hold lock, because the injection pair fights the ring's
# pull-ups, the fight draws vring down and the ring slows further. Enabling injection at a random
# phase sags vring by about 14 mV during pull-in, so the ring did not lock at -1% either (tt, band
# 3, trim 0: lost at +5%, +1% and -1%, held at -4% and -5%).
DETUNINGS = (-0.04, -0.07)
# At ff the ring held -4% for about five cycles, then vring fell by 25 mV and lock was lost, and
# started from quiet taps it did not lock at -7% (CI run of 3edc867) but held -10%, -13% and -16%.
CORNER_DETUNINGS = {"ff": (-0.10, -0.13)}
# The delay settles with vring as it recovers from the pull-in, which took from one to nine
# cycles and sagged vring by 1 to 35 mV with the ring's phase when injection is enabled (tt, ss
# and ff development runs), and once 15 cycles with a cycle slipped, so the window holds the last
# four of fourteen. A run whose window is off
# fref, spreads by more than LOCK_SPREAD or has its later half's delay more than LOCK_DRIFT from
# its earlier half's is run again with LOCK_MORE cycles more, and then counts as not locked.
LOCK_CYCLES = 14
LOCK_MORE = 8
LOCK_WINDOW = 4
LOCK_DRIFT = 0.1e-12
# the reference's full-swing edges stop injected runs at 5 ps at tt
LOCK_STEPS = (2.5e-12, 2e-12)
LOCK_BAND_HZ = 0.9e9
# The reference starts 1 ns in, and injection waits for it. A held reference leaves refn high,
# which pulls tap 8 low, stops the ring and drags vring down before the first edge.
LOCK_ENABLE = 2e-9
# a locked ring runs at fref within this share, with its delay spread under this share of a period
LOCK_TOLERANCE = 1e-3
LOCK_SPREAD = 0.005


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


def lock_range(detuning_a, phase_a, detuning_b, phase_b):
    """One-sided lock range, as a share of the frequency, from the injected phases at two detunings.

    The injected phase sits at asin(detuning / lock range) from its centre, so the chord between
    two locked points gives the range whatever the centre's own offset. At detunings of +-d it is
    exactly d / sin of half the phase difference, and for two points on one side within a fifth of
    the range it reads under 1% low.
    """
    apart = abs(detuning_a - detuning_b)
    swing = abs(phase_a - phase_b) / 2
    if not apart > 0:
        raise MeasurementError("the two detunings must differ")
    if not np.isfinite(swing) or not 0 < swing < math.pi / 2:
        raise MeasurementError(f"phase difference {2 * swing:.3g} rad is not that of a locked ring")
    return apart / 2 / math.sin(swing)


def phase_step_ps(step_hz, lock_hz, frequency):
    """Injected phase moved by a free-running frequency step, at the centre of the lock range."""
    if not (lock_hz > 0 and frequency > 0):
        raise MeasurementError("lock range and frequency must be positive")
    return 1e12 * abs(step_hz) / lock_hz / (2 * math.pi * frequency)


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
    return "initial timepoint" in text or "operating point could not be simulated" in text


def continued(folder, make_deck, state, step_list, log):
    """run_stepped for a deck, or None when a deck continued from an end state finds no operating point.

    Some end states give no operating point at any step, so a continued deck tries its first step
    alone before the smaller ones.
    """
    if state is None:
        return core.run_stepped(folder, "ring", make_deck, step_list, log)[0]
    try:
        return core.run_stepped(folder, "ring", make_deck, step_list[:1], log)[0]
    except SimulationError:
        if no_operating_point(folder):
            return None
        if len(step_list) < 2:
            raise
    return core.run_stepped(folder, "ring", make_deck, step_list[1:], log)[0]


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
        make = lambda step: (ringdeck.ring_deck(corner, netlist, f"ring {name}", band, code, start, vbp, vring,
                                                step, stop, probes, state=state, print_state=True), stop)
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
                return {"band": band, "code": code, "start": start, "ok": True, "frequency": reading["frequency"],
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


def injected_phase(t, t0, t8, refp, refn, fref, window=LOCK_WINDOW):
    """Mean phase from the rising reference to the falling tap 0 crossing over the last window
    reference cycles, the spread of the delay and its drift (the later half's mean less the earlier
    half's), or None when the ring does not run at fref."""
    if not fref > 0:
        raise MeasurementError("the reference frequency must be positive")
    stop = float(np.asarray(t, dtype=float)[-1])
    reference = waves.diff_crossings(t, refp, refn, "rise")
    tap = waves.diff_crossings(t, t0, t8, "fall")
    reference = reference[(reference > stop - (window + 0.5) / fref) & (reference < stop - 0.5 / fref)]
    late = tap[tap > stop - (window + 1) / fref]
    if reference.size < window - 1:
        raise MeasurementError(f"{reference.size} reference edges in the last {window} cycles")
    if late.size < 2 or abs(waves.frequency(late, late.size - 1) / fref - 1) > LOCK_TOLERANCE:
        return None
    delay = waves.delays(reference, tap, 1 / fref)
    if np.ptp(delay) * fref > LOCK_SPREAD:
        return None
    half = delay.size // 2
    moved = float(np.mean(delay[-half:]) - np.mean(delay[:half]))
    return 2 * math.pi * fref * float(np.mean(delay)), float(np.ptp(delay)), moved


def lock_run(corner, netlist, band, code, free, fref, name, log):
    """Injected ring at fref from the free-running run's end state, with injection enabled once the
    reference runs, and its injected phase, or None when the ring does not lock. Where that end state
    gives no operating point, the ring starts from quiet taps at the free run's vbp and vring."""
    probes = ["v(xcore.t0)", "v(xcore.t8)", "v(xcore.refp)", "v(xcore.refn)", "v(xcore.vring)"]
    for cycles, suffix in ((LOCK_CYCLES, ""), (LOCK_CYCLES + LOCK_MORE, "_longer")):
        folder = corner.folder / (name + suffix)
        stop = float(f"{LOCK_ENABLE + cycles / fref:.4g}")

        def make(state):
            return lambda step: (ringdeck.ring_deck(
                corner, netlist, f"ring {name}", band, code, "quiet", free["vbp"], free["vring"], step, stop,
                probes, reference=fref, state=state, enable_at=LOCK_ENABLE), stop)

        if continued(folder, make(free["state"]), free["state"], LOCK_STEPS, log) is None:
            log(f"{name}: no operating point from the free run's end state, started from quiet taps")
            continued(folder, make(None), None, LOCK_STEPS, log)
        data = spice.read_wrdata(folder / "ring.txt", ["t0", "t8", "refp", "refn", "vring"])
        spice.require_end(data, stop, name)
        phase = injected_phase(data["time"], data["t0"], data["t8"], data["refp"], data["refn"], fref)
        if phase is None:
            log(f"{name}: not locked to {fref / 1e9:.5f} GHz over the last {LOCK_WINDOW} of {cycles} cycles")
        elif abs(phase[2]) > LOCK_DRIFT:
            log(f"{name}: delay drifted {phase[2] * 1e12:+.3f} ps over the last {LOCK_WINDOW} of {cycles} cycles")
        else:
            return (*phase, cycles)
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

    # Every band at both trim ends, trim 0 from the alternating state and the top from quiet taps.
    # The latched starts go first, so that the lock runs, the longest of all, can start once they
    # have given the lock band, and the dac draws, which need the mean vring, go last.
    detunings = CORNER_DETUNINGS.get(corner.process, DETUNINGS)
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
            value = lock_run(corner, netlist, band, 0, results[(band, 0, "latched")], *key, log)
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
                    lock_keys = [(free * (1 + detuning), f"lock_{100 * detuning:+.0f}pct") for detuning in detunings]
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
    # a ring that does not lock leaves the lock range and the trim step without a figure, so their rows fail
    named = " and ".join(f"{100 * detuning:+.1f}%" for detuning in detunings)
    if None in locks:
        lock = float("nan")
        rows.append(f"lock band {band} trim 0: free {free / 1e9:.4f} GHz, not locked at {named}, "
                    "so the lock range and the trim step have no value")
    else:
        lock = lock_range(detunings[0], locks[0][0], detunings[1], locks[1][0])
        rows.append(f"lock band {band} trim 0: free {free / 1e9:.4f} GHz, phase {locks[0][0]:.4f} and "
                    f"{locks[1][0]:.4f} rad at {named}, lock range {100 * lock:.3f}%, over the last "
                    f"{LOCK_WINDOW} of {locks[0][3]} and {locks[1][3]} cycles a delay spread of "
                    f"{1e12 * locks[0][1]:.3f} and {1e12 * locks[1][1]:.3f} ps and a drift of "
                    f"{1e12 * locks[0][2]:+.3f} and {1e12 * locks[1][2]:+.3f} ps (limit "
                    f"{1e12 * LOCK_DRIFT:.1f} ps)")

    # dac steps over the seeds, in injected phase at both ends of the reference range
    dac_steps = [worst_step(currents) for currents, _ in seeded]
    worst_seed = int(np.argmax([abs(step) for step, _ in dac_steps]))
    step_lsb, step_code = dac_steps[worst_seed]
    mean_lsb = (nominal[-1] - nominal[0]) / TOP
    rows.append(f"dac at vring {vring_dc:.3f} V: code 0 {nominal[0] * 1e6:.3f} uA, code {TOP} "
                f"{nominal[-1] * 1e6:.3f} uA, worst step {step_lsb:.2f} LSB at {step_code} to "
                f"{step_code + 1}, seed {SEEDS[worst_seed]}")
    worst = 0.0
    for fref in REFERENCE_RANGE:
        for band in range(BANDS):
            low, high = spans[band]
            if low <= fref <= high:
                gain = trim_gain(fref, spans[band], (nominal[0], nominal[-1]))
                if not np.isfinite(lock):
                    continue
                ps = phase_step_ps(step_lsb * mean_lsb * gain, lock * fref, fref)
                rows.append(f"step at {fref / 1e9:.1f} GHz in band {band}: {gain * mean_lsb / 1e3:.1f} kHz "
                            f"an LSB, {ps:.2f} ps")
                worst = max(worst, ps)
    step_ps = worst if worst > 0 else float("nan")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    lock_wall = " and ".join(f"{costs[('lock', key)]:.0f}" for key in lock_keys)
    dac_wall = sum(costs[("dac", seed)] for seed in SEEDS)
    rows.append(f"run time: free runs {sum(row['wall'] for row in results):.0f} s wall in all, lock runs "
                f"{lock_wall} s, dac draws {dac_wall:.0f} s in all")
    rows.append(f"bench time: wall {time.time() - began:.0f} s, ngspice cpu "
                f"{children.ru_utime + children.ru_stime:.0f} s")
    with open(corner.folder / "ring_table.txt", "a") as table_file:
        table_file.write("\n".join(rows + notes) + "\n")
    print("\n".join(rows), file=sys.stderr)
    if np.isfinite(lock):
        spice.figure("lock_range_pct", 100 * lock)
        spice.figure("trim_step_ps", step_ps)


# drift of a locked ring against the trim left after band choice

DRIFT_CONDITIONS = (("nominal", 0.7, 25), ("vdd 0.665 V", 0.665, 25), ("vdd 0.735 V", 0.735, 25),
                    ("-20 C", 0.7, -20), ("105 C", 0.7, 105))
DRIFT_CELLS = ("refbuf", "bbclk", "ring_stage", "capbank", "trimdac", "bias", "tapbuf", "inj", "bbpd")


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
    except (SimulationError, MeasurementError) as exc:
        print(f"ring: {exc}", file=sys.stderr)
        sys.exit(1)
