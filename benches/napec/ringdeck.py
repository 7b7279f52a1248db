"""Decks of the ring in the core's tap loads, fed by the trim DAC, and of the trim DAC alone."""

import re

import numpy as np

from napec import core, spice

TAPS = 16
UNUSED_PINS = ("ph0", "ph1", "ph2", "ph3", "clk4", "ref4", "bb")
TOP = 2 ** core.TRIM_BITS - 1


def tie_unused():
    """The ring-only cell leaves its output pins without devices, so an operating point needs a dc path on them."""
    return [f"Rtie_{pin} {pin} 0 1meg" for pin in UNUSED_PINS]


def alternating_state(vring):
    """Both taps of each pair equal, successive pairs alternating high and low."""
    values = []
    for stage in range(TAPS // 2):
        level = vring if stage % 2 == 0 else 0.0
        values += [f"v(xcore.t{stage})={level:.4f}", f"v(xcore.t{stage + 8})={level:.4f}"]
    return values


def quiet_state():
    return [f"v(xcore.t{tap})=0" for tap in range(TAPS)]


def running_state(vring):
    """Taps 0 to 7 at vring and their complements at zero, as a running ring holds them at one instant."""
    return [f"v(xcore.t{tap})={vring if tap < TAPS // 2 else 0.0:.4f}" for tap in range(TAPS)]


def detector_state(vdd):
    """The reference tree's root, the sampling gate, the detector clock and the pulse at their levels under a
    held reference, with the comparator's precharged nodes reset."""
    held = [f"v(xcore.{node})={vdd:.4f}" for node in ("tree", "bbs", "bbclk", "xbbpd.tail")]
    return held + ["v(xcore.pulse)=0"] + [f"v(xcore.xbbpd.{node})=0" for node in ("xp", "xn", "sb", "rb")]


def initial_state(start, vbp, vring, vdd=None):
    """vbp and vring at their settled values, every tap at zero, in the alternating state or running.

    The operating point holds these nodes and the run releases them. A start under a supply ramp
    was dropped because vbp left its settled value on the ramp and relaxed through the bias filter,
    which moved vring by 0.3 to 0.6 mV a nanosecond through the whole window. The running start also
    holds the detector's nodes, because with taps 0 and 8 equal, as the alternating state leaves them,
    the comparator sits on its balance point and the operating point failed.
    """
    taps = {"quiet": quiet_state, "latched": lambda: alternating_state(vring), "running": lambda: running_state(vring)}
    if start not in taps:
        raise ValueError(f"unknown start {start!r}")
    lines = [f".ic v(xcore.vbp)={vbp:.4f} v(xcore.vring)={vring:.4f} " + " ".join(taps[start]())]
    if start == "running":
        if vdd is None:
            raise ValueError("the running start needs vdd")
        lines.append(".ic " + " ".join(detector_state(vdd)))
    return lines


def state_nodes():
    """Nodes that carry a free-running ring from one run into the next.

    The series nodes of the band capacitors hold charge from cycle to cycle, so they are carried
    with the taps. Every other node follows the taps within a few picoseconds and is left to the
    operating point. vbn drives nothing in the ring, and holding it made the operating point
    fail from some end states.
    """
    nodes = [f"xcore.t{tap}" for tap in range(TAPS)] + ["xcore.vring", "xcore.vbp"]
    nodes += [f"xcore.xring.xbank{tap}.x{cap}" for tap in range(TAPS) for cap in range(core.BAND_BITS)]
    return nodes


def state_print():
    """Control lines that print every state node at the last time point as state_N = value."""
    lines = ["let state_last = length(time) - 1"]
    for index, node in enumerate(state_nodes()):
        lines += [f"let state_{index} = v({node})[state_last]", f"print state_{index}"]
    return lines


def read_state(log):
    """Node voltages from the printed state lines of a run's log."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*state_(\d+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[int(match.group(1))] = float(match.group(2))
    nodes = state_nodes()
    missing = [node for index, node in enumerate(nodes) if index not in values]
    if missing:
        raise spice.SimulationError(f"the run printed no end state for {len(missing)} nodes, {missing[0]} first")
    state = {node: values[index] for index, node in enumerate(nodes)}
    if not all(np.isfinite(list(state.values()))):
        raise spice.SimulationError("the run's end state is not finite")
    return state


def continued_state(state):
    """.ic lines that start a run from another run's end state."""
    values = [f"v({node})={value:.6f}" for node, value in state.items()]
    return [".ic " + " ".join(values[k:k + 8]) for k in range(0, len(values), 8)]


def ring_deck(corner, netlist, title, band, code, start, vbp, vring, step, stop, probes, reference=None,
              state=None, print_state=False, enable_at=None):
    """The ring-only core at one band and code, free-running or injected by a reference (fref, vdd).

    With state the run continues from another run's end state, and print_state prints its own.
    enable_at holds injection off until that time, as the sequencer does while the reference runs.
    """
    lines = [title, spice.header_text(corner), netlist, core.ring_only_core()]
    lines += [f"Vvdd vdd 0 {corner.vdd}", "Vvss vss 0 0", "Ibias ibias 0 10u"]
    if reference is None:
        lines += ["Vref ref_src 0 0", f"Rref ref_src ref_in {core.REF_OHMS}"]
        inj_en = 0
    else:
        lines += core.reference_source(reference, corner.vdd, stop)
        inj_en = 1
    codes = core.constant_codes(band, code, inj_en, 0, corner.vdd)
    if enable_at is not None:
        if reference is None:
            raise ValueError("injection is enabled only with a reference")
        codes = [line for line in codes if not line.startswith("Vinj ")]
        codes.append(f"Vinj inj_en 0 PWL(0 0 {enable_at:.4e} 0 {enable_at + core.EDGE:.4e} {corner.vdd})")
    lines += codes
    lines += tie_unused()
    lines.append(core.core_instance().replace("napec_core", "napec_ring_only"))
    lines += continued_state(state) if state is not None else initial_state(start, vbp, vring, vdd=corner.vdd)
    lines += [".option method=trap",
              f".tran {step:.4g} {spice.time_text(stop)} 0 {step:.4g}",
              ".control",
              "run",
              "set wr_singlescale",
              "wrdata ring.txt " + " ".join(probes)]
    if print_state:
        lines += state_print()
    lines += [".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# trim DAC alone

BINARY_BITS = 6
CELLS = 15
CELL_CODES = 2 ** BINARY_BITS


def basis_codes():
    """Code 0, each binary bit alone, and the thermometer codes with one more cell each."""
    return [0] + [1 << bit for bit in range(BINARY_BITS)] + [cell * CELL_CODES for cell in range(1, CELLS + 1)]


def dac_deck(corner, netlist, codes, vring, seed):
    """bias and trimdac with the seed's draws, into vring held by a source, one operating point a code.

    The codes are stepped by alter between operating points, so the draws stay those of the seed.
    """
    lines = [f"trim dac currents, seed {seed}", spice.header_text(corner, seed=seed), netlist,
             f"Vvdd vdd 0 {corner.vdd}", "Ibias ibias 0 10u", "Xbias ibias vbp vbn vdd 0 bias",
             "Xtrimdac " + " ".join(f"trim{bit}" for bit in range(core.TRIM_BITS)) + " vbp vring vdd 0 trimdac",
             f"Vring vring 0 {vring:.4f}"]
    lines += [f"Vtrim{bit} trim{bit} 0 {level * corner.vdd}" for bit, level in enumerate(core.trim_levels(codes[0]))]
    lines.append(".control")
    previous = None
    for code in codes:
        levels = core.trim_levels(code)
        for bit, level in enumerate(levels):
            if previous is not None and previous[bit] != level:
                lines.append(f"alter vtrim{bit} dc={level * corner.vdd}")
        previous = levels
        lines += ["op", f"echo dac code {code}", "print i(vring) v(vbp)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_dac_log(log, codes):
    """Current into vring at each code, and vbp at the first, from the deck's printed lines."""
    current, vbp, code = {}, {}, None
    for line in log.splitlines():
        text = line.strip()
        match = re.match(r"dac code (\d+)$", text)
        if match:
            code = int(match.group(1))
            continue
        match = re.match(r"(i\(vring\)|v\(vbp\))\s*=\s*(\S+)$", text)
        if match and code is not None:
            (current if match.group(1).startswith("i") else vbp)[code] = float(match.group(2))
    missing = [code for code in codes if code not in current or code not in vbp]
    if missing:
        raise spice.SimulationError(f"dac log has no current for codes {missing}")
    return np.array([current[code] for code in codes]), vbp[codes[0]]
