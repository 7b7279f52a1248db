#!/usr/bin/env python3
"""Lock transient at the tracked code: the tap phase at every reference edge of the loop bench's
phase-step run, read from the bench's log (command.log of a loop case in a sign-off run)."""

import math
import re
from pathlib import Path

import labelled_runs
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PHASES = re.compile(r"^phase-step run: phase ((?:\S+ )+)ps$")
SETTLED = re.compile(r"^phase-step run: settled phase (\S+) ps")


def read_phases(log):
    """Tap phase in ps at each reference edge of the phase-step run, and its settled phase."""
    phases, settled = [], []
    for line in Path(log).read_text().splitlines():
        line = line.strip()
        match = PHASES.match(line)
        if match:
            try:
                phases.append([float(value) for value in match.group(1).split()])
            except ValueError as error:
                raise ValueError(f"{log}: unreadable phase {error}") from error
        match = SETTLED.match(line)
        if match:
            try:
                settled.append(float(match.group(1)))
            except ValueError as error:
                raise ValueError(f"{log}: unreadable settled phase {error}") from error
    if len(phases) != 1 or len(settled) != 1:
        raise ValueError(f"{log}: {len(phases)} phase lines and {len(settled)} settled lines, one of each needed")
    values = phases[0]
    if len(values) < 2 or not all(math.isfinite(value) for value in values + settled):
        raise ValueError(f"{log}: phases are not a finite series")
    return values, settled[0]


def plot(out, logs, labels):
    figure, axes = plt.subplots(figsize=(6.0, 3.2))
    for log, label in zip(logs, labels):
        phases, settled = read_phases(log)
        axes.plot(range(len(phases)), phases, marker=".", markersize=3, linewidth=0.8,
                  label=f"{label} (settled {settled:.2f} ps)")
    axes.set_xlabel("reference edge of the phase-step run")
    axes.set_ylabel("tap 0 fall from refp rise (ps)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, loc="lower right")
    figure.suptitle("NAPEC lock at the tracked code and a T/16 reference step, schematic", fontsize=9)
    figure.tight_layout()
    labelled_runs.save_small(figure, out)


if __name__ == "__main__":
    labelled_runs.main("plot_phase_step", __doc__, plot, "a loop bench log")
