"""The logic as an ngspice d_cosim instance running the Icarus build, with its bridges."""

import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "cosim" / "napec_logic"

# node order of the wrapper's two vectors, MSB first
INPUTS = ["rst_n", "clk4", "ref4", "bb"]
OUTPUTS = ([f"band{i}" for i in range(6, -1, -1)] + [f"trim{i}" for i in range(9, -1, -1)]
           + ["inj_en"] + [f"oe{i}" for i in range(3, -1, -1)])

# XSPICE bridges and d_cosim default to 1 ns delays, far too slow for a 4 ns clock.
DELAY = 2e-12
EDGE = 5e-12
LOAD = 1e-15

# accumulator fraction bits of napec_track
FRACTION = 256
DECISION = re.compile(r"napec_decision time_ps=(\d+) bb=([01]) before=(\d+) after=(\d+)\s*$")


class CosimError(RuntimeError):
    pass


def _check_range(name, value, top):
    if isinstance(value, bool) or int(value) != value or not 0 <= value <= top:
        raise ValueError(f"{name} must be an integer from 0 to {top}, not {value!r}")
    return int(value)


def logic_lines(vdd, band, trim, force_oe, warm=True, nodes=None, name="logic", build=BUILD,
                release=None, unblank=None):
    """SPICE lines for the logic between analog nodes, with presets passed as plusargs.

    nodes maps a signal of INPUTS or OUTPUTS to its analog node and defaults to the signal's own name.
    With release set (in seconds) the wrapper starts the logic in its tracking state at the presets,
    with injection off and the reset synchroniser held until release, and with unblank set it expires
    the blanking at that time.
    """
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    band = _check_range("band", band, 7)
    trim = _check_range("trim", trim, 1023)
    force_oe = _check_range("force_oe", force_oe, 15)
    build = Path(build)
    if not build.is_file():
        raise CosimError(f"the logic is not built: {build} is missing (make cosim)")
    if any(ch.isspace() or ch == '"' for ch in str(build)):
        raise CosimError(f"d_cosim cannot take a path with spaces or quotes: {build}")

    nodes = dict(nodes or {})
    unknown = set(nodes) - set(INPUTS) - set(OUTPUTS)
    if unknown:
        raise ValueError("no such logic signal: " + ", ".join(sorted(unknown)))
    analog_in = [nodes.get(signal, signal) for signal in INPUTS]
    analog_out = [nodes.get(signal, signal) for signal in OUTPUTS]
    digital_in = [f"{name}_d_{signal}" for signal in INPUTS]
    digital_out = [f"{name}_d_{signal}" for signal in OUTPUTS]

    threshold = vdd / 2
    args = [str(build), f"+warm={int(bool(warm))}", f"+band={band}", f"+trim={trim}", f"+force_oe={force_oe}"]
    if unblank is not None and release is None:
        raise ValueError("unblank needs release")
    for key, value in (("release", release), ("unblank", unblank)):
        if value is not None:
            if not 0 <= value < 2e-6:
                raise ValueError(f"{key} must lie from 0 to 2 us, not {value!r}")
            args.append(f"+{key}={round(value * 1e12)}")
    quoted = " ".join(f'"{arg}"' for arg in args)
    return [
        f"a{name}_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] {name}_adc",
        f".model {name}_adc adc_bridge(in_low={threshold:.6g} in_high={threshold:.6g} "
        f"rise_delay={DELAY:.3g} fall_delay={DELAY:.3g})",
        f"a{name} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}_cosim",
        f".model {name}_cosim d_cosim delay={DELAY:.3g} simulation=\"ivlng\" sim_args=[{quoted}]",
        f"a{name}_out [{' '.join(digital_out)}] [{' '.join(analog_out)}] {name}_dac",
        f".model {name}_dac dac_bridge(out_low=0 out_high={vdd:.6g} out_undef={threshold:.6g} "
        f"input_load={LOAD:.3g} t_rise={EDGE:.3g} t_fall={EDGE:.3g})",
    ]


def check_log(log):
    """Raise on a Verilog error in an ngspice log.

    vvp's $fatal ends only the Verilog side, and ngspice runs on to its stop time and exits 0.
    """
    for line in log.splitlines():
        if line.startswith(("FATAL", "ERROR", "VVP error")) or "Icarus shim" in line:
            raise CosimError("the logic failed in d_cosim: " + line.strip())


def decode_outputs(samples, vdd):
    """Integer codes from sampled output nodes; a level between the rails is an error."""
    missing = [signal for signal in OUTPUTS if signal not in samples]
    if missing:
        raise CosimError("output nodes not sampled: " + ", ".join(missing))
    bits = {}
    for signal in OUTPUTS:
        level = np.asarray(samples[signal], dtype=float) / vdd
        if level.ndim != 1 or level.size == 0 or not np.all(np.isfinite(level)):
            raise CosimError(f"{signal}: no usable samples")
        if np.any((level > 0.2) & (level < 0.8)):
            raise CosimError(f"{signal} is sampled between the rails")
        bits[signal] = (level >= 0.5).astype(int)

    band_t = sum(bits[f"band{i}"] << i for i in range(7))
    band = sum(bits[f"band{i}"] for i in range(7))
    if np.any(band_t != (1 << band) - 1):
        raise CosimError("band_t is not a thermometer code")
    return {
        "band": band,
        "trim": sum(bits[f"trim{i}"] << i for i in range(10)),
        "inj_en": bits["inj_en"],
        "oe": sum(bits[f"oe{i}"] << i for i in range(4)),
    }


def decisions(log):
    """Time in seconds, bb, and the accumulator before and after, in trim codes, of every decision."""
    rows = []
    for line in log.splitlines():
        if "napec_decision" not in line:
            continue
        match = DECISION.search(line)
        if match is None:
            raise CosimError("garbled decision line: " + line.strip())
        time, bb, before, after = (int(value) for value in match.groups())
        rows.append((time * 1e-12, bb, before / FRACTION, after / FRACTION))
    return rows
