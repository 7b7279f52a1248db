"""The logic through the kit's stock OpenROAD flow, then OpenSTA at the slow and fast Liberty."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from napec import flowreports, spice  # noqa: E402
from napec.flowreports import FlowReportError  # noqa: E402

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
LAYOUT_TCL = ROOT / "benches" / "flow" / "layout.tcl"
TIMING_TCL = ROOT / "benches" / "flow" / "timing.tcl"
DESIGN = "napec_ctrl"

# Liberty corner and the platform's list of its files. The flow's own lists are not read, so that a
# slip in them shows here.
CORNERS = (("slow", "WC_NLDM_LIB_FILES"), ("fast", "BC_NLDM_LIB_FILES"))


log = spice.note


cpu_seconds = spice.children_cpu


def run(command, log_path, env=None, cwd=None):
    """Run a command with its output in log_path; its output, or FlowReportError when it fails."""
    with open(log_path, "w") as stream:
        code = subprocess.call(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    text = Path(log_path).read_text(errors="replace")
    if code != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowReportError(f"{command[0]} exited with {code} ({log_path}):\n{tail}")
    return text


def flow_variable(name, work):
    text = subprocess.run(
        ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"print-{name}"], capture_output=True, text=True, check=True).stdout
    prefix = f"{name}:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1 or not lines[0][len(prefix):].split():
        raise FlowReportError(f"the flow printed no {name}")
    return lines[0][len(prefix):].split()


def measure(folder):
    """Run the flow and the sessions; the figures, or FlowReportError."""
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)

    began, cpu = time.time(), cpu_seconds()
    run([str(FLOW / "run.sh"), str(work)], folder / "flow.log")
    flow_wall, flow_cpu = time.time() - began, cpu_seconds() - cpu
    log(f"flow: wall {flow_wall:.0f} s, cpu {flow_cpu:.0f} s")

    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    for needed in ("6_final.odb", "6_final.v", "6_final.spef", "6_final.gds"):
        if not (results / needed).is_file():
            raise FlowReportError(f"the flow wrote no {needed}")

    drc = flowreports.route_violations((logs / "5_2_route.log").read_text(errors="replace"))
    env = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"))
    layout = flowreports.layout(run(["openroad", "-no_init", "-no_splash", "-exit", str(LAYOUT_TCL)],
                                    folder / "layout.log", env=env))

    corners = {}
    for corner, variable in CORNERS:
        env = dict(os.environ, FLOW_LIBS=" ".join(flow_variable(variable, work)),
                   FLOW_NETLIST=str(results / "6_final.v"), FLOW_SPEF=str(results / "6_final.spef"),
                   FLOW_SDC=str(SDC))
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING_TCL)], folder / f"timing_{corner}.log",
                   env=env)
        corners[corner] = flowreports.timing(text)
        if corners[corner]["unannotated"]:
            raise FlowReportError(f"{corners[corner]['unannotated']} drivers lack parasitics at {corner}")
        if corners[corner]["constraints"]:
            raise FlowReportError(f"check_setup at {corner}:\n{corners[corner]['constraints']}")
    return drc, layout, corners, flow_wall, flow_cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=None, help="work folder (default $SIGNOFF_DIR or build/flow)")
    args = parser.parse_args()
    began, cpu = time.time(), cpu_seconds()
    folder = (args.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        drc, layout, corners, flow_wall, flow_cpu = measure(folder)
    except (FlowReportError, OSError, subprocess.CalledProcessError, KeyError) as error:
        log(f"flow bench failed: {error}")
        sys.exit(1)

    for corner, found in corners.items():
        for kind in ("setup", "hold"):
            path = found[kind]
            log(f"{corner} {kind}: {path.slack_ps:.1f} ps, {path.startpoint} to {path.endpoint} ({path.group})")
        log(f"{corner}: {found['cells']} cells, {found['registers']} registers")
    log(f"route: {drc} violations, {layout['unrouted_nets']} unrouted nets")
    log(f"core {layout['core_width_um']:.2f} x {layout['core_height_um']:.2f} um, "
        f"{layout['logic_cells']} logic cells of {layout['logic_area_um2']:.1f} um2, "
        f"utilisation {layout['utilisation_pct']:.1f}%")

    _, setup = flowreports.worst_corner(corners, "setup")
    _, hold = flowreports.worst_corner(corners, "hold")
    print(f"route_violations = {drc + layout['unrouted_nets']}", flush=True)
    print(f"setup_slack_ns = {setup.slack_ps / 1000:.4f}", flush=True)
    print(f"hold_slack_ns = {hold.slack_ps / 1000:.4f}", flush=True)
    print(f"core_area_um2 = {layout['core_area_um2']:.2f}", flush=True)
    log(f"bench time: wall {time.time() - began:.0f} s, cpu {cpu_seconds() - cpu:.0f} s "
        f"(flow {flow_wall:.0f} s, {flow_cpu:.0f} s)")


if __name__ == "__main__":
    main()
