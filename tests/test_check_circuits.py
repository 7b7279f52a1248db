import re
import subprocess
import sys
from pathlib import Path

import pytest

from check_circuits import check_file, check_folder, check_line

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BAD = CASES / "circuits_bad"
GOOD = CASES / "circuits_good"
TOOL = ROOT / "tools" / "check_circuits.py"

ELEMENTS = "abdefghijklmopqstuvwyz"

# file: (line, part of the reason) for every finding it must give
EXPECTED = {f"element_{letter}": [(2, "is not a transistor")] for letter in ELEMENTS}
EXPECTED.update({
    "capacitor_plain": [(2, "does not carry cscale")],
    "capacitor_wire_only": [(2, "does not carry cscale")],
    "capacitor_no_value": [(2, "no value")],
    "resistor_plain": [(2, "does not carry rscale")],
    "resistor_wrong_scale": [(2, "does not carry rscale")],
    "transistor_multiplier": [(2, "sets m=")],
    "transistor_model": [(2, "not an ASAP7")],
    "transistor_no_model": [(2, "four nodes and a model")],
    "continuation": [(3, "continuation")],
    "model_card": [(2, ".model is not allowed")],
    "control": [(4, ".control is not allowed"), (5, "no value"), (6, ".endc is not allowed")],
    "tran": [(2, ".tran is not allowed")],
    "option": [(2, ".option is not allowed")],
    "end": [(2, ".end is not allowed")],
    "include_missing": [(2, "missing file")],
    "include_outside": [(2, "outside the circuits folder")],
    "unreadable": [(0, "unreadable")],
})


def run_tool(*args):
    result = subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


# planted faults

def test_every_fault_kind_is_planted():
    assert sorted(path.stem for path in BAD.glob("*.sp")) == sorted(EXPECTED)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_planted_fault(name):
    findings = check_file(BAD / f"{name}.sp", BAD)
    assert [number for number, _ in findings] == [number for number, _ in EXPECTED[name]]
    for (_, reason), (_, part) in zip(findings, EXPECTED[name]):
        assert part in reason


def test_bad_folder_from_the_command_line():
    code, lines = run_tool(BAD)
    total = sum(len(findings) for findings in EXPECTED.values())
    assert code == 1
    assert lines[-1] == f"{len(EXPECTED)} files, {total} findings"
    assert len(lines) == total + 1
    assert all(re.match(r"\S+\.sp:\d+: \S", line) for line in lines[:-1])


# clean circuits

def test_good_folder():
    assert check_folder(GOOD) == (2, [])
    code, lines = run_tool(GOOD)
    assert (code, lines) == (0, ["2 files, 0 findings"])


@pytest.mark.parametrize("line", [
    "",
    "* V1 and m=2 are fine in a comment",
    "Nn y a vss vss nmos_rvt l=20n nfin=2 $ m=2 in the old sketch",
    "Nn\ty\ta\tvss\tvss\tnmos_sram\tl=20n\tnfin=1",
    "NP y a vdd vdd PMOS_SLVT l=20n nfin=1",
    "Nn y a vss vss nmos_rvt l = 40n nfin = 2 ; swapped for a longer device",
    "C1 a vss {0.5f*cscale}",
    "Cw a vss {0.15f * cscale * wscale}",
    "R1 a b r={1k*rscale}",
    "Xa a b vdd vss inv",
    ".ENDS inv",
    ".param nfin_ring=2",
    "   $ a note on its own line",
])
def test_allowed_line(line):
    assert check_line(line) is None


@pytest.mark.parametrize("line, part", [
    ("Nn y a vss vss nmos_rvt l=20n nfin=2 M=2", "sets m="),
    ("Nn y a vss vss nmos_rvt l=20n nfin=2 m = 4", "sets m="),
    ("Nn y a vss vss bsimcmg l=20n nfin=2", "not an ASAP7"),
    ("C1 a vss {0.5f*cscale_typ}", "does not carry cscale"),
    ("C1 a vss {0.5f*rscale}", "does not carry cscale"),
    ("R1 a b {1k}", "does not carry rscale"),
    ("  + nfin=2", "continuation"),
    ("X", "names no subcircuit"),
    (".lib models tt", ".lib is not allowed"),
    (".global vdd", ".global is not allowed"),
    ("1n a b c", "is not a transistor"),
])
def test_refused_line(line, part):
    reason = check_line(line)
    assert reason is not None and part in reason


# folders that can't be checked

def test_folder_without_circuits():
    code, lines = run_tool(CASES / "circuits_none")
    assert code == 1
    assert lines[-1] == "0 files, 1 findings"
    assert "no circuit files" in lines[0]


def test_empty_folder(tmp_path):
    code, lines = run_tool(tmp_path)
    assert code == 1 and lines[-1] == "0 files, 1 findings"


def test_missing_folder():
    code, lines = run_tool(CASES / "circuits_absent")
    assert code == 1
    assert "not a readable folder" in lines[0]


def test_file_in_place_of_folder():
    code, lines = run_tool(GOOD / "inv.sp")
    assert code == 1 and lines[-1] == "0 files, 1 findings"


# project circuits

def test_project_circuits():
    code, lines = run_tool()
    assert lines, "no output"
    count = int(re.fullmatch(r"(\d+) files, \d+ findings", lines[-1]).group(1))
    assert code == 0, "\n".join(lines)
    assert count > 0
