#!/usr/bin/env python3
"""Hold every circuit in circuits/ to transistors, capacitors, resistors and subcircuit calls."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DIRECTIVES = {".subckt", ".ends", ".param", ".include"}
TRANSISTOR_MODEL = re.compile(r"[np]mos_\w+", re.IGNORECASE)
SCALE = {"c": "cscale", "r": "rscale"}


def _strip_comment(text):
    match = re.search(r"(^|\s)[$;]", text)
    return text[:match.start()] if match else text


def _check_transistor(words):
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    if len(positional) < 6:
        return f"transistor {words[0]} needs four nodes and a model"
    model = positional[-1]
    if not TRANSISTOR_MODEL.fullmatch(model):
        return f"transistor {words[0]} uses {model}, not an ASAP7 nmos_ or pmos_ model"
    for word in words[len(positional):]:
        if word.split("=")[0].lower() == "m":
            return f"transistor {words[0]} sets m=, use separate instances"
    return None


def _check_passive(words):
    scale = SCALE[words[0][0].lower()]
    if len(words) < 4:
        return f"{words[0]} has no value"
    if not re.search(rf"\b{scale}\b", " ".join(words[3:]), re.IGNORECASE):
        return f"{words[0]} value does not carry {scale}"
    return None


def _check_include(words, path, folder):
    if len(words) < 2:
        return ".include names no file"
    target = Path(words[1].strip("\"'"))
    if not target.is_absolute():
        target = path.parent / target
    target = target.resolve()
    if not target.is_file():
        return f".include of a missing file {words[1]}"
    if folder.resolve() not in target.parents:
        return f".include of {words[1]}, outside the circuits folder"
    return None


def check_line(text, path=None, folder=None):
    """The reason a circuit line is not allowed, or None."""
    stripped = text.strip()
    if not stripped or stripped.startswith("*"):
        return None
    body = _strip_comment(stripped).strip()
    if not body:
        return None
    if body.startswith("+"):
        return "continuation line, write the element on one line"
    words = re.sub(r"\s*=\s*", "=", body).split()
    head = words[0].lower()

    if head.startswith("."):
        if head not in DIRECTIVES:
            return f"{words[0]} is not allowed in a circuit"
        if head == ".include" and path is not None:
            return _check_include(words, Path(path), Path(folder or Path(path).parent))
        return None

    if head[0] == "n":
        return _check_transistor(words)
    if head[0] in SCALE:
        return _check_passive(words)
    if head[0] == "x":
        return None if len(words) >= 2 else f"subcircuit call {words[0]} names no subcircuit"
    return f"element {words[0]} is not a transistor, capacitor, resistor or subcircuit call"


def check_file(path, folder=None):
    """Findings of one circuit file as (line number, reason)."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        return [(0, f"unreadable: {exc}")]
    findings = []
    for number, line in enumerate(text.splitlines(), start=1):
        reason = check_line(line, path, folder)
        if reason:
            findings.append((number, reason))
    return findings


def _name(path):
    try:
        return os.path.relpath(path)
    except ValueError:
        return str(path)


def check_folder(folder):
    """Number of circuit files and every finding as 'file:line: reason'."""
    folder = Path(folder)
    if not folder.is_dir():
        return 0, [f"{_name(folder)}: not a readable folder"]
    try:
        files = sorted(folder.rglob("*.sp"))
    except OSError as exc:
        return 0, [f"{_name(folder)}: unreadable: {exc}"]
    if not files:
        return 0, [f"{_name(folder)}: no circuit files"]
    findings = []
    for path in files:
        findings += [f"{_name(path)}:{number}: {reason}" for number, reason in check_file(path, folder)]
    return len(files), findings


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: check_circuits.py [folder]", file=sys.stderr)
        return 1
    folder = Path(argv[0]) if argv else ROOT / "circuits"
    count, findings = check_folder(folder)
    for finding in findings:
        print(finding)
    print(f"{count} files, {len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
