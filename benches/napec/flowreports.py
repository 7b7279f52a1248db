"""Readers of the OpenROAD flow's reports and of the bench's own OpenSTA and OpenROAD sessions."""

import math
import re
from dataclasses import dataclass


class FlowReportError(Exception):
    pass


NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def number(text, what):
    """A finite float, or FlowReportError."""
    if not re.fullmatch(NUMBER, text.strip()):
        raise FlowReportError(f"{what}: {text.strip()!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {text.strip()!r} is not finite")
    return value


def count(text, what):
    value = number(text, what)
    if value != int(value) or value < 0:
        raise FlowReportError(f"{what}: {text.strip()!r} is not a count")
    return int(value)


# detailed router

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$", re.M)


def route_violations(log_text):
    """The detailed router's violation count after its last iteration, from its log."""
    found = VIOLATIONS.findall(log_text)
    if not found:
        raise FlowReportError("the detailed route log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowReportError("the detailed route log does not reach the end of routing")
    return count(found[-1], "route violations")


# layout session (benches/flow/layout.tcl)

LAYOUT_KEYS = ("core_width_um", "core_height_um", "logic_cells", "logic_area_um2", "unrouted_nets")


def layout(text):
    """Core size, logic cells and their area, and unrouted nets from the layout session's lines."""
    values = {}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "layout":
            continue
        if words[1] == "end":
            ended = True
        elif words[1] in LAYOUT_KEYS:
            if len(words) != 3:
                raise FlowReportError(f"layout line {line.strip()!r} does not parse")
            values[words[1]] = number(words[2], words[1])
    missing = [key for key in LAYOUT_KEYS if key not in values]
    if missing or not ended:
        raise FlowReportError("the layout session printed no " + ", ".join(missing or ["end line"]))
    for key in ("logic_cells", "unrouted_nets"):
        values[key] = count(str(values[key]), key)
    if values["core_width_um"] <= 0 or values["core_height_um"] <= 0:
        raise FlowReportError("the core has no area")
    values["core_area_um2"] = values["core_width_um"] * values["core_height_um"]
    values["utilisation_pct"] = 100 * values["logic_area_um2"] / values["core_area_um2"]
    return values


# timing session (benches/flow/timing.tcl)

@dataclass
class Path:
    slack_ps: float
    startpoint: str
    endpoint: str
    group: str


def sections(text):
    """The session's output split at its '== NAME' lines; every section must be there, in order."""
    names = ("annotation", "constraints", "setup", "hold", "worst", "end")
    parts = {}
    current = None
    for line in text.splitlines():
        marker = re.fullmatch(r"== (\w+)", line.strip())
        if marker and marker.group(1) in names:
            current = marker.group(1)
            if current in parts:
                raise FlowReportError(f"section {current} appears twice")
            parts[current] = []
        elif current is not None:
            parts[current].append(line)
    missing = [name for name in names if name not in parts]
    if missing:
        raise FlowReportError("the timing session printed no section " + ", ".join(missing))
    if list(parts) != list(names):
        raise FlowReportError("the timing session's sections are out of order")
    return {name: "\n".join(lines) for name, lines in parts.items()}


def paths(text, what):
    """Every path of an OpenSTA report_checks report, each with its slack, ends and group."""
    found = []
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    for block in blocks:
        if not block.startswith("Startpoint: "):
            continue
        start = re.match(r"Startpoint: (\S+)", block)
        end = re.search(r"^Endpoint: (\S+)", block, re.M)
        group = re.search(r"^Path Group: (\S+)", block, re.M)
        slack = re.search(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", block, re.M)
        if not (start and end and group and slack):
            raise FlowReportError(f"{what}: a path without its start, end, group or slack")
        found.append(Path(number(slack.group(1), f"{what} slack"), start.group(1), end.group(1), group.group(1)))
    if not found:
        raise FlowReportError(f"{what}: no path")
    return found


def worst(found):
    """The path of least slack."""
    return min(found, key=lambda path: path.slack_ps)


def keyed(text, key, what):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [key]]
    if len(lines) != 1 or len(lines[0]) != 2:
        raise FlowReportError(f"{what}: no single '{key}' line")
    return lines[0][1]


def timing(text):
    """Worst setup and hold paths, cell and register counts and annotation of one Liberty corner."""
    parts = sections(text)

    annotation = parts["annotation"]
    if not re.search(r"^Found \d+ unannotated drivers", annotation, re.M):
        raise FlowReportError("the parasitic annotation report does not parse")
    partial = re.search(r"^Found (\d+) partially unannotated drivers", annotation, re.M)
    loaded = count(keyed(annotation, "unannotated_loaded_drivers", "annotation"), "unannotated loaded drivers")
    unknown = count(keyed(annotation, "unannotated_unknown_names", "annotation"), "unannotated unknown names")
    if unknown:
        raise FlowReportError(f"the parasitic annotation report names {unknown} drivers that are neither pins nor nets")

    setup = worst(paths(parts["setup"], "setup"))
    hold = worst(paths(parts["hold"], "hold"))

    # the path reports must hold the session's own worst slacks
    summary = parts["worst"]
    for name, path in (("worst_setup", setup), ("worst_hold", hold)):
        value = number(keyed(summary, name, "worst"), name)
        if abs(value - path.slack_ps) > 0.0015:
            raise FlowReportError(f"{name} is {value} ps but its worst reported path has {path.slack_ps} ps")

    return {
        "setup": setup,
        "hold": hold,
        "cells": count(keyed(summary, "cells", "worst"), "cells"),
        "registers": count(keyed(summary, "registers", "worst"), "registers"),
        "unannotated": loaded + (int(partial.group(1)) if partial else 0),
        "constraints": parts["constraints"].strip(),
    }


def worst_corner(corners, kind):
    """The corner name and path of least slack of kind 'setup' or 'hold' over the corners."""
    if not corners:
        raise FlowReportError("no corner was timed")
    name = min(corners, key=lambda corner: corners[corner][kind].slack_ps)
    return name, corners[name][kind]
