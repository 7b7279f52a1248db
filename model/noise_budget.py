#!/usr/bin/env python3
"""Random jitter of NAPEC as an estimate, from the ring's impulse sensitivity and the devices' .noise."""

import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import loop  # noqa: E402
from napec import core, modelbench, ringdeck, spice, waves  # noqa: E402

LABEL = "estimate"
BAND_LOW = 1e6
TAPS = ringdeck.TAPS
PARALLEL = 3

# Kicks into tap 0, at least GAP periods apart, each read from the tap crossings outside the
# READ_AFTER periods that follow every kick. A main kick carries 2% of the tap's swing charge (2.45
# fC at tt). DENSE kicks sit across each crossing of tap 0, where its sensitivity changes fastest,
# and PLATEAU kicks between them, so that one period holds two of each. LINEAR_KICKS repeat the
# main positions nearest the crossings at twice the charge, and VRING_KICKS put charge straight
# into vring, whose relaxation drags the phase for a few ns after every kick.
DENSE = 4
PLATEAU = 4
KICKS = 2 * (DENSE + PLATEAU)
LINEAR_KICKS = 2
VRING_KICKS = 2
KICK_CHARGE = 50e-18
VRING_CHARGE = 200e-18
KICK_WIDTH = 2e-12
LINEAR_SCALE = 2.0
LINEAR_LIMIT = 0.1
# At tt the steps read from 0.1 periods on agreed within 0.02 ps with those read from 0.3 on.
GAP = 0.27
READ_AFTER = 0.1
READ_GUARD = 0.02
LEAD_PERIODS = 1
TAIL_PERIODS = 1
RESIDUAL_LIMIT = 0.05
# The settling run starts with its taps as a running ring shows them. At tt its period came within
# 0.1% of the settled one in 3 ns, where the latched start takes 8 ns. It reads tap 0 from
# SETTLE_READ on and needs three falls there, so it runs at least SETTLE_CYCLES periods of a ring
# SETTLE_SLOW slower than fref past that: a 4 ns run gave only two falls to a ring at 0.894 GHz.
SETTLE = 4e-9
SETTLE_READ = 1e-9
SETTLE_CYCLES = 4
SETTLE_SLOW = 1.1
RUNNING_EDGE = 0.04
ISF_STEPS = loop.FIT_STEPS

# device noise
BIAS_POINTS = 32
SWEEP = (1e5, 1e11, 10)
FLICKER_TOP = 1e7
# The switch across tap 0 and tap 8 conducts only while the pulse is high, centred on the falling
# crossing of tap 0 in lock, so its noise is read there once and weighted by the pulse's share of
# the period, which the whole-core run measures.
LOCK_POSITION = 0.0

# The model bench's injected runs read the pulsed switch's phase slope as 7.1 to 8.0% of fref, which
# stands in for the lock range when the budget runs alone.
LOCK_SHARE = 0.075

# edges of the output path
# A 1 kH choke holds a node's dc level and leaves the node free from 1 MHz up, where it is 6 Gohm,
# and the sweep starts above the choke's resonance with the node's few fF.
CHOKE = 1e3
SHORT = 1e-15
EDGE_SWEEP = (1e6, 1e11, 10)
# the drivers enable within a fifth of a period, so every edge is read over a period from 0.2 on
CORE_PERIODS = 1.3
CORE_WINDOW = (0.2, 1.27)


class BudgetError(RuntimeError):
    pass


def log(text):
    print(f"noise budget ({LABEL}): {text}", file=sys.stderr, flush=True)


# spectra

def _spectrum(freq, psd):
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise BudgetError("a spectrum needs two or more frequencies with one value each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise BudgetError("a spectrum is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise BudgetError("spectrum frequencies must be positive and rising")
    if np.any(psd < 0):
        raise BudgetError("a spectral density is negative")
    return freq, psd


def integrate(freq, psd, low, high):
    """Integral of a one-sided density from low to high, exact for a power law between samples."""
    freq, psd = _spectrum(freq, psd)
    if not (freq[0] * (1 - 1e-9) <= low < high <= freq[-1] * (1 + 1e-9)):
        raise BudgetError(f"band {low:.4g} to {high:.4g} Hz lies outside the spectrum, "
                          f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")
    grid = np.unique(np.concatenate(([low], freq[(freq > low) & (freq < high)], [high])))
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(psd, 1e-300))))
    values[np.interp(np.log(grid), np.log(freq), psd) == 0] = 0.0
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s0 == 0 or s1 == 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def high_pass(freq, corner):
    """Power response of the injection's first-order high-pass with its corner at the lock range."""
    if not corner > 0:
        raise BudgetError("the high-pass corner must be positive")
    freq = np.asarray(freq, dtype=float)
    return freq ** 2 / (freq ** 2 + corner ** 2)


def fold(freq, psd, rate, grid):
    """Density on grid (up to rate / 2) of a noise sampled once an edge at rate, its images included."""
    freq, psd = _spectrum(freq, psd)
    grid = np.asarray(grid, dtype=float)
    if not rate > 0 or np.any(grid <= 0) or np.any(grid > rate / 2 * (1 + 1e-9)):
        raise BudgetError("folding needs a positive edge rate and a grid inside half of it")
    log_freq, log_psd = np.log(freq), np.log(np.maximum(psd, 1e-300))

    def at(values):
        inside = (values >= freq[0]) & (values <= freq[-1])
        out = np.zeros(values.shape)
        out[inside] = np.exp(np.interp(np.log(values[inside]), log_freq, log_psd))
        return out

    # images above the sweep's top are left out, and below its bottom too
    images = int(freq[-1] // rate) + 1
    total = at(grid)
    for k in range(1, images + 1):
        total = total + at(k * rate - grid) + at(k * rate + grid)
    return total


def edge_jitter(freq, psd, slew, rate, low, high):
    """Rms time error of an edge whose node carries the voltage density psd, with its density.

    The noise is sampled at each crossing, so its spectrum folds about the edge rate. The rms is
    the folded density integrated from low to high over the slew squared.
    """
    if not (math.isfinite(slew) and slew != 0):
        raise BudgetError("an edge needs a finite, non-zero slew")
    if high > rate / 2 * (1 + 1e-9):
        raise BudgetError("the band reaches past half the edge rate")
    grid = np.geomspace(low, high, 200)
    density = fold(freq, psd, rate, grid) / slew ** 2
    return math.sqrt(integrate(grid, density, low, high)), grid, density


def fit_noise(freq, psd, ring_hz):
    """White level and flicker coefficient of a current density, S = white + flicker / f.

    White noise reaches the phase through the harmonics of the ring, so its level is the density's
    geometric mean from ring_hz to ten times that. The flicker coefficient is fitted to what exceeds
    it from the bottom of the sweep to FLICKER_TOP. An off device, whose density rises with frequency
    through its capacitances, gets its level among the harmonics and no flicker.
    """
    freq, psd = _spectrum(freq, psd)
    if np.any(psd <= 0):
        raise BudgetError("a noise density is zero")
    harmonics = (freq >= ring_hz) & (freq <= 10 * ring_hz)
    low = freq <= FLICKER_TOP
    if np.count_nonzero(harmonics) < 2 or np.count_nonzero(low) < 2:
        raise BudgetError("the noise sweep does not cover the ring's harmonics and the flicker range")
    white = float(np.exp(np.mean(np.log(psd[harmonics]))))
    excess = np.clip(psd[low] - white, 0, None)
    flicker = float(np.sum(excess / freq[low]) / np.sum(1 / freq[low] ** 2))
    return white, flicker


# impulse sensitivity

def pair_crossings(t, taps):
    """Crossings of every tap pair (tap k over tap k+8), as times with a label for pair and edge."""
    if len(taps) != TAPS:
        raise BudgetError(f"{len(taps)} taps for {TAPS}")
    times, labels = [], []
    for pair in range(TAPS // 2):
        for index, edge in enumerate(("rise", "fall")):
            found = waves.diff_crossings(t, taps[pair], taps[pair + TAPS // 2], edge)
            times.append(found)
            labels.append(np.full(found.size, 2 * pair + index))
    times, labels = np.concatenate(times), np.concatenate(labels)
    order = np.argsort(times)
    return times[order], labels[order]


def crossing_shifts(plain, kicked, period):
    """Time of each plain crossing and how much later the kicked run crosses there.

    Every plain crossing at least a quarter period inside the plain run's first and last crossing
    pairs with the kicked crossing of its label nearest to it, which must lie within a quarter
    period, so that crossings which a shift moves across the ends of the run are left out.
    """
    (plain_times, plain_labels), (kicked_times, kicked_labels) = plain, kicked
    if plain_times.size == 0 or kicked_times.size == 0:
        raise BudgetError("a run has no crossings")
    first, last = plain_times.min() + period / 4, plain_times.max() - period / 4
    times, shifts = [], []
    for label in np.unique(plain_labels):
        own = plain_times[(plain_labels == label) & (plain_times > first) & (plain_times < last)]
        other = np.sort(kicked_times[kicked_labels == label])
        if own.size == 0:
            continue
        if other.size == 0:
            raise BudgetError(f"crossing {label} is missing from the kicked run")
        index = np.clip(np.searchsorted(other, own), 1, other.size - 1) if other.size > 1 else np.zeros(own.size, int)
        nearer = np.where(np.abs(other[index - 1] - own) < np.abs(other[index] - own), index - 1, index)
        gap = other[nearer] - own
        if np.max(np.abs(gap)) > period / 4:
            raise BudgetError(f"crossing {label} moves {np.max(np.abs(gap)) * 1e12:.1f} ps, past a quarter period")
        if np.unique(nearer).size != nearer.size:
            raise BudgetError(f"two plain crossings {label} pair with one kicked crossing")
        times.append(own)
        shifts.append(gap)
    if not times:
        raise BudgetError("no crossings lie inside the runs")
    times, shifts = np.concatenate(times), np.concatenate(shifts)
    order = np.argsort(times)
    return times[order], shifts[order]


def read_mask(times, kicks, period):
    """Crossings outside the transients that follow every kick, from two periods before the first."""
    times, kicks = np.asarray(times, dtype=float), np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise BudgetError("kick times must be a rising list of two or more")
    after = times[:, None] - kicks[None, :]
    used = ~np.any((after > -READ_GUARD * period) & (after < READ_AFTER * period), axis=1)
    used &= times > kicks[0] - 2 * period
    ends = np.concatenate((kicks[1:], [kicks[-1] + period]))
    reads = [np.count_nonzero(used & (times > kick) & (times < end)) for kick, end in zip(kicks, ends)]
    if min(reads) < 2:
        raise BudgetError(f"a kick has {min(reads)} crossings read before the next one")
    return used


def decay_basis(times, kicks, tau):
    """A jump at each kick that decays with tau, one column a kick."""
    after = np.asarray(times, dtype=float)[:, None] - np.asarray(kicks, dtype=float)[None, :]
    return np.where(after > 0, np.exp(-np.clip(after, 0, None) / tau), 0.0)


def fit_vring(times, jumps, kicks, period, tau):
    """Step that each kick leaves on vring, relaxing with tau, from vring at the matched crossings,
    with the rms residual."""
    used = read_mask(times, kicks, period)
    basis = np.hstack((np.ones((np.count_nonzero(used), 1)), decay_basis(np.asarray(times)[used], kicks, tau)))
    solution, *_ = np.linalg.lstsq(basis, np.asarray(jumps)[used], rcond=None)
    return solution[1:], float(np.sqrt(np.mean((basis @ solution - np.asarray(jumps)[used]) ** 2)))


def vring_time_constant(times, jumps, kicks, period, bounds=(0.1e-9, 20e-9), rounds=40):
    """Time constant with which vring relaxes after the kicks, by a golden-section search on the fit."""
    low, high = math.log(bounds[0]), math.log(bounds[1])
    ratio = (math.sqrt(5) - 1) / 2

    def cost(value):
        return fit_vring(times, jumps, kicks, period, math.exp(value))[1]

    a, b = high - ratio * (high - low), low + ratio * (high - low)
    cost_a, cost_b = cost(a), cost(b)
    for _ in range(rounds):
        if cost_a < cost_b:
            high, b, cost_b = b, a, cost_a
            a = high - ratio * (high - low)
            cost_a = cost(a)
        else:
            low, a, cost_a = a, b, cost_b
            b = low + ratio * (high - low)
            cost_b = cost(b)
    return math.exp((low + high) / 2)


def fit_phase(times, shifts, kicks, period, tau, vring_steps):
    """Phase step of every kick, and the shift that a volt of vring leaves as it relaxes with tau,
    from the crossing shifts, with the rms residual.

    The slow part of kick k is that gain times its vring step, so every kick shares one unknown for
    it and the fit stays well conditioned when the kicks lie closer together than tau.
    """
    times, shifts, kicks = (np.asarray(values, dtype=float) for values in (times, shifts, kicks))
    used = read_mask(times, kicks, period)
    after = times[used][:, None] - kicks[None, :]
    steps = (after > 0).astype(float)
    slow = (1 - decay_basis(times[used], kicks, tau)) * steps
    basis = np.hstack((np.ones((steps.shape[0], 1)), steps, (slow @ np.asarray(vring_steps))[:, None]))
    solution, *_ = np.linalg.lstsq(basis, shifts[used], rcond=None)
    residual = float(np.sqrt(np.mean((basis @ solution - shifts[used]) ** 2)))
    return solution[1:-1], float(solution[-1]), residual


def kick_positions(kicks, falls, period):
    """Position in the cycle (0 to 1) of each kick's centre after the falling crossing before it."""
    falls = np.asarray(falls, dtype=float)
    out = []
    for kick in np.asarray(kicks, dtype=float):
        earlier = falls[falls <= kick]
        if earlier.size == 0:
            raise BudgetError(f"no falling crossing of tap 0 before the kick at {kick * 1e9:.3f} ns")
        out.append(((kick - earlier[-1]) / period) % 1.0)
    return np.array(out)


def sensitivity(shifts, charges, period):
    """Phase a unit charge leaves (rad/C), from the time shifts. A later crossing is a phase lag."""
    shifts, charges = np.asarray(shifts, dtype=float), np.asarray(charges, dtype=float)
    if shifts.shape != charges.shape or np.any(charges == 0):
        raise BudgetError("every shift needs its own non-zero charge")
    return -2 * math.pi * shifts / period / charges


def periodic(positions, values, grid):
    """Values on grid by linear interpolation round the cycle."""
    positions, values = np.asarray(positions, dtype=float), np.asarray(values, dtype=float)
    if positions.ndim != 1 or positions.shape != values.shape or positions.size < 3:
        raise BudgetError("a cycle needs three or more points")
    if np.any(positions < 0) or np.any(positions >= 1) or not np.all(np.isfinite(values)):
        raise BudgetError("cycle positions must lie in [0, 1) with finite values")
    order = np.argsort(positions)
    positions, values = positions[order], values[order]
    if np.any(np.diff(positions) == 0):
        raise BudgetError("two points share a position in the cycle")
    extended = np.concatenate((positions[-1:] - 1, positions, positions[:1] + 1))
    return np.interp(grid, extended, np.concatenate((values[-1:], values, values[:1])))


GRID = (np.arange(4096) + 0.5) / 4096


def gamma_figures(positions, gamma):
    """Gamma_rms and Gamma_dc of an impulse sensitivity sampled round the cycle."""
    values = periodic(positions, gamma, GRID)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def vring_filter(freq, tau):
    """Response of the slow part at offset freq, which vring's relaxation low-passes."""
    return 1 / (1 + 2j * math.pi * np.asarray(freq, dtype=float) * tau)


def tap_sensitivity(freq, positions, steps, slow, tau):
    """Phase a unit charge into the tap leaves (rad/C), round the cycle (GRID) and at each offset."""
    step = periodic(positions, steps, GRID)[:, None]
    late = periodic(positions, slow, GRID)[:, None]
    return step + late * vring_filter(freq, tau)[None, :]


def cyclo_phase_noise(freq, unit, bias_positions, white, flicker, count):
    """Phase density (rad^2/Hz) of count equal cyclostationary sources, white part and flicker part.

    unit is the sensitivity on GRID and freq (tap_sensitivity), white and flicker the source's
    current noise at each bias point (S = white + flicker / f). White noise enters through the
    cycle's mean of |unit|^2 * white, flicker through |mean of unit * sqrt(flicker)|^2.
    """
    freq = np.asarray(freq, dtype=float)
    w = periodic(bias_positions, white, GRID)[:, None]
    k = periodic(bias_positions, np.sqrt(np.asarray(flicker, dtype=float)), GRID)[:, None]
    omega = 2 * math.pi * freq
    white_part = count * np.mean(np.abs(unit) ** 2 * w, axis=0) / omega ** 2
    flicker_part = count * np.abs(np.mean(unit * k, axis=0)) ** 2 / freq / omega ** 2
    return white_part, flicker_part


def schedule(positions, first_fall, period, start):
    """Centre times of kicks at the given cycle positions, from start on and at least GAP periods
    apart, each taking the earliest free slot in turn, with the index of the kick at each time."""
    remaining = list(range(len(positions)))
    times, order, earliest = [], [], start
    while remaining:
        slots = []
        for index in remaining:
            cycles = math.ceil((earliest - first_fall) / period - positions[index])
            slots.append((first_fall + (cycles + positions[index]) * period, index))
        centre, index = min(slots)
        times.append(centre)
        order.append(index)
        remaining.remove(index)
        earliest = centre + GAP * period
    return np.array(times), np.array(order, dtype=int)


def kick_plan(period, last_fall, rise_position, edge):
    """Positions, charges, kinds and centre times of the main, linearity and vring kicks.

    Each linearity kick follows its twin, the main kick at the same position, one period later, so
    that the ring's drift does not move one against the other where the sensitivity is steep.
    """
    width = edge / period
    dense = width * np.linspace(-1, 1, DENSE)
    low = np.linspace(width, rise_position - width, PLATEAU + 2)[1:-1]
    high = np.linspace(rise_position + width, 1 - width, PLATEAU + 2)[1:-1]
    main = np.concatenate((dense % 1.0, (rise_position + dense) % 1.0, low, high))
    near = np.argsort(np.abs(dense))[:LINEAR_KICKS // 2]
    twins = np.concatenate((near, DENSE + near))
    first_fall = last_fall + math.ceil(-last_fall / period) * period
    start = first_fall + LEAD_PERIODS * period
    twin_times = np.sort(first_fall + period * (math.ceil((start - first_fall) / period - main[twins].min())
                                                + main[twins]))
    twin_order = [int(twins[np.argmin(np.abs(((time - first_fall) / period) % 1.0 - main[twins]))])
                  for time in twin_times]
    if len(set(twin_order)) != len(twin_order) or np.any(np.diff(twin_times) < GAP * period):
        raise BudgetError("the kicks that the linearity check repeats lie too close together")
    first = {"times": twin_times, "positions": main[twin_order], "charges": np.full(twins.size, KICK_CHARGE),
             "kinds": np.full(twins.size, "tap", dtype=object)}
    again = {"times": twin_times + period, "positions": main[twin_order],
             "charges": np.full(twins.size, LINEAR_SCALE * KICK_CHARGE),
             "kinds": np.full(twins.size, "linear", dtype=object)}
    rest = np.array([index for index in range(main.size) if index not in twin_order])
    times, order = schedule(main[rest], first_fall, period, again["times"][-1] + GAP * period)
    later = {"times": times, "positions": main[rest][order], "charges": np.full(rest.size, KICK_CHARGE),
             "kinds": np.full(rest.size, "tap", dtype=object)}
    # a vring kick acts the same anywhere in the cycle, so it takes the widest gap left
    all_times = np.sort(np.concatenate((twin_times, again["times"], times)))
    vring_times = []
    for _ in range(VRING_KICKS):
        gaps = np.diff(all_times)
        widest = int(np.argmax(gaps))
        if gaps[widest] >= 2 * GAP * period:
            centre = all_times[widest] + gaps[widest] / 2
        else:
            centre = all_times[-1] + GAP * period
        vring_times.append(centre)
        all_times = np.sort(np.append(all_times, centre))
    vring_times = np.array(vring_times)
    extra = {"times": vring_times, "positions": ((vring_times - first_fall) / period) % 1.0,
             "charges": np.full(VRING_KICKS, VRING_CHARGE), "kinds": np.full(VRING_KICKS, "vring", dtype=object)}
    plan = {key: np.concatenate([part[key] for part in (first, again, later, extra)]) for key in first}
    order = np.argsort(plan["times"], kind="stable")
    return {key: (values[order].astype(str) if key == "kinds" else values[order]) for key, values in plan.items()}


# ring-only runs

def kick_source(times, charges, node="t0", name="Ikick", width=KICK_WIDTH):
    """Triangular current pulses into a node of the ring-only cut, through a 0 V source that reads
    them. Zero charges keep the breakpoints."""
    points = ["0 0"]
    for centre, charge in zip(times, charges):
        start = centre - width / 2
        points += [f"{start:.9e} 0", f"{centre:.9e} {2 * charge / width:.6e}", f"{start + width:.9e} 0"]
    return [f"{name} vss {name.lower()}_in PWL(" + " ".join(points) + ")",
            f"V{name[1:].lower()} {name.lower()}_in {node} 0"]


def with_lines(deck, lines):
    """The ring-only deck with bench lines placed inside the cut."""
    end = ".ends napec_ring_only"
    if deck.count(end) != 1:
        raise BudgetError("the ring-only deck does not hold exactly one ring-only subcircuit")
    return deck.replace(end, "\n".join(lines) + "\n" + end)


TAP_NAMES = [f"t{tap}" for tap in range(TAPS)]
ISF_NAMES = TAP_NAMES + ["vring", "ikick", "ivkick"]
ISF_PROBES = [f"v(xcore.t{tap})" for tap in range(TAPS)] + ["v(xcore.vring)", "i(v.xcore.vkick)",
                                                           "i(v.xcore.vvkick)"]


def ring_netlist(corner):
    return spice.netlist_text(corner, extra=["ring.sp", "napec_core.sp"])


def running_state(vbp, vring, vdd):
    """.ic line of vbp, vring and the taps a quarter period after tap 0 falls, tap k lagging tap 0 by
    k sixteenths of a period, each on a trapezoid with edges RUNNING_EDGE of a period wide, and the
    held detector's nodes, as the model bench's ring-only decks set them."""
    edge = RUNNING_EDGE
    values = []
    for tap in range(TAPS):
        position = (0.25 - tap / TAPS) % 1.0
        share = np.interp(position, [0, edge, 0.5 - edge, 0.5 + edge, 1 - edge, 1], [0.5, 0, 0, 1, 1, 0.5])
        values.append(f"v(xcore.t{tap})={vring * share:.4f}")
    values += [f"v({node})={value:.4f}" for node, value in modelbench.held_detector(vdd).items()]
    return f".ic v(xcore.vbp)={vbp:.4f} v(xcore.vring)={vring:.4f} " + " ".join(values)


def running_start(deck, vbp, vring, vdd):
    """The ring-only deck with its latched start replaced by a running one."""
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(".ic v(xcore.vbp)=")]
    if len(starts) != 1:
        raise BudgetError("the ring-only deck has no single starting state to replace")
    lines[starts[0]] = running_state(vbp, vring, vdd)
    return "\n".join(lines) + "\n"


def settle_stop(fref):
    """Length of the settling run for a ring near fref."""
    if not fref > 0:
        raise BudgetError("fref must be positive")
    return max(SETTLE, SETTLE_READ + SETTLE_CYCLES * SETTLE_SLOW / fref)


def settle_run(corner, folder, band, code, vbp, fref, costs):
    """The ring-only core from a running start until vring has recovered, with its last state and
    the shape of tap 0 over its last cycle."""
    stop = settle_stop(fref)
    probes = ["v(xcore.t0)", "v(xcore.t8)", "v(xcore.vring)"]
    netlist = ring_netlist(corner)
    vring = loop.vring_guess(corner, code)

    def make(step):
        deck = ringdeck.ring_deck(corner, netlist, f"ring-only napec_core settling, band {band} trim {code}",
                                  band, code, "latched", vbp, vring, step, stop, probes)
        deck = running_start(deck, vbp, vring, corner.vdd)
        return deck.replace(".endc", f"write {loop.STATE_FILE}\n{loop.RUSAGE}\n.endc"), stop

    began = time.time()
    text, _ = core.run_stepped(folder / "settle", "ring", make, ISF_STEPS[corner.process], log)
    loop.note_cost(costs, "settle", text, began)
    data = spice.read_wrdata(folder / "settle" / "ring.txt", ["t0", "t8", "vring"])
    spice.require_end(data, stop, "settle")
    state, end = loop.take_state(folder / "settle")
    t = data["time"]
    falls = waves.diff_crossings(t, data["t0"], data["t8"], "fall")
    falls = falls[falls > SETTLE_READ]
    if falls.size < 3:
        raise BudgetError(f"settling run: {falls.size} tap 0 falls after {SETTLE_READ * 1e9:.2f} ns, three needed")
    # the last period, since the ring is still closing on its settled period
    period = float(falls[-1] - falls[-2])
    rises = waves.diff_crossings(t, data["t0"], data["t8"], "rise")
    rises = rises[(rises > falls[-2]) & (rises < falls[-1])]
    if rises.size != 1:
        raise BudgetError("settling run: tap 0 does not rise once between its last two falls")
    last = (t >= falls[-2]) & (t <= falls[-1])
    low, high = np.min(data["t0"][last]), np.max(data["t0"][last])
    ten = waves.crossings(t[last], data["t0"][last], low + 0.1 * (high - low), "rise")
    ninety = waves.crossings(t[last], data["t0"][last], low + 0.9 * (high - low), "rise")
    if ten.size != 1 or ninety.size != 1:
        raise BudgetError("settling run: tap 0 has no single rising edge in its last cycle")
    log(f"settling run, band {band} trim {code}: {1e-9 / period:.5f} GHz, tap 0 rises in "
        f"{(ninety[0] - ten[0]) * 1e12:.1f} ps")
    return {"state": {node: value for node, value in state.items() if not loop.DRIVEN.match(node)},
            "full_state": state, "period": period, "last_fall": float(falls[-1] - end),
            "rise_position": float((rises[0] - falls[-2]) / period), "edge": float(ninety[0] - ten[0]),
            "vring": float(np.mean(data["vring"][last]))}


def kick_run(corner, folder, name, band, code, vbp, settled, plan, scale, stop, costs, steps=None):
    """A ring-only run continuing the settled state, with the kicks of plan times scale, and the
    time step that it took."""
    netlist = ring_netlist(corner)
    tap = plan["kinds"] != "vring"
    lines = kick_source(plan["times"][tap], scale * plan["charges"][tap])
    lines += kick_source(plan["times"][~tap], scale * plan["charges"][~tap], node="vring", name="Ivkick")

    def make(step):
        deck = ringdeck.ring_deck(corner, netlist, f"ring-only napec_core, {name}, band {band} trim {code}", band,
                                  code, "latched", vbp, settled["vring"], step, stop, ISF_PROBES,
                                  state=settled["state"])
        return with_lines(deck, lines).replace(".endc", f"{loop.RUSAGE}\n.endc"), stop

    steps = ISF_STEPS[corner.process] if steps is None else steps
    taken = {}

    def made(step):
        taken["step"] = step
        return make(step)

    began = time.time()
    text, _ = core.run_stepped(folder / name, "ring", made, steps, log)
    loop.note_cost(costs, name, text, began)
    data = spice.read_wrdata(folder / name / "ring.txt", ISF_NAMES)
    spice.require_end(data, stop, name)
    return data, taken["step"]


def kick_response(plain, kicked, kicks, period):
    """Phase step, slow part and vring step of every kick, in seconds and volts, from a plain and a
    kicked run (each a dict of time, the sixteen taps and vring), with the fit's time constant and
    residuals."""
    crossings = [pair_crossings(run["time"], [run[name] for name in TAP_NAMES]) for run in (plain, kicked)]
    times, shifts = crossing_shifts(crossings[0], crossings[1], period)
    # vring read at matched crossings, where the ring's ripple on it cancels
    jumps = np.interp(times + shifts, kicked["time"], kicked["vring"]) - np.interp(times, plain["time"], plain["vring"])
    tau = vring_time_constant(times, jumps, kicks, period)
    vring_steps, vring_residual = fit_vring(times, jumps, kicks, period, tau)
    steps, gain, residual = fit_phase(times, shifts, kicks, period, tau, vring_steps)
    return {"steps": steps, "slow": gain * vring_steps, "vring_steps": vring_steps, "tau": tau,
            "residual": residual, "vring_residual": vring_residual, "times": times, "shifts": shifts}


def read_isf(plain, kicked, plan, period):
    """Sensitivities, the vring time constant, the tap's capacitance and the linearity of a kicked run."""
    t = plain["time"]
    falls = waves.diff_crossings(t, plain["t0"], plain["t8"], "fall")
    response = kick_response(plain, kicked, plan["times"], period)
    steps, slow, vring_steps = response["steps"], response["slow"], response["vring_steps"]
    tau, residual, times, shifts = response["tau"], response["residual"], response["times"], response["shifts"]
    vring_residual = response["vring_residual"]
    if residual > RESIDUAL_LIMIT * np.max(np.abs(steps + slow)):
        raise BudgetError(f"the kick fit leaves {residual * 1e12:.3f} ps rms, over {100 * RESIDUAL_LIMIT:.0f}% "
                          f"of the largest shift")
    positions = kick_positions(plan["times"], falls, period)
    step_unit = sensitivity(steps, plan["charges"], period)
    slow_unit = sensitivity(slow, plan["charges"], period)

    # the charge that each tap kick delivered, and the step it left on tap 0 against the slope before it
    tap = plan["kinds"] == "tap"
    delivered = []
    for centre in plan["times"][tap]:
        inside = np.abs(kicked["time"] - centre) <= KICK_WIDTH
        delivered.append(np.trapezoid(kicked["ikick"][inside], kicked["time"][inside]))
    charge_error = np.max(np.abs(np.array(delivered) / plan["charges"][tap] - 1))
    if charge_error > 0.05:
        raise BudgetError(f"the kick current delivers charges {100 * charge_error:.1f}% off their values")
    start = plan["times"][tap] - KICK_WIDTH / 2
    level = [np.interp(start + offset * KICK_WIDTH, kicked["time"], kicked["t0"]) for offset in (-1, 0, 1)]
    jump = level[2] - 2 * level[1] + level[0]
    capacitance = float(np.median(plan["charges"][tap] / jump))
    last = (t >= falls[-2]) & (t <= falls[-1])
    swing = float(np.ptp(plain["t0"][last]))

    # twice the charge must leave twice the shift, against the twin a period before
    linear = np.nonzero(plan["kinds"] == "linear")[0]
    twins = [int(np.nonzero(tap & np.isclose(plan["times"], plan["times"][index] - period, atol=1e-15))[0][0])
             for index in linear]
    vring_unit = vring_steps / plan["charges"]
    nonlinearity = 0.0
    for values in (step_unit, vring_unit):
        nonlinearity = max(nonlinearity, np.max(np.abs(values[linear] - values[twins])) / np.max(np.abs(values[tap])))
    vring = plan["kinds"] == "vring"
    return {"positions": positions[tap], "steps": step_unit[tap], "slow": slow_unit[tap], "tau": tau,
            "vring_step": float(np.mean(step_unit[vring])), "vring_slow": float(np.mean(slow_unit[vring])),
            "vring_share": (vring_unit[tap] / np.mean(vring_unit[vring])),
            "capacitance": capacitance, "swing": swing, "qmax": capacitance * swing, "residual": residual,
            "vring_residual": vring_residual, "nonlinearity": float(nonlinearity),
            "largest_shift": float(np.max(np.abs(steps + slow))), "times": times, "shifts": shifts}


# device noise at points of the cycle

def subcircuit(text, name):
    """Ports and body lines of one subcircuit in a netlist text."""
    ports, body, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:]], True
        elif inside and head.startswith(".ends"):
            return ports, body
        elif inside and not head.startswith("*"):
            body.append(line)
    raise BudgetError(f"no subcircuit {name} in the netlist")


def noise_commands(output, probe, source, sweep, name):
    """Control lines of one operating point, printing the current of probe, and one noise sweep of
    output against source, whose density goes to name.txt."""
    low, high, points = sweep
    return ["op", f"echo op {name}", f"print i({probe})",
            f"noise v({output}) {source} dec {points} {low:.4g} {high:.4g}",
            "setplot previous", f"wrdata {name}.txt onoise_spectrum", "setplot const"]


def read_density(folder, name):
    """Noise density (V^2/Hz or A^2/Hz through a 1 ohm sense) that a run wrote for one sweep."""
    data = spice.read_wrdata(Path(folder) / f"{name}.txt", ["onoise"])
    freq, density = data["time"], data["onoise"] ** 2
    return _spectrum(freq, density)


def read_op_current(log_text, name, source):
    match = re.search(rf"^op {re.escape(name)}\s*$\s*^i\({re.escape(source)}\)\s*=\s*(\S+)", log_text,
                      re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise BudgetError(f"no operating current of {name} in the log")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise BudgetError(f"the operating current of {name} is not finite")
    return value


def bias_instants(plain, period):
    """BIAS_POINTS instants over the last whole cycle of tap 0, and their positions."""
    falls = waves.diff_crossings(plain["time"], plain["t0"], plain["t8"], "fall")
    if falls.size < 2:
        raise BudgetError("the plain run has fewer than two tap 0 falls")
    positions = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    return falls[-2] + positions * (falls[-1] - falls[-2]), positions


def stage_noise(corner, folder, plain, period, vring, costs):
    """Drain current noise that stage 7 pushes into tap 0 at the bias points, from its pmos devices
    (vring to tap) and its nmos devices (tap to vss) apart, and that of the injection pair.

    Every terminal sits at the plain run's voltages at that instant, held by sources, and each
    group's drains reach tap 0 through their own 0 V sense, read by a 1 ohm transresistance.
    """
    ports, body = subcircuit(spice.netlist_text(corner), "ring_stage")
    if ports != ["inp", "inn", "outp", "outn", "vring", "vss"]:
        raise BudgetError(f"ring_stage ports are {ports}")
    nodes = {"inp": "t7", "inn": "t15", "outp": "t8", "outn": "t0", "vring": "vring", "vss": "0"}
    lines = ["ring stage and injection pair noise into tap 0 at points of the cycle", spice.header_text(corner),
             spice.netlist_text(corner)]
    groups = {"pmos": 0, "nmos": 0}
    for line in body:
        words = line.split()
        if not words[0].upper().startswith("N"):
            raise BudgetError(f"ring_stage holds an element other than a transistor: {words[0]}")
        kind = "pmos" if words[5].lower().startswith("pmos") else "nmos"
        mapped = [nodes.get(word.lower(), None) for word in words[1:5]]
        if words[1].lower() == "outn":
            mapped[0] = f"t0{kind[0]}"
            groups[kind] += 1
        if None in mapped:
            raise BudgetError(f"ring_stage device {words[0]} has a node outside its ports")
        lines.append(" ".join([f"{words[0]}_noise"] + mapped + words[5:]))
    if not all(groups.values()):
        raise BudgetError("ring_stage drives its outn from one type of device only")
    lines += ["Vt0 t0 0 dc 0 ac 1", "Vt7 t7 0 0", "Vt15 t15 0 0", "Vt8 t8 0 0", f"Vvring vring 0 {vring:.6f}",
              "Vsp t0 t0p 0", "Hsp sp 0 Vsp 1", "Vsn t0 t0n 0", "Hsn sn 0 Vsn 1",
              "Vgate gate 0 0", "Xinj gate t0i t8 0 inj", "Vsi t0 t0i 0", "Hsi si 0 Vsi 1",
              ".control"]
    instants, positions = bias_instants(plain, period)

    def hold(instant):
        held = [f"alter v{node} dc={np.interp(instant, plain['time'], plain[node]):.6f}"
                for node in ("t0", "t7", "t15", "t8")]
        return held + [f"alter vvring dc={np.interp(instant, plain['time'], plain['vring']):.6f}"]

    # the stage's devices round the cycle, the switch off
    for index, instant in enumerate(instants):
        lines += hold(instant)
        for group, sense in (("pmos", "vsp"), ("nmos", "vsn"), ("pair", "vsi")):
            lines += noise_commands(sense[1:], sense, "vt0", SWEEP, f"{group}_{index}")

    # the switch on at the falling crossing of tap 0
    lines += hold(instants[0] - positions[0] * period + LOCK_POSITION * period) + [f"alter vgate dc={corner.vdd}"]
    lines += noise_commands("si", "vsi", "vt0", SWEEP, "pair_on")
    lines += [loop.RUSAGE, ".endc", ".end"]
    folder = Path(folder) / "stage"
    text = loop.timed_run(folder, "stage", "\n".join(lines) + "\n", 0, costs)
    out = {"positions": positions}
    for group, sense in (("pmos", "vsp"), ("nmos", "vsn"), ("pair", "vsi")):
        fits, currents = [], []
        for index in range(BIAS_POINTS):
            freq, density = read_density(folder, f"{group}_{index}")
            fits.append(fit_noise(freq, density, 1 / period))
            currents.append(read_op_current(text, f"{group}_{index}", sense))
        out[group] = {"white": np.array([fit[0] for fit in fits]), "flicker": np.array([fit[1] for fit in fits]),
                      "current": -np.array(currents)}
    freq, density = read_density(folder, "pair_on")
    white, flicker = fit_noise(freq, density, 1 / period)
    out["pair_on"] = {"white": white, "flicker": flicker, "current": -read_op_current(text, "pair_on", "vsi")}
    return out


def supply_noise(corner, folder, code, vring, costs):
    """Current noise of the bias block and trim DAC into vring, held at its settled level."""
    lines = ["trim dac noise into vring", spice.header_text(corner), spice.netlist_text(corner),
             f"Vvdd vdd 0 {corner.vdd}", f"Ibias ibias 0 {loop.BIAS_SINK}", "Xbias ibias vbp vbn vdd 0 bias",
             "Xtrimdac " + " ".join(f"trim{bit}" for bit in range(core.TRIM_BITS)) + " vbp vringd vdd 0 trimdac",
             f"Vring vring 0 dc {vring:.6f} ac 1", "Vsd vring vringd 0", "Hsd sd 0 Vsd 1"]
    lines += [f"Vtrim{bit} trim{bit} 0 {level * corner.vdd}" for bit, level in enumerate(core.trim_levels(code))]
    lines += [".control"] + noise_commands("sd", "vsd", "vring", SWEEP, "dac") + [loop.RUSAGE, ".endc", ".end"]
    folder = Path(folder) / "supply"
    text = loop.timed_run(folder, "supply", "\n".join(lines) + "\n", 0, costs)
    freq, density = read_density(folder, "dac")
    return {"freq": freq, "density": density, "current": read_op_current(text, "dac", "vsd")}


# edges of the reference buffer and the output path

# Each block's switching nodes in the order that an edge passes them, one list a path, with the
# number of edges that one node makes a reference period.
BLOCKS = {
    "refbuf": {"instance": "xrefbuf", "cell": "refbuf", "rate": 1,
               "chains": [["a", "e1", "e2", "e3", "e4", "pulse"],
                          ["a", "y1", "y2", "y3", "y4", "y5", "y6", "yb", "pulse"]]},
    "tapbuf": {"instance": "xtapbuf0", "cell": "tapbuf", "rate": 1, "chains": [["mid", "out"]]},
    "combiner": {"instance": "xcombiner0", "cell": "combiner", "rate": 4, "chains": [["y"]]},
    "driver": {"instance": "xdriver0", "cell": "driver", "rate": 4, "chains": [["d1", "pre", "p2", "p3", "ph"]]},
}
GROUND = "vss"


def block_layout(corner, block):
    """The block's body, its local nodes, each one's name in the whole-core deck, and the wire and lane
    loads that the core hangs on its ports."""
    spec = BLOCKS[block]
    netlist = spice.netlist_text(corner)
    ports, body = subcircuit(netlist, spec["cell"])
    _, core_body = subcircuit((spice.CIRCUITS / "napec_core.sp").read_text(), "napec_core")
    calls = [line.split() for line in core_body if line.split()[0].lower() == spec["instance"]]
    if len(calls) != 1 or len(calls[0]) != len(ports) + 2:
        raise BudgetError(f"napec_core has no single instance {spec['instance']} of {spec['cell']}")
    nets = dict(zip(ports, [word.lower() for word in calls[0][1:-1]]))
    local = []
    for line in body:
        words = line.split()
        count = 4 if words[0].upper().startswith("N") else 2 if words[0].upper().startswith("C") else None
        if count is None:
            raise BudgetError(f"{spec['cell']} holds an element that is neither a transistor nor a capacitor")
        local += [word.lower() for word in words[1:1 + count]]
    local = sorted(set(local))
    core_ports = [port.lower() for port in core.PORTS]

    def deck_name(node):
        net = nets.get(node, f"{spec['instance']}.{node}")
        return net if net in core_ports else f"xcore.{net}"

    names = {node: deck_name(node) for node in local if node != GROUND}
    loads = []
    inverse = {net: port for port, net in nets.items()}
    signals = set(nets.values()) - {"vdd", "vss"}
    for line in core_body:
        words = line.split()
        if words[0].upper().startswith("C") and {word.lower() for word in words[1:3]} & signals:
            mapped = [inverse.get(word.lower()) for word in words[1:3]]
            if None not in mapped:
                loads.append((words[0], mapped, words[3]))
    if "ph" in nets and nets["ph"].startswith("ph"):
        loads.append(("Rlane", ["ph", "lane"], "{200*rscale}"))
        loads.append(("Clane", ["lane", GROUND], "{30f*cscale}"))
    return {"body": body, "nodes": sorted(names), "names": names, "loads": loads}


def core_run(corner, folder, band, code, fref, settled, nodes, costs):
    """The whole core from the settled ring-only state, with the reference running into refbuf, injection
    and every output enabled, and every node of the analysed blocks."""
    period = settled["period"]
    stop = float(f"{CORE_PERIODS * period:.6g}")
    layouts = {block: block_layout(corner, block) for block in BLOCKS}
    probes = sorted({name for layout in layouts.values() for name in layout["names"].values()})
    lines = loop.deck_head(corner, f"napec_core injected from a running reference, band {band} trim {code}")
    lines += loop.warm_start(corner.vdd, settled["full_state"], loop.code_levels(corner.vdd, band, code, 1, 1), nodes)
    rises = [(index + 0.3) / fref for index in range(int(stop * fref) + 2)]
    lines += loop.reference_pwl(rises, 1 / fref, corner.vdd, stop)
    lines += core.lane_loads()
    lines.append(core.core_instance())
    # the reference's full-swing edges stop this deck at 5 ps, as they stop the loop bench's
    lines += [".options method=trap", f".tran {loop.STEP:.4e} {stop:.9e} 0 {loop.STEP:.4e}", ".control",
              "set wr_singlescale", "run", "wrdata core.txt " + " ".join(f"v({name})" for name in probes),
              loop.RUSAGE, ".endc", ".end"]
    loop.timed_run(folder / "core", "core", modelbench.with_klu("\n".join(lines) + "\n"), stop, costs)
    data = spice.read_wrdata(folder / "core" / "core.txt", probes)
    spice.require_end(data, stop, "core")
    return data, layouts, period


def edge_events(data, layout, chains, window):
    """For each node of the chains, its last rising and falling crossing of mid-swing in the window,
    the slew there and every node of the block at that instant."""
    t = data["time"]
    inside = (t >= window[0]) & (t <= window[1])
    events = []
    for node in sorted({node for chain in chains for node in chain}):
        wave = data[layout["names"][node]]
        low, high = np.min(wave[inside]), np.max(wave[inside])
        if high - low < 0.5 * np.max(np.abs(wave)):
            raise BudgetError(f"node {node} does not switch in the window")
        level = (low + high) / 2
        for edge in ("rise", "fall"):
            found = waves.crossings(t[inside], wave[inside], level, edge)
            if found.size == 0:
                raise BudgetError(f"node {node} has no {edge} in the window")
            instant = found[-1]
            index = int(np.searchsorted(t, instant))
            slew = (wave[index] - wave[index - 1]) / (t[index] - t[index - 1])
            values = {other: float(np.interp(instant, t, data[name])) for other, name in layout["names"].items()}
            events.append({"node": node, "edge": edge, "time": float(instant), "slew": float(slew), "values": values})
    return events


def edge_noise(corner, folder, block, layout, events, costs):
    """Voltage density of each event's node with every node of the block held at its instant's value,
    the node itself through a choke."""
    def safe(node):
        return "0" if node == GROUND else f"n_{node}"

    lines = [f"{block} edge noise", spice.header_text(corner), spice.netlist_text(corner)]
    for line in layout["body"]:
        words = line.split()
        count = 4 if words[0].upper().startswith("N") else 2
        lines.append(" ".join([f"{words[0]}_{block}"] + [safe(word.lower()) for word in words[1:1 + count]]
                              + words[1 + count:]))
    for name, pins, value in layout["loads"]:
        lines.append(f"{name}_load " + " ".join(safe(pin) if pin in layout["names"] or pin == GROUND else pin
                                                for pin in pins) + f" {value}")
    for node in layout["nodes"]:
        lines += [f"Vh_{node} h_{node} 0 dc 0 ac 1", f"Lh_{node} h_{node} {safe(node)} {SHORT}"]
    lines.append(".control")
    for index, event in enumerate(events):
        lines += [f"alter vh_{node} dc={value:.6f}" for node, value in event["values"].items()]
        lines.append(f"alter lh_{event['node']} = {CHOKE}")
        lines += noise_commands(safe(event["node"]), f"vh_{event['node']}", f"vh_{event['node']}", EDGE_SWEEP,
                                f"edge_{index}")
        lines.append(f"alter lh_{event['node']} = {SHORT}")
    lines += [loop.RUSAGE, ".endc", ".end"]
    folder = Path(folder) / f"edges_{block}"
    loop.timed_run(folder, "edges", "\n".join(lines) + "\n", 0, costs)
    return [read_density(folder, f"edge_{index}") for index in range(len(events))]


def worst_chain(chains, node_variance):
    """The chain whose nodes' variances, each node's worse edge, add up to the most, and that sum."""
    if not chains:
        raise BudgetError("a block needs at least one chain")
    totals = []
    for chain in chains:
        missing = [node for node in chain if node not in node_variance]
        if missing:
            raise BudgetError(f"no edge variance of {missing[0]}")
        totals.append(sum(max(node_variance[node].values()) for node in chain))
    index = int(np.argmax(totals))
    return chains[index], float(totals[index])


# budget

def offsets(fref, points=200):
    return np.geomspace(BAND_LOW, fref / 2, points)


def density_on(freq, spectrum_freq, density):
    freq_in, density_in = _spectrum(spectrum_freq, density)
    return np.exp(np.interp(np.log(freq), np.log(freq_in), np.log(np.maximum(density_in, 1e-300))))


def pulse_phase_noise(freq, unit, position, share, white, flicker):
    """Phase density (rad^2/Hz) of a switch across tap 0 and tap 8 that conducts for share of every cycle
    at position, white part and flicker part.

    unit is tap 0's sensitivity on GRID and freq. The switch's current leaves one tap as it enters the
    other, and tap 8's sensitivity is tap 0's half a cycle on, so the two add.
    """
    values = (position, share, white, flicker)
    if not all(math.isfinite(value) for value in values):
        raise BudgetError("the switch's noise from values that are not finite")
    if not 0 < share < 1 or not 0 <= position < 1 or white < 0 or flicker < 0:
        raise BudgetError("the switch needs a share in (0, 1), a position in [0, 1) and noise of at least zero")
    unit = np.asarray(unit)
    if unit.ndim != 2 or unit.shape[0] != GRID.size:
        raise BudgetError("the sensitivity must lie on GRID")

    def at(where):
        return unit[int(np.argmin(np.abs((GRID - where + 0.5) % 1.0 - 0.5)))]

    across = at(position) - at((position + 0.5) % 1.0)
    omega = 2 * math.pi * np.asarray(freq, dtype=float)
    white_part = share * np.abs(across) ** 2 * white / omega ** 2
    flicker_part = np.abs(share * across) ** 2 * flicker / np.asarray(freq, dtype=float) / omega ** 2
    return white_part, flicker_part


def pulse_share(t, pulse, vdd, start, period):
    """Share of the period that the pulse stays above vdd/2, from its last whole pulse within a period
    from start."""
    t, pulse = np.asarray(t, dtype=float), np.asarray(pulse, dtype=float)
    if t.ndim != 1 or t.shape != pulse.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(pulse))):
        raise BudgetError("the pulse needs finite times and levels of one shape")
    if not (math.isfinite(start) and math.isfinite(period) and period > 0):
        raise BudgetError("the pulse's window needs a finite start and a positive period")
    inside = (t >= start) & (t <= start + period)
    rises = waves.crossings(t[inside], pulse[inside], vdd / 2, "rise")
    falls = waves.crossings(t[inside], pulse[inside], vdd / 2, "fall")
    if rises.size == 0:
        raise BudgetError("the pulse does not rise in the window")
    later = falls[falls > rises[-1]]
    if later.size == 0:
        raise BudgetError("the pulse's last rise has no fall in the window")
    return float((later[0] - rises[-1]) / period)


def ring_sources(freq, isf, stage, supply, lock_range_hz, share):
    """Phase densities (rad^2/Hz, after the injection's high-pass) of the ring's own sources, the switch
    conducting for share of the period."""
    tap = tap_sensitivity(freq, isf["positions"], isf["steps"], isf["slow"], isf["tau"])
    supply_unit = (isf["vring_step"] + isf["vring_slow"] * vring_filter(freq, isf["tau"]))[None, :]
    shaped = high_pass(freq, lock_range_hz)
    positions = stage["positions"]
    # a pmos moves its charge from vring into the tap, an nmos from the tap into vss
    parts = {}
    white_p, flicker_p = cyclo_phase_noise(freq, tap - supply_unit, positions, stage["pmos"]["white"],
                                           stage["pmos"]["flicker"], TAPS)
    white_n, flicker_n = cyclo_phase_noise(freq, tap, positions, stage["nmos"]["white"], stage["nmos"]["flicker"],
                                           TAPS)
    parts["ring"] = {"white": (white_p + white_n) * shaped, "flicker": (flicker_p + flicker_n) * shaped}
    white_i, flicker_i = pulse_phase_noise(freq, tap, LOCK_POSITION, share, stage["pair_on"]["white"],
                                           stage["pair_on"]["flicker"])
    parts["injection pair"] = {"white": white_i * shaped, "flicker": flicker_i * shaped}
    dac = density_on(freq, supply["freq"], supply["density"])
    parts["trim dac and bias"] = {"white": np.abs(supply_unit[0]) ** 2 * dac / (2 * math.pi * freq) ** 2 * shaped,
                                  "flicker": np.zeros(freq.size)}
    return parts


def timing_rms(freq, phase_density, fref):
    """Rms time error (s) of a phase density of the fref carrier over the band."""
    return math.sqrt(integrate(freq, phase_density, BAND_LOW, fref / 2)) / (2 * math.pi * fref)


def edge_sources(corner, folder, data, layouts, core_period, fref, freq, costs):
    """Rms jitter (s) and phase density on freq of every block of the reference buffer and the output
    path, from its nodes' edges in the whole-core run, with each node's figures."""
    window = (CORE_WINDOW[0] * core_period, CORE_WINDOW[1] * core_period)
    sources, spectra, edges = {}, {}, {}
    for block, spec in BLOCKS.items():
        layout = layouts[block]
        events = edge_events(data, layout, spec["chains"], window)
        densities = edge_noise(corner, folder, block, layout, events, costs)
        rate = spec["rate"] * fref
        variance, folded = {}, {}
        for event, (spectrum_freq, density) in zip(events, densities):
            rms, grid, timing = edge_jitter(spectrum_freq, density, event["slew"], rate, BAND_LOW, fref / 2)
            variance.setdefault(event["node"], {})[event["edge"]] = rms ** 2
            folded.setdefault(event["node"], {})[event["edge"]] = density_on(freq, grid, timing)
        chain, total = worst_chain(spec["chains"], variance)
        sources[block] = math.sqrt(total)
        spectra[block] = (2 * math.pi * fref) ** 2 * sum(
            folded[node][max(variance[node], key=variance[node].get)] for node in chain)
        edges[block] = {"chain": chain,
                        "nodes_ps": {node: {edge: math.sqrt(value) * 1e12 for edge, value in values.items()}
                                     for node, values in variance.items()},
                        "slews_v_per_ps": {f"{event['node']} {event['edge']}": event["slew"] * 1e-12
                                           for event in events}}
    return sources, spectra, edges


def budget(corner, folder, band, code, fref, lock_range_hz, bias, costs=None, other_cpu=None):
    """Random jitter estimate at one corner, written to folder/noise_budget.json.

    The children's CPU clock counts every child of the process, so a caller that runs other children
    beside the budget gives other_cpu, their own CPU seconds so far, to be taken off.
    """
    other_cpu = other_cpu or (lambda: 0.0)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    costs = [] if costs is None else costs
    first = len(costs)
    began, cpu = time.time(), loop.cpu_seconds() - other_cpu()
    if not (fref > 0 and lock_range_hz > 0):
        raise BudgetError("fref and the lock range must be positive")

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        nodes_job = pool.submit(loop.core_nodes, corner, folder, costs)
        settled = settle_run(corner, folder, band, code, bias["vbp"], fref, costs)
        period = settled["period"]
        plan = kick_plan(period, settled["last_fall"], settled["rise_position"], settled["edge"])
        # ring_deck prints the stop time to four digits, so it is rounded to them here
        stop = float(f"{plan['times'][-1] + TAIL_PERIODS * period:.4g}")
        log(f"{len(plan['times'])} kicks over {stop * 1e9:.2f} ns: {np.count_nonzero(plan['kinds'] == 'tap')} of "
            f"{KICK_CHARGE * 1e18:.0f} aC on tap 0, {LINEAR_KICKS} of twice that, {VRING_KICKS} of "
            f"{VRING_CHARGE * 1e18:.0f} aC on vring")
        jobs = {name: pool.submit(kick_run, corner, folder, name, band, code, bias["vbp"], settled, plan, scale, stop,
                                  costs) for name, scale in (("plain", 0.0), ("kicked", 1.0))}
        core_job = pool.submit(core_run, corner, folder, band, code, fref, settled, nodes_job.result(), costs)
        (plain, plain_step), (kicked, kicked_step) = jobs["plain"].result(), jobs["kicked"].result()
        # a run that stalled went on at a smaller step, and the other one is repeated at that step,
        # so that both share their time points up to the first kick
        if plain_step != kicked_step:
            step = min(plain_step, kicked_step)
            name, scale = ("plain", 0.0) if plain_step > step else ("kicked", 1.0)
            repeated, _ = kick_run(corner, folder, name, band, code, bias["vbp"], settled, plan, scale, stop, costs,
                                   (step,))
            plain, kicked = (repeated, kicked) if name == "plain" else (plain, repeated)
        isf = read_isf(plain, kicked, plan, period)
        stage = stage_noise(corner, folder, plain, period, settled["vring"], costs)
        supply = supply_noise(corner, folder, code, settled["vring"], costs)
        data, layouts, core_period = core_job.result()

    if isf["nonlinearity"] > LINEAR_LIMIT:
        raise BudgetError(f"twice the charge moves the phase {100 * isf['nonlinearity']:.1f}% off twice the shift, "
                          f"over {100 * LINEAR_LIMIT:.0f}%")
    gamma = (isf["steps"] + isf["slow"]) * isf["qmax"]
    gamma_rms, gamma_dc = gamma_figures(isf["positions"], gamma)
    fast_rms, fast_dc = gamma_figures(isf["positions"], isf["steps"] * isf["qmax"])

    freq = offsets(fref)
    sources, spectra = {}, {}
    share = pulse_share(data["time"], data["xcore.pulse"], corner.vdd, 0.0, 1 / fref)
    log(f"switch on for {share * 1e12 / fref:.2f} ps a period ({100 * share:.2f}%), from the whole-core run")
    for name, part in ring_sources(freq, isf, stage, supply, lock_range_hz, share).items():
        total = part["white"] + part["flicker"]
        sources[name] = timing_rms(freq, total, fref)
        spectra[name] = total

    edge_rms, edge_spectra, edges = edge_sources(corner, folder, data, layouts, core_period, fref, freq, costs)
    sources.update(edge_rms)
    spectra.update(edge_spectra)

    rj = math.sqrt(sum(value ** 2 for value in sources.values()))
    run_costs = costs[first:]
    analysis = sum(cost["cpu"] for cost in run_costs if cost["cpu"] is not None)
    result = {
        "label": LABEL,
        "about": "random jitter from 1 MHz to fref/2, an estimate from the ring's impulse sensitivity and device "
                 "noise (ngspice .noise at points of the cycle), reference noise excluded",
        "corner": corner.name, "band": band, "code": code, "fref_hz": fref, "lock_range_hz": lock_range_hz,
        "ring_hz": 1 / period, "rj_ps": rj * 1e12,
        "sources": {name: value * 1e12 for name, value in sources.items()},
        "gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "gamma_fast_rms": fast_rms, "gamma_fast_dc": fast_dc,
        "qmax_c": isf["qmax"], "tap_capacitance_f": isf["capacitance"], "tap_swing_v": isf["swing"],
        "vring_tau_s": isf["tau"], "kick_fit_residual_ps": isf["residual"] * 1e12,
        "kick_nonlinearity": isf["nonlinearity"], "largest_shift_ps": isf["largest_shift"] * 1e12,
        "isf": {"position": isf["positions"].tolist(), "step_rad_per_c": isf["steps"].tolist(),
                "slow_rad_per_c": isf["slow"].tolist(), "vring_share": isf["vring_share"].tolist(),
                "vring_step_rad_per_c": isf["vring_step"],
                "vring_slow_rad_per_c": isf["vring_slow"]},
        "stage_noise": {group: {key: stage[group][key].tolist() for key in ("white", "flicker", "current")}
                        for group in ("pmos", "nmos", "pair")} | {"position": stage["positions"].tolist(),
                                                                  "pair_on": stage["pair_on"]},
        "switch_share": share,
        "edges": edges,
        "offset_hz": freq.tolist(),
        "phase_noise_dbc_hz": {name: (10 * np.log10(np.maximum(values / 2, 1e-300))).tolist()
                               for name, values in spectra.items()},
        "cost": {"analysis_s": analysis, "ngspice_cpu_s": loop.cpu_seconds() - other_cpu() - cpu, "wall_s": time.time() - began,
                 "runs": [{key: cost[key] for key in ("run", "cpu", "wall", "points")} for cost in run_costs]},
    }
    (folder / "noise_budget.json").write_text(json.dumps(result, indent=1) + "\n")
    log(f"rj {rj * 1e12:.3f} ps rms from {BAND_LOW / 1e6:.0f} MHz to {fref / 2e6:.0f} MHz: "
        + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in sources.items()))
    log(f"Gamma_rms {gamma_rms:.3f}, Gamma_dc {gamma_dc:.3f} (tap 0, low-frequency, qmax {isf['qmax'] * 1e15:.2f} fC); "
        f"fast part alone {fast_rms:.3f} and {fast_dc:.3f}; vring time constant {isf['tau'] * 1e9:.2f} ns")
    log(f"ngspice analysis time {analysis:.1f} s over {len(run_costs)} runs, "
        f"{result['cost']['ngspice_cpu_s']:.1f} s of ngspice cpu")
    return result


# plot

def read_result(folder):
    path = Path(folder) / "noise_budget.json"
    if not path.exists():
        raise BudgetError(f"no {path.name} in {folder}")
    try:
        result = json.loads(path.read_text())
        freq = np.asarray(result["offset_hz"], dtype=float)
        curves = {name: np.asarray(values, dtype=float) for name, values in result["phase_noise_dbc_hz"].items()}
        label = f"{result['corner']} {result['fref_hz'] / 1e9:.2f} GHz, {result['rj_ps']:.2f} ps rms"
    except (ValueError, KeyError, TypeError) as error:
        raise BudgetError(f"{path}: {error}") from error
    if result.get("label") != LABEL or not curves or any(curve.shape != freq.shape for curve in curves.values()):
        raise BudgetError(f"{path} is not a noise budget estimate")
    return freq, curves, label


def plot(out, folders):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    runs = [read_result(folder) for folder in folders]
    figure, axis = plt.subplots(figsize=(7.2, 4.0), dpi=80)
    styles = ["-", "--", ":", "-."]
    names = sorted({name for _, curves, _ in runs for name in curves})
    colours = {name: f"C{index}" for index, name in enumerate(names)}
    colours["total"] = "black"
    for index, (freq, curves, _) in enumerate(runs):
        style = styles[index % len(styles)]
        for name, curve in curves.items():
            axis.semilogx(freq, curve, style, color=colours[name], lw=1)
        total = 10 * np.log10(sum(10 ** (curve / 10) for curve in curves.values()))
        axis.semilogx(freq, total, style, color="black", lw=2)
    handles = [Line2D([], [], color=colours[name], lw=2 if name == "total" else 1, label=name)
               for name in names + ["total"]]
    if len(runs) > 1:
        handles += [Line2D([], [], color="grey", ls=styles[index % len(styles)], label=label)
                    for index, (_, _, label) in enumerate(runs)]
    axis.set_xlabel("offset from the reference carrier (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    title = "NAPEC phase noise by source, estimate"
    axis.set_title(title if len(runs) > 1 else f"{title}, {runs[0][2]}", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(handles=handles, fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    if Path(out).stat().st_size > 100_000:
        raise BudgetError(f"{out} is over 100 kB")


# bench

def choose_codes(corner, fref, bias, costs):
    """Band and the code at which the ring-only core runs free at fref, from the loop bench's band search,
    and the planning lock range."""
    netlist = ring_netlist(corner)
    with ThreadPoolExecutor(max_workers=2) as pool:
        band, _, codes, _, _ = loop.band_search(corner, fref, netlist, bias, corner.folder, costs, pool, (0.0,),
                                                loop.start_band(corner, fref))
    code = int(codes[0])
    if not 0 <= code <= ringdeck.TOP:
        raise BudgetError(f"the ring runs free at fref at trim {code}, outside the trim range")
    log(f"band {band}, trim {code} runs free at fref; lock range from the planning share, {LOCK_SHARE:.3f} of fref")
    return band, code, LOCK_SHARE * fref


def bench():
    began = time.time()
    costs = []
    try:
        corner = spice.corner_from_env()
        fref = corner.condition("fref_ghz") * 1e9
        bias = loop.bias_point(corner, corner.folder, costs)
        band, code, lock_range_hz = choose_codes(corner, fref, bias, costs)
        first = len(costs)
        result = budget(corner, corner.folder / "budget", band, code, fref, lock_range_hz, bias, costs)
        budget_cpu = sum(cost["cpu"] or 0 for cost in costs[first:])
        log(f"budget alone: {budget_cpu:.1f} s of ngspice analysis")
    finally:
        loop.report_costs(costs, began)
    spice.figure("rj_ps", result["rj_ps"])
    for name, value in result["sources"].items():
        log(f"source {name}: {value:.3f} ps rms ({LABEL})")


def main(argv):
    if len(argv) >= 1 and argv[0] == "bench":
        bench()
    elif len(argv) >= 3 and argv[0] == "plot":
        plot(argv[1], argv[2:])
    else:
        raise SystemExit("usage: noise_budget.py bench | plot OUT.png RUN_FOLDER [RUN_FOLDER ...]")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BudgetError, spice.SimulationError, waves.MeasurementError, loop.LoopError) as error:
        log(str(error))
        sys.exit(1)
