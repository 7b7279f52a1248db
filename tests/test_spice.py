import os
import re
from pathlib import Path

import numpy as np
import pytest

from napec import spice
from napec.spice import (Corner, SimulationError, add_mismatch, corner_from_env, header_text, merge_parallel,
                         netlist_text, read_wrdata, require_end)

CASES = Path(__file__).parent / "cases" / "spice"
DRAW = "delvtrand={agauss(0,0.015,1)}"


def corner(header="header.sp", netlist="top.sp"):
    return Corner(name="tt", process="tt", vdd=0.7, temp=25.0, cscale=1.0, rscale=1.0, wscale=1.0,
                  folder=CASES, header=CASES / header, netlist=CASES / netlist)


# mismatch draws

def test_every_transistor_gets_one_draw():
    lines = [
        ".subckt inv a y vdd vss",
        "Np y a vdd vdd pmos_rvt l=20n nfin=2",
        "nn y a vss vss nmos_rvt l=40n nfin=4",
        "  N2 y a vss vss nmos_lvt l=20n nfin=1",
        ".ends",
    ]
    out = add_mismatch(lines)
    assert out[0] == lines[0] and out[4] == lines[4]
    for index in (1, 2, 3):
        assert out[index] == lines[index] + " " + DRAW
        assert out[index].count("delvtrand") == 1


def test_draw_goes_ahead_of_trailing_comment():
    out = add_mismatch([
        "Np y a vdd vdd pmos_rvt l=20n nfin=2 $ two fins for the rise edge",
        "Nn y a vss vss nmos_rvt l=20n nfin=2 ; one less than the pull-up",
    ])
    assert out[0] == "Np y a vdd vdd pmos_rvt l=20n nfin=2 " + DRAW + " $ two fins for the rise edge"
    assert out[1] == "Nn y a vss vss nmos_rvt l=20n nfin=2 " + DRAW + " ; one less than the pull-up"


def test_sigma_is_passed_on():
    out = add_mismatch(["Nn y a vss vss nmos_rvt l=20n nfin=2"], sigma=0.03)
    assert out[0].endswith("delvtrand={agauss(0,0.03,1)}")


def test_other_lines_are_untouched():
    lines = [
        "* Nn y a vss vss nmos_rvt l=20n nfin=2",
        "C1 y 0 {1f*cscale}",
        "R1 a b {100*rscale}",
        "Xinv a y vdd vss inv",
        ".param nfin_ring=2",
        "",
    ]
    assert add_mismatch(lines) == lines


def test_draw_already_set():
    with pytest.raises(SimulationError):
        add_mismatch(["Nn y a vss vss nmos_rvt l=20n nfin=2 delvtrand=0.01"])


def test_continued_transistor():
    with pytest.raises(SimulationError):
        add_mismatch(["Nn y a vss vss nmos_rvt l=20n", "+ nfin=2"])


def test_continued_subcircuit_call_is_allowed():
    lines = ["Xinv a y vdd vss", "+ inv"]
    assert add_mismatch(lines) == lines


# parallel transistors

def test_parallel_copies_become_one_instance():
    lines = [
        ".subckt comb a y vdd vss",
        "Nna y a n1 vss nmos_rvt l=20n nfin=1 $ one fin a line",
        "Nnb y a n1 vss nmos_rvt l=20n nfin=1 $ one fin a line",
        "Nnc Y a n1 vss nmos_rvt nfin=1 l=20n",
        "Npa y a vdd vdd pmos_rvt l=20n nfin=1",
        "Npb y a vdd vdd pmos_rvt l=20n nfin=1 m=2",
        ".ends",
    ]
    assert merge_parallel(lines) == [
        ".subckt comb a y vdd vss",
        "Nna y a n1 vss nmos_rvt l=20n nfin=1 m=3",
        "Npa y a vdd vdd pmos_rvt l=20n nfin=1 m=3",
        ".ends",
    ]


def test_different_devices_stay_apart():
    lines = [
        ".subckt comb a b y vdd vss",
        "Nn1 y a vss vss nmos_rvt l=20n nfin=1",
        "Nn2 y b vss vss nmos_rvt l=20n nfin=1",
        "Nn3 y a vss vss nmos_lvt l=20n nfin=1",
        "Nn4 y a vss vss nmos_rvt l=20n nfin=2",
        "Nn5 vss a y vss nmos_rvt l=20n nfin=1",
        "Nn6 y a vss vss nmos_rvt l=40n nfin=1",
        ".ends",
    ]
    assert merge_parallel(lines) == lines


def test_copies_in_two_subcircuits_stay_in_their_own():
    lines = [
        ".subckt one a y vdd vss",
        "Nn1 y a vss vss nmos_rvt l=20n nfin=1",
        ".ends one",
        ".subckt two a y vdd vss",
        "Nn1 y a vss vss nmos_rvt l=20n nfin=1",
        "Nn2 y a vss vss nmos_rvt l=20n nfin=1",
        ".ends two",
    ]
    out = merge_parallel(lines)
    assert out == lines[:3] + [lines[3], "Nn1 y a vss vss nmos_rvt l=20n nfin=1 m=2", lines[6]]


def test_drawn_or_garbled_transistors_are_not_merged():
    with pytest.raises(SimulationError):
        merge_parallel(["Nn y a vss vss nmos_rvt l=20n nfin=2 delvtrand={agauss(0,0.015,1)}"])
    with pytest.raises(SimulationError):
        merge_parallel(["Nn y a vss vss nmos_rvt l=20n nfin"])
    with pytest.raises(SimulationError):
        merge_parallel(["Nn y a vss vss nmos_rvt l=20n", "+ nfin=2"])


def test_nominal_netlist_merges_and_drawn_one_keeps_every_instance(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt pair a y vdd vss\nNn1 y a vss vss nmos_rvt l=20n nfin=1\n"
                   "Nn2 y a vss vss nmos_rvt l=20n nfin=1\n.ends\n")
    merged = [line for line in netlist_text(corner(netlist=top)).splitlines() if line.startswith("N")]
    assert merged == ["Nn1 y a vss vss nmos_rvt l=20n nfin=1 m=2"]
    kept = [line for line in netlist_text(corner(netlist=top), merged=False).splitlines() if line.startswith("N")]
    assert len(kept) == 2
    drawn = [line for line in netlist_text(corner(netlist=top), mismatch=True).splitlines() if line.startswith("N")]
    assert len(drawn) == 2 and all("delvtrand" in line for line in drawn)


# netlist flattening

def test_each_include_once():
    text = netlist_text(corner())
    assert ".include" not in text.lower()
    for line in (".subckt inv a y vdd vss", ".subckt buffer a y vdd vss", ".subckt ring out vdd vss",
                 "* top of the cell list", "Ctop out 0 {1f*cscale}"):
        assert text.splitlines().count(line) == 1, line


def test_include_order_and_relative_paths():
    lines = netlist_text(corner()).splitlines()
    order = [lines.index(".subckt " + name) for name in ("buffer a y vdd vss", "inv a y vdd vss",
                                                          "ring out vdd vss")]
    assert order == sorted(order)
    assert lines[-1] == "Ctop out 0 {1f*cscale}"


def test_parents_after_cells(monkeypatch):
    monkeypatch.setattr(spice, "CIRCUITS", CASES / "parents")
    lines = netlist_text(corner(), extra=["core.sp", "core.sp"]).splitlines()
    assert lines.count(".subckt core out vdd vss") == 1
    assert lines.count(".subckt ring out vdd vss") == 1
    assert lines.index(".subckt core out vdd vss") > lines.index("Ctop out 0 {1f*cscale}")


def test_netlist_with_mismatch():
    lines = netlist_text(corner(), mismatch=True).splitlines()
    transistors = [line for line in lines if line.startswith("N")]
    assert len(transistors) == 2
    assert all(line.count("delvtrand=") == 1 for line in transistors)
    assert sum("delvtrand" in line for line in lines) == 2


def test_missing_include(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text('.include "nowhere.sp"\n')
    with pytest.raises(OSError):
        netlist_text(corner(netlist=top))


def test_missing_netlist():
    with pytest.raises(OSError):
        netlist_text(corner(netlist="absent.sp"))


# header

def test_header_takes_the_run_seed():
    lines = header_text(corner(), seed=17).splitlines()
    seeds = [line for line in lines if re.search(r"\bseed\s*=", line)]
    assert seeds == [".option seed=17 reltol=1e-4 method=trap"]
    assert ".temp 25" in lines and ".param cscale=1.0" in lines


def test_header_default_seed():
    lines = header_text(corner(header="header_plain.sp")).splitlines()
    assert [line for line in lines if "seed" in line] == [".option seed=1"]
    assert ".temp 105" in lines


def test_header_missing():
    with pytest.raises(OSError):
        header_text(corner(header="absent.sp"), seed=3)


# waveform files

def test_read_wrdata_columns():
    waves = read_wrdata(CASES / "wrdata_good.txt", ["out", "outb"])
    assert waves["time"] == pytest.approx([0.0, 1e-12, 2e-12])
    assert waves["out"] == pytest.approx([0.1, 0.2, 0.3])
    assert waves["outb"] == pytest.approx([0.7, 0.6, 0.5])


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("name, names", [
    ("absent.txt", ["out"]),
    ("wrdata_good.txt", ["out"]),
    ("wrdata_good.txt", ["out", "outb", "ref"]),
    ("wrdata_garbled.txt", ["out", "outb"]),
    ("wrdata_ragged.txt", ["out", "outb"]),
    ("wrdata_empty.txt", ["out"]),
    ("wrdata_empty.txt", []),
], ids=["missing", "too-many-columns", "too-few-columns", "garbled", "ragged", "empty", "empty-no-names"])
def test_read_wrdata_bad(name, names):
    with pytest.raises(SimulationError):
        read_wrdata(CASES / name, names)


def test_require_end():
    waves = {"time": np.array([0.0, 1e-9, 2e-9])}
    require_end(waves, 2e-9, "ok")
    with pytest.raises(SimulationError):
        require_end(waves, 3e-9, "short")


@pytest.mark.parametrize("time", [[], [0.0, np.nan]], ids=["empty", "nan"])
def test_require_end_garbled(time):
    with pytest.raises(SimulationError):
        require_end({"time": np.array(time)}, 1e-9, "garbled")


# corner from the environment

ENVIRONMENT = {
    "SIGNOFF_CORNER": "ss",
    "SIGNOFF_PROCESS": "ss",
    "SIGNOFF_DIR": "/tmp/run",
    "SIGNOFF_HEADER": "/tmp/run/header.sp",
    "SIGNOFF_NETLIST": "/tmp/run/netlist.sp",
    "SIGNOFF_VDD": "0.665",
    "SIGNOFF_TEMP": "105",
    "SIGNOFF_CSCALE": "1.2",
    "SIGNOFF_RSCALE": "1.15",
    "SIGNOFF_WSCALE": "2",
    "SIGNOFF_SEED": "0",
    "SIGNOFF_FREF_GHZ": "0.1",
    "SIGNOFF_MCSEED": "7",
}


@pytest.fixture
def environment(monkeypatch):
    for key in list(os.environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)
    for key, value in ENVIRONMENT.items():
        monkeypatch.setenv(key, value)
    return monkeypatch


def test_corner_from_env(environment):
    run = corner_from_env()
    assert (run.name, run.process, run.vdd, run.temp) == ("ss", "ss", 0.665, 105.0)
    assert (run.cscale, run.rscale, run.wscale) == (1.2, 1.15, 2.0)
    assert run.folder == Path("/tmp/run")
    assert run.header == Path("/tmp/run/header.sp")
    assert run.netlist == Path("/tmp/run/netlist.sp")
    assert run.conditions == {"fref_ghz": "0.1", "mcseed": "7"}
    assert run.condition("fref_ghz") == 0.1
    assert run.condition("mcseed") == 7.0


def test_corner_scales_default_to_one(environment):
    for key in ("SIGNOFF_CSCALE", "SIGNOFF_RSCALE", "SIGNOFF_WSCALE", "SIGNOFF_PROCESS"):
        environment.delenv(key)
    run = corner_from_env()
    assert (run.cscale, run.rscale, run.wscale, run.process) == (1.0, 1.0, 1.0, "ss")


def test_condition_missing(environment):
    environment.delenv("SIGNOFF_MCSEED")
    run = corner_from_env()
    with pytest.raises(SimulationError):
        run.condition("mcseed")
    assert run.condition("mcseed", 3) == 3


@pytest.mark.parametrize("key", ["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_corner_variable_missing(environment, key):
    environment.delenv(key)
    with pytest.raises(SimulationError):
        corner_from_env()


def test_corner_variable_garbled(environment):
    environment.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(ValueError):
        corner_from_env()
