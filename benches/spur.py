"""Reference spur, lane spacing and duty of napec_core at one reference and one mismatch seed."""

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
import ring  # noqa: E402
from napec import closed_loop, core, detector, injection, lanes, ringdeck, spice, waves  # noqa: E402
from napec import spur as cuts  # noqa: E402
from napec.closed_loop import LoopError  # noqa: E402

# sign-off runs the sixteen cases of this bench at once, so each case runs its decks one at a time
PARALLEL = 1
# A seed moved vring 15 mV above its planning guess (ss, 0.8 GHz, seed 2), and the operating point
# with the taps held failed from the guess and 8 mV below it, so starts go up to 16 mV above it.
START_OFFSETS = (0.0, 0.008, -0.008, 0.016)
# At ss, 0.8 GHz and seed 2 no running start found an operating point in band 5, so the ring bench's
# quiet start follows the guess, and its alternating start comes last.
BAND_TRIES = 3
# The scaled line is drawn through one fit, and at ss, 0.8 GHz and seed 2 it put fref at trim 32 of a
# band whose trim 0 ran 1.2% above fref, so a fit must place fref this far inside its band's ends.
BAND_MARGIN = 96
STEP = loop.STEP
# least codes between the two fits of the trim line, about 0.5% of fref
LINE_CODES = 24
# The fits only place the split run, so they are read after the loop bench's span settling: vring lies
# within about 2 mV of its level there, about 0.5% in frequency and well inside the lock range.
FIT_SETTLE = loop.SPAN_SETTLE
FIT_CYCLES = loop.SPAN_CYCLES
PULL_IN_CYCLES = 8
# The seed's split lay 9.3 ps above the tap-only cut's settled phase at the ring-only fits' zero
# detuning (ss, 1.0 GHz, seed 1), past the loop bench's 5 ps displacements, so single edges are
# displaced every 2 ps out to 15 ps, in alternating sign.
DISPLACEMENTS = tuple(sign * value * 1e-12 for value in range(15, 0, -2) for sign in (1, -1))
JUDGED_CYCLES = 4
# The slope run moves from the split run's code towards the split on this slope (ss, 1.0 GHz, seed 1),
# by at least and at most these codes, and the whole core continues its state.
PLANNED_SLOPE = -0.45e-12
SLOPE_CODES = (4, 40)
# The whole core continues the slope run's state within a code of its trim. The output path starts at
# zero and settles within a cycle, and the injection pulls in a code's move within about three.
SETTLE_CYCLES = 3
FFT_PERIODS = lanes.LINE_PERIODS

TAP_PROBES = [("refp", "v(xcore.refp)"), ("refn", "v(xcore.refn)"), ("t0", "v(xcore.t0)"), ("t8", "v(xcore.t8)"),
              ("bbq", "v(xcore.bbq)"), ("vring", "v(xcore.vring)")]
WHOLE_PROBES = TAP_PROBES + [("ref_in", "v(ref_in)"), ("t4", "v(xcore.t4)"), ("t12", "v(xcore.t12)")]
WHOLE_PROBES += [(f"ph{k}", f"v(ph{k})") for k in range(lanes.LANES)]
WHOLE_PROBES += [(f"lane{k}", f"v(lane{k})") for k in range(lanes.LANES)]

log = spice.note
ERRORS = (LoopError, spice.SimulationError, waves.MeasurementError)


def seeded_head(corner, seed, title, kind):
    netlist = spice.netlist_text(corner, mismatch=True, extra=["ring.sp"])
    return [title, spice.header_text(corner, seed=seed), netlist, cuts.cut_text(kind)]


def control(name, probes):
    return [".control", "set wr_singlescale", "run", f"wrdata {name}.txt " + " ".join(probe for _, probe in probes),
            f"write {loop.STATE_FILE}", loop.RUSAGE, ".endc", ".end"]


def read_run(folder, name, probes, stop):
    data = spice.read_wrdata(folder / f"{name}.txt", [key for key, _ in probes])
    spice.require_end(data, stop, name)
    state, end = loop.take_state(folder)
    return data, state, end


# band and trim placement

def seeded_bias(corner, seed, folder, costs):
    """vbp of the seed's bias block, from an operating point of the core's instances up to it.

    The fits hold vbp at this value. Held at the nominal bias block's, it relaxed through the bias
    filter for the whole chain of runs, and vring fell 0.04 mV a ns with it (ss, 1.0 GHz, seed 1).
    """
    lines = seeded_head(corner, seed, f"seeded bias operating point, seed {seed}", "bias")
    lines += [f"Vvdd vdd 0 {corner.vdd}", "Vvss vss 0 0", f"Ibias ibias 0 {loop.BIAS_SINK}", "Vref ref_src 0 0",
              f"Rref ref_src ref_in {core.REF_OHMS}", "Vinj inj_en 0 0", cuts.instance("bias"),
              ".control", "op", "print v(xcore.vbp)", loop.RUSAGE, ".endc", ".end"]
    began = time.time()
    text = spice.run(folder / "bias_seeded", "bias", "\n".join(lines) + "\n", 0)
    loop.note_cost(costs, "bias_seeded", text, began)
    match = re.search(r"^v\(xcore\.vbp\)\s*=\s*(\S+)", text, re.MULTILINE)
    if match is None:
        raise LoopError("seeded bias operating point: no vbp in the log")
    vbp = float(match.group(1))
    if not 0 < vbp < corner.vdd:
        raise LoopError(f"seeded bias operating point: vbp {vbp:.4f} V is outside the rails")
    return vbp


def expected_line(corner, band, scale=1.0):
    """Frequency at trim 0 and the gain a code of the ring bench's expected trim line, scaled."""
    low, high = (scale * ring.expected_frequency(corner, band, code) for code in (0, ringdeck.TOP))
    return low, (high - low) / ringdeck.TOP


def placement(corner, fref, scale=1.0):
    """The band whose expected trim line, scaled, meets fref nearest mid trim, the code it meets fref at
    and the gain a code there."""
    best = None
    for band in range(ring.BANDS):
        low, gain = expected_line(corner, band, scale)
        code = (fref - low) / gain
        if 0 <= code <= ringdeck.TOP and (best is None or abs(code - core.TRIM_MID) < abs(best[1] - core.TRIM_MID)):
            best = (band, code, gain)
    if best is None:
        raise LoopError(f"no band is expected to hold {fref / 1e9:.4f} GHz")
    return best


def placed_fit(corner, seed, fref, vbp, folder, costs):
    """A ring-only fit in the band that holds fref, its band and the expected gain scaled to it.

    A seed can move the ring by about a band (10.7% fast at ss, 0.8 GHz, seed 2), so a fit whose
    scaled line puts fref outside its band's trim range is repeated in the band that the scaled
    lines choose.
    """
    scale, tried, vring = 1.0, [], None
    for _ in range(BAND_TRIES):
        band, estimate, gain = placement(corner, fref, scale)
        if band in tried:
            break
        tried.append(band)
        log(f"seed {seed}: band {band}, the ring bench's expected trim line" + (f" scaled by {scale:.4f}" if tried[1:] else "")
            + f" meets fref at trim {estimate:.1f}, {gain / 1e6:.4f} MHz a code")
        fit = fit_run(corner, seed, fref, band, int(round(estimate)), vbp, folder, costs, vring=vring)
        vring = fit["vring"]
        low, unscaled = expected_line(corner, band)
        scale = fit["frequency"] / (low + unscaled * fit["trim"])
        gain = unscaled * scale
        moved = int(round(fit["trim"] + (fref - fit["frequency"]) / gain))
        if BAND_MARGIN <= moved <= ringdeck.TOP - BAND_MARGIN:
            return fit, band, gain, moved
        log(f"{100 * (scale - 1):+.2f}% against the expected line puts fref at trim {moved}, too near an end of "
            f"band {band}")
    raise LoopError(f"no band holds {fref / 1e9:.4f} GHz inside its trim range after fits in bands "
                    + ", ".join(str(band) for band in tried))


def stepped_fit(folder, make, steps):
    """A fit at its first step, and at the next when ngspice stops short in the transient.

    A failed operating point stops the run whatever the step, after about 50 s of source stepping
    (ss, band 4), so it is not repeated at another step.
    """
    for index, step in enumerate(steps):
        deck, stop = make(step)
        try:
            return spice.run(folder, "ring", deck, stop)
        except spice.SimulationError:
            text = (folder / "ring.log").read_text().lower() if (folder / "ring.log").exists() else ""
            if loop.no_operating_point(folder) or "timestep too small" not in text or index == len(steps) - 1:
                raise
            log(f"{folder.name}: timestep too small at a {step * 1e12:.3g} ps step, repeated at {steps[index + 1] * 1e12:.3g} ps")
    raise spice.SimulationError(f"{folder.name}: no step given")


def fit_run(corner, seed, fref, band, code, vbp, folder, costs, previous=None, vring=None):
    """Free-running frequency of the seed's ring-only cut at one band and code, from an operating point
    with vbp, vring and the taps held and read after the span settling, or continuing a previous fit's
    state with the trim DAC's inner nodes left to the operating point. vring, when given, is the first
    start, ahead of the planning guess and the starts about it."""
    name = f"fit_b{band}_t{code}"
    probes = [("t0", "v(xcore.t0)"), ("t8", "v(xcore.t8)"), ("vring", "v(xcore.vring)")]
    guess = loop.vring_guess(corner, code)
    starts = ([] if vring is None else [("running", vring)]) + [("running", guess), ("quiet", guess)]
    starts += [("running", guess + offset) for offset in START_OFFSETS[1:]] + [("latched", guess)]
    if previous is not None:
        starts = starts[:1]
        held = {node: value for node, value in previous["state"].items()
                if not loop.DRIVEN.match(node) and not node.startswith(solved_nodes(previous["trim"], code))}
    for index, (taps, vring) in enumerate(starts):
        # a ring that starts from still taps settles about as much longer as the ring bench's first runs do
        settle = FIT_SETTLE / 4 if previous is not None else FIT_SETTLE if taps == "running" else 2 * FIT_SETTLE
        stop = spice.deck_stop(settle + (FIT_CYCLES + 2) * loop.FIT_SLOW / fref)

        def make(step):
            lines = seeded_head(corner, seed, f"seeded ring-only napec_core, seed {seed}, band {band} trim {code}", "ring")
            lines += [f"Vvdd vdd 0 {corner.vdd}", "Vvss vss 0 0", f"Ibias ibias 0 {loop.BIAS_SINK}",
                      "Vref ref_src 0 0", f"Rref ref_src ref_in {core.REF_OHMS}"]
            lines += core.constant_codes(band, code, 0, 0, corner.vdd) + ringdeck.tie_unused()
            lines += [cuts.instance("ring")]
            if previous is None:
                lines += ringdeck.initial_state(taps, vbp, vring, vdd=corner.vdd)
            else:
                lines += ringdeck.continued_state(held)
            lines += [".option method=trap", f".tran {step:.4g} {spice.time_text(stop)} 0 {step:.4g}"]
            return "\n".join(lines + control("ring", probes)) + "\n", stop

        began = time.time()
        try:
            text = stepped_fit(folder / name, make, loop.FIT_STEPS[corner.process])
            break
        except spice.SimulationError:
            loop.note_cost(costs, f"{name}, failed", (folder / name / "ring.log").read_text(), began)
            if index == len(starts) - 1 or not loop.no_operating_point(folder / name):
                raise
            log(f"{name}: no operating point from the {taps} taps and vring {vring:.4f} V, repeated from the "
                f"{starts[index + 1][0]} taps and {starts[index + 1][1]:.4f} V")
    loop.note_cost(costs, name, text, began)
    data, state, end = read_run(folder / name, "ring", probes, stop)
    falls = waves.diff_crossings(data["time"], data["t0"], data["t8"], "fall")
    measured = falls[falls > settle]
    if measured.size < FIT_CYCLES + 1:
        raise LoopError(f"{name}: {measured.size} tap edges after {settle * 1e9:.2f} ns, the ring does not "
                        "oscillate near fref")
    frequency = waves.frequency(measured, measured.size - 1)
    level = waves.average(data["time"], data["vring"], float(measured[0]), float(measured[-1]))
    log(f"{name}: {frequency / 1e9:.5f} GHz over {measured.size - 1} cycles ({100 * (frequency / fref - 1):+.3f}% "
        f"from fref), vring {level:.4f} V" + (f", continuing trim {previous['trim']}" if previous else ""))
    return {"band": band, "trim": code, "frequency": frequency, "vring": level, "state": state,
            "last_fall": float(measured[-1]) - end}


# injected runs

def injected_deck(corner, seed, kind, band, trim, crossings, buffer, stop, state, nodes, solved, probes, step,
                  enable=None):
    """A seeded cut at constant codes, continuing a state, injected by reference crossings at refp and
    refn. enable turns injection on at that time; without it injection is on from the start."""
    period = 1 / corner.fref
    lines = seeded_head(corner, seed, f"seeded napec_core ({kind}), seed {seed}, band {band} trim {trim}", kind)
    if kind == "taps":
        nodes, state = loop.tap_only_nodes(nodes), loop.tap_only_state(state)
    lines += loop.warm_start(corner.vdd, state, loop.code_levels(corner.vdd, band, trim, int(enable is None), 1),
                             nodes, solved)
    lines += loop.reference_pwl([crossing - buffer for crossing in crossings], period, corner.vdd, stop)
    codes = core.constant_codes(band, trim, 1, 1, corner.vdd)
    if enable is not None:
        codes = [line for line in codes if not line.startswith("Vinj ")]
        codes.append(f"Vinj inj_en 0 PWL(0 0 {enable:.4e} 0 {enable + core.EDGE:.4e} {corner.vdd})")
    lines += codes
    if kind == "whole":
        lines += core.lane_loads()
    lines += [cuts.instance(kind), ".options method=trap", f".tran {step:.4e} {spice.time_text(stop)} 0 {step:.4e}"]
    return "\n".join(lines + control("loop", probes)) + "\n"


def solved_nodes(state_code, code):
    """The trim DAC's inner nodes are left to the operating point when a run continues another code's state."""
    return ("xcore.xtrimdac.",) if state_code != code else ()


def tap_run(corner, seed, band, code, start, buffer, nodes, folder, costs, split):
    """The seeded tap-only cut injected at one code: pull-in, judged cycles and, for the split, single
    displaced edges, then one edge on the grid to end on. It starts from a fit's state with the first
    reference crossing on the ring's tap 0 edge, or continues an injected run's state and grid."""
    period = 1 / corner.fref
    if "next" in start:
        first, enable = start["next"], None
    else:
        first = loop.first_fall(start, period)
        enable = first - buffer - period / 2
    count = PULL_IN_CYCLES + JUDGED_CYCLES
    displacements = DISPLACEMENTS if split else ()
    crossings = injection.displaced_rises(first, period, count, displacements)
    crossings.append(first + (count + len(displacements)) * period)
    stop = spice.deck_stop(crossings[-1] + 0.75 * period, 10)
    name = f"taps_t{code}"
    began = time.time()

    def make(step):
        return injected_deck(corner, seed, "taps", band, code, crossings, buffer, stop, start["state"], nodes,
                             solved_nodes(start["trim"], code), TAP_PROBES, step, enable=enable), stop

    text, _ = core.run_stepped(folder / name, "loop", make, loop.steps_from(STEP), log)
    loop.note_cost(costs, name, text, began)
    data, state, end = read_run(folder / name, "loop", TAP_PROBES, stop)
    t = data["time"]
    edges, phase = closed_loop.tap_phase(t, data["refp"], data["refn"], data["t0"], data["t8"], period,
                                         first - period / 4, stop)
    if edges.size != len(crossings):
        raise LoopError(f"{name}: {edges.size} reference crossings for {len(crossings)} edges")
    judged = phase[PULL_IN_CYCLES:count]
    slips = closed_loop.slips(phase, period)
    log(f"{name}: phase " + " ".join(f"{value * 1e12:.2f}" for value in phase) + " ps")
    if slips:
        raise LoopError(f"{name}: " + "; ".join(slips))
    for fault in injection.drift_faults(judged):
        log(f"{name}: {fault}")
    result = {"trim": code, "phase": float(np.mean(judged)), "state": state,
              "next": crossings[-1] + period - end}
    if split:
        decisions = detector.read_decisions(t, data["bbq"], edges[:-1] + detector.DECIDE_AT * period, corner.vdd)
        log(f"{name}: decisions " + "".join(str(value) for value in decisions))
        result["split"] = injection.split_phase(phase[1:-1], decisions[1:])
        log(f"{name}: the core's decisions split at {result['split'] * 1e12:.2f} ps")
    log(f"{name}: settled {result['phase'] * 1e12:.2f} ps over {JUDGED_CYCLES} judged cycles")
    return result


def whole_run(corner, seed, band, code, start, buffer, nodes, folder, costs):
    """The seeded whole core at one code on its lane loads, continuing a tap-only run's state, with the
    lane figures over FFT_PERIODS reference periods after SETTLE_CYCLES."""
    period = 1 / corner.fref
    crossings = [start["next"] + n * period for n in range(SETTLE_CYCLES + FFT_PERIODS + 1)]
    window = (crossings[SETTLE_CYCLES], crossings[SETTLE_CYCLES] + FFT_PERIODS * period)
    stop = spice.deck_stop(window[1] + period / 8, 10)
    name = f"whole_t{code}"
    began = time.time()

    def make(step):
        return injected_deck(corner, seed, "whole", band, code, crossings, buffer, stop, start["state"], nodes,
                             solved_nodes(start["trim"], code), WHOLE_PROBES, step), stop

    text, _ = core.run_stepped(folder / name, "loop", make, loop.steps_from(STEP), log)
    loop.note_cost(costs, name, text, began)
    data, _, _ = read_run(folder / name, "loop", WHOLE_PROBES, stop)
    t = data["time"]
    edges, phase = closed_loop.tap_phase(t, data["refp"], data["refn"], data["t0"], data["t8"], period,
                                         crossings[0] - period / 4, stop)
    inside = (edges >= window[0] - period / 4) & (edges < window[1] - period / 4)
    spread = float(np.ptp(phase[inside]))
    loads = [data[f"lane{k}"] for k in range(lanes.LANES)]
    level = corner.vdd / 2
    faults = closed_loop.toggle_faults(t, loads, level, window[0], window[1], period)
    if faults:
        raise LoopError(f"{name}: " + "; ".join(faults))
    spacing, lane = lanes.spacing_error(t, loads, level, *window)
    narrowest, widest, output = lanes.high_pulses(t, loads, level, *window)
    line, line_lane, harmonic = lanes.worst_window_line(t, loads, corner.fref, *window)
    means = lanes.duties(t, loads, level, *window)
    log(f"{name}: phase " + " ".join(f"{value * 1e12:.2f}" for value in phase) + " ps, over the window "
        f"{np.mean(phase[inside]) * 1e12:.2f} ps mean, spread {spread * 1e12:.2f} ps")
    log(f"{name}: worst line {line:.2f} dBc at {harmonic}·fref (lane {line_lane}), settled spread "
        f"{spread * 1e12:.2f} ps; spacing {spacing * 1e12:+.2f} ps off a quarter output period of "
        f"{output * 1e12:.2f} ps (lane {lane} to lane {(lane + 1) % lanes.LANES}); narrowest pulse "
        f"{100 * narrowest[0]:.2f}% (lane {narrowest[1]}), widest {100 * widest[0]:.2f}% (lane {widest[1]}); lane "
        "means " + " ".join(f"{100 * value:.1f}" for value in means) + "%")
    return {"trim": code, "spur_dbc": line, "spacing_err_ps": abs(spacing) * 1e12,
            "duty_min_pct": 100 * narrowest[0], "duty_max_pct": 100 * widest[0], "spread": spread,
            "phase": float(np.mean(phase[inside]))}


# bench

def bench(costs):
    corner = spice.corner_from_env()
    corner.fref = corner.condition("fref_ghz") * 1e9
    seed = int(corner.condition("mcseed"))
    fref = corner.fref
    folder = corner.folder

    # seeded bias, node list and reference buffer delay
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        nodes_job = pool.submit(loop.core_nodes, corner, folder, costs)
        buffer_job = pool.submit(loop.buffer_delay, corner, fref, folder, costs)
        nominal = loop.bias_point(corner, folder, costs)
        vbp = seeded_bias(corner, seed, folder, costs)
        nodes, buffer = nodes_job.result(), buffer_job.result()
    log(f"seed {seed}: vbp {vbp:.4f} V against the nominal bias block's {nominal['vbp']:.4f} V")

    # band and trim line
    coarse, band, gain, moved = placed_fit(corner, seed, fref, vbp, folder, costs)
    if abs(moved - coarse["trim"]) < LINE_CODES:
        # a coarse fit at fref gives no line, so the second fit goes this far towards mid trim
        moved = coarse["trim"] + (LINE_CODES if coarse["trim"] < core.TRIM_MID else -LINE_CODES)
    fit = fit_run(corner, seed, fref, band, moved, vbp, folder, costs, previous=coarse)
    free, fitted = closed_loop.trim_fit([coarse["trim"], fit["trim"]], [coarse["frequency"], fit["frequency"]],
                                        fref, True)
    code = int(round(free))
    if not 0 <= code <= ringdeck.TOP:
        raise LoopError(f"the fits put fref at trim {code}, outside the trim range")
    log(f"free-running at fref at trim {free:.1f} on the fits' line, {fitted / 1e6:.4f} MHz a code")

    # split run at zero detuning, then the slope run towards the split on the planning slope
    first = tap_run(corner, seed, band, code, fit, buffer, nodes, folder, costs, True)
    split = first["split"]
    move = int(round((split - first["phase"]) / PLANNED_SLOPE))
    move = int(math.copysign(min(max(abs(move), SLOPE_CODES[0]), SLOPE_CODES[1]), move or 1))
    if not 0 <= code + move <= ringdeck.TOP:
        raise LoopError(f"the slope run's trim {code + move} lies outside the trim range")
    second = tap_run(corner, seed, band, code + move, first, buffer, nodes, folder, costs, False)
    low, high = sorted((first, second), key=lambda run: run["trim"])
    tracked = closed_loop.line_code([low["trim"], high["trim"]], [low["phase"], high["phase"]], split)
    slope = (high["phase"] - low["phase"]) / (high["trim"] - low["trim"])
    distance, boundary, held = cuts.dither(tracked)
    log(f"split code {tracked:.2f}: the phases {low['phase'] * 1e12:.2f} ps at trim {low['trim']} and "
        f"{high['phase'] * 1e12:.2f} ps at trim {high['trim']} ({slope * 1e12:.3f} ps a code) meet the split "
        f"{split * 1e12:.2f} ps there; {distance:.2f} codes from the trim DAC's cell boundary at {boundary}, "
        "run at trim " + " and ".join(str(value) for value in held))

    # whole core at the held code, and across a near cell boundary
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = [pool.submit(whole_run, corner, seed, band, value, second, buffer, nodes, folder, costs)
                for value in held]
        runs = [job.result() for job in jobs]
    for run in runs:
        log(f"whole core at trim {run['trim']}: settled at {run['phase'] * 1e12:.2f} ps against the split "
            f"{split * 1e12:.2f} ps, spread {run['spread'] * 1e12:.2f} ps")
    worst = cuts.worst_figures(runs)
    for key in ("spur_dbc", "spacing_err_ps", "duty_min_pct", "duty_max_pct"):
        spice.figure(key, worst[key])
    spice.figure("trim_dither_codes", distance)
    log("figures: " + ("the worse of trims " + " and ".join(str(run["trim"]) for run in runs)
                       if len(runs) > 1 else f"trim {runs[0]['trim']}")
        + f", seed {seed}, band {band}, settled spread "
        + " and ".join(f"{run['spread'] * 1e12:.2f}" for run in runs) + " ps")


def main():
    spice.NICE = 10
    began = time.time()
    costs = []
    try:
        bench(costs)
    finally:
        loop.report_costs(costs, began)


if __name__ == "__main__":
    try:
        main()
    except ERRORS as error:
        log(f"spur: {error}")
        sys.exit(1)
