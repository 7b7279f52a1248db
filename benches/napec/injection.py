"""Pull-in and the settle test of the ring-only injected runs, shared by the loop and model benches."""

import numpy as np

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
