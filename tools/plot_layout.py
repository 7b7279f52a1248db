#!/usr/bin/env python3
"""Picture of the routed logic from the flow's GDS, run with $PYTHON_EXE, which has the klayout module."""

import argparse
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
RESULTS_GDS = "orfs/results/asap7/napec_ctrl/base/6_final.gds"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, nargs="?", default=ROOT / "build" / "flow" / RESULTS_GDS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "logic_layout.png")
    parser.add_argument("--pixels", type=int, default=480)
    args = parser.parse_args()
    if not args.gds.is_file():
        raise SystemExit(f"no GDS at {args.gds}")

    view = lay.LayoutView()
    # The kit's layer properties draw the boundary layer opaque over the cells, so KLayout's own
    # colours are kept.
    view.load_layout(str(args.gds), True)
    view.max_hier()
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um")
    view.save_image(str(args.out), args.pixels, args.pixels)
    print(f"wrote {args.out} ({args.out.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
