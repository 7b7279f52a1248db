import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import run as model

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model" / "tt.params"
PRINTER = ROOT / "tests" / "cases" / "model" / "printer_tb.sv"
PI = math.pi
TRIM_MID = 512


def table():
    values, bands = {}, {}
    for line in PARAMS.read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) == 4 and words[0] == "band":
            bands[int(words[1])] = (float(words[2]), float(words[3]))
        elif len(words) == 2:
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                pass
    return values, bands


def tracked_code(band, fref):
    """Trim at which the exact Adler map holds the tap on the detector's split at the fit's vdd and temp."""
    values, bands = table()
    error = (values["centre_s"] - values["detector_split_s"]) * fref
    gain = math.exp(-2 * PI * values["lock_range_hz"] / fref)
    pull = error - math.atan2(gain * math.sin(PI * error), math.cos(PI * error)) / PI
    centre, slope = bands[band]
    return TRIM_MID + (fref * (1 + pull) - centre) / slope


@pytest.fixture(scope="module", params=model.SIMULATORS)
def built(request, tmp_path_factory):
    simulator = request.param
    return simulator, model.build(simulator, tmp_path_factory.mktemp(simulator))


def test_cold_start_tracks_to_the_split(built, tmp_path):
    simulator, executable = built
    found = model.run(executable, simulator, PARAMS, "cold", tmp_path, fref_hz=1.0e9)
    results = found["results"]
    assert results["cal_fail"] == 0
    assert 0 < results["lock_time_s"] <= 10e-6
    assert abs(results["trim"] - tracked_code(int(results["band"]), 1.0e9)) <= 2
    assert all(ok for name, ok, _ in found["checks"]), found["checks"]


def test_phase_step_moves_the_tap_early_by_the_step(built, tmp_path):
    simulator, executable = built
    step = 62.5e-12
    found = model.run(executable, simulator, PARAMS, "phase_step", tmp_path, fref_hz=1.0e9, step_s=step)
    edges, phase = found["traces"]["phase"]
    at = found["results"]["step_at_s"]
    before = phase[edges < at - 1e-12]
    after = phase[edges > at - 1e-12]
    values, _ = table()
    # tracking dithers the tap about the detector's split, and the delayed reference edge finds it early
    assert abs(np.mean(before) - values["detector_split_s"]) < 0.5e-12
    assert abs(after[0] - (np.mean(before) - step)) < 0.3e-12
    assert np.all(np.abs(after[3:] - np.mean(before)) < 0.1 * step)


@pytest.fixture(scope="module", params=model.SIMULATORS)
def printer(request, tmp_path_factory):
    simulator = request.param
    folder = tmp_path_factory.mktemp(f"printer_{simulator}")
    if simulator == "icarus":
        executable = folder / "printer_tb"
        command = [shutil.which("iverilog") or "iverilog", "-g2012", "-o", str(executable), str(PRINTER)]
    else:
        executable = folder / "obj" / "printer_tb"
        command = [shutil.which("verilator") or "verilator", "--binary", "-Wno-fatal", "--Mdir", str(folder / "obj"),
                   "-o", "printer_tb", str(PRINTER)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return simulator, executable


def test_complete_output_parses(printer, tmp_path):
    simulator, executable = printer
    found = model.run(executable, simulator, PARAMS, "cold", tmp_path, variant=0)
    assert found["results"]["trim"] == 451
    assert found["results"]["lock_time_s"] == 4.5e-6
    times, values = found["traces"]["phase"]
    assert list(times) == [1.0e-9, 2.0e-9]
    assert list(values) == [1.05e-11, 1.04e-11]
    assert found["checks"] == [("lock_within_10us", True, ""), ("no_slip_while_locked", False, "2 slips")]


@pytest.mark.parametrize("variant, reason", [
    (1, "unparsed line"),
    (2, "missing results: trim"),
    (3, "assertion failed"),
    (4, "unparsed line"),
    (5, "exit code"),
])
def test_bad_output_raises(printer, tmp_path, variant, reason):
    simulator, executable = printer
    with pytest.raises(model.ModelError, match=reason):
        model.run(executable, simulator, PARAMS, "cold", tmp_path, variant=variant)


def test_missing_parameter_file_raises(printer, tmp_path):
    simulator, executable = printer
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.run(executable, simulator, tmp_path / "none.params", "cold", tmp_path)


def test_unknown_simulator_raises(tmp_path):
    with pytest.raises(model.ModelError, match="unknown simulator"):
        model.build("nosim", tmp_path)
