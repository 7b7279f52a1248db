import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import plot_phase_step  # noqa: E402

LOG = """tracked code 553.54: settled phase 10.55 ps
phase-step run: phase 3.8 8.9 10.2 10.3 -52.2 10.4 ps
phase-step run: settled phase 10.30 ps, spread 0.10 ps, settled 1.20 ns after the step
"""


def test_phases_are_read_in_order(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    phases, settled = plot_phase_step.read_phases(log)
    assert phases == pytest.approx([3.8, 8.9, 10.2, 10.3, -52.2, 10.4])
    assert settled == pytest.approx(10.30)


@pytest.mark.parametrize("text", [
    LOG.replace("phase-step run: phase", "phase-step: phase"),
    LOG.replace("10.2 10.3", "10.2 1O.3"),
    LOG.replace("3.8", "nan"),
    LOG + "phase-step run: phase 1.0 2.0 ps\n",
    LOG.replace("phase-step run: settled phase 10.30", "phase-step run: settled phase x"),
    "",
])
def test_a_log_without_one_readable_series_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        plot_phase_step.read_phases(log)


def test_the_log_must_exist(tmp_path):
    with pytest.raises(OSError):
        plot_phase_step.read_phases(tmp_path / "missing.log")


def test_plot_draws_a_small_png(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    out = tmp_path / "lock.png"
    plot_phase_step.plot(out, [log], ["tt 1.0 GHz"])
    assert 0 < out.stat().st_size < 100_000


def test_command_line_fails_on_a_garbled_log(tmp_path):
    import subprocess
    log = tmp_path / "command.log"
    log.write_text("phase-step run: phase 1.0 x ps\n")
    done = subprocess.run([sys.executable, str(Path(plot_phase_step.__file__)), str(tmp_path / "out.png"),
                           f"tt={log}"], capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("plot_phase_step: ")
    assert not (tmp_path / "out.png").exists()
