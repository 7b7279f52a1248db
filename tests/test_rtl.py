import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

TRACK_CHECKS = [
    "reset", "blanking_holds", "blanking_ends", "halving_steps", "halving_sequence",
    "warm_gain", "restart", "cold_gain", "top_rail", "top_release", "bottom_rail",
    "bottom_release", "freeze_holds", "freeze_release",
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run_icarus(folder, sources):
    binary = folder / "tb"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def verdicts(log):
    found = {}
    for match in re.finditer(r"^(PASS|FAIL) (\w+)(.*)$", log, re.MULTILINE):
        found.setdefault(match.group(2), []).append((match.group(1), match.group(3)))
    return found


def test_track_testbench(tmp_path):
    code, log = run_icarus(tmp_path, [ROOT / "tests/napec_track_tb.sv", ROOT / "rtl/napec_track.sv"])
    found = verdicts(log)
    failed = [f"{name}{detail}" for name, results in found.items()
              for verdict, detail in results if verdict == "FAIL"]
    assert not failed, "\n".join(failed)
    missing = [name for name in TRACK_CHECKS if name not in found]
    assert not missing, "no verdict for " + ", ".join(missing) + "\n" + log
    assert "DONE" in log, log
    assert code == 0, log
