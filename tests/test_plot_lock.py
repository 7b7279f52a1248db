import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import plot_lock  # noqa: E402

LOG = """model_trace lock_trim 2.000e-07 512
model_trace lock_band 2.000e-07 3
model_trace lock_flag 2.000e-07 0
model_trace lock_trim 2.400e-07 600
model_trace lock_band 2.400e-07 5
model_trace lock_flag 2.400e-07 1
model_result end_s 3.0e-07
"""


def test_transient_reads_times_from_the_first_sample(tmp_path):
    log = tmp_path / "cold.log"
    log.write_text(LOG)
    transient = plot_lock.read_transient(log)
    times, trim = transient["lock_trim"]
    assert list(times) == pytest.approx([0.0, 0.04])
    assert list(trim) == [512, 600]
    assert list(transient["lock_flag"][1]) == [0, 1]


@pytest.mark.parametrize("text", [
    LOG.replace("model_trace lock_flag 2.400e-07 1\n", "").replace("model_trace lock_flag 2.000e-07 0\n", ""),
    LOG.replace("600", "6x0"),
    "",
])
def test_transient_rejects_a_log_without_its_traces(tmp_path, text):
    log = tmp_path / "cold.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        plot_lock.read_transient(log)


def test_transient_needs_the_log(tmp_path):
    with pytest.raises(OSError):
        plot_lock.read_transient(tmp_path / "missing.log")
