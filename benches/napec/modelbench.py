"""Measurements of the model bench: band table, drift coefficients, block delays, the detector's
aperture, the model's start-up cases and the tracking bandwidth, and the model's parameter file."""

import math
import re
from pathlib import Path

import numpy as np

BANDS = 8
TRIM_MID = 512
TRIM_TOP = 1023
REFERENCE_RANGE = (0.8e9, 1.0e9)
TEMPERATURE_RANGE = (-20.0, 105.0)
# cold starts closer than this in reference frequency are one case
MERGE_HZ = 1e6
RISE_LOW = 0.1
RISE_HIGH = 0.9
RISE_SHARE = 0.35


class BenchError(RuntimeError):
    pass


# ring-only states

TAPS = 16
# Nodes that float while the reference is held, which every ring-only deck of the bench holds at the
# previous run's end values. The switch on the tap 0 pair is one device with no series node, so the
# list is empty on this core.
FLOATING_NODES = ()


def held_detector(vdd):
    """The reference tree's root, the sampling gate, the detector clock, the pulse and the comparator's
    reset nodes at their levels under a held reference, which ring-only decks set at their operating
    point."""
    levels = dict.fromkeys(("xcore.tree", "xcore.bbs", "xcore.bbclk", "xcore.xbbpd.tail"), vdd)
    levels.update(dict.fromkeys(("xcore.pulse", "xcore.xbbpd.xp", "xcore.xbbpd.xn", "xcore.xbbpd.sb",
                                 "xcore.xbbpd.rb"), 0.0))
    return levels


def floating_print():
    """Control lines that print the floating nodes at the last time point as floating_N = value."""
    lines = ["let floating_last = length(time) - 1"]
    for index, node in enumerate(FLOATING_NODES):
        lines += [f"let floating_{index} = v({node})[floating_last]", f"print floating_{index}"]
    return lines


def read_floating(text):
    """The floating nodes' end values from a run's log."""
    values = {}
    for index, value in re.findall(r"^\s*floating_(\d+)\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE):
        try:
            values[int(index)] = float(value)
        except ValueError as error:
            raise BenchError(f"floating node {index}: {error}") from error
    missing = [node for index, node in enumerate(FLOATING_NODES) if index not in values]
    if missing:
        raise BenchError(f"the run printed no end value for {len(missing)} floating nodes, {missing[0]} first")
    floating = {node: values[index] for index, node in enumerate(FLOATING_NODES)}
    if not all(math.isfinite(value) for value in floating.values()):
        raise BenchError("an end value of the floating nodes is not finite")
    return floating


def with_klu(deck):
    """A transient deck solved by KLU. Ring-only decks keep the default solver, because under KLU a fit
    at ss stopped with a timestep too small just after its operating point. A deck with a noise analysis
    is refused, since KLU breaks .noise."""
    lines = deck.splitlines()
    if any(re.match(r"\s*\.?noise\b", line, re.IGNORECASE) for line in lines):
        raise BenchError("a deck with a noise analysis must keep the default solver")
    runs = [index for index, line in enumerate(lines) if re.match(r"\s*\.tran\s", line, re.IGNORECASE)]
    if len(runs) != 1:
        raise BenchError(f"the deck has {len(runs)} .tran lines, one needed")
    if any(re.match(r"\s*\.options?\s.*\bklu\b", line, re.IGNORECASE) for line in lines):
        raise BenchError("the deck already sets klu")
    lines.insert(runs[0], ".options klu")
    return "\n".join(lines) + "\n"


def period_change(edges, count):
    """Change of the last period against the first of the last count periods, as a share of their mean.

    A ring that has settled gives about zero; one still recovering from its start gives the sign of its
    drift, positive while it slows.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise BenchError("edge times are not a finite list")
    if count < 2 or edges.size < count + 1:
        raise BenchError(f"{edges.size} edges for {count} periods, at least two periods needed")
    periods = np.diff(edges[-1 - count:])
    if np.any(periods <= 0):
        raise BenchError("edge times are not increasing")
    return float((periods[-1] - periods[0]) / np.mean(periods))


def half_turn(state):
    """A running ring's state half a period on: every tap and its band capacitors in place of their
    complement's."""
    turned = {}
    for node, value in state.items():
        match = re.fullmatch(r"xcore\.(t|xring\.xbank)(\d+)(.*)", node)
        if match:
            node = f"xcore.{match.group(1)}{(int(match.group(2)) + TAPS // 2) % TAPS}{match.group(3)}"
        if node in turned:
            raise BenchError(f"two nodes of the state turn onto {node}")
        turned[node] = value
    return turned


def _finite(*values):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise BenchError(f"not a number: {error}") from error
    if not all(math.isfinite(number) for number in numbers):
        raise BenchError("a value is not finite")
    return numbers


def _positive(*values):
    numbers = _finite(*values)
    if not all(number > 0 for number in numbers):
        raise BenchError("a frequency or time is not positive")
    return numbers


# band table

def trim_line(codes, frequencies):
    """Free-running frequency at mid trim and the slope (Hz a code) of one band, from two codes."""
    if len(codes) != 2 or len(frequencies) != 2:
        raise BenchError("a trim line needs two codes and two frequencies")
    low, high = _finite(*codes)
    f_low, f_high = _positive(*frequencies)
    if low == high:
        raise BenchError("the two codes of a trim line must differ")
    slope = (f_high - f_low) / (high - low)
    if not slope > 0:
        raise BenchError("the free-running frequency does not rise with the trim code")
    return f_low + slope * (TRIM_MID - low), slope


def band_ratio(band_a, frequency_a, band_b, frequency_b):
    """Frequency ratio of one band step, from two bands at the same code, above 1 since a higher band
    is slower."""
    if band_a == band_b:
        raise BenchError("a band ratio needs two bands")
    f_a, f_b = _positive(frequency_a, frequency_b)
    ratio = (f_a / f_b) ** (1 / (band_b - band_a))
    if not ratio > 1:
        raise BenchError(f"band {max(band_a, band_b)} does not run slower than band {min(band_a, band_b)}")
    return ratio


def band_table(measured, centre, slope, ratio, bands=BANDS):
    """Mid-trim frequency and slope of every band, carried from the measured band by the band ratio.

    The bank is geometric and the trim adds current, so a band step scales the frequency and its slope
    alike.
    """
    centre, slope, ratio = _positive(centre, slope, ratio)
    if not 0 <= measured < bands:
        raise BenchError(f"band {measured} is outside 0 to {bands - 1}")
    return [(band, centre * ratio ** (measured - band), slope * ratio ** (measured - band))
            for band in range(bands)]


def band_edges(table, low=REFERENCE_RANGE[0], high=REFERENCE_RANGE[1]):
    """Free-running frequencies at the trim ends of every band that lie inside the reference range."""
    if len(table) != BANDS:
        raise BenchError(f"{len(table)} bands in the table, not {BANDS}")
    edges = []
    for band, centre, slope in table:
        centre, slope = _positive(centre, slope)
        for code in (0, TRIM_TOP):
            frequency = centre + slope * (code - TRIM_MID)
            if low < frequency < high:
                edges.append(frequency)
    return sorted(edges)


def start_frequencies(edges, low=REFERENCE_RANGE[0], high=REFERENCE_RANGE[1]):
    """Reference frequencies of the cold starts: both ends, the middle and every band edge inside the
    range, one case for edges within MERGE_HZ."""
    low, high = _positive(low, high)
    if not low < high:
        raise BenchError("the reference range is empty")
    wanted = sorted([low, high, (low + high) / 2] + [float(edge) for edge in _finite(*edges)])
    if wanted[0] < low or wanted[-1] > high:
        raise BenchError("a band edge lies outside the reference range")
    out = []
    for frequency in wanted:
        if not out or frequency - out[-1] > MERGE_HZ:
            out.append(frequency)
    return out


# drift coefficients

def other_temperature(temp, ends=TEMPERATURE_RANGE):
    """The end of the temperature range farther from temp."""
    (temp,) = _finite(temp)
    low, high = _finite(*ends)
    if not low < high:
        raise BenchError("the temperature range is empty")
    return low if temp - low > high - temp else high


def coefficient(nominal, moved, change):
    """Relative change of the free-running frequency a unit of change (a volt or a kelvin)."""
    nominal, moved = _positive(nominal, moved)
    (change,) = _finite(change)
    if change == 0:
        raise BenchError("a coefficient needs a change of condition")
    return (moved / nominal - 1) / change


# block delays

def following_delays(sources, targets, period):
    """For each target edge, the time since the latest source edge before it, which must be under a
    period."""
    sources = np.asarray(sources, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if sources.ndim != 1 or targets.ndim != 1 or not (np.all(np.isfinite(sources)) and np.all(np.isfinite(targets))):
        raise BenchError("edge times are not finite lists")
    if sources.size == 0 or targets.size == 0:
        raise BenchError("no edges")
    (period,) = _positive(period)
    sources = np.sort(sources)
    delays = []
    for target in targets:
        before = sources[sources < target]
        if before.size == 0:
            continue
        delay = target - before[-1]
        if delay >= period:
            raise BenchError(f"target edge at {target:.4g} s has no source edge within a period")
        delays.append(delay)
    if not delays:
        raise BenchError("no target edge follows a source edge")
    return np.array(delays)


def steady_delay(delays, spread):
    """Mean of a delay list whose values agree within spread."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0 or not np.all(np.isfinite(delays)):
        raise BenchError("no delays")
    if np.ptp(delays) > spread:
        raise BenchError("delays spread by " + ", ".join(f"{value * 1e12:.2f}" for value in delays) + " ps")
    return float(np.mean(delays))


# detector

def aperture(deltas, decisions, resolution):
    """Half-width of the crossing times over which the decisions are mixed, at least half the sweep's
    resolution.

    deltas are crossing times against the clock and decisions 1 for late. A clean sweep, whose every
    early decision lies below its every late one, bounds the aperture by half its resolution.
    """
    deltas = np.asarray(deltas, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if deltas.ndim != 1 or deltas.shape != decisions.shape or deltas.size < 2:
        raise BenchError("crossing times and decisions differ in shape or are too few")
    if not (np.all(np.isfinite(deltas)) and np.all(np.isin(decisions, (0.0, 1.0)))):
        raise BenchError("a crossing time is not finite or a decision is neither 0 nor 1")
    (resolution,) = _positive(resolution)
    late, early = deltas[decisions == 1], deltas[decisions == 0]
    if late.size == 0 or early.size == 0:
        raise BenchError("the sweep does not reach both decisions")
    if np.median(late) <= np.median(early):
        raise BenchError("late decisions do not lie at later crossings")
    return max(resolution / 2, (float(early.max()) - float(late.min())) / 2)


# model runs

def worst_lock_time(cases, unable=(), wait=None):
    """The longest reset-to-lock time of the cold starts, with its case and whether it is a bound.

    A case that locked carries a finite positive lock_time_s and cal_fail 0. A case that did not lock
    (lock_time_s infinite, or calibration failed) counts as its finite positive waited_s, the time it
    waited from the release of reset: its lock time is at least that, so the figure is a lower bound.
    A case whose band is one of unable, bands not shown to lock, has no credited lock and counts as
    the testbench's whole wait, at least its waited_s.
    """
    if not cases:
        raise BenchError("no cold starts")
    unable = set(unable)
    if unable:
        if not all(isinstance(band, int) and 0 <= band < BANDS for band in unable):
            raise BenchError(f"unable bands must lie in 0 to {BANDS - 1}")
        if wait is None:
            raise BenchError("bands not shown to lock need the testbench's wait")
        (wait,) = _positive(wait)
    worst = None
    for case in cases:
        name = case.get("name", "?")
        if "lock_time_s" not in case or "cal_fail" not in case:
            raise BenchError(f"cold start {name} gave no lock time or calibration flag")
        (failed,) = _finite(case["cal_fail"])
        if failed not in (0.0, 1.0):
            raise BenchError(f"cold start {name}: calibration flag {failed:g}, not 0 or 1")
        try:
            lock = float(case["lock_time_s"])
        except (TypeError, ValueError) as error:
            raise BenchError(f"cold start {name}: lock time {case['lock_time_s']!r} is not a number") from error
        locked = lock != math.inf and failed == 0.0
        if locked:
            (value,) = _positive(lock)
        uncredited = False
        if unable:
            if "band" not in case:
                raise BenchError(f"cold start {name} gave no band")
            (band,) = _finite(case["band"])
            if band != round(band) or not 0 <= band < BANDS:
                raise BenchError(f"cold start {name}: band {band:g} is not one of 0 to {BANDS - 1}")
            uncredited = int(band) in unable
        credited = locked and not uncredited
        if not credited:
            if "waited_s" not in case:
                raise BenchError(f"cold start {name} did not lock and gave no waiting time")
            (value,) = _positive(case["waited_s"])
            if uncredited:
                value = max(value, wait)
        bound = not credited
        # a bound at least as long as a measured time is the worse of the two
        if worst is None or value > worst[0] or (value == worst[0] and bound and not worst[2]):
            worst = (value, case, bound)
    return worst


def _response(times, values, start, settled_share):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 8:
        raise BenchError("a step response needs matching time and value lists of eight or more samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise BenchError("the step response is not finite")
    if np.any(np.diff(times) <= 0):
        raise BenchError("the step response's times do not rise")
    (start,) = _finite(start)
    before = times <= start
    if not np.any(before) or np.all(before):
        raise BenchError("the step must lie inside the trace")
    if not 0 < settled_share < 1:
        raise BenchError("settled_share must lie between 0 and 1")
    initial = float(np.mean(values[before]))
    tail = max(2, int(round(settled_share * times.size)))
    if times[-tail] <= start:
        raise BenchError("the trace ends before the step has settled")
    final = float(np.mean(values[-tail:]))
    if final == initial:
        raise BenchError("the trace does not move after the step")
    return times, values, before, initial, final


def step_levels(times, values, start, settled_share=0.25):
    """Level of a step response before start, the mean of the samples up to it, and its final level,
    the mean of the last settled_share of the samples."""
    _, _, _, initial, final = _response(times, values, start, settled_share)
    return initial, final


def rise_time(times, values, start, settled_share=0.25):
    """10 to 90% rise time of a step response that begins after start, between the levels of
    step_levels. Either direction of step is read."""
    times, values, before, initial, final = _response(times, values, start, settled_share)
    (start,) = _finite(start)
    after = ~before
    response = (values[after] - initial) / (final - initial)
    crossing = {}
    for level in (RISE_LOW, RISE_HIGH):
        above = np.nonzero(response >= level)[0]
        if above.size == 0:
            raise BenchError(f"the response never reaches {100 * level:.0f}%")
        index = above[0]
        t_after = times[after]
        if index == 0:
            previous_time, previous = start, 0.0
        else:
            previous_time, previous = t_after[index - 1], response[index - 1]
        crossing[level] = previous_time + (level - previous) * (t_after[index] - previous_time) / (
            response[index] - previous)
    rise = crossing[RISE_HIGH] - crossing[RISE_LOW]
    if not rise > 0:
        raise BenchError("the response has no rise between 10 and 90%")
    return float(rise)


def strays(times, values, start, share=0.5, settled_share=0.25):
    """First time after start at which a step response lies more than share of the step outside the span
    from its initial to its final level, as a loop that loses lock and restarts does, or None."""
    times, values, before, initial, final = _response(times, values, start, settled_share)
    response = (values[~before] - initial) / (final - initial)
    outside = np.nonzero((response < -share) | (response > 1 + share))[0]
    return None if outside.size == 0 else float(times[~before][outside[0]])


def tracking_bandwidth(rise):
    """Bandwidth (Hz) of a first-order response with this 10 to 90% rise time."""
    (rise,) = _positive(rise)
    return RISE_SHARE / rise


def worst_bandwidth(steps):
    """The widest tracking bandwidth of the frequency steps, with its step."""
    if not steps:
        raise BenchError("no frequency steps")
    worst = None
    for step in steps:
        if "bandwidth_hz" not in step:
            raise BenchError(f"frequency step {step.get('name', '?')} gave no bandwidth")
        (value,) = _positive(step["bandwidth_hz"])
        if worst is None or value > worst[0]:
            worst = (value, step)
    return worst


# parameter file

SCALARS = ("vdd", "temp", "vdd_coeff", "temp_coeff", "lock_range_hz", "pull_cap_s", "centre_s", "detector_split_s",
           "detector_aperture_s", "refbuf_delay_s", "clk4_delay_s", "ref4_delay_s", "phase_delay_s")
POSITIVE = ("vdd", "lock_range_hz", "detector_aperture_s", "refbuf_delay_s", "clk4_delay_s", "ref4_delay_s",
            "phase_delay_s")


def parameter_text(corner, values, table, notes=None):
    """The model's parameter file: corner, the scalars, and one line a band, each with its note."""
    notes = dict(notes or {})
    if not isinstance(corner, str) or not corner or any(ch.isspace() or ch == "#" for ch in corner):
        raise BenchError(f"corner name {corner!r} cannot stand in the parameter file")
    missing = [key for key in SCALARS if key not in values]
    if missing:
        raise BenchError("no value for " + ", ".join(missing))
    _finite(*(values[key] for key in SCALARS))
    negative = [key for key in POSITIVE if not float(values[key]) > 0]
    if negative:
        raise BenchError("not positive: " + ", ".join(negative))
    # a cap of zero leaves Adler's correction uncapped
    if not float(values["pull_cap_s"]) >= 0:
        raise BenchError(f"pull_cap_s is negative: {float(values['pull_cap_s']):g}")
    if sorted(row[0] for row in table) != list(range(BANDS)):
        raise BenchError(f"the band table must hold bands 0 to {BANDS - 1} once each")

    def line(text, note):
        return f"{text:<40} # {note}" if note else text

    lines = [f"corner {corner}"]
    for key in SCALARS:
        lines.append(line(f"{key} {float(values[key]):.6g}", notes.get(key)))
    for band, centre, slope in sorted(table):
        _positive(centre, slope)
        lines.append(line(f"band {band} {centre:.6e} {slope:.6e}", notes.get(f"band {band}")))
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """Keys and values of a parameter file, bands as {band: (frequency, slope)}; a missing key or a
    garbled line raises."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no parameter file {path}")
    values, bands = {}, {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        key, rest = words[0], words[1:]
        try:
            if key == "corner" and len(rest) == 1:
                values["corner"] = rest[0]
            elif key == "band" and len(rest) == 3:
                bands[int(rest[0])] = (float(rest[1]), float(rest[2]))
            elif key in SCALARS and len(rest) == 1:
                values[key] = float(rest[0])
            else:
                raise ValueError(raw)
        except ValueError as error:
            raise BenchError(f"{path}:{number}: cannot read '{raw.strip()}'") from error
    missing = [key for key in ("corner",) + SCALARS if key not in values]
    if missing or sorted(bands) != list(range(BANDS)):
        raise BenchError(f"{path}: missing " + ", ".join(missing + ([] if sorted(bands) == list(range(BANDS))
                                                                    else ["band lines"])))
    values["band"] = bands
    return values
