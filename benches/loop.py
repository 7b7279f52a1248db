"""Closed loop on transistors with the real logic: warm start, a T/16 reference phase step, lock."""

import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from napec import core, cosim, detector, spice, waves  # noqa: E402

PRE_CYCLES = 24
POST_CYCLES = 48
HOLD_CYCLES = 32
# the loop measures slow tap edges and the lane loads, so it runs at 100 steps of the 4 GHz cycle
STEP = 2.5e-12
SEEDS = range(1, 9)


def log(text):
    print(text, file=sys.stderr, flush=True)


def loop_deck(corner, fref, band, trim, step=STEP):
    period = 1.0 / fref
    step_time = PRE_CYCLES * period
    stop = (PRE_CYCLES + POST_CYCLES) * period
    lines = [f"napec closed loop, band {band} trim {trim}, T/16 step at {step_time * 1e9:.2f} ns",
             spice.header_text(corner),
             spice.netlist_text(corner, extra=["ring.sp", "napec_core.sp"])]
    lines += core.supplies(corner.vdd)
    lines += core.reference_source(fref, corner.vdd, stop, step_time, period / 16)
    lines.append(f"Vrst rst_n 0 PWL(0 0 1n 0 {1e-9 + core.EDGE:.4e} {corner.vdd})")
    lines += cosim.logic_lines(corner.vdd, band, trim, force_oe=0b1111, warm=True)
    lines += core.lane_loads()
    lines.append(core.core_instance())
    lines.append(f".ic v(xcore.t0)={0.2 * corner.vdd} v(xcore.t8)={0.8 * corner.vdd}")
    # gear, because the precharged detector was tried under gear alone; stalls are retried at a smaller step
    lines.append(".options method=gear")
    lines.append(f".tran {step:.4e} {stop:.4e} 0 {step:.4e} uic")
    probes = ["v(xcore.refp)", "v(xcore.refn)", "v(xcore.t0)", "v(xcore.t8)", "v(ref_in)",
              "v(lane0)", "v(lane1)", "v(lane2)", "v(lane3)", "i(vvdd)"]
    probes += [f"v(trim{i})" for i in range(core.TRIM_BITS)]
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("run")
    lines.append("wrdata loop.txt " + " ".join(probes))
    lines.append(".endc")
    lines.append(".end")
    names = ["refp", "refn", "t0", "t8", "ref_in", "lane0", "lane1", "lane2", "lane3", "ivdd"]
    names += [f"trim{i}" for i in range(core.TRIM_BITS)]
    return "\n".join(lines) + "\n", stop, step_time, names


def trim_code(data, vdd, times):
    bits = [np.interp(times, data["time"], data[f"trim{i}"]) > vdd / 2 for i in range(core.TRIM_BITS)]
    return sum(bit.astype(int) << i for i, bit in enumerate(bits))


def analyse(data, corner, fref, step_time, stop, preset_trim):
    period = 1.0 / fref
    step = period / 16
    t = data["time"]
    ref_edges = waves.diff_crossings(t, data["refp"], data["refn"], "rise")
    tap_edges = waves.diff_crossings(t, data["t0"], data["t8"], "fall")
    ref_edges = ref_edges[(ref_edges > 4 * period) & (ref_edges < stop - period / 2)]
    phase = waves.delays(ref_edges, tap_edges, period)

    hold = ref_edges > stop - HOLD_CYCLES * period
    if np.count_nonzero(hold) < HOLD_CYCLES - 1:
        raise spice.SimulationError("too few reference edges in the hold window")
    final = float(np.mean(phase[hold]))

    after = ref_edges > step_time
    settle = waves.settling_time(ref_edges[after], phase[after] - final, 0.1 * step)
    settled = settle is not None and settle < stop - HOLD_CYCLES * period
    log(f"phase before step {np.mean(phase[(ref_edges > step_time - 8 * period) & ~after]) * 1e12:.2f} ps, "
        f"after {final * 1e12:.2f} ps, settled "
        + (f"{(settle - step_time) * 1e9:.2f} ns after the step" if settle is not None else "never"))

    # the logic drives its reset code until warm start loads the preset, so movement counts from the step
    codes = trim_code(data, corner.vdd, ref_edges[after])
    moved = int(np.max(np.abs(codes - codes[0])))
    log(f"trim from the step: {int(codes[0])}, range {int(codes.min())} to {int(codes.max())}, preset {preset_trim}")

    # the last sample can fall a rounding short of the stop time
    stop = min(stop, float(t[-1]))
    start = stop - HOLD_CYCLES * period
    toggles = []
    for k in range(4):
        rises = waves.crossings(t, data[f"lane{k}"], corner.vdd / 2, "rise")
        toggles.append(int(np.count_nonzero(rises > start)))
    log(f"lane rising edges in the hold window: {toggles}")
    all_toggle = min(toggles) >= 4 * HOLD_CYCLES - 2

    locked = int(settled and moved <= 2 and all_toggle)
    power = -waves.average(t, data["ivdd"], start, stop) * corner.vdd

    pin_edges = waves.crossings(t, data["ref_in"], corner.vdd / 2, "rise")
    lane0 = waves.crossings(t, data["lane0"], corner.vdd / 2, "rise")
    pin_edges = pin_edges[(pin_edges > start) & (pin_edges < stop - period)]
    delay = []
    for edge in pin_edges:
        later = lane0[lane0 > edge]
        if later.size == 0:
            raise spice.SimulationError("phase 0 has no edge after a reference edge")
        delay.append(later[0] - edge)
    return {
        "locked": locked,
        "phase_ps": abs(final) * 1e12,
        "power_mw": power * 1e3,
        "ref_to_p0_ps": float(np.mean(delay)) * 1e12,
    }


def main():
    began = time.time()
    corner = spice.corner_from_env()
    fref = corner.condition("fref_ghz") * 1e9
    folder = corner.folder

    band, trim = core.preset_codes(corner, fref, folder, log)
    log(f"preset: band {band}, trim {trim}")

    deck, stop, step_time, names = loop_deck(corner, fref, band, trim)
    log_text, _ = core.run_stepped(folder / "loop", "loop", lambda step: loop_deck(corner, fref, band, trim, step)[:2],
                                   [STEP, 0.9 * STEP, 0.8 * STEP], log)
    cosim.check_log(log_text)
    data = spice.read_wrdata(folder / "loop" / "loop.txt", names)
    spice.require_end(data, stop, "loop")
    result = analyse(data, corner, fref, step_time, stop, trim)

    offsets = [detector.detector_offset_ps(corner, seed, folder / f"detector_{seed}") for seed in SEEDS]
    log("detector offsets (ps): " + " ".join(f"{value:.2f}" for value in offsets))
    worst = max(abs(value) for value in offsets)

    spice.figure("locked", result["locked"])
    spice.figure("static_err_ps", result["phase_ps"] + worst)
    spice.figure("power_mw", result["power_mw"])
    spice.figure("ref_to_p0_ps", result["ref_to_p0_ps"])
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"bench time: wall {time.time() - began:.0f} s, ngspice cpu {children.ru_utime + children.ru_stime:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasurementError, cosim.CosimError) as error:
        log(f"loop: {error}")
        sys.exit(1)
