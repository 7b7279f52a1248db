import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from model import run as model

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model" / "tt.params"
PRINTER = ROOT / "tests" / "cases" / "model" / "printer_tb.sv"
CODES = ROOT / "tests" / "cases" / "model" / "codes_tb.sv"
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
    # the wait ends at the first clock edge that sees the flag
    assert results["lock_time_s"] <= results["waited_s"] <= results["lock_time_s"] + 20e-9
    # trim acquisition hands over with its last window's accuracy
    assert 0 < abs(results["handover_detuning"]) < 0.01


def test_cold_start_traces_its_lock_transient(built, tmp_path):
    simulator, executable = built
    found = model.run(executable, simulator, PARAMS, "cold", tmp_path, fref_hz=1.0e9, trace_lock=1)
    times, flag = found["traces"]["lock_flag"]
    assert flag[0] == 0 and flag[-1] == 1
    rise = times[np.argmax(flag > 0)] - times[0]
    assert abs(rise - found["results"]["lock_time_s"]) <= 50e-9
    assert found["traces"]["lock_trim"][1][-1] == found["results"]["trim"]
    assert found["traces"]["lock_band"][1][-1] == found["results"]["band"]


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


def test_capped_pull_recovers_the_step_at_the_cap(built, tmp_path):
    """With the zero-work instant on the detector's split the ring tracks at zero detuning, so with a cap
    well under Adler's first correction the tap recovers the step by the cap each period."""
    simulator, executable = built
    step, cap = 62.5e-12, 6e-12
    params = tmp_path / "capped.params"
    text = PARAMS.read_text().replace("pull_cap_s 0", f"pull_cap_s {cap}")
    params.write_text(text.replace("centre_s 19.68e-12", "centre_s 10.45e-12"))
    found = model.run(executable, simulator, params, "phase_step", tmp_path, fref_hz=1.0e9, step_s=step)
    edges, phase = found["traces"]["phase"]
    after = phase[edges > found["results"]["step_at_s"] - 1e-12]
    recovered = np.diff(after[:5])
    # uncapped, Adler's pull at 716 MHz takes back about 60% of the error, 37 ps, in the first period
    assert np.all(np.abs(recovered - cap) < 0.3e-12), recovered
    assert np.all(np.abs(after[-3:] - after[-1]) < 0.1 * step)


def compile_top(simulator, folder, files, top):
    files = [str(path) for path in files]
    if simulator == "icarus":
        executable = folder / top
        command = [shutil.which("iverilog") or "iverilog", "-g2012", "-s", top, "-o", str(executable), *files]
    else:
        executable = folder / "obj" / top
        command = [shutil.which("verilator") or "verilator", "--binary", "--timing", "--no-sched-zero-delay",
                   "-Wno-fatal", "-Wno-lint", "-Wno-style", "--Mdir", str(folder / "obj"), "--top-module", top,
                   "-o", top, *files]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return executable


@pytest.fixture(scope="module", params=model.SIMULATORS)
def printer(request, tmp_path_factory):
    simulator = request.param
    folder = tmp_path_factory.mktemp(f"printer_{simulator}")
    return simulator, compile_top(simulator, folder, [PRINTER], "printer_tb")


@pytest.fixture(scope="module", params=model.SIMULATORS)
def codes(request, tmp_path_factory):
    simulator = request.param
    folder = tmp_path_factory.mktemp(f"codes_{simulator}")
    blocks = sorted(ROOT.glob("model/napec_*_model.sv"))
    return simulator, compile_top(simulator, folder, [ROOT / "model" / "napec_model_pkg.sv", *blocks, CODES],
                                  "codes_tb")


def test_free_running_ring_at_band_3_mid_trim(codes, tmp_path):
    simulator, executable = codes
    found = model.run(executable, simulator, PARAMS, "codes", tmp_path, variant=0)
    _, bands = table()
    assert found["results"]["ring_hz"] == pytest.approx(bands[3][0], rel=1e-9)
    # four output rises a ring cycle over the 40 ns run, less the first half cycle
    assert abs(found["results"]["rises"] - 4 * bands[3][0] * 40e-9) <= 4


def test_band_code_off_the_thermometer_asserts(codes, tmp_path):
    simulator, executable = codes
    with pytest.raises(model.ModelError, match="assertion failed: band_t 0000101"):
        model.run(executable, simulator, PARAMS, "codes", tmp_path, variant=1)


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


def test_missing_parameter_is_fatal(built, tmp_path):
    simulator, executable = built
    params = tmp_path / "short.params"
    params.write_text("".join(line + "\n" for line in PARAMS.read_text().splitlines()
                              if not line.startswith("centre_s")))
    with pytest.raises(model.ModelError, match="centre_s is missing"):
        model.run(executable, simulator, params, "cold", tmp_path, fref_hz=1.0e9)


BURN = [sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"]


def test_call_counts_its_own_child_and_returns_its_output(tmp_path):
    before = model.cpu_seconds()
    code, text = model.call([sys.executable, "-c", "import sys; print('out'); print('err', file=sys.stderr); "
                                               "sys.exit(3)"], tmp_path)
    assert code == 3
    assert sorted(text.split()) == ["err", "out"]
    code, _ = model.call(BURN, tmp_path)
    assert code == 0
    assert 0.35 <= model.cpu_seconds() - before <= 1.0


def test_call_leaves_out_other_threads_children(tmp_path):
    with ThreadPoolExecutor(max_workers=1) as pool:
        other = pool.submit(subprocess.run, BURN)
        before = model.cpu_seconds()
        code, _ = model.call(["sleep", "0.6"], tmp_path)
        spent = model.cpu_seconds() - before
        other.result()
    assert code == 0
    assert spent < 0.1


def test_call_fails_on_a_missing_program(tmp_path):
    with pytest.raises(OSError):
        model.call([str(tmp_path / "no_such_program")], tmp_path)
