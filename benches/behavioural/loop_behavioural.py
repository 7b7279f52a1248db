"""Closed loop on behavioural blocks around the real logic in d_cosim."""

import argparse
import math
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from napec import cosim, spice, waves  # noqa: E402

BLOCKS = ["refbuf.sp", "osc.sp", "div4.sp", "bbpd.sp"]
EDGE = 25e-12
EDGE_POINTS = 16
REF_OHMS = 100
TRIM_MID = 512
TRIM_CODES = 1024
TRIM_BITS = 10
BANDS = 8
HOLD_CYCLES = 32
SETTLE_BAND = 0.1

# accumulator step of the logic in warm start, in trim codes a decision
TRACK_GAIN = 5 / 256
DECISION_CYCLES = 4


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Ring:
    fc: float = 1.6e9
    ratio: float = 1.182
    gain: float = 0.25
    flock: float = 30e6
    tbuf: float = 10e-12

    def frequency(self, band, trim):
        if not 0 <= band < BANDS or not 0 <= trim < TRIM_CODES:
            raise ValueError(f"band {band} or trim {trim} out of range")
        return self.fc * self.ratio ** -band * (1 + self.gain * (trim - TRIM_MID) / TRIM_CODES)

    def step(self, band):
        """Frequency of one trim step in a band."""
        return self.fc * self.ratio ** -band * self.gain / TRIM_CODES

    def codes(self, fref, offset):
        """Band nearest fref at mid trim, and the trim offset whole steps below the code that hits fref."""
        band = min(range(BANDS), key=lambda b: abs(math.log(self.frequency(b, TRIM_MID) / fref)))
        centre = TRIM_MID + (fref / self.frequency(band, TRIM_MID) - 1) * TRIM_CODES / self.gain
        trim = round(centre) - offset
        if not 0 <= trim < TRIM_CODES:
            raise LoopError(f"{fref / 1e9:.4f} GHz needs trim {trim} in band {band}")
        return band, trim, centre - trim

    def parameters(self):
        return (f"fc={self.fc:.6g} ratio={self.ratio:.6g} gain={self.gain:.6g} "
                f"flock={self.flock:.6g} tbuf={self.tbuf:.6g}")


def reference_edges(fref, stop, phase_step_at=None, phase_step=0.0, frequency_step_at=None, fref_after=None):
    """Middle times of the reference's edges and whether each rises.

    The first rise is at a quarter period. After phase_step_at every edge is late by phase_step,
    and from frequency_step_at on the reference runs at fref_after with its phase continuous.
    """
    if fref <= 0 or (fref_after is not None and fref_after <= 0):
        raise ValueError("reference frequency must be positive")
    after = fref if fref_after is None else fref_after
    switch = math.inf if frequency_step_at is None else frequency_step_at
    cycles_at_switch = switch * fref
    times, rising = [], []
    n = 0
    while True:
        cycles = 0.25 + n / 2
        if cycles <= cycles_at_switch:
            time = cycles / fref
        else:
            time = switch + (cycles - cycles_at_switch) / after
        if phase_step_at is not None and time >= phase_step_at:
            time += phase_step
        if time > stop:
            break
        times.append(time)
        rising.append(n % 2 == 0)
        n += 1
    return np.array(times), np.array(rising)


def reference_source(times, rising, vdd):
    """PWL through 100 ohm with 25 ps edges.

    Every sixteenth of a rising edge is a PWL point, and so a breakpoint, because the behavioural samplers
    hold their input at the middle of the edge only as well as the time steps resolve it. With a point
    every quarter, the detector split 0.7 ps from the tap crossing at a 20 ps step.
    """
    points = [(0.0, 0.0)]
    for time, up in zip(times, rising):
        if up:
            points += [(time + k * EDGE / EDGE_POINTS, vdd * (k + EDGE_POINTS / 2) / EDGE_POINTS)
                       for k in range(-EDGE_POINTS // 2, EDGE_POINTS // 2 + 1)]
        else:
            points += [(time - EDGE / 2, vdd), (time + EDGE / 2, 0.0)]
    text = " ".join(f"{t:.9e} {v:.6g}" for t, v in points)
    return [f"Vref ref_src 0 PWL({text})", f"Rref ref_src ref_in {REF_OHMS}"]


PROBES = ["refp", "refn", "t0", "t8", "inj_en"] + [f"trim{i}" for i in range(TRIM_BITS)]


def loop_deck(ring, fref, vdd, band, trim, stop, edges, title):
    step = 1 / (50 * fref)
    lines = [title]
    lines += [f".include {HERE / block}" for block in BLOCKS]
    lines += [f"Vvdd vdd 0 {vdd}"]
    lines += reference_source(*edges, vdd)
    lines += [
        "Xbuf ref_in refp refn vdd 0 refbuf_behav",
        "Xosc refp refn inj_en " + " ".join(f"band{i}" for i in range(7)) + " "
        + " ".join(f"trim{i}" for i in range(TRIM_BITS)) + " t0 t8 b0 vdd 0 osc_behav " + ring.parameters() + f" fref={fref:.6g}",
        "Xringdiv b0 clk4 vdd 0 div4_behav",
        "Xrefdiv refp ref4 vdd 0 div4_behav",
        "Xbbpd t0 t8 refp decision vdd 0 bbpd_behav",
        "Xretime decision clk4 bb vdd 0 retime_behav",
        f"Vrst rst_n 0 PWL(0 0 1n 0 1.025n {vdd})",
    ]
    lines += cosim.logic_lines(vdd, band, trim, force_oe=0b1111, warm=True)
    lines += [
        ".options method=trap",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata loop.txt " + " ".join(f"v({name})" for name in PROBES),
        "rusage time tranpoints",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trim_codes(data, vdd, times):
    """Trim code at each of times; a bit caught between the rails is an error."""
    code = np.zeros(len(times), dtype=int)
    for i in range(TRIM_BITS):
        level = np.interp(times, data["time"], data[f"trim{i}"]) / vdd
        if np.any((level > 0.2) & (level < 0.8)):
            raise LoopError(f"trim{i} is sampled between the rails")
        code += (level > 0.5).astype(int) << i
    return code


def tap_phase(data, period, after=None):
    """Reference rising crossings and the time from each to tap 0's falling crossing, for the
    reference edges after the time given, if one is. A ring pulled in from an arbitrary phase can
    leave a reference edge with no tap edge within half a period, so a run's judged window is read
    on its own."""
    t = data["time"]
    references = waves.diff_crossings(t, data["refp"], data["refn"], "rise")
    taps = waves.diff_crossings(t, data["t0"], data["t8"], "fall")
    if taps.size == 0:
        raise LoopError("no tap edges")
    references = references[(references > taps[0]) & (references < taps[-1])]
    if after is not None:
        references = references[references > after]
    if references.size < 2:
        raise LoopError("too few reference edges between tap edges")
    return references, waves.delays(references, taps, period)


def judge_step(edges, phase, codes, step_at, step, stop, period):
    """Settling and lock after a phase step, from the per-cycle phase and trim series."""
    edges, phase, codes = (np.asarray(x, dtype=float) for x in (edges, phase, codes))
    if not (edges.size == phase.size == codes.size) or edges.size == 0:
        raise LoopError("edge, phase and trim series differ in length or are empty")
    hold = edges > stop - HOLD_CYCLES * period
    before = (edges < step_at) & (edges > step_at - HOLD_CYCLES * period)
    if np.count_nonzero(hold) < HOLD_CYCLES - 1 or np.count_nonzero(before) < HOLD_CYCLES - 1:
        raise LoopError("too few reference edges before the step or in the hold window")
    final = float(np.mean(phase[hold]))
    after = edges > step_at
    settle = waves.settling_time(edges[after], phase[after] - final, SETTLE_BAND * abs(step))
    settled = settle is not None and settle < stop - HOLD_CYCLES * period
    at_step = codes[np.nonzero(after)[0][0] - 1]
    moved = int(np.max(np.abs(codes[after] - at_step)))
    return {
        "phase_before_ps": float(np.mean(phase[before])) * 1e12,
        "phase_after_ps": final * 1e12,
        "settle_ns": (settle - step_at) * 1e9 if settle is not None else None,
        "trim_at_step": int(at_step),
        "trim_moved": moved,
        "locked": int(settled and moved <= 2),
    }


def judge_frequency_step(edges, codes, step_at, stop, period):
    """Trim change after a reference frequency step, its 10 to 90% rise and its slope."""
    edges, codes = np.asarray(edges, dtype=float), np.asarray(codes, dtype=float)
    if edges.size != codes.size or edges.size == 0:
        raise LoopError("edge and trim series differ in length or are empty")
    window = 200 * period
    before = (edges < step_at) & (edges > step_at - window)
    final = edges > stop - window
    if np.count_nonzero(before) < 100 or np.count_nonzero(final) < 100:
        raise LoopError("too few reference edges before the step or at the end")
    start, end = float(np.mean(codes[before])), float(np.mean(codes[final]))
    change = end - start
    after = edges > step_at
    times = []
    for fraction in (0.1, 0.9):
        level = start + fraction * change
        reached = np.nonzero(after & ((codes - level) * np.sign(change) >= 0))[0]
        if change == 0 or reached.size == 0:
            raise LoopError("the trim never moves after the frequency step")
        times.append(edges[reached[0]])
    rise = times[1] - times[0]

    # slew from the first arrival at each code clear of the dither at both ends
    direction = np.sign(change)
    levels = [level for level in range(math.floor(min(start, end)), math.ceil(max(start, end)) + 1)
              if (level - start) * direction > 1 and (end - level) * direction > 0]
    if len(levels) < 2:
        raise LoopError("the trim moves by too few codes to time its slew")
    arrivals = [edges[np.nonzero(after & ((codes - level) * direction >= 0))[0][0]] for level in levels]
    slope = (levels[-1] - levels[0]) / (arrivals[-1] - arrivals[0]) / 1e6
    return {
        "trim_before": start,
        "trim_after": end,
        "change": change,
        "rise_us": rise * 1e6,
        "slope_per_us": float(slope),
        "bandwidth_mhz": 0.35 / rise / 1e6,
    }


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_loop(fref, mode, folder, vdd=0.7, offset=3, ring=None, step_at=1.2e-6):
    """One closed-loop run, phase step (mode 'phase') or frequency step (mode 'frequency').

    The step comes once the trim has had time to walk the preset offset to the centre.
    """
    ring = ring or Ring(flock=0.03 * fref)
    period = 1 / fref
    band, trim, off = ring.codes(fref, offset)
    if mode == "phase":
        step = period / 16
        stop = step_at + 200 * period
        edges = reference_edges(fref, stop, phase_step_at=step_at, phase_step=step)
    elif mode == "frequency":
        fref_after = fref + 4 * ring.step(band)
        stop = step_at + 2.2e-6
        edges = reference_edges(fref, stop, frequency_step_at=step_at, fref_after=fref_after)
    else:
        raise ValueError(f"mode must be phase or frequency, not {mode!r}")

    title = f"napec behavioural loop, {fref / 1e9:.3f} GHz, band {band} trim {trim}, {mode} step"
    deck = loop_deck(ring, fref, vdd, band, trim, stop, edges, title)
    before = cpu_seconds()
    cosim.check_log(spice.run(folder, "loop", deck, stop))
    cpu = cpu_seconds() - before
    data = spice.read_wrdata(Path(folder) / "loop.txt", PROBES)
    spice.require_end(data, stop, "loop")

    injecting = waves.crossings(data["time"], data["inj_en"], vdd / 2, "rise")
    if injecting.size == 0:
        raise LoopError("injection is never enabled")
    references, phase = tap_phase(data, period)
    keep = references > injecting[0] + 20 * period
    references, phase = references[keep], phase[keep]
    codes = trim_codes(data, vdd, references)
    result = {"fref_ghz": fref / 1e9, "band": band, "trim_preset": trim, "offset_steps": off,
              "cpu_s": cpu, "simulated_us": stop * 1e6, "cpu_s_per_us": cpu / (stop * 1e6),
              "edges": references, "phase": phase, "trim": codes}
    table = np.column_stack([references * 1e6, phase * 1e12, codes])
    np.savetxt(Path(folder) / "cycles.csv", table, fmt=["%.6f", "%.3f", "%d"], delimiter=",",
               header="reference_edge_us,tap_phase_ps,trim", comments="")
    if mode == "phase":
        result.update(judge_step(references, phase, codes, step_at, step, stop, period))
    else:
        result.update(judge_frequency_step(references, codes, step_at, stop, period))
        result["expected_slope_per_us"] = TRACK_GAIN / (DECISION_CYCLES * period) / 1e6
    return result


def trim_history(result, every=100e-9):
    """Trim code at the first reference edge of each interval."""
    rows = []
    edges, codes = result["edges"], result["trim"]
    for mark in np.arange(math.ceil(edges[0] / every) * every, edges[-1], every):
        index = np.searchsorted(edges, mark)
        rows.append((edges[index] * 1e6, int(codes[index])))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fref", type=float, nargs="+", default=[0.8, 1.0], help="GHz")
    parser.add_argument("--mode", choices=["phase", "frequency"], nargs="+", default=["phase", "frequency"])
    parser.add_argument("--folder", type=Path, default=Path("/tmp/behav/loop"))
    args = parser.parse_args()

    for mode in args.mode:
        for fref in args.fref:
            folder = args.folder / f"{mode}_{fref:.3f}"
            result = run_loop(fref * 1e9, mode, folder)
            print(f"{mode} step at {fref:.3f} GHz: band {result['band']}, trim {result['trim_preset']} "
                  f"({result['offset_steps']:.2f} steps below), "
                  f"{result['cpu_s']:.1f} s CPU for {result['simulated_us']:.2f} us "
                  f"({result['cpu_s_per_us']:.1f} s/us)")
            if mode == "phase":
                settle = result["settle_ns"]
                print(f"  phase before {result['phase_before_ps']:.2f} ps, after {result['phase_after_ps']:.2f} ps, "
                      f"settled {settle:.2f} ns after the step" if settle is not None else "  never settled")
                print(f"  trim at step {result['trim_at_step']}, moved {result['trim_moved']}, "
                      f"locked {result['locked']}")
            else:
                print(f"  trim {result['trim_before']:.2f} to {result['trim_after']:.2f}, "
                      f"10-90% {result['rise_us']:.3f} us, bandwidth {result['bandwidth_mhz']:.3f} MHz, "
                      f"slope {result['slope_per_us']:.2f} steps/us "
                      f"(tracking gain {result['expected_slope_per_us']:.2f})")
            print("  trim: " + " ".join(f"{time:.1f}:{code}" for time, code in trim_history(result)))
            print(f"  phase and trim each reference cycle in {folder / 'cycles.csv'}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, spice.SimulationError, waves.MeasurementError, cosim.CosimError) as error:
        print(f"loop_behavioural: {error}", file=sys.stderr)
        sys.exit(1)
