"""What the plotting scripts share: a command line of LABEL=LOG runs and a PNG kept small."""

import argparse
import sys
from pathlib import Path

# the repository keeps a few small plots, never large ones
MAX_BYTES = 100_000


def save_small(figure, out, dpi=100):
    """Write the figure and fail when the PNG is over MAX_BYTES."""
    figure.savefig(out, dpi=dpi)
    if Path(out).stat().st_size > MAX_BYTES:
        raise ValueError(f"{out} is over {MAX_BYTES // 1000} kB")


def main(name, description, plot, log_help, argv=None):
    """Parse OUT LABEL=LOG..., call plot(out, logs, labels), and exit 1 with the reason on a bad file."""
    parser = argparse.ArgumentParser(prog=name, description=description)
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("runs", nargs="+", help=f"LABEL=LOG, {log_help}")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    pairs = [run.split("=", 1) for run in args.runs]
    if any(len(pair) != 2 for pair in pairs):
        parser.error("each run is LABEL=LOG")
    try:
        plot(args.out, [pair[1] for pair in pairs], [pair[0] for pair in pairs])
    except (OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
