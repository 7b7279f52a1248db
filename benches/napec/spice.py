"""Deck assembly and ngspice runs for the NAPEC command benches."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CIRCUITS = ROOT / "circuits"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

# 15 mV sigma threshold offset, drawn for every transistor instance
VT_SIGMA = 0.015


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cscale: float
    rscale: float
    wscale: float
    folder: Path
    header: Path
    netlist: Path
    conditions: dict = field(default_factory=dict)

    def condition(self, key, default=None):
        value = self.conditions.get(key)
        if value in (None, ""):
            if default is None:
                raise SimulationError(f"condition {key} is not set for this run")
            return default
        return float(value)


def corner_from_env():
    """The corner, folder, header and netlist that signoff hands a command bench."""
    env = os.environ
    needed = ["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [key for key in needed if not env.get(key)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    known = {"SIGNOFF_" + key for key in ["CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST",
                                          "CSCALE", "RSCALE", "WSCALE", "SEED", "HBT", "CAP", "RES"]}
    conditions = {key[len("SIGNOFF_"):].lower(): value for key, value in env.items()
                  if key.startswith("SIGNOFF_") and key not in known}
    return Corner(
        name=env["SIGNOFF_CORNER"],
        process=env.get("SIGNOFF_PROCESS", env["SIGNOFF_CORNER"]),
        vdd=float(env["SIGNOFF_VDD"]),
        temp=float(env["SIGNOFF_TEMP"]),
        cscale=float(env.get("SIGNOFF_CSCALE") or 1.0),
        rscale=float(env.get("SIGNOFF_RSCALE") or 1.0),
        wscale=float(env.get("SIGNOFF_WSCALE") or 1.0),
        folder=Path(env["SIGNOFF_DIR"]),
        header=Path(env["SIGNOFF_HEADER"]),
        netlist=Path(env["SIGNOFF_NETLIST"]),
        conditions=conditions,
    )


def header_text(corner, seed=None):
    """The corner's header, with the run's own seed in place of signoff's."""
    value = f"seed={int(seed) if seed is not None else 1}"
    lines = []
    for line in corner.header.read_text().splitlines():
        # signoff puts its spice options on the seed line, so keep them
        if line.lower().startswith(".option seed"):
            line = re.sub(r"seed\s*=\s*\S+", value, line, count=1, flags=re.IGNORECASE)
        lines.append(line)
    if not any(line.lower().startswith(".option seed") for line in lines):
        lines.append(f".option {value}")
    return "\n".join(lines) + "\n"


def _expand(path, seen):
    path = Path(path).resolve()
    seen.add(path)
    out = []
    for line in path.read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.IGNORECASE)
        if match:
            target = Path(match.group(1))
            if not target.is_absolute():
                target = path.parent / target
            target = target.resolve()
            if target in seen:
                continue
            out.extend(_expand(target, seen))
        else:
            out.append(line)
    return out


def add_mismatch(lines, sigma=VT_SIGMA):
    """Give every transistor line its own threshold draw, ahead of any trailing comment."""
    out = []
    for line in lines:
        if re.match(r"\s*N\w*\s", line, re.IGNORECASE):
            if "delvtrand" in line.lower():
                raise SimulationError("a transistor already sets delvtrand: " + line.strip())
            match = re.search(r"\s(\$|;)", line)
            body, comment = (line[:match.start()], line[match.start():]) if match else (line, "")
            line = f"{body.rstrip()} delvtrand={{agauss(0,{sigma},1)}}{comment}"
        elif line.lstrip().startswith("+") and out and re.match(r"\s*N\w*\s", out[-1], re.IGNORECASE):
            raise SimulationError("a transistor line is continued: " + out[-1].strip())
        out.append(line)
    return out


def _transistor(line):
    """Nodes, model and parameters of a transistor line, or None for any other line."""
    match = re.search(r"\s(\$|;)", line)
    body = line[:match.start()] if match else line
    words = body.split()
    if len(words) < 6 or not re.match(r"N\w*$", words[0], re.IGNORECASE):
        return None
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise SimulationError("a transistor parameter is not key=value: " + line.strip())
        params[key.lower()] = value.lower()
    return words[1:5], words[5].lower(), params


def merge_parallel(lines):
    """Parallel transistors of one subcircuit, same nodes, model and sizes, as one instance with m.

    Exact without mismatch. About a third of the devices of napec_core are such copies, drawn one
    fin a line so that their threshold draws average.
    """
    out, records, scope, previous = [], [], {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" or head.startswith(".ends"):
            scope, previous = {}, None
            out.append(line)
            continue
        if line.lstrip().startswith("+") and previous is not None:
            raise SimulationError("a transistor line is continued: " + previous.strip())
        device = _transistor(line)
        previous = line if device is not None else None
        if device is None:
            out.append(line)
            continue
        nodes, model, params = device
        if "delvtrand" in params:
            raise SimulationError("a transistor with its own threshold draw cannot be merged: " + line.strip())
        count = float(params.pop("m", "1"))
        key = (tuple(node.lower() for node in nodes), model, tuple(sorted(params.items())))
        if key in scope:
            scope[key]["m"] += count
            continue
        scope[key] = {"index": len(out), "m": count, "name": words[0], "nodes": nodes, "model": model,
                      "params": params}
        records.append(scope[key])
        out.append(None)
    for record in records:
        settings = " ".join(f"{key}={value}" for key, value in record["params"].items())
        multiplier = f" m={record['m']:g}" if record["m"] != 1 else ""
        out[record["index"]] = f"{record['name']} {' '.join(record['nodes'])} {record['model']} {settings}{multiplier}"
    return out


def netlist_text(corner, mismatch=False, extra=(), merged=True):
    """The cells signoff configured plus the parents, flattened into one text.

    Nominal decks merge parallel transistors; a deck with threshold draws, or one that counts or
    copies instances, keeps every instance.
    """
    seen = set()
    lines = _expand(corner.netlist, seen)
    for parent in extra:
        target = (CIRCUITS / parent).resolve()
        if target not in seen:
            lines.extend(_expand(target, seen))
    if mismatch:
        lines = add_mismatch(lines)
    elif merged:
        lines = merge_parallel(lines)
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    if not OSDI.exists():
        raise SimulationError(f"the kit's BSIM-CMG model is missing: {OSDI}")
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")


# Niceness of a bench's ngspice runs. The sign-off runs every bench at once on 8 cores. The flow's
# tools keep niceness 0, so its two threads are never starved by ngspice: beside sixteen ngspice runs
# at its own niceness it missed its limit on a machine half as fast. The loop runs' serial chains set
# the run's length, so the benches without a long chain (ring, model) set a higher niceness still.
NICE = 5


def run(folder, name, deck, stop_time):
    """Run one deck in its own folder and return the log; a short or failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    command = ["ngspice", "-b", deck_path.name]
    if NICE:
        command = ["nice", "-n", str(int(NICE))] + command
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log_path}")
    for pattern in ("simulation interrupted", "timestep too small", "doAnalyses: TRAN", "aborted",
                    "fatal error", "Error on line", "could not find a valid modelname", "unknown subckt"):
        if pattern.lower() in log.lower():
            raise SimulationError(f"{name}: '{pattern}' in {log_path}")
    return log


def read_wrdata(path, names):
    """Read a wrdata file written with 'set wr_singlescale' into a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: {exc}") from exc
    if data.shape[0] == 0:
        raise SimulationError(f"{path}: no samples")
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, index + 1]
    return waves


def deck_stop(value, digits=4):
    """A deck's stop time, rounded once. The deck prints it with time_text and the bench checks the run's
    end against the same value."""
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise SimulationError(f"stop time {value!r} is not positive")
    return float(f"{value:.{int(digits)}g}")


def time_text(value):
    """A time as a deck prints it, the shortest text that reads back as the same float."""
    value = float(value)
    if not np.isfinite(value):
        raise SimulationError(f"time {value!r} is not finite")
    return repr(value)


def require_end(waves, stop_time, name):
    """ASAP7 runs can stop early with exit code 0, so check the last time point."""
    if len(waves["time"]) == 0:
        raise SimulationError(f"{name}: no time points")
    reached = waves["time"][-1]
    if not reached >= stop_time * (1 - 1e-6):
        raise SimulationError(f"{name}: stopped at {reached:.4g} s of {stop_time:.4g} s")


def figure(name, value):
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    """A line of a bench's log, which goes to stderr beside the figures on stdout."""
    print(text, file=sys.stderr, flush=True)


def children_cpu():
    """CPU seconds of every finished child process, user and system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
