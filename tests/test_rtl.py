import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

TRACK_CHECKS = [
    "reset", "blanking_holds", "blanking_ends", "halving_steps", "halving_sequence",
    "warm_gain", "restart", "cold_gain", "top_rail", "top_release", "bottom_rail",
    "bottom_release", "freeze_holds", "freeze_release",
]

COUNT_CHECKS = [
    "equal_phase_0", "equal_phase_10", "equal_phase_25", "equal_phase_50", "equal_phase_75",
    "equal_phase_99", "fast_5", "slow_5", "double", "below_reference", "advance_sum",
    "ref_stopped", "ref_restarted", "gray_code",
]

LOCK_CHECKS = [
    "reset", "locked", "one_sided_holds", "one_sided_rail_drops", "beating_5", "beating_1", "one_sided", "hold_one_sided",
    "hold_slip", "hold_beating", "low_rail", "high_rail", "rail_edges", "ref_lost", "ref_returned",
    "relock", "disabled",
]

REGS_CHECKS = [
    "reset_values", "write_ack", "write_read", "write_clk4", "restart", "status", "snapshot",
    "timeout", "timeout_status", "watchdog", "timeout_clear", "watchdog_clear", "watchdog_ratios",
    "clk4_reset", "unmapped", "codes_read_only",
]

CTRL_CHECKS = [
    "reset_known", "timer_known", "timer_edge", "timer_missing", "cold_800", "cold_900",
    "cold_1000", "cold_850", "cold_950", "cold_boundary", "cold_800_steep", "cold_1000_shallow",
    "cold_sweep", "out_of_range_high", "out_of_range_low", "fail_restart", "ref_lost",
    "ref_returned", "warm_right", "warm_band_off", "band_override", "lost_restart", "hold_drift",
    "hold_slip", "warm_normal_slip", "warm_hold_slip", "retry_fail", "output_enable", "output_rule", "oe_at_clk4_edges",
]

LOGIC = ["napec_count", "napec_lock", "napec_regs", "napec_seq", "napec_track", "napec_ctrl"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run_icarus(folder, sources):
    binary = folder / "tb"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def verdicts(log):
    found = {}
    for match in re.finditer(r"^(PASS|FAIL) (\w+)(.*)$", log, re.MULTILINE):
        found.setdefault(match.group(2), []).append((match.group(1), match.group(3)))
    return found


def bench(name, *modules):
    return [ROOT / "tests" / name, *(ROOT / "rtl" / f"{module}.sv" for module in modules)]


def judge(folder, sources, checks):
    code, log = run_icarus(folder, sources)
    print(log)
    found = verdicts(log)
    failed = [f"{name}{detail}" for name, results in found.items()
              for verdict, detail in results if verdict == "FAIL"]
    assert not failed, "\n".join(failed)
    missing = [name for name in checks if name not in found]
    assert not missing, "no verdict for " + ", ".join(missing) + "\n" + log
    assert "DONE" in log, log
    assert code == 0, log


def test_track_testbench(tmp_path):
    judge(tmp_path, bench("napec_track_tb.sv", "napec_track"), TRACK_CHECKS)


def test_count_testbench(tmp_path):
    judge(tmp_path, bench("napec_count_tb.sv", "napec_count"), COUNT_CHECKS)


def test_lock_testbench(tmp_path):
    judge(tmp_path, bench("napec_lock_tb.sv", "napec_count", "napec_lock"), LOCK_CHECKS)


def test_regs_testbench(tmp_path):
    judge(tmp_path, bench("napec_regs_tb.sv", "napec_regs"), REGS_CHECKS)


def test_ctrl_testbench(tmp_path):
    judge(tmp_path, bench("napec_ctrl_tb.sv", *LOGIC), CTRL_CHECKS)


@pytest.mark.parametrize("lines, message", [
    (['$display("PASS one");', '$display("DONE");'], "no verdict for two"),
    (['$display("PASS one");', '$display("FAIL two 3 cycles");', '$display("DONE");'], "two 3 cycles"),
    (['$display("PASS one");', '$display("PASS two");'], "DONE"),
    (['$display("PASS one");', '$display("PASS two");', '$display("DONE");', '$fatal(1, "stop");'], "stop"),
])
def test_judge_fails_short_benches(tmp_path, lines, message):
    source = tmp_path / "short_tb.sv"
    source.write_text("module short_tb;\n    initial begin\n" + "".join(f"        {line}\n" for line in lines)
                      + "    end\nendmodule\n")
    with pytest.raises(AssertionError, match=message):
        judge(tmp_path, [source], ["one", "two"])
