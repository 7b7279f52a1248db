import math

import numpy as np
import pytest

import loop
from napec import core, injection, modelbench, ringdeck, spice


def fake_runs(monkeypatch, outcomes):
    """spice.run stand-in: each outcome is 'ok', 'stall' (timestep too small) or 'error'."""
    decks = []

    def run(folder, name, deck, stop):
        decks.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        outcome = outcomes[len(decks) - 1]
        if outcome == "stall":
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4.1e-09\n")
            raise spice.SimulationError(f"{name}: ngspice exit 1")
        if outcome == "error":
            (folder / f"{name}.log").write_text("Error on line 3\n")
            raise spice.SimulationError(f"{name}: ngspice exit 1")
        return "log"

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_stall_is_repeated_at_the_next_step(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["stall", "ok"])
    log, stop = core.run_stepped(tmp_path, "loop", lambda step: (f"step {step}", 2e-9), [2.5e-12, 2.25e-12])
    assert (log, stop) == ("log", 2e-9)
    assert decks == ["step 2.5e-12", "step 2.25e-12"]


def test_other_errors_are_not_repeated(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["error", "ok"])
    with pytest.raises(spice.SimulationError):
        core.run_stepped(tmp_path, "loop", lambda step: (f"step {step}", 2e-9), [2.5e-12, 2.25e-12])
    assert len(decks) == 1


def test_last_step_stall_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, ["stall", "stall"])
    with pytest.raises(spice.SimulationError):
        core.run_stepped(tmp_path, "loop", lambda step: (f"step {step}", 2e-9), [2.5e-12, 2.25e-12])


def test_band_and_trim_levels():
    assert core.band_levels(3) == [1, 1, 1, 0, 0, 0, 0]
    assert core.trim_levels(0b1000000001) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        core.band_levels(8)
    with pytest.raises(ValueError):
        core.trim_levels(1024)


def test_aligned_rises_meet_the_tap_edge_and_step_once():
    period = 1.25e-9
    buffer = 30e-12
    rises = np.array(loop.aligned_rises(3.1e-9, 1 / period, buffer, 60e-9, step_at=40e-9, step=period / 16))
    assert rises[0] + buffer == pytest.approx(3.1e-9)
    crossings = rises + buffer
    early, late = crossings[crossings < 40e-9], crossings[crossings >= 40e-9]
    assert np.allclose(np.diff(early), period) and np.allclose(np.diff(late), period)
    assert late[0] - early[-1] == pytest.approx(period + period / 16)
    assert rises[-1] <= 60e-9 < rises[-1] + period


def test_reference_pwl_centres_each_edge():
    period = 1e-9
    lines = loop.reference_pwl([2e-9, 3e-9], period, 0.7, 5e-9)
    values = [float(x) for x in lines[0][lines[0].index("(") + 1:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[1] == pytest.approx((2e-9 - core.EDGE / 2, 0.0))
    assert points[2] == pytest.approx((2e-9 + core.EDGE / 2, 0.7))
    assert points[3] == pytest.approx((2.5e-9 - core.EDGE / 2, 0.7))
    assert lines[1] == f"Rref ref_src ref_in {core.REF_OHMS}"


def test_first_fall_continues_the_ring():
    run = {"frequency": 1e9, "last_fall": -0.3e-9}
    assert loop.first_fall(run, 1.25e-9) == pytest.approx(1.7e-9)
    assert loop.first_fall(run, 0.7e-9) == pytest.approx(0.7e-9)


def raw_file(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return path


def test_final_state_reads_the_last_point(tmp_path):
    names = ["time", "v(xcore.t0)", "v(xcore.vring)", "i(vvdd)", "v(xcore.xring.n#int)"]
    path = raw_file(tmp_path / "state.raw", names, [[0, 0.1, 0.6, 1e-3, 0.2], [1e-9, 0.35, 0.65, 2e-3, 0.3]])
    state, time = loop.final_state(path)
    assert time == 1e-9
    assert state == {"xcore.t0": 0.35, "xcore.vring": 0.65}


def test_final_state_garbled(tmp_path):
    names = ["time", "v(a)"]
    with pytest.raises(loop.LoopError, match="short"):
        loop.final_state(raw_file(tmp_path / "short.raw", names, [[0, 0.1]], points=3))
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n 0 0.0\n")
    with pytest.raises(loop.LoopError, match="binary"):
        loop.final_state(tmp_path / "text.raw")


def test_take_state_reads_and_removes_the_raw_file(tmp_path):
    raw_file(tmp_path / loop.STATE_FILE, ["time", "v(xcore.vbp)"], [[0, 0.3], [2e-9, 0.31]])
    state, time = loop.take_state(tmp_path)
    assert state == {"xcore.vbp": 0.31} and time == 2e-9
    assert not (tmp_path / loop.STATE_FILE).exists()
    with pytest.raises(loop.LoopError, match="no state"):
        loop.take_state(tmp_path)
    (tmp_path / loop.STATE_FILE).write_text("Title: test\n")
    with pytest.raises(loop.LoopError):
        loop.take_state(tmp_path)
    assert not (tmp_path / loop.STATE_FILE).exists()


def test_warm_start_leaves_driven_nodes_alone():
    state = {"xcore.t0": 0.35, "vdd": 0.7, "trim3": 0.7, "band0": 0.0, "inj_en": 0.0, "xcore.vring": 0.65,
             "oe2": 0.7, "ref_src": 0.0, "ref_in": 0.01}
    lines = loop.warm_start(0.7, state, loop.code_levels(0.7, 2, 5, 0, 1))
    assert lines[0] == "Vvdd vdd 0 0.7"
    text = " ".join(line for line in lines if line.startswith(".ic"))
    assert "v(xcore.t0)=0.350000" in text and "v(xcore.vring)=0.650000" in text and "v(ref_in)" in text
    assert "v(ref_src)=" not in text
    # the supply and the code nodes start at the deck's own levels, not the earlier run's
    for node, value in (("vdd", 0.7), ("trim0", 0.7), ("trim1", 0.0), ("trim2", 0.7), ("trim3", 0.0),
                        ("band1", 0.7), ("band2", 0.0), ("inj_en", 0.0), ("oe2", 0.7)):
        assert text.count(f"v({node})=") == 1 and f"v({node})={value:.6f}" in text


def test_warm_start_holds_the_nodes_that_the_state_lacks_at_zero():
    state = {"xcore.t0": 0.35, "xcore.vbp": 0.28}
    nodes = ["xcore.t0", "xcore.xdivring.a", "lane0", "trim4", "vdd", "ref_src"]
    text = " ".join(loop.warm_start(0.7, state, {"trim4": 0.7}, nodes))
    assert "v(xcore.t0)=0.350000" in text and "v(xcore.vbp)=0.280000" in text
    assert "v(xcore.xdivring.a)=0 " in text + " " and "v(lane0)=0 " in text + " "
    assert text.count("v(xcore.t0)=") == 1 and text.count("v(trim4)=") == 1 and "v(trim4)=0.700000" in text
    assert text.count("v(vdd)=") == 1 and "v(ref_src)" not in text

    state["xcore.xtrimdac.nb0"] = 0.7
    text = " ".join(loop.warm_start(0.7, state, {}, nodes + ["xcore.xtrimdac.nb1"], ("xcore.xtrimdac.",)))
    assert "xtrimdac" not in text and "v(xcore.vbp)=0.280000" in text and "v(xcore.xdivring.a)=0" in text


NETLIST = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt nfin=1
Nn y a vss vss nmos_rvt nfin=1
.ends
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
C1 m vss 1f
.ends
.subckt top a y vdd vss
Xb a y vdd vss buf
Nx y a vss vss nmos_rvt nfin=2
.ends top
"""


def test_transistor_count():
    assert loop.transistor_count(NETLIST, "top") == 5
    assert loop.transistor_count(NETLIST, "buf") == 4
    with pytest.raises(loop.LoopError):
        loop.transistor_count(NETLIST, "napec_core")
    with pytest.raises(loop.LoopError, match="calls no known"):
        loop.transistor_count(NETLIST.replace("vss buf", "vss bufx"), "top")


def test_reference_step_delays_later_edges_only():
    rises, falls = core.reference_edges(1e9, 20e-9, step_time=10e-9, step=62.5e-12)
    rises = np.array(rises)
    assert rises[0] >= 2 * core.RAMP
    early = rises[rises < 10e-9]
    late = rises[rises >= 10e-9]
    assert np.allclose(np.diff(early), 1e-9)
    assert np.allclose((late - 0.25e-9) % 1e-9, 62.5e-12, atol=1e-15)
    assert np.allclose(np.array(falls) - rises, 0.5e-9)


class FakeFits:
    """fit_run stand-in: band 4 runs middle at mid trim, each band below it ratio faster, with a gain a
    code of span of the middle over the trim range."""

    def __init__(self, middle=1.05e9, ratio=1.09, span=0.26):
        self.middle, self.ratio, self.span = middle, ratio, span
        self.runs = []

    def frequency(self, band, code):
        centre = self.middle * self.ratio ** (4 - band)
        return centre * (1 + self.span * (code - core.TRIM_MID) / 1023)

    def __call__(self, corner, fref, netlist, band, code, vbp, folder, costs, vring=None, judged=True):
        self.runs.append((band, code, judged))
        return {"band": band, "trim": code, "frequency": self.frequency(band, code), "vring": 0.42, "drift": 0.0,
                "end": 0.42 + 1e-5 * code, "state": {}, "last_fall": -1e-10}


SHARES = (-0.006, 0.0, 0.006)


def search(monkeypatch, fake, fref):
    from concurrent.futures import ThreadPoolExecutor

    class Corner:
        process = "tt"

    monkeypatch.setattr(loop, "fit_run", fake)
    with ThreadPoolExecutor(max_workers=1) as pool:
        return loop.band_search(Corner, fref, "", {"vbp": 0.3}, None, [], pool, SHARES)


def test_band_search_keeps_a_band_that_holds_the_lock_fits(monkeypatch):
    # band 4 runs 1% fast at mid trim, and the next band would be 8% slow
    fake = FakeFits(middle=1.01e9)
    band, span, codes, ratio, fitted = search(monkeypatch, fake, 1.0e9)
    assert band == loop.START_BAND and fake.runs == [(4, 256, False), (4, 768, False)]
    assert len(codes) == 3 and codes[0] < codes[1] < codes[2]
    for share, code in zip(SHARES, codes):
        assert fake.frequency(4, code) == pytest.approx(1e9 * (1 + share), rel=2e-4)
    assert (ratio, fitted) == (loop.BAND_GUESS_RATIO, False)


def test_band_search_keeps_the_slowest_band_when_its_trim_reaches(monkeypatch):
    # the slowest band runs 6% fast at mid trim, within its trim's reach, and no slower band exists
    fref = 1.0e9 / 1.09 ** 3
    fake = FakeFits(middle=1.06e9)
    band, _, codes, _, _ = search_from(monkeypatch, fake, fref, core.BAND_BITS)
    assert band == core.BAND_BITS and fake.runs == [(7, 256, False), (7, 768, False)]
    assert all(0 <= code < core.TRIM_MID for code in codes)
    # a reference that the slowest band's trim cannot reach still fails
    with pytest.raises(loop.LoopError):
        search_from(monkeypatch, FakeFits(middle=1.3e9), fref, core.BAND_BITS)


def search_from(monkeypatch, fake, fref, start):
    from concurrent.futures import ThreadPoolExecutor

    class Corner:
        process = "tt"

    monkeypatch.setattr(loop, "fit_run", fake)
    with ThreadPoolExecutor(max_workers=1) as pool:
        return loop.band_search(Corner, fref, "", {"vbp": 0.3}, None, [], pool, SHARES, start=start)


def test_start_band_follows_the_corner_and_the_reference():
    class Corner:
        process = "ss"

    assert loop.start_band(Corner, 1e9) == 1
    Corner.process = "ff"
    # 0.9 and 0.8 GHz lie 1.22 and 2.59 band ratios of 1.09 below 1.0 GHz, and band 7 is the slowest
    assert loop.start_band(Corner, 1e9) == 5 and loop.start_band(Corner, 0.9e9) == 6
    assert loop.start_band(Corner, 0.8e9) == 7
    Corner.process = "tt"
    assert loop.start_band(Corner, 0.8e9) == 6 and loop.start_band(Corner, 1.09e9) == 2
    assert loop.start_band(Corner, 0.3e9) == core.BAND_BITS and loop.start_band(Corner, 3e9) == 0


def test_band_search_moves_by_the_measured_ratio(monkeypatch):
    # a slow reference: band 4 is too fast, and the ratio of 1.2 is measured after the first move
    fake = FakeFits(ratio=1.2)
    fref = 1.05e9 / 1.2 ** 2 / 1.035
    band, _, codes, ratio, fitted = search(monkeypatch, fake, fref)
    # the planning ratio overshoots to band 7, and the ratio measured there brings it back
    assert [run[0] for run in fake.runs] == [4, 4, 7, 7, 6, 6]
    assert band == 6 and fitted and ratio == pytest.approx(1.2)
    assert all(0 <= code <= 1023 for code in codes)
    with pytest.raises(loop.LoopError):
        search(monkeypatch, FakeFits(), 1e12)


def test_band_search_moves_off_a_near_band_whose_trim_cannot_reach(monkeypatch):
    # mid trim near the lock fits, but a trim span too narrow for the lower one, which would need a
    # code below zero: the slower band is tried
    fake = FakeFits(span=0.01)
    with pytest.raises(loop.LoopError, match="no band holds"):
        search(monkeypatch, fake, 1.05e9 / 1.03 / 1.035)
    assert [run[0] for run in fake.runs] == [4, 4, 5, 5]


def test_injected_run_gets_the_ring_state_alone(monkeypatch):
    seen = {}

    class Bench:
        class BenchError(Exception):
            pass

        @staticmethod
        def injected_run(corner, netlist, fit, fref, buffer, folder, costs, name, pull_in):
            seen.update(fit=fit, name=name, pull_in=pull_in)
            if fit["trim"] == 13:
                raise Bench.BenchError("lost lock")
            return {"phase": 1e-11, "detuning": 1e7, "spread": 1e-13}

    monkeypatch.setattr(loop, "model_bench", lambda: Bench)
    state = {node: 0.1 for node in ringdeck.state_nodes()}
    state.update({"vdd": 0.7, "trim3": 0.7, "xcore.xdivref.a": 0.2})
    fit = {"band": 3, "trim": 12, "frequency": 1e9, "last_fall": -1e-11, "state": state}
    assert loop.injected(None, "", fit, 1e9, 2e-11, None, [])["phase"] == 1e-11
    assert sorted(seen["fit"]["state"]) == sorted(ringdeck.state_nodes()) and seen["name"] == "lock_t12"
    assert seen["pull_in"] == injection.PULL_IN_CYCLES
    loop.injected(None, "", fit, 1e9, 2e-11, None, [], loop.EDGE_PULL_IN)
    assert seen["pull_in"] == loop.EDGE_PULL_IN
    with pytest.raises(loop.LoopError, match="lost lock"):
        loop.injected(None, "", dict(fit, trim=13), 1e9, 2e-11, None, [])
    del state["xcore.vbp"]
    with pytest.raises(loop.LoopError, match="lacks"):
        loop.injected(None, "", fit, 1e9, 2e-11, None, [])


def test_model_bench_is_the_script_not_the_package():
    bench = loop.model_bench()
    assert hasattr(bench, "injected_run") and bench.__file__.endswith("benches/model.py")
    assert not hasattr(bench, "PULL_IN_CYCLES") and not hasattr(loop, "INJECTED_PULL_IN")


# tap-only cut

def test_tap_only_core_drops_the_output_path_and_keeps_the_dividers():
    text = core.tap_only_core()
    heads = [line.split()[0] for line in text.splitlines() if line.split()]
    assert not any(head.startswith(("Xcombiner", "Xdriver", "Cy")) for head in heads)
    assert {"Xdivring", "Xdivref", "Xretime", "Xbbpd", "Xtapbuf0", "Xinj0"} <= set(heads)
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt")).split()
    assert subckt[1] == "napec_taps" and subckt[2:] == core.TAP_PORTS
    assert not {"ph0", "ph1", "ph2", "ph3"} & set(subckt)
    assert text.rstrip().endswith(".ends napec_taps")
    assert core.tap_only_instance().split()[1:-1] == core.TAP_PORTS


def test_each_tap_pair_has_one_buffer_in_phase_order():
    calls = [line.split() for line in (spice.CIRCUITS / "napec_core.sp").read_text().splitlines()
             if line.startswith("Xtapbuf")]
    assert [words[1:5] for words in calls] == [[f"t{j}", f"t{j + 8}", f"b{j}", f"b{j + 8}"] for j in range(8)]
    assert all(words[5:] == ["vdd", "vss", "tapbuf"] for words in calls)


def test_tap_buffer_loads_both_taps_of_its_pair_alike():
    loads = core.gate_fins((spice.CIRCUITS / "tapbuf.sp").read_text(), ["in", "inb"])
    assert loads["in"] == loads["inb"]
    assert loads["in"]["n"] == ("nmos_rvt", "20n", 8) and loads["in"]["p"] == ("pmos_rvt", "20n", 4)


def test_combiner_load_carries_each_input_fins_on_its_buffered_tap():
    lines = core.combiner_loads()
    gates = {}
    for line in lines:
        words = line.split()
        if words[0].startswith("N"):
            kind = "p" if "pmos" in words[5] else "n"
            gates.setdefault(words[2], {"n": 0, "p": 0})[kind] += int(words[-1].split("=")[1])
    # every buffered tap feeds one a input and one c input, each of three nmos and four pmos fins
    assert sorted(gates) == sorted(f"b{k}" for k in range(16))
    assert all(fins == {"n": 6, "p": 8} for fins in gates.values())


def test_gate_fins_sums_by_port_and_refuses_mixed_devices():
    text = ("Na y a n1 vss nmos_rvt l=20n nfin=1\nNb y a n1 vss nmos_rvt l=20n nfin=2\n"
            "Nc y a vdd vdd pmos_rvt l=20n nfin=3 m=2\nNd y c vss vss nmos_rvt l=20n nfin=1\n")
    loads = core.gate_fins(text, ["a", "c"])
    assert loads["a"] == {"n": ("nmos_rvt", "20n", 3), "p": ("pmos_rvt", "20n", 6)}
    assert loads["c"] == {"n": ("nmos_rvt", "20n", 1)}
    with pytest.raises(ValueError):
        core.gate_fins(text + "Ne y a vss vss nmos_lvt l=20n nfin=1\n", ["a"])


def test_tap_only_nodes_leave_the_output_path_out():
    nodes = ["xcore.t0", "xcore.b3", "xcore.xcombiner0.ny0", "xcore.y2", "xcore.xdriver1.a", "ph0", "lane3",
             "xcore.xdivring.a", "xcore.vring"]
    assert loop.tap_only_nodes(nodes) == ["xcore.t0", "xcore.b3", "xcore.xdivring.a", "xcore.vring"]


def test_retry_steps_follow_the_first_step():
    assert loop.steps_from(2.5e-12) == (2.5e-12, 2e-12, 1.5e-12)
    assert loop.steps_from(5e-12) == (5e-12, 2e-12, 1.5e-12)
    assert loop.steps_from(2e-12) == (2e-12, 1.5e-12)


def test_tap_only_loop_deck_has_no_lanes_or_supply_probe(monkeypatch):
    monkeypatch.setattr(loop, "deck_head", lambda corner, title: [title])
    rises = [1e-9 + k * 1e-9 for k in range(4)]
    state = {"xcore.t0": 0.3, "xcore.vring": 0.4}
    nodes = ["xcore.t0", "xcore.vring", "xcore.xcombiner0.ny0", "lane0"]
    state["ph1"] = 0.0
    whole = loop.loop_deck(spice.Corner("tt", "tt", 0.7, 25, 1, 1, 1, None, None, None), 1e9, 3, 400, rises, 4e-9, state, None, "whole", nodes)
    cut = loop.loop_deck(spice.Corner("tt", "tt", 0.7, 25, 1, 1, 1, None, None, None), 1e9, 3, 400, rises, 4e-9, state, None, "cut", nodes, step=2e-12, taps_only=True)
    assert "Rlane0" in whole and "i(vvdd)" in whole and "v(xcore.xcombiner0.ny0)=0" in whole
    assert "Rlane0" not in cut and "lane0" not in cut and "i(vvdd)" not in cut and "xcombiner" not in cut
    assert "v(ph1)" in whole and "v(ph1)" not in cut
    assert "napec_taps" in cut and ".tran 2.0000e-12" in cut and ".tran 2.5000e-12" in whole


def test_closed_loop_run_is_repeated_at_the_retry_steps(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["stall", "stall", "ok"])
    monkeypatch.setattr(loop.cosim, "check_log", lambda text: None)
    monkeypatch.setattr(loop.cosim, "decisions", lambda text: [])
    names = [name for name, _ in loop.PROBES if name not in loop.OUTPUT_NAMES]
    (tmp_path / "ten").mkdir()
    rows = np.column_stack([np.linspace(0, 4e-9, 5)] + [np.zeros(5)] * len(names))
    np.savetxt(tmp_path / "ten" / "loop.txt", rows)
    costs = []
    data, _ = loop.transistor_run(None, "ten", lambda step: f"step {step}", 4e-9, tmp_path, costs, taps_only=True)
    assert decks == ["step 2.5e-12", "step 2e-12", "step 1.5e-12"]
    assert sorted(data) == sorted(["time"] + names) and costs[0]["run"] == "ten"


def test_fit_without_an_operating_point_is_repeated_from_the_planning_start(tmp_path, monkeypatch):
    class Corner:
        process = "tt"

    starts = []

    def window(corner, fref, netlist, band, code, vbp, vring, state, attempt, folder, costs, judged=True):
        starts.append(vring)
        if len(starts) == 1:
            (folder / f"fit_b{band}_t{code}").mkdir(parents=True)
            (folder / f"fit_b{band}_t{code}" / "ring.log").write_text(
                "Error: The operating point could not be simulated successfully.\n")
            raise spice.SimulationError("ring: ngspice exit 1")
        return {"drift": 0.0, "vring": vring}

    monkeypatch.setattr(loop, "fit_window", window)
    run = loop.fit_run(Corner, 1e9, "", 3, 466, 0.3, tmp_path, [], vring=0.4046)
    assert starts == [0.4046, pytest.approx(loop.vring_guess(Corner, 466))]
    assert run["vring"] == starts[1]

    # from the planning start the fit tries a little below and above it, then fails
    def failing(corner, fref, netlist, band, code, vbp, vring, state, attempt, folder, costs, judged=True):
        starts.append(vring)
        (folder / f"fit_b{band}_t{code}").mkdir(parents=True, exist_ok=True)
        (folder / f"fit_b{band}_t{code}" / "ring.log").write_text(
            "Error: The operating point could not be simulated successfully.\n")
        raise spice.SimulationError("ring: ngspice exit 1")

    monkeypatch.setattr(loop, "fit_window", failing)
    starts.clear()
    with pytest.raises(spice.SimulationError):
        loop.fit_run(Corner, 1e9, "", 3, 466, 0.3, tmp_path / "again", [])
    guess = loop.vring_guess(Corner, 466)
    assert starts == pytest.approx([guess, guess - 0.008, guess + 0.008])

    # any other failure stands at once
    def broken(corner, fref, netlist, band, code, vbp, vring, state, attempt, folder, costs, judged=True):
        starts.append(vring)
        raise spice.SimulationError("ring: ngspice exit 1")

    monkeypatch.setattr(loop, "fit_window", broken)
    starts.clear()
    with pytest.raises(spice.SimulationError):
        loop.fit_run(Corner, 1e9, "", 3, 466, 0.3, tmp_path / "third", [], vring=0.4046)
    assert starts == [0.4046]


def test_fit_continues_a_nearby_fit_and_falls_back_to_an_operating_point(tmp_path, monkeypatch):
    class Corner:
        process = "tt"

    calls = []
    near = {"band": 3, "trim": 460, "vring": 0.41, "state": {"xcore.vring": 0.41, "xcore.xtrimdac.n1": 0.2}}

    def window(corner, fref, netlist, band, code, vbp, vring, state, attempt, folder, costs, judged=True):
        calls.append((vring, state))
        return {"band": band, "trim": code, "drift": 0.0, "vring": vring, "state": {"xcore.vring": vring}}

    monkeypatch.setattr(loop, "fit_window", window)
    run = loop.fit_run(Corner, 1e9, "", 3, 466, 0.3, tmp_path, [], vring=0.4046, near=near)
    # the trim DAC's nodes of another code are left to the operating point, and kept at the same code
    assert calls == [(0.41, {"xcore.vring": 0.41})] and run["trim"] == 466
    calls.clear()
    loop.fit_run(Corner, 1e9, "", 3, 460, 0.3, tmp_path, [], vring=0.4046, near=near)
    assert calls == [(0.41, near["state"])]

    # a continuation that fails is run again from the operating point
    def refused(corner, fref, netlist, band, code, vbp, vring, state, attempt, folder, costs, judged=True):
        calls.append((vring, state))
        if state is not None:
            raise spice.SimulationError("ring: ngspice exit 1")
        return {"band": band, "trim": code, "drift": 0.0, "vring": vring, "state": {}}

    monkeypatch.setattr(loop, "fit_window", refused)
    calls.clear()
    loop.fit_run(Corner, 1e9, "", 3, 466, 0.3, tmp_path, [], vring=0.4046, near=near)
    assert calls == [(0.41, {"xcore.vring": 0.41}), (0.4046, None)]


def test_fit_book_serves_a_code_once_and_the_nearest_fit_within_reach():
    book = loop.FitBook()
    for trim in (440, 452, 470):
        book.add({"band": 4, "trim": trim})
    book.add({"band": 5, "trim": 447})
    assert book.exact(4, 452)["trim"] == 452 and book.exact(4, 453) is None
    assert book.nearest(4, 447)["trim"] == 452
    assert book.nearest(4, 445)["trim"] == 440
    # a tie goes to the lower code, and a code past reach of every fit gets none
    assert book.nearest(4, 446)["trim"] == 440
    assert book.nearest(4, 470 + loop.NEAR_CODES + 1) is None
    assert book.nearest(6, 447) is None


def quarter_fits(low_mhz, high_mhz, reach=(0.0043, 0.0063)):
    fref = 0.8e9
    return {"low": {"frequency": fref + low_mhz * 1e6}, "high": {"frequency": fref + high_mhz * 1e6}, "reach": reach}


def test_inside_quarter_places_again_until_both_presets_lie_inside():
    # the logged tt 0.8 GHz case: the low preset's refit lay 0.86 MHz below fref, past a quarter of 0.43%
    calls = []
    steps = iter([quarter_fits(-0.86, 0.43), quarter_fits(-0.64, 0.43)])

    def again(fits, outside):
        calls.append(outside)
        return next(steps)

    fits = loop.inside_quarter(quarter_fits(-0.95, 0.38), 0.8e9, again)
    assert calls == [["low"], ["low"]]
    assert fits["low"]["frequency"] == 0.8e9 - 0.64e6


def test_inside_quarter_leaves_presets_inside_alone_and_sees_either_side():
    def again(fits, outside):
        raise AssertionError("placed again with both presets inside")

    fits = quarter_fits(-0.80, 1.20)
    assert loop.inside_quarter(fits, 0.8e9, again) is fits

    seen = []
    loop.inside_quarter(quarter_fits(-0.80, 1.30), 0.8e9, lambda fits, outside: seen.append(outside) or quarter_fits(-0.8, 1.2))
    assert seen == [["high"]]


def test_inside_quarter_stops_after_its_rounds():
    seen = []

    def again(fits, outside):
        seen.append(outside)
        return quarter_fits(-0.90, 0.43)

    fits = loop.inside_quarter(quarter_fits(-0.95, 0.43), 0.8e9, again, rounds=3)
    assert len(seen) == 3
    assert loop.outside_quarter(fits["low"], 0.8e9, fits["reach"])
