"""Builds and runs the real-number model of napec_core around the real logic."""

import math
import os
import re
import shutil
import subprocess
import tempfile
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
TOP = "napec_model_tb"
SIMULATORS = ("icarus", "verilator")

# results and traces that each case of the benches must print
CASE_RESULTS = {
    "cold": ("lock_time_s", "waited_s", "band", "trim", "cal_fail"),
    "drift": ("unlocked_s", "restarts", "lock_end"),
    "warm_slip": ("band_searches", "restarts"),
    "freq_step": ("step_at_s", "step_hz"),
    "phase_step": ("step_at_s", "step_s"),
}
CASE_TRACES = {
    "freq_step": ("trim",),
    "phase_step": ("phase",),
}
# printed at the end of every case, so a case cut short is seen
END_RESULT = "end_s"

# A failed $error does not stop Verilator with this, as it does not stop Icarus.
RUN_PLUSARGS = ["+verilator+error+limit+1000000"]

RESULT = re.compile(r"^model_result (\w+) (\S+)$")
TRACE = re.compile(r"^model_trace (\w+) (\S+) (\S+)$")
CHECK = re.compile(r"^CHECK (PASS|FAIL) (\w+)(?: (.*))?$")
FATAL = re.compile(r"^(FATAL|%Fatal)|\$fatal|Verilog \$stop", re.IGNORECASE)
ASSERTION = re.compile(r"assertion", re.IGNORECASE)


class ModelError(RuntimeError):
    pass


_cpu_lock = threading.Lock()
_cpu_seconds = [0.0]


def cpu_seconds():
    """CPU time of every build and run of this module so far, their own children's included."""
    with _cpu_lock:
        return _cpu_seconds[0]


def call(command, folder):
    """Runs a command in folder to its end and returns its exit code and what it printed.

    The process is reaped by wait4, so that its CPU time is its own while other threads run other
    children, such as a bench's ngspice runs.
    """
    with tempfile.TemporaryFile() as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
        with _cpu_lock:
            _cpu_seconds[0] += usage.ru_utime + usage.ru_stime
        output.seek(0)
        return process.returncode, output.read().decode(errors="replace")


def sources(rtl=RTL):
    """The model, the logic and the testbench, the package first so that its timescale leads."""
    blocks = sorted(path for path in MODEL.glob("napec_*_model.sv"))
    logic = sorted(rtl.glob("*.sv"))
    if not logic:
        raise ModelError(f"no logic in {rtl}")
    return [MODEL / "napec_model_pkg.sv", *blocks, *logic, MODEL / "tb" / f"{TOP}.sv"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH")
    return path


def build(simulator, folder, rtl=RTL):
    """Compiles the model, the logic in rtl and the testbench into folder and returns the executable."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = [str(path) for path in sources(Path(rtl))]
    if simulator == "icarus":
        executable = folder / TOP
        command = [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(executable), *files]
    elif simulator == "verilator":
        objects = folder / "obj"
        executable = objects / TOP
        command = [tool("verilator"), "--binary", "--timing", "--no-sched-zero-delay", "--timescale", "1ps/1fs",
                   "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "2", "--Mdir", str(objects),
                   "--top-module", TOP, "-o", TOP, *files]
    else:
        raise ModelError(f"unknown simulator {simulator!r}, not one of {', '.join(SIMULATORS)}")
    code, text = call(command, folder)
    (folder / f"build_{simulator}.log").write_text(text)
    if code != 0 or not executable.is_file():
        raise ModelError(f"{simulator} build failed:\n" + text[-4000:])
    return executable


def command_line(executable, simulator, params, case, seed=1, **plusargs):
    arguments = [f"+params={Path(params).resolve()}", f"+case={case}", f"+seed={int(seed)}"]
    for name, value in sorted(plusargs.items()):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"plusarg {name} must be a finite number, not {value!r}")
        arguments.append(f"+{name}={float(value)!r}")
    arguments += RUN_PLUSARGS
    if simulator == "icarus":
        return [tool("vvp"), "-n", str(executable), *arguments]
    if simulator == "verilator":
        return [str(executable), *arguments]
    raise ModelError(f"unknown simulator {simulator!r}, not one of {', '.join(SIMULATORS)}")


def execute(executable, simulator, params, case, folder, seed=1, **plusargs):
    """Runs one case and returns its exit code and everything it printed, which is also logged."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(params).is_file():
        raise ModelError(f"no parameter file {params}")
    command = command_line(executable, simulator, params, case, seed, **plusargs)
    code, text = call(command, folder)
    (folder / f"{case}_{simulator}.log").write_text(" ".join(command) + "\n" + text)
    return code, text


def parse(text):
    """Results, traces and checks that a run printed, and the lines that show it failed.

    Every line that starts with model_ must parse. An assertion, a $fatal or a $stop is a problem.
    """
    results, points, checks, problems = {}, {}, [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("model_result"):
            match = RESULT.match(line)
            try:
                value = float(match.group(2)) if match else None
            except ValueError:
                value = None
            if value is None or math.isnan(value):
                problems.append(f"unparsed line: {line}")
            elif match.group(1) in results:
                problems.append(f"result {match.group(1)} printed twice")
            else:
                results[match.group(1)] = value
        elif line.startswith("model_"):
            match = TRACE.match(line)
            try:
                point = (float(match.group(2)), float(match.group(3))) if match else None
            except ValueError:
                point = None
            if point is None or not all(math.isfinite(x) for x in point):
                problems.append(f"unparsed line: {line}")
            else:
                points.setdefault(match.group(1), []).append(point)
        elif line.startswith("CHECK"):
            match = CHECK.match(line)
            if match is None:
                problems.append(f"unparsed line: {line}")
            else:
                checks.append((match.group(2), match.group(1) == "PASS", match.group(3) or ""))
        elif ASSERTION.search(line) or FATAL.search(line):
            problems.append(line)
    traces = {name: (np.array([p[0] for p in rows]), np.array([p[1] for p in rows]))
              for name, rows in points.items()}
    return results, traces, checks, problems


def run(executable, simulator, params, case, folder, seed=1, **plusargs):
    """Runs one testbench case and returns its results, traces and checks.

    A non-zero exit, a $fatal, a failed assertion, an unparsed model_ line or a missing result
    raises ModelError. Failed checks are returned, not raised.
    """
    code, text = execute(executable, simulator, params, case, folder, seed, **plusargs)
    results, traces, checks, problems = parse(text)
    if code != 0:
        problems.insert(0, f"exit code {code}")
    missing = [key for key in (*CASE_RESULTS.get(case, ()), END_RESULT) if key not in results]
    if missing:
        problems.append("missing results: " + ", ".join(missing))
    missing = [name for name in CASE_TRACES.get(case, ()) if name not in traces]
    if missing:
        problems.append("missing traces: " + ", ".join(missing))
    if problems:
        raise ModelError(f"{simulator} case {case}: " + "; ".join(problems[:10]) + "\n" + text[-3000:])
    return {"results": results, "traces": traces, "checks": checks, "log": Path(folder) / f"{case}_{simulator}.log"}
