#!/usr/bin/env python3
"""Free-running ring bench: every band at the trim's two ends and middle, started quiet from a ramped supply."""

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from napec import core, spice, waves  # noqa: E402
from napec.spice import SimulationError  # noqa: E402
from napec.waves import MeasurementError  # noqa: E402

BANDS = 8
CODES = (0, 512, 1023)
TAPS = 16

STEPS_PER_CYCLE = 50
CYCLES = 12

# a full-swing cycle reaches within 10% of both rails of the tap
SWING_FRACTION = 0.1

# the two halves of the measured window must agree this closely
STABILITY = 0.005

# first guess of band 0 at tt and of the band step, refined by a rerun when it misses
GUESS_BAND0_HZ = 2.6e9
GUESS_STEP = 1.2



# measurement

def oscillation(t, a, b, rail, cycles=CYCLES):
    """Start time and frequency of a tap pair, or None when the run did not oscillate with full swing.

    A cycle runs between two rising crossings of a over b. It counts as full when tap a comes within
    SWING_FRACTION of vss and of rail inside it. Start-up ends at the first full cycle that every later
    cycle follows, and at least cycles full cycles must come after it.
    """
    if not rail > 0:
        raise MeasurementError("the tap rail must be positive")
    t = np.asarray(t, dtype=float)
    a = np.asarray(a, dtype=float)
    edges = waves.diff_crossings(t, a, b, "rise")
    if edges.size < cycles + 2:
        return None
    full = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t <= stop)
        low, high = a[inside].min(), a[inside].max()
        full.append(low <= SWING_FRACTION * rail and high >= (1 - SWING_FRACTION) * rail)
    full = np.array(full)
    if not full[-1]:
        return None
    first = len(full) - 1
    while first > 0 and full[first - 1]:
        first -= 1
    settled = edges[first:]
    if settled.size < cycles + 1:
        return None
    window = settled[-(cycles + 1):]
    half = cycles // 2
    early = waves.frequency(window[:half + 1], half)
    late = waves.frequency(window[half:], cycles - half)
    if abs(late - early) > STABILITY * late:
        return None
    return {"start": float(settled[0]), "frequency": float(waves.frequency(window, cycles)),
            "window": (float(window[0]), float(window[-1]))}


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


# deck

def deck(corner, netlist, band, code, step, stop):
    """The ring in its tap loads, started quiet from a supply ramped from zero.

    The tap loads leave ngspice with no operating point, so the run starts under uic with every
    node at zero and no kick, and the ring must start from the supply ramp alone.
    """
    lines = [f"ring band {band} trim {code}", spice.header_text(corner), netlist, core.ring_only_core()]
    lines += core.supplies(corner.vdd)
    lines += ["Vref ref_src 0 0", f"Rref ref_src ref_in {core.REF_OHMS}"]
    lines += core.constant_codes(band, code, 0, 0, corner.vdd)
    lines += core.lane_loads()
    lines.append(core.core_instance().replace("napec_core", "napec_ring_only"))
    lines += [".option method=trap",
              f".tran {step:.4g} {stop:.4g} 0 {step:.4g} uic",
              ".control",
              "run",
              "set wr_singlescale",
              "wrdata ring.txt v(xcore.t0) v(xcore.t8) v(xcore.vring) i(vvdd)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def guess(corner, band):
    """Expected frequency range of a band, wide enough for the trim and the corner spread."""
    scale = {"ss": 0.7, "ff": 1.4}.get(corner.process, 1.0)
    centre = scale * GUESS_BAND0_HZ / GUESS_STEP ** band
    return centre / 1.6, centre * 1.3


def attempt(corner, netlist, name, band, code, step, stop):
    """One run; a run that stops short is repeated once at half the step, since the kit's model
    can stall on a step that the frequency alone would allow."""
    folder = corner.folder / name
    for tries in range(2):
        try:
            spice.run(folder, name, deck(corner, netlist, band, code, step, stop), stop)
            data = spice.read_wrdata(folder / "ring.txt", ["t0", "t8", "vring", "supply"])
            spice.require_end(data, stop, name)
            return data, step
        except SimulationError:
            if tries:
                raise
            step = float(f"{step / 2:.4g}")


def simulate(corner, netlist, band, code):
    """One run, repeated with step and length from the measured frequency when the guess missed."""
    name = f"b{band}_t{code}"
    low, high = guess(corner, band)
    for tries in range(3):
        # rounded as the deck prints them, so the end check compares like with like
        stop = float(f"{(CYCLES + 8) / low:.4g}")
        step = float(f"{min(1 / (STEPS_PER_CYCLE * high), core.FREE_MAX_STEP):.4g}")
        data, step = attempt(corner, netlist, name, band, code, step, stop)
        rail = float(np.median(data["vring"][data["time"] > stop / 2]))
        result = oscillation(data["time"], data["t0"], data["t8"], rail)
        if result is None:
            return {"band": band, "code": code, "ok": False, "frequency": float("nan")}
        frequency = result["frequency"]
        steps = 1 / (frequency * step)
        cycles_after = (stop - result["start"]) * frequency
        if (steps >= STEPS_PER_CYCLE or step >= core.FREE_MAX_STEP * 0.999) and cycles_after >= CYCLES + 1:
            break
        low, high = frequency / 1.1, frequency * 1.05
    else:
        raise SimulationError(f"{name}: no run met {STEPS_PER_CYCLE} steps and {CYCLES} cycles")
    start, stop = result["window"]
    return {"band": band, "code": code, "ok": True, "frequency": frequency, "start": result["start"],
            "vring": waves.average(data["time"], data["vring"], start, stop),
            "current": -waves.average(data["time"], data["supply"], start, stop),
            "steps": steps}


def main():
    began = time.time()
    corner = spice.corner_from_env()
    netlist = spice.netlist_text(corner, extra=["ring.sp", "napec_core.sp"])
    runs = [(band, code) for band in range(BANDS) for code in CODES]
    workers = max(1, int(os.environ.get("RING_WORKERS", "2")))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda run: simulate(corner, netlist, *run), runs))
    table = {(row["band"], row["code"]): row for row in results}

    rows = ["band trim f_ghz start_ns vring_v supply_ua"]
    for row in results:
        if row["ok"]:
            rows.append(f"{row['band']} {row['code']} {row['frequency'] / 1e9:.4f} {row['start'] * 1e9:.2f} "
                        f"{row['vring']:.4f} {row['current'] * 1e6:.1f}")
        else:
            rows.append(f"{row['band']} {row['code']} no-oscillation")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    rows.append(f"bench time: wall {time.time() - began:.0f} s, ngspice cpu {children.ru_utime + children.ru_stime:.0f} s")
    (corner.folder / "ring_table.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows), file=sys.stderr)

    start_ok = all(row["ok"] for row in results)
    fmin = table[(BANDS - 1, 0)]["frequency"]
    fmax = table[(0, 1023)]["frequency"]
    spans = [(table[(band, 0)]["frequency"], table[(band, 1023)]["frequency"]) for band in range(BANDS)]
    overlap = band_overlap(spans) if np.all(np.isfinite(spans)) else float("nan")

    # a run that never started leaves its figures missing, which fails the bench after start_ok prints
    missing = []
    for name, value in (("fmin_ghz", fmin / 1e9), ("fmax_ghz", fmax / 1e9), ("overlap_pct", overlap)):
        if np.isfinite(value):
            spice.figure(name, value)
        else:
            missing.append(name)
    spice.figure("start_ok", 1.0 if start_ok else 0.0)
    if missing:
        raise SimulationError("no value for " + ", ".join(missing))

if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as exc:
        print(f"ring: {exc}", file=sys.stderr)
        sys.exit(1)
