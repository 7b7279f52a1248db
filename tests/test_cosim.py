import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from napec.cosim import BUILD, INPUTS, OUTPUTS, CosimError, check_log, decisions, decode_outputs, logic_lines

ROOT = Path(__file__).resolve().parents[1]

VDD = 0.7
PERIOD = 4e-9
FIRST_RISE = 0.5e-9
EDGE = 20e-12

# tracking gain of 5/256 of a step a decision, 50 blanked cycles, preset mid-step
STEP_CYCLES = 256 / 5
BLANK_CYCLES = 50
FIRST_STEP_CYCLES = BLANK_CYCLES + 26


def falling_edge(cycle):
    return FIRST_RISE + (cycle + 0.5) * PERIOD


def pwl(name, node, points):
    body = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"


def levels(changes, start):
    """PWL points for a logic signal that starts at start and flips to each (time, value)."""
    points = [(0.0, VDD * start)]
    value = start
    for time, new in changes:
        points += [(time, VDD * value), (time + EDGE, VDD * new)]
        value = new
    return points


def run_deck(folder, deck, stop):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "logic.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (folder / "logic.log").write_text(log)
    if result.returncode != 0:
        raise CosimError(f"ngspice exit {result.returncode}\n{log[-2000:]}")
    check_log(log)
    for pattern in ("Error", "error:", "aborted", "timestep too small"):
        if pattern in log:
            raise CosimError(f"'{pattern}' in the ngspice log\n{log[-2000:]}")
    data = np.loadtxt(folder / "outputs.txt", ndmin=2)
    if data.shape[1] != len(OUTPUTS) + 1:
        raise CosimError(f"{data.shape[1]} columns for {len(OUTPUTS)} outputs")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise CosimError(f"run stopped at {data[-1, 0]:.4g} s of {stop:.4g} s")
    samples = {signal: data[:, index + 1] for index, signal in enumerate(OUTPUTS)}
    return data[:, 0], decode_outputs(samples, VDD), cpu


def deck_text(logic, sources, stop):
    probes = " ".join(f"v({signal})" for signal in OUTPUTS)
    return "\n".join([
        "* logic in d_cosim between ideal bench sources",
        f"vclk4 clk4 0 pulse(0 {VDD} {FIRST_RISE:.6g} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        f"vref4 ref4 0 pulse(0 {VDD} {FIRST_RISE + 0.3 * PERIOD:.6g} {EDGE:.3g} {EDGE:.3g} "
        f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        *sources,
        *logic,
        # the 1 ns output grid never meets an output edge, which follows a clk4 rise at 0.5 ns
        f".tran 1n {stop:.6g}",
        ".control",
        "run",
        "linearize",
        "set wr_singlescale",
        f"wrdata outputs.txt {probes}",
        ".endc",
        ".end",
        "",
    ])


def steps(time, trim, start, stop):
    window = (time >= start) & (time < stop)
    t, code = time[window], trim[window]
    moves = np.flatnonzero(np.diff(code) != 0) + 1
    return t[moves], code[moves] - code[moves - 1]


def mean_interval(times):
    assert times.size >= 3, f"only {times.size} trim steps"
    return np.mean(np.diff(times))


def test_logic_lines_need_the_build(tmp_path):
    with pytest.raises(CosimError, match="not built"):
        logic_lines(VDD, band=3, trim=512, force_oe=15, build=tmp_path / "napec_logic")


@pytest.mark.parametrize("presets", [
    dict(band=8, trim=512, force_oe=15),
    dict(band=3, trim=1024, force_oe=15),
    dict(band=3, trim=-1, force_oe=15),
    dict(band=3, trim=51.5, force_oe=15),
    dict(band=3, trim=512, force_oe=16),
])
def test_logic_lines_reject_presets_out_of_range(presets):
    with pytest.raises(ValueError):
        logic_lines(VDD, build=BUILD, **presets)


def test_logic_lines_node_order():
    lines = logic_lines(VDD, band=3, trim=512, force_oe=15, nodes={"bb": "decision"})
    assert lines[0].startswith("alogic_in [rst_n clk4 ref4 decision] ")
    assert lines[4].split("] [")[1].startswith("band6 band5 band4 band3 band2 band1 band0 trim9 ")
    assert lines[4].endswith("trim1 trim0 inj_en oe3 oe2 oe1 oe0] logic_dac")
    assert f'"{BUILD}" "+warm=1" "+band=3" "+trim=512" "+force_oe=15"' in lines[3]
    for model in (lines[1], lines[3], lines[5]):
        assert "e-12" in model
    wrapper = (ROOT / "benches/cosim/napec_logic_cosim.sv").read_text()
    assert re.search(rf"input\s+logic\s+\[{len(INPUTS) - 1}:0\]\s+ins", wrapper)
    assert re.search(rf"output\s+logic\s+\[{len(OUTPUTS) - 1}:0\]\s+outs", wrapper)


def code_samples(band, trim, inj_en, oe):
    bits = {f"band{i}": int(i < band) for i in range(7)}
    bits |= {f"trim{i}": (trim >> i) & 1 for i in range(10)}
    bits |= {"inj_en": inj_en}
    bits |= {f"oe{i}": (oe >> i) & 1 for i in range(4)}
    return {signal: np.array([VDD * bit, VDD * bit]) for signal, bit in bits.items()}


def test_decode_outputs_known_codes():
    for band, trim, oe in [(5, 500, 6), (0, 1023, 9), (7, 1, 0)]:
        codes = decode_outputs(code_samples(band, trim, 1, oe), VDD)
        assert list(codes["band"]) == [band, band]
        assert list(codes["trim"]) == [trim, trim]
        assert list(codes["oe"]) == [oe, oe]
        assert list(codes["inj_en"]) == [1, 1]


def test_decode_outputs_garbled():
    samples = code_samples(3, 500, 1, 6)
    samples["trim4"] = np.array([0.0, VDD / 2])
    with pytest.raises(CosimError, match="between the rails"):
        decode_outputs(samples, VDD)
    samples = code_samples(3, 500, 1, 6)
    samples["band5"] = np.array([VDD, VDD])
    with pytest.raises(CosimError, match="thermometer"):
        decode_outputs(samples, VDD)
    samples = code_samples(3, 500, 1, 6)
    del samples["oe2"]
    with pytest.raises(CosimError, match="oe2"):
        decode_outputs(samples, VDD)


def test_warm_start_tracking(tmp_path):
    band, trim, force_oe = 5, 500, 6
    stop = 2.8e-6
    down = falling_edge(300)
    dither = falling_edge(550)
    reset_release = 11e-9
    alternating = [(falling_edge(cycle), (cycle - 550) % 2) for cycle in range(551, 700)]
    sources = [
        pwl("vrst", "rst_n", levels([(reset_release, 1)], 0)),
        pwl("vbb", "bb", levels([(down, 0), *alternating], 1)),
    ]
    logic = logic_lines(VDD, band=band, trim=trim, force_oe=force_oe, warm=True)
    time, codes, cpu = run_deck(tmp_path, deck_text(logic, sources, stop), stop)
    print(f"d_cosim run: {cpu:.2f} s of CPU for {stop * 1e6:.1f} us, {cpu / (stop * 1e6):.2f} s/us")

    in_reset = time < reset_release
    assert np.all(codes["band"][in_reset] == 0) and np.all(codes["trim"][in_reset] == 0)
    assert np.all(codes["inj_en"][in_reset] == 0) and np.all(codes["oe"][in_reset] == 0)

    on = np.flatnonzero(codes["inj_en"])
    assert on.size, "inj_en never rose"
    injection = time[on[0]]
    assert np.all(codes["inj_en"][on[0]:] == 1), "inj_en fell"
    assert injection - reset_release < 5 * PERIOD
    loaded = time > injection - PERIOD
    assert np.all(codes["band"][loaded] == band)
    assert np.all(codes["oe"][loaded] == force_oe)

    # blanking, then one step every 51.2 decisions
    up_times, up_moves = steps(time, codes["trim"], injection, down)
    assert np.all(codes["trim"][(time >= injection) & (time < up_times[0])] == trim)
    assert abs(up_times[0] - injection - FIRST_STEP_CYCLES * PERIOD) <= PERIOD
    assert np.all(up_moves == 1)
    assert mean_interval(up_times) == pytest.approx(STEP_CYCLES * PERIOD, rel=0.03)
    decisions = (down - injection) / PERIOD - BLANK_CYCLES
    expected = trim + (128 + 5 * decisions) / 256
    assert abs(codes["trim"][np.searchsorted(time, down)] - expected) <= 1

    down_times, down_moves = steps(time, codes["trim"], down, dither)
    assert np.all(down_moves == -1)
    assert mean_interval(down_times) == pytest.approx(STEP_CYCLES * PERIOD, rel=0.03)
    assert abs(down_moves.size - (dither - down) / PERIOD / STEP_CYCLES) <= 1

    held = codes["trim"][np.searchsorted(time, dither)]
    dithering = codes["trim"][time >= dither]
    assert np.all(np.abs(dithering - held) <= 1)


def test_presets_set_at_run_time(tmp_path):
    stop = 150e-9
    sources = [pwl("vrst", "rst_n", levels([(11e-9, 1)], 0)), pwl("vbb", "bb", levels([], 1))]
    logic = logic_lines(VDD, band=2, trim=37, force_oe=9, warm=False)
    time, codes, _ = run_deck(tmp_path, deck_text(logic, sources, stop), stop)
    late = time > 60e-9
    assert np.all(codes["band"][late] == 2)
    assert np.all(codes["trim"][late] == 37)
    assert np.all(codes["oe"][late] == 9)
    assert np.all(codes["inj_en"] == 0), "injection came on without warm start"


def test_missing_preset_stops_the_run(tmp_path):
    stop = 20e-9
    sources = [pwl("vrst", "rst_n", levels([(11e-9, 1)], 0)), pwl("vbb", "bb", levels([], 1))]
    logic = logic_lines(VDD, band=2, trim=37, force_oe=9)
    logic[3] = logic[3].replace(' "+trim=37"', "")
    with pytest.raises(CosimError, match="FATAL.*trim is not set"):
        run_deck(tmp_path, deck_text(logic, sources, stop), stop)


def test_check_log():
    check_log("napec_logic_cosim: warm=1 band=3 trim=512 force_oe=15\nNo. of Data Rows : 12\n")
    with pytest.raises(CosimError, match="shim"):
        check_log("Icarus shim failed to load VVP library\n")


def test_lock_preset_holds_the_codes_from_the_start(tmp_path):
    band, trim = 5, 300
    unblank = 30.3e-9
    down = falling_edge(9)
    stop = 60e-9
    sources = [f"vrst rst_n 0 {VDD}", pwl("vbb", "bb", levels([(down, 1)], 0))]
    logic = logic_lines(VDD, band=band, trim=trim, force_oe=15, warm=True, release=3.5e-9, unblank=unblank)
    time, codes, _ = run_deck(tmp_path, deck_text(logic, sources, stop), stop)
    started = time >= 0.05e-9
    assert np.all(codes["band"][started] == band) and np.all(codes["trim"][started] == trim)
    assert np.all(codes["oe"][started] == 15)
    assert np.count_nonzero(started & (time < 3.5e-9)) == 3
    assert np.all(codes["inj_en"][started & (time < 3.5e-9)] == 0)
    assert np.all(codes["inj_en"][time > 3.5e-9] == 1)

    rows = decisions((tmp_path / "logic.log").read_text())
    first = FIRST_RISE + 8 * PERIOD
    assert [round((row[0] - first) / PERIOD, 2) for row in rows] == [0, 1, 2, 3, 4, 5, 6]
    assert [row[1] for row in rows] == [0, 0, 1, 1, 1, 1, 1]
    assert rows[0][2] == trim + 0.5
    for _, bb, before, after in rows:
        assert after - before == pytest.approx((5 if bb else -5) / 256)


def test_unblank_needs_release():
    with pytest.raises(ValueError):
        logic_lines(VDD, band=3, trim=512, force_oe=15, unblank=10e-9)
    with pytest.raises(ValueError):
        logic_lines(VDD, band=3, trim=512, force_oe=15, release=-1e-9)


def test_decisions_parsed_from_a_log():
    log = ("napec_logic_cosim: warm=1 band=3 trim=512 force_oe=15 release=1000 unblank=5000\n"
           " Reference value :  2.5e-09\n"
           "napec_decision time_ps=6516 bb=1 before=131200 after=131205\n"
           "napec_decision time_ps=10516 bb=0 before=131205 after=131200\n")
    rows = decisions(log)
    assert rows[0] == pytest.approx((6.516e-9, 1, 512.5, 512.5 + 5 / 256))
    assert rows[1] == pytest.approx((10.516e-9, 0, 512.5 + 5 / 256, 512.5))
    assert decisions("no decisions here\n") == []
    with pytest.raises(CosimError, match="garbled"):
        decisions("napec_decision time_ps=6516 bb=x before=131200 after=131205\n")
    with pytest.raises(CosimError, match="garbled"):
        decisions("napec_decision time_ps=6516 bb=1 before=131200\n")
