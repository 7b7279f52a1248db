import pytest

from napec import ringdeck
from napec.spice import SimulationError

CODES = [0, 1, 2, 64]


def log_text(codes, currents, vbp=0.2876):
    lines = ["Circuit: trim dac currents"]
    for code, current in zip(codes, currents):
        lines += ["No. of Data Rows : 1", f"dac code {code}", f"i(vring) = {current:.6e}", f"v(vbp) = {vbp:.6e}"]
    return "\n".join(lines) + "\n"


def test_basis_has_zero_bits_and_cells():
    codes = ringdeck.basis_codes()
    assert codes[:7] == [0, 1, 2, 4, 8, 16, 32]
    assert codes[7:] == [64 * cell for cell in range(1, 16)]


def test_dac_log_reads_currents_in_code_order():
    currents = [40e-6, 40.02e-6, 40.04e-6, 41.2e-6]
    values, vbp = ringdeck.read_dac_log(log_text(CODES, currents), CODES)
    assert list(values) == pytest.approx(currents)
    assert vbp == pytest.approx(0.2876)
    # a log written in another order reads back by code
    values, _ = ringdeck.read_dac_log(log_text(CODES[::-1], currents[::-1]), CODES)
    assert list(values) == pytest.approx(currents)


def test_dac_log_missing_code_fails():
    with pytest.raises(SimulationError):
        ringdeck.read_dac_log(log_text(CODES[:-1], [1e-6, 2e-6, 3e-6]), CODES)


def test_dac_log_garbled_fails():
    text = log_text(CODES, [1e-6] * 4).replace("i(vring) = 1.000000e-06\nv(vbp)", "i(vring) = nonsense\nv(vbp)", 1)
    with pytest.raises((SimulationError, ValueError)):
        ringdeck.read_dac_log(text, CODES)
    with pytest.raises(SimulationError):
        ringdeck.read_dac_log("", CODES)


def test_alternating_state_pairs_and_alternates():
    values = ringdeck.alternating_state(0.45)
    assert "v(xcore.t0)=0.4500" in values and "v(xcore.t8)=0.4500" in values
    assert "v(xcore.t1)=0.0000" in values and "v(xcore.t9)=0.0000" in values
    assert len(values) == 16


def test_running_start_holds_complementary_taps_and_the_detector():
    lines = ringdeck.initial_state("running", 0.29, 0.45, vdd=0.7)
    assert "v(xcore.t0)=0.4500" in lines[0] and "v(xcore.t8)=0.0000" in lines[0] and "v(xcore.t7)=0.4500" in lines[0]
    assert "v(xcore.t15)=0.0000" in lines[0] and "v(xcore.vring)=0.4500" in lines[0]
    assert "v(xcore.tree)=0.7000" in lines[1] and "v(xcore.pulse)=0" in lines[1] and "v(xcore.xbbpd.xp)=0" in lines[1]
    assert len(ringdeck.initial_state("latched", 0.29, 0.45)) == 1
    with pytest.raises(ValueError):
        ringdeck.initial_state("running", 0.29, 0.45)


def test_unknown_start_fails():
    with pytest.raises(ValueError):
        ringdeck.initial_state("ramp", 0.29, 0.45)


# end state of a run, carried into the next

def state_log(values, skip=None):
    lines = ["No. of Data Rows : 4001"]
    for index, value in enumerate(values):
        if index != skip:
            lines.append(f"state_{index} = {value:.6e}")
    return "\n".join(lines) + "\n"


def test_state_reads_back_by_node():
    nodes = ringdeck.state_nodes()
    values = [0.001 * (index + 1) for index in range(len(nodes))]
    state = ringdeck.read_state(state_log(values))
    assert state["xcore.t0"] == pytest.approx(0.001)
    assert state["xcore.vring"] == pytest.approx(0.017)
    assert state["xcore.vbp"] == pytest.approx(0.018)
    assert state[nodes[-1]] == pytest.approx(0.001 * len(nodes))
    # printed in reverse, each value stays with its node
    text = "\n".join(reversed(state_log(values).splitlines())) + "\n"
    assert ringdeck.read_state(text) == state


def test_state_carries_taps_supply_and_band_nodes():
    nodes = ringdeck.state_nodes()
    assert len(nodes) == len(set(nodes)) == 16 + 2 + 16 * 7
    assert "xcore.t15" in nodes and "xcore.vbp" in nodes
    assert "xcore.xring.xbank15.x6" in nodes


def test_missing_or_garbled_state_fails():
    values = [0.2] * len(ringdeck.state_nodes())
    with pytest.raises(SimulationError):
        ringdeck.read_state(state_log(values, skip=5))
    with pytest.raises(SimulationError):
        ringdeck.read_state("")
    with pytest.raises((SimulationError, ValueError)):
        ringdeck.read_state(state_log(values).replace("state_3 = 2.000000e-01", "state_3 = nan"))


def test_continued_state_sets_every_node():
    state = {"xcore.t0": 0.25, "xcore.vring": 0.391234}
    (line,) = ringdeck.continued_state(state)
    assert line == ".ic v(xcore.t0)=0.250000 v(xcore.vring)=0.391234"


def corner_files(tmp_path):
    from napec.spice import Corner
    (tmp_path / "header.sp").write_text("* tt\n.option seed=1\n")
    return Corner(name="tt", process="tt", vdd=0.7, temp=25.0, cscale=1.0, rscale=1.0, wscale=1.0,
                  folder=tmp_path, header=tmp_path / "header.sp", netlist=tmp_path / "netlist.sp")


def test_continued_deck_starts_from_the_state(tmp_path):
    state = {"xcore.t0": 0.25, "xcore.t8": 0.05}
    deck = ringdeck.ring_deck(corner_files(tmp_path), "", "ring b0", 0, 0, "latched", 0.25, 0.4, 5e-12, 1e-8,
                              ["v(xcore.t0)"], state=state, print_state=True)
    ics = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert ics == [".ic v(xcore.t0)=0.250000 v(xcore.t8)=0.050000"]
    assert "print state_0" in deck and deck.count(".endc") == 1
    plain = ringdeck.ring_deck(corner_files(tmp_path), "", "ring b0", 0, 0, "latched", 0.25, 0.4, 5e-12, 1e-8,
                               ["v(xcore.t0)"])
    assert "v(xcore.t1)=0.0000" in plain and "state_0" not in plain


def test_injection_enabled_late(tmp_path):
    deck = ringdeck.ring_deck(corner_files(tmp_path), "", "ring lock", 3, 0, "quiet", 0.25, 0.4, 2.5e-12, 2e-8,
                              ["v(xcore.t0)"], reference=0.9e9, enable_at=2e-9)
    enables = [line for line in deck.splitlines() if line.startswith("Vinj ")]
    assert enables == ["Vinj inj_en 0 PWL(0 0 2.0000e-09 0 2.0250e-09 0.7)"]
    with pytest.raises(ValueError):
        ringdeck.ring_deck(corner_files(tmp_path), "", "ring", 3, 0, "quiet", 0.25, 0.4, 5e-12, 2e-8,
                           ["v(xcore.t0)"], enable_at=2e-9)
