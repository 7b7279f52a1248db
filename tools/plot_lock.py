#!/usr/bin/env python3
"""Lock transient of the real-number model: trim code, band and lock flag from reset, read from the
log of a cold start run with +trace_lock (the model bench's Verilator cold start)."""

import sys
from pathlib import Path

import labelled_runs
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import run as model_run  # noqa: E402

TRACES = ("lock_trim", "lock_band", "lock_flag")


def read_transient(log):
    """Times in us and values of the three lock traces of a model log."""
    _, traces, _, problems = model_run.parse(Path(log).read_text())
    if problems:
        raise ValueError(f"{log}: " + "; ".join(problems[:3]))
    missing = [name for name in TRACES if name not in traces]
    if missing:
        raise ValueError(f"{log} has no trace " + ", ".join(missing) + "; run the case with +trace_lock")
    # tracing starts at the first pclk edge after the release of reset
    start = min(float(traces[name][0][0]) for name in TRACES)
    return {name: ((traces[name][0] - start) * 1e6, traces[name][1]) for name in TRACES}


def plot(out, logs, labels):
    figure, (codes, flags) = plt.subplots(2, 1, figsize=(6.0, 3.6), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    bands = codes.twinx()
    for log, label in zip(logs, labels):
        transient = read_transient(log)
        times, trim = transient["lock_trim"]
        line, = codes.plot(times, trim, linewidth=1.0, label=f"{label} trim")
        band_times, band = transient["lock_band"]
        bands.step(band_times, band, where="post", linewidth=0.8, linestyle="--", color=line.get_color(),
                   label=f"{label} band")
        flag_times, flag = transient["lock_flag"]
        flags.step(flag_times, flag, where="post", linewidth=1.0, color=line.get_color())
    codes.set_ylabel("code")
    codes.set_ylim(0, 1023)
    bands.set_ylabel("band (dashed)")
    bands.set_ylim(-0.5, 7.5)
    codes.legend(fontsize=7, loc="lower right")
    codes.grid(alpha=0.3)
    flags.set_ylabel("lock")
    flags.set_yticks([0, 1])
    flags.set_xlabel("time from reset release (us)")
    flags.grid(alpha=0.3)
    figure.suptitle("NAPEC cold start, real-number model around the logic", fontsize=9)
    figure.tight_layout()
    labelled_runs.save_small(figure, out)


if __name__ == "__main__":
    labelled_runs.main("plot_lock", __doc__, plot, "a model log with the lock traces")
