import math

import numpy as np
import pytest

import loop
from napec import core, spice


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


def test_free_step_caps_by_corner():
    assert core.free_step("tt", 1e-9) == pytest.approx(5e-12)
    assert core.free_step("ss", 1.25e-9) == pytest.approx(5e-12)
    assert core.free_step("ff", 1e-9) == pytest.approx(2.5e-12)
    assert core.free_step("tt", 0.2e-9) == pytest.approx(4e-12)
    with pytest.raises(ValueError):
        core.free_step("nokit", 1e-9)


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


def test_tracked_estimate_lies_above_the_free_running_code():
    run = {"trim": 500, "frequency": 1.0e9}
    gain = 0.5e6
    fref = 1.0e9
    # a tap late at zero detuning needs a fast ring to settle 2 ps early, where a detector with a
    # +2 ps offset splits its decisions
    detuning = loop.LOCK_GUESS * fref * np.sin(2 * np.pi * (loop.CENTRE_GUESS + 2e-12) * fref)
    assert loop.tracked_estimate(run, gain, fref, 2e-12) == pytest.approx(500 + detuning / gain)
    assert loop.tracked_estimate(run, gain, fref, 2e-12) > 500
    assert loop.tracked_estimate(run, gain, fref, -loop.CENTRE_GUESS) == pytest.approx(500)


def test_settling_phase_has_the_opposite_sign_of_the_offset():
    # a detector that still calls a crossing 3 ps early late settles the tap 3 ps early
    assert loop.settling_phase(3e-12) == pytest.approx(-3e-12)
    assert loop.settling_phase(-10.41e-12) == pytest.approx(10.41e-12)


def test_band_guess_moves_to_slower_bands_for_a_lower_reference():
    class Corner:
        process = "tt"

    held = loop.BAND_GUESS_HZ["tt"]
    fref = held
    for _ in range(50):
        fref = held - loop.tracked_detuning(fref, 0.0)
    assert fref + loop.tracked_detuning(fref, 0.0) == pytest.approx(held)
    assert loop.band_guess(Corner, fref, 0.0) == loop.BAND_GUESS
    assert loop.band_guess(Corner, fref * loop.BAND_GUESS_RATIO, 0.0) == loop.BAND_GUESS - 1
    assert loop.band_guess(Corner, 0.8e9) > loop.BAND_GUESS
    assert loop.band_guess(Corner, 1e12) == 0
    assert loop.band_guess(Corner, 1e6) == core.BAND_BITS


class FakeFits:
    """fit_run stand-in: a ring line of gain Hz a code through fref at code free, with a set drift."""

    def __init__(self, free, gain=0.24e6, fref=1e9, drift=0.0):
        self.free, self.gain, self.fref, self.drift = free, gain, fref, drift
        self.runs = []

    def __call__(self, corner, fref, netlist, band, code, vbp, folder, costs, vring=None, judged=True):
        self.runs.append((band, code, judged))
        return {"band": band, "trim": code, "frequency": self.fref + self.gain * (code - self.free),
                "vring": 0.42, "drift": self.drift, "end": 0.42 + 1e-5 * code, "state": {}, "last_fall": -1e-10}


def fits_with(monkeypatch, fake, process="tt", fref=1e9):
    from concurrent.futures import ThreadPoolExecutor

    class Corner:
        pass

    Corner.process = process
    monkeypatch.setattr(loop, "fit_run", fake)
    monkeypatch.setattr(spice, "netlist_text", lambda *args, **kwargs: "")
    with ThreadPoolExecutor(max_workers=1) as pool:
        return loop.block_fits(Corner, fref, None, {"vbp": 0.3}, 0.0, [], pool)


def estimated(free, gain=0.24e6, fref=1e9):
    return loop.tracked_estimate({"trim": free, "frequency": fref}, gain, fref, 0.0)


def test_guessed_presets_are_run_as_given_and_judged(monkeypatch):
    for key, (band, low, high) in loop.PRESET_GUESS.items():
        fake = FakeFits(300, fref=key[1] * 1e9)
        fits = fits_with(monkeypatch, fake, process=key[0], fref=key[1] * 1e9)
        assert fake.runs == [(band, low, True), (band, high, True)]
        assert (fits["low"]["trim"], fits["high"]["trim"], fits["band"]) == (low, high, band)
        assert fits["free"] == pytest.approx(300)


def test_placed_presets_override_the_guess(monkeypatch):
    from concurrent.futures import ThreadPoolExecutor

    class Corner:
        process = "tt"

    fake = FakeFits(300)
    monkeypatch.setattr(loop, "fit_run", fake)
    monkeypatch.setattr(spice, "netlist_text", lambda *args, **kwargs: "")
    with ThreadPoolExecutor(max_workers=1) as pool:
        fits = loop.block_fits(Corner, 1e9, None, {"vbp": 0.3}, 0.0, [], pool, (2, (100, 200), (0.41, 0.42)))
    assert fake.runs == [(2, 100, True), (2, 200, True)]
    assert fits["band"] == 2


def ten_cycle(trim, phase_ps):
    return {"trim": trim, "phase": phase_ps * 1e-12}


def placed_fits(gain=0.25e6):
    return {"band": 3, "gain": gain, "low": {"trim": 686, "end": 0.410}, "high": {"trim": 772, "end": 0.420}}


def test_placed_codes_extrapolate_to_the_target():
    # the runs of the CI run at tt and 1.0 GHz: +4.18 ps at 686 and -1.06 ps at 772, target +10.41 ps
    runs = {"low": ten_cycle(686, 4.18), "high": ten_cycle(772, -1.06)}
    band, codes, vrings = loop.placed_codes(placed_fits(), runs, 10.41e-12)
    slope = 86 / (-1.06 - 4.18)
    code = 686 + (10.41 - 4.18) * slope
    late, early = loop.PRESET_LATE * 1e12, loop.PRESET_EARLY * 1e12
    assert band == 3
    assert codes == (round(code + late * slope), round(code - early * slope))
    # the lower code settles later than the target
    assert codes[0] < code < codes[1] < 686
    assert code - codes[0] == pytest.approx(-late * slope, abs=0.5)
    assert codes[1] - code == pytest.approx(-early * slope, abs=0.5)
    assert vrings[0] == pytest.approx(0.410 + (codes[0] - 686) * 0.01 / 86)
    # a target below both runs places the pair above them
    _, above, _ = loop.placed_codes(placed_fits(), runs, -8e-12)
    assert above[0] > 772


def test_placed_codes_refuse_a_rising_phase_and_the_trim_ends():
    with pytest.raises(loop.LoopError, match="does not fall"):
        loop.placed_codes(placed_fits(), {"low": ten_cycle(686, -1.0), "high": ten_cycle(772, 4.0)}, 0.0)
    with pytest.raises(loop.LoopError, match="too near the end"):
        loop.placed_codes(placed_fits(), {"low": ten_cycle(686, 4.18), "high": ten_cycle(772, -1.06)}, 80e-12)


def test_unguessed_corner_starts_from_the_span_pair(monkeypatch):
    fake = FakeFits(400 - estimated(0))
    fits = fits_with(monkeypatch, fake, process="nokit")
    assert [run[1] for run in fake.runs[:2]] == list(loop.SPAN_CODES)
    assert not fake.runs[0][2] and fake.runs[2][2]
    assert fits["low"]["trim"] < 400 < fits["high"]["trim"]
