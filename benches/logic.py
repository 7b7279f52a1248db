"""Self-checking bench of the logic around the real-number model, in Verilator and Icarus."""

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import run as model  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model" / "tt.params"
# The injection of this core holds lock over 70% of fref, so no reference step inside the range slips
# it. A lock range of 2% of fref, the Injection budget's, lets a step lose lock as the planned core will.
NARROW = ROOT / "tests" / "cases" / "model" / "tt_narrow.params"

# name, testbench case, plusargs
CASES = [
    ("cold_0p8", "cold", {"fref_hz": 0.8e9}),
    ("cold_0p9", "cold", {"fref_hz": 0.9e9}),
    ("cold_1p0", "cold", {"fref_hz": 1.0e9}),
    ("cold_1p0_late_ring", "cold", {"fref_hz": 1.0e9, "ring_phase": 0.5}),
    ("below_range_0p6", "out_of_range", {"fref_hz": 0.6e9}),
    ("above_range_1p6", "out_of_range", {"fref_hz": 1.6e9}),
    ("ref_lost", "ref_lost", {"fref_hz": 0.9e9}),
    ("clk4_stop", "clk4_stop", {"fref_hz": 0.9e9}),
    ("write_timeout", "write_timeout", {"fref_hz": 0.9e9}),
    ("warm_band_off", "warm_band", {"fref_hz": 0.9e9}),
    ("warm_trim_off", "warm_trim", {"fref_hz": 0.9e9}),
    ("hold_drift", "hold", {"fref_hz": 0.9e9}),
    ("band_override", "band_override", {"fref_hz": 1.0e9}),
    ("output_enable", "output_enable", {"fref_hz": 1.0e9}),
    ("forced", "forced", {"fref_hz": 0.9e9}),
    ("drift_slow", "drift", {"fref_hz": 0.9e9, "vdd_to": 0.665, "temp_to": 105.0, "ramp_s": 10e-6}),
    ("drift_fast", "drift", {"fref_hz": 0.9e9, "vdd_to": 0.735, "temp_to": -20.0, "ramp_s": 10e-6}),
    ("lock_lost", "lock_lost", {"fref_hz": 0.9e9, "params": NARROW}),
    ("warm_slip_normal", "warm_slip", {"fref_hz": 0.9e9, "after_mode": 0, "params": NARROW}),
    ("warm_slip_kept", "warm_slip", {"fref_hz": 0.9e9, "after_mode": 3, "params": NARROW}),
    ("warm_slip_hold", "warm_slip", {"fref_hz": 0.9e9, "after_mode": 1, "params": NARROW}),
]
RESET = ("reset", "reset", {"fref_hz": 0.9e9})

# results that a case reports but that need not agree between the simulators
AGREEMENT_SKIPS = {"end_s", "failed_checks"}


def log(text):
    print(text, file=sys.stderr, flush=True)


class Tally:
    def __init__(self):
        self.failures = 0
        self.crashed = []

    def fail(self, text):
        self.failures += 1
        log(f"  FAIL {text}")


def run_case(executable, simulator, name, case, plusargs, folder, tally):
    """One case in one simulator: its results, or None when it did not run to its end."""
    plusargs = dict(plusargs)
    params = plusargs.pop("params", PARAMS)
    try:
        code, text = model.execute(executable, simulator, params, case, folder / simulator / name, **plusargs)
    except model.ModelError as error:
        tally.fail(f"{name} {simulator}: {error}")
        tally.crashed.append(f"{name} {simulator}")
        return None
    results, _, checks, problems = model.parse(text)
    failed = [check for check in checks if not check[1]]
    for check_name, _, detail in failed:
        tally.fail(f"{name} {simulator}: {check_name} {detail}")
    for problem in problems:
        tally.fail(f"{name} {simulator}: {problem}")
    ran = code == 0 and model.END_RESULT in results
    if not ran:
        tally.fail(f"{name} {simulator}: did not run to its end (exit code {code})")
        tally.crashed.append(f"{name} {simulator}")
    if not checks:
        tally.fail(f"{name} {simulator}: printed no checks")
    shown = " ".join(f"{key} {value:.6g}" for key, value in results.items() if key not in AGREEMENT_SKIPS)
    log(f"{name} {simulator}: {len(checks)} checks, {len(failed)} failed, {len(problems)} problems; {shown}")
    return results if ran else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=None, help="work folder (default $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args()
    began = time.time()
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tally = Tally()

    executables = {}
    for simulator in model.SIMULATORS:
        started = time.time()
        try:
            executables[simulator] = model.build(simulator, folder / simulator)
            log(f"{simulator} build: {time.time() - started:.0f} s")
        except model.ModelError as error:
            tally.fail(f"{simulator} build: {error}")
            tally.crashed.append(f"{simulator} build")

    # every case not run in a simulator that failed to build counts as a failure
    results = {}
    for name, case, plusargs in CASES:
        for simulator in model.SIMULATORS:
            if simulator not in executables:
                tally.fail(f"{name} {simulator}: not run, no build")
                continue
            started = time.time()
            results[name, simulator] = run_case(executables[simulator], simulator, name, case, plusargs, folder,
                                                tally)
            log(f"  {time.time() - started:.1f} s")
        pair = [results.get((name, simulator)) for simulator in model.SIMULATORS]
        if all(found is not None for found in pair):
            keys = (set(pair[0]) | set(pair[1])) - AGREEMENT_SKIPS
            differ = [key for key in sorted(keys) if pair[0].get(key) != pair[1].get(key)]
            if differ:
                tally.fail(f"{name}: the simulators differ on " + ", ".join(
                    f"{key} ({pair[0].get(key)} against {pair[1].get(key)})" for key in differ))

    # Icarus reset test; Verilator has no unknown values, so it runs there alone
    unknown = None
    name, case, plusargs = RESET
    if "icarus" in executables:
        found = run_case(executables["icarus"], "icarus", name, case, plusargs, folder, tally)
        if found is not None and "unknown_outputs" in found:
            unknown = found["unknown_outputs"]
        elif found is not None:
            tally.fail("reset icarus: no unknown_outputs result")
            tally.crashed.append("reset icarus")
    else:
        tally.fail("reset icarus: not run, no build")

    print(f"failures = {tally.failures}", flush=True)
    if unknown is not None:
        print(f"unknown_outputs = {unknown:.0f}", flush=True)
    log(f"bench time: wall {time.time() - began:.0f} s")
    if tally.crashed or unknown is None:
        log("not every build and case ran: " + ", ".join(tally.crashed or ["reset test"]))
        sys.exit(1)


if __name__ == "__main__":
    main()
