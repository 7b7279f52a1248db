"""Pull-in and the settle test of the ring-only injected runs, shared by the loop and model benches."""

import math

import numpy as np

from napec import detector, waves
from napec.closed_loop import LoopError

# The ten-cycle runs' tap phase settled within 0.1 ps of its end by the sixth cycle at ff, while after
# two cycles the phase at tt still rose 0.8 ps a cycle.
PULL_IN_CYCLES = 6
JUDGED_EDGES = 4
# the two halves of the judged edges must agree this closely, whatever the spread
AGREEMENT = 0.1e-12


def halves(phase):
    """Mean of the second half of a judged phase series less that of the first half. An odd middle
    edge belongs to neither half."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 2 or not np.all(np.isfinite(phase)):
        raise LoopError("judged phase series is empty, short or not finite")
    half = phase.size // 2
    return float(np.mean(phase[-half:]) - np.mean(phase[:half]))


def drift_faults(phase, least=JUDGED_EDGES, agreement=AGREEMENT):
    """Reasons why an injected run's judged phases do not show lock: empty when they hold."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or not np.all(np.isfinite(phase)):
        raise LoopError("judged phase series is not a finite list")
    if phase.size < least:
        return [f"{phase.size} judged edges, {least} needed"]
    change = halves(phase)
    if abs(change) > agreement:
        return [f"phase moves {change * 1e12:+.3f} ps half against half over {phase.size} judged edges, "
                f"over {agreement * 1e12:.2f} ps"]
    return []


# Single reference edges displaced by these times, alternating in sign so that the ring's mean phase
# stays put, read the detector's split against each cycle's own tap phase.
DISPLACEMENTS = tuple(sign * value * 1e-12 for value in (5, 3.5, 2.5, 1.5, 0.5) for sign in (1, -1))


def displaced_rises(first, period, count, displacements=DISPLACEMENTS):
    """count reference edges a period apart from first, then one edge for each displacement, each
    moved by it from its own place on the same grid."""
    if count < 1 or not (math.isfinite(first) and math.isfinite(period)) or period <= 0:
        raise LoopError("displaced edges need a finite start, a positive period and one edge or more")
    if any(abs(shift) >= period / 4 for shift in displacements):
        raise LoopError("a displacement of a quarter period or more")
    base = [first + n * period for n in range(count)]
    return base + [first + (count + n) * period + shift for n, shift in enumerate(displacements)]


def split_phase(phases, decisions):
    """Tap phase at which the detector's decisions turn from early (0) to late (1), from cycles of
    injected runs, each with its own tap phase. Cycles that share a phase keep the first."""
    phases = np.asarray(phases, dtype=float)
    decisions = np.asarray(decisions)
    if phases.ndim != 1 or phases.shape != decisions.shape:
        raise LoopError("split phase: phases and decisions differ in shape")
    if not np.all(np.isfinite(phases)):
        raise LoopError("split phase: a phase is not finite")
    order = np.argsort(phases, kind="stable")
    keep = np.concatenate(([True], np.diff(phases[order]) > 0))
    try:
        return float(detector.flip_time(phases[order][keep], decisions[order][keep]))
    except waves.MeasurementError as error:
        raise LoopError(f"split phase: {error}") from error
