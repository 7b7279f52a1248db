"""Seeded cuts of napec_core and the figures of the spur bench."""

import math

from napec import core, spice

# the trim DAC's bits 6 to 9 drive thermometer cells, so its coarse cells change every 64 codes
CELL_CODES = 64
# a split code nearer a cell boundary than this is also run on the boundary's other side
DITHER_CODES = 4
# the ring divider and the retime flop come after the output path in napec_core
LATE = ("Xdivring", "Xretime")
NAMES = {"whole": "spur_core", "taps": "spur_taps", "ring": "spur_ring", "bias": "spur_bias"}
# the bias cut holds the core's first instances up to the bias block, so the bias draws as in the core
BIAS_LINES = ("Xrefbuf", "Xdivref", "Xbias")
BIAS_PORTS = ["ref_in", "ibias", "inj_en", "vdd", "vss"]


def ordered_lines():
    """napec_core's lines with the ring divider and the retime flop moved ahead of the combiners.

    ngspice draws agauss once per flattened instance in deck order, so an instance left out of a cut
    shifts the draws of every instance after it. With the output path last, the tap-only and
    ring-only cuts hold the same draws as the whole core on every device that they keep.
    """
    lines = (spice.CIRCUITS / "napec_core.sp").read_text().splitlines()
    late = [line for line in lines if line.split()[:1] and line.split()[0].startswith(LATE)]
    if len(late) != len(LATE):
        raise spice.SimulationError("napec_core lacks the ring divider or the retime flop")
    out = []
    for line in lines:
        word = line.split()[0] if line.split() else ""
        if word.startswith(LATE):
            continue
        if word.startswith("Xcombiner0"):
            out += late
        out.append(line)
    if len(out) != len(lines):
        raise spice.SimulationError("napec_core has no combiner 0 to place the ring divider ahead of")
    return out


def cut_text(kind):
    """A cut of napec_core with a threshold draw on every transistor: the whole core, the tap-only cut
    (no output path, the combiner inputs' gate load in its place) or the ring-only cut (no output
    path, ring divider or retime flop, the divider's clock inverter as a dummy on tap 0's buffer), or
    the bias cut (the instances up to the bias block, for its operating point)."""
    if kind not in NAMES:
        raise ValueError(f"unknown cut {kind!r}")
    out = []
    for line in ordered_lines():
        words = line.split()
        word = words[0] if words else ""
        if word.lower() == ".subckt":
            ports = words[2:]
            if kind == "taps":
                ports = [port for port in ports if port in core.TAP_PORTS]
            elif kind == "bias":
                ports = BIAS_PORTS
            line = " ".join([".subckt", NAMES[kind]] + ports)
        elif word.lower().startswith(".ends"):
            if kind == "taps":
                out += ["* combiner input load"] + core.combiner_loads()
            elif kind == "ring":
                out += ["Nddp0 dd0 b0 vdd vdd pmos_rvt l=20n nfin=2", "Nddn0 dd0 b0 vss vss nmos_rvt l=20n nfin=2",
                        "Cdd0 dd0 vss {0.15f*cscale*wscale}"]
            line = f".ends {NAMES[kind]}"
        elif kind == "bias" and word and not word.startswith(BIAS_LINES):
            continue
        elif kind != "whole" and word.startswith(core.OUTPUT_PATH):
            continue
        elif kind == "ring" and word.startswith(LATE):
            continue
        out.append(line)
    return "\n".join(spice.add_mismatch(out)) + "\n"


def instance(kind):
    if kind == "bias":
        return "Xcore " + " ".join(BIAS_PORTS) + " " + NAMES[kind]
    if kind == "taps":
        return "Xcore " + " ".join(core.TAP_PORTS) + " " + NAMES[kind]
    return "Xcore " + " ".join(core.PORTS) + " " + NAMES[kind]


def dither(split):
    """Distance of a split code from the nearest coarse cell boundary of the trim DAC, the code that
    tracking holds and, where the boundary lies within DITHER_CODES, the code on its other side."""
    if not math.isfinite(split):
        raise ValueError("split code is not finite")
    boundary = CELL_CODES * round(split / CELL_CODES)
    distance = abs(split - boundary)
    held = int(round(split))
    codes = [held]
    if distance < DITHER_CODES and 0 < boundary <= 2 ** core.TRIM_BITS - 1:
        other = boundary if held < boundary else boundary - 1
        if other != held:
            codes.append(other)
    return distance, boundary, codes


def worst_figures(runs):
    """The worse of the runs' figures one by one: the highest line and spacing error, the narrowest
    and the widest pulse."""
    if not runs:
        raise ValueError("no runs to take the worst of")
    return {"spur_dbc": max(run["spur_dbc"] for run in runs),
            "spacing_err_ps": max(run["spacing_err_ps"] for run in runs),
            "duty_min_pct": min(run["duty_min_pct"] for run in runs),
            "duty_max_pct": max(run["duty_max_pct"] for run in runs)}
