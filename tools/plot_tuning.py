#!/usr/bin/env python3
"""Tuning curves of the ring from the ring bench's tables at tt, ss and ff."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
REFERENCE = (0.8, 1.0)


def find_table(corner, folders):
    """The newest ring_table.txt of a corner under the given folders."""
    found = []
    for folder in folders:
        found += list(Path(folder).glob(f"**/{corner}/ring_table.txt"))
    if not found:
        return None
    return max(found, key=lambda path: path.stat().st_mtime)


def read_table(path):
    """Frequency in GHz by band and trim code, from the rows that name a band, a code and a frequency."""
    curves = {}
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("band trim"):
        raise ValueError(f"{path} is not a ring bench table")
    for line in lines[1:]:
        words = line.split()
        if len(words) < 4 or not (words[0].isdigit() and words[1].isdigit()):
            continue
        if words[3] == "no-oscillation":
            raise ValueError(f"{path}: band {words[0]} trim {words[1]} did not oscillate")
        curves.setdefault(int(words[0]), []).append((int(words[1]), float(words[3])))
    if not curves:
        raise ValueError(f"{path} holds no band rows")
    return {band: sorted(points) for band, points in curves.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="*", default=[ROOT / "build" / "signoff"],
                        help="folders searched for each corner's ring_table.txt")
    parser.add_argument("--out", default=ROOT / "doc" / "tuning.png")
    args = parser.parse_args()

    tables = {}
    for corner in CORNERS:
        path = find_table(corner, args.folders)
        if path is None:
            print(f"plot_tuning: no ring table for {corner}, left out of the plot", file=sys.stderr)
            continue
        tables[corner] = read_table(path)
    if not tables:
        print("plot_tuning: no ring table found", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, len(tables), figsize=(3 * len(tables), 3.2), sharey=True, squeeze=False)
    axes = axes[0]
    for axis, corner in zip(axes, tables):
        for band, points in sorted(tables[corner].items()):
            codes, frequencies = zip(*points)
            axis.plot(codes, frequencies, marker="o", markersize=3, linewidth=1, label=f"band {band}")
        for level in REFERENCE:
            axis.axhline(level, color="black", linewidth=0.8, linestyle="--")
        axis.set_title(corner)
        axis.set_xlabel("trim code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("free-running frequency (GHz)")
    axes[-1].legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
