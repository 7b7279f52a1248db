"""Decks around napec_core: supplies, sources, lane loads, and the ring-only and tap-only cuts."""

from napec import spice

TRIM_BITS = 10
BAND_BITS = 7
TRIM_MID = 512
EDGE = 25e-12
REF_OHMS = 100
PORTS = (["ref_in", "ibias", "ph0", "ph1", "ph2", "ph3"]
         + [f"band{i}" for i in range(BAND_BITS)]
         + [f"trim{i}" for i in range(TRIM_BITS)]
         + ["inj_en", "oe0", "oe1", "oe2", "oe3", "clk4", "ref4", "bb", "vdd", "vss"])


def band_levels(band):
    """Thermometer code of a band, band0 first."""
    if not 0 <= band <= BAND_BITS:
        raise ValueError(f"band {band} out of range")
    return [1 if i < band else 0 for i in range(BAND_BITS)]


def trim_levels(code):
    """Binary trim code, trim0 (the LSB) first."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"trim {code} out of range")
    return [(code >> i) & 1 for i in range(TRIM_BITS)]


def reference_edges(fref, stop, step_time=None, step=0.0):
    """Rising and falling edge start times of the reference, delayed by step after step_time."""
    period = 1.0 / fref
    rises, falls = [], []
    n = 0
    while True:
        rise = n * period + period / 4
        n += 1
        if rise < 2 * RAMP:
            continue
        if step_time is not None and rise >= step_time:
            rise += step
        fall = rise + period / 2
        if rise > stop:
            break
        rises.append(rise)
        falls.append(fall)
    return rises, falls


def reference_source(fref, vdd, stop, step_time=None, step=0.0):
    """A PWL reference with 25 ps edges behind 100 ohm into ref_in."""
    rises, falls = reference_edges(fref, stop, step_time, step)
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points if t <= stop + 1e-9)
    return [f"Vref ref_src 0 PWL({text})", f"Rref ref_src ref_in {REF_OHMS}"]


def lane_loads():
    lines = []
    for k in range(4):
        lines.append(f"Rlane{k} ph{k} lane{k} {{200*rscale}}")
        lines.append(f"Clane{k} lane{k} 0 {{30f*cscale}}")
    return lines


def core_instance():
    return "Xcore " + " ".join(PORTS) + " napec_core"


RAMP = 0.5e-9


def supplies(vdd):
    """Supply ramped from zero, because the dynamic dividers leave the core with no usable operating point."""
    return [f"Vvdd vdd 0 PWL(0 0 {RAMP:.3e} {vdd})", "Vvss vss 0 0", f"Ibias ibias 0 PWL(0 0 {RAMP:.3e} 10u)"]


def constant_codes(band, trim, inj_en, oe, vdd):
    """Bench sources holding the logic's outputs, for runs without the logic."""
    lines = []
    for i, level in enumerate(band_levels(band)):
        lines.append(f"Vband{i} band{i} 0 {level * vdd}")
    for i, level in enumerate(trim_levels(trim)):
        lines.append(f"Vtrim{i} trim{i} 0 {level * vdd}")
    lines.append(f"Vinj inj_en 0 {inj_en * vdd}")
    for k in range(4):
        lines.append(f"Voe{k} oe{k} 0 {oe * vdd}")
    return lines


def run_stepped(folder, name, make_deck, steps, log=None):
    """Run a deck at its first step, and again at the next one when ngspice stops short.

    ngspice stops now and then with a timestep too small on these decks, at a point that moves
    with the step, so a retry at a slightly smaller step gets past it. Returns the log and stop time.
    """
    for index, step in enumerate(steps):
        deck, stop = make_deck(step)
        try:
            return spice.run(folder, name, deck, stop), stop
        except spice.SimulationError:
            log_path = folder / f"{name}.log"
            stalled = log_path.exists() and "timestep too small" in log_path.read_text().lower()
            if not stalled or index == len(steps) - 1:
                raise
            if log:
                log(f"{name}: timestep too small at a {step * 1e12:.3g} ps step, repeated at {steps[index + 1] * 1e12:.3g} ps")
    raise spice.SimulationError(f"{name}: no step given")


def ring_only_core():
    """napec_core less the dividers, the retime flop and the output path.

    The tap loads stay those of the core, with the ring divider's clock inverter as one more dummy,
    so only the combiner gates on the buffered taps are missing. The reference buffer stays in,
    because a held reference leaves refn at vdd, which turns on the injection device on tap 8 and
    hangs its series node on that tap. Without it the ring read 0.95% fast against the whole core.
    """
    text = (spice.CIRCUITS / "napec_core.sp").read_text()
    out = []
    for line in text.splitlines():
        word = line.split()[0] if line.split() else ""
        if word.lower() == ".subckt":
            line = line.replace("napec_core", "napec_ring_only", 1)
        elif word.lower().startswith(".ends"):
            line = ".ends napec_ring_only"
        elif word == "Xdivring":
            line = ("Nddp0 dd0 b0 vdd vdd pmos_rvt l=20n nfin=2\nNddn0 dd0 b0 vss vss nmos_rvt l=20n nfin=2\n"
                    "Cdd0 dd0 vss {0.15f*cscale*wscale}")
        elif word.startswith(("Xcombiner", "Xdriver", "Cy", "Xdivref", "Xretime")):
            continue
        out.append(line)
    return "\n".join(out) + "\n"


# output path of napec_core, which the tap-only cut leaves out
OUTPUT_PATH = ("Xcombiner", "Xdriver", "Cy")
TAP_PORTS = [port for port in PORTS if port not in ("ph0", "ph1", "ph2", "ph3")]


def gate_fins(text, ports):
    """Fins of each type under the gates of each port of a subcircuit, with the model and length,
    as {port: {"n": (model, length, fins), "p": (...)}}."""
    loads = {port: {} for port in ports}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "nN":
            continue
        gate, model = words[2], words[5]
        if gate not in loads:
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        kind = "p" if model.startswith("pmos") else "n"
        fins = int(params.get("nfin", "1")) * int(params.get("m", "1"))
        known = loads[gate].get(kind)
        if known is not None and known[:2] != (model, params.get("l")):
            raise ValueError(f"port {gate} drives more than one {kind} model or length")
        loads[gate][kind] = (model, params.get("l"), fins + (known[2] if known else 0))
    return loads


def combiner_loads():
    """Each combiner input as an inverter of the fins that the input drives, into a wire load.

    The tap-only cut removes the combiners, whose input gates load the buffered taps. An inverter
    carries the same fins and a switching drain, which the combiner's stacked devices present to the
    tap buffers within a tenth of a ps at tap 0 and tap 8.
    """
    text = (spice.CIRCUITS / "combiner.sp").read_text()
    head = next(line.split() for line in text.splitlines() if line.lower().startswith(".subckt"))
    ports = head[2:-3]
    loads = gate_fins(text, ports)
    lines = []
    for line in (spice.CIRCUITS / "napec_core.sp").read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("Xcombiner"):
            continue
        index = words[0][len("Xcombiner"):]
        for port, node in zip(ports, words[1:1 + len(ports)]):
            if set(loads[port]) != {"n", "p"}:
                raise ValueError(f"combiner input {port} lacks an nmos or a pmos")
            dummy = f"cl{index}{port}"
            (nmodel, nlength, nfins), (pmodel, plength, pfins) = loads[port]["n"], loads[port]["p"]
            lines += [f"Ncl{index}{port}p {dummy} {node} vdd vdd {pmodel} l={plength} nfin={pfins}",
                      f"Ncl{index}{port}n {dummy} {node} vss vss {nmodel} l={nlength} nfin={nfins}",
                      f"Ccl{index}{port} {dummy} vss {{0.15f*cscale*wscale}}"]
    if not lines:
        raise ValueError("napec_core has no combiner instances")
    return lines


def tap_only_core():
    """napec_core less its output path (combiners, their loads and the drivers), with the combiner
    inputs' gate load on the buffered taps, as subcircuit napec_taps without the ph ports."""
    text = (spice.CIRCUITS / "napec_core.sp").read_text()
    out = []
    for line in text.splitlines():
        words = line.split()
        word = words[0] if words else ""
        if word.lower() == ".subckt":
            line = " ".join([".subckt", "napec_taps"] + [port for port in words[2:] if port in TAP_PORTS])
        elif word.lower().startswith(".ends"):
            out += ["", "* combiner input load"] + combiner_loads()
            line = ".ends napec_taps"
        elif word.startswith(OUTPUT_PATH):
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def tap_only_instance():
    return "Xcore " + " ".join(TAP_PORTS) + " napec_taps"
