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


def test_unknown_start_fails():
    with pytest.raises(ValueError):
        ringdeck.initial_state("ramp", 0.29, 0.45)
