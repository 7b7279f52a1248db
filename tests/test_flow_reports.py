from pathlib import Path

import pytest

from napec import flowreports
from napec.flowreports import FlowReportError, Path as TimingPath

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# detailed router

def test_route_violations_take_the_last_iteration():
    # the iterations read 506, 49, 19 and 0
    assert flowreports.route_violations(case("route.log")) == 0


def test_route_violations_left_after_routing():
    text = case("route.log").replace("Number of violations = 0.", "Number of violations = 7.")
    assert flowreports.route_violations(text) == 7


def test_route_log_without_a_count_fails():
    text = "\n".join(line for line in case("route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowReportError):
        flowreports.route_violations(text)


def test_route_log_cut_before_the_end_fails():
    text = case("route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(FlowReportError):
        flowreports.route_violations(text)


def test_garbled_route_count_fails():
    text = case("route.log").replace("Number of violations = 0.", "Number of violations = 0x1.")
    with pytest.raises(FlowReportError):
        flowreports.route_violations(text)


# layout session

def test_layout_figures():
    values = flowreports.layout(case("layout.txt"))
    assert values["core_area_um2"] == pytest.approx(29.538 * 29.43)
    assert values["logic_cells"] == 2988
    assert values["unrouted_nets"] == 0
    assert values["utilisation_pct"] == pytest.approx(100 * 379.18206 / (29.538 * 29.43), rel=1e-6)


def test_layout_counts_unrouted_nets():
    text = case("layout.txt").replace("unrouted_nets 0", "unrouted_nets 3")
    assert flowreports.layout(text)["unrouted_nets"] == 3


@pytest.mark.parametrize("key", flowreports.LAYOUT_KEYS + ("end",))
def test_layout_missing_line_fails(key):
    text = "\n".join(line for line in case("layout.txt").splitlines() if line.split()[1] != key)
    with pytest.raises(FlowReportError):
        flowreports.layout(text)


@pytest.mark.parametrize("old, new", [("unrouted_nets 0", "unrouted_nets none"),
                                      ("unrouted_nets 0", "unrouted_nets 1.5"),
                                      ("core_width_um 29.538", "core_width_um 29,538"),
                                      ("core_height_um 29.43", "core_height_um nan")])
def test_layout_garbled_number_fails(old, new):
    with pytest.raises(FlowReportError):
        flowreports.layout(case("layout.txt").replace(old, new))


# timing session

def test_slow_corner_figures():
    found = flowreports.timing(case("timing_slow.txt"))
    assert found["setup"] == TimingPath(47.659, "bb", "lock_detector.lock$_DFFE_PN0P_", "clk4")
    assert found["hold"] == TimingPath(52.036, "count.gray_meta[3]$_DFF_PN0_", "count.gray_sync[3]$_DFF_PN0_",
                                       "clk4")
    assert found["cells"] == 2988
    assert found["registers"] == 371
    assert found["unannotated"] == 0
    assert found["constraints"] == ""


def test_fast_corner_figures():
    found = flowreports.timing(case("timing_fast.txt"))
    assert found["setup"].slack_ps == pytest.approx(525.464)
    assert found["hold"].slack_ps == pytest.approx(23.385)
    assert found["hold"].endpoint == "count.gray_sync[3]$_DFF_PN0_"


def test_violated_path_reads_negative():
    text = case("timing_slow.txt").replace("47.659   slack (MET)", "-47.659   slack (VIOLATED)")
    text = text.replace("worst_setup 47.659", "worst_setup -47.659")
    found = flowreports.timing(text)
    assert found["setup"].slack_ps == pytest.approx(-47.659)
    assert found["setup"].endpoint == "lock_detector.lock$_DFFE_PN0P_"


def test_loaded_driver_without_parasitics_is_counted():
    text = case("timing_slow.txt").replace("unannotated_loaded_drivers 0", "unannotated_loaded_drivers 2")
    assert flowreports.timing(text)["unannotated"] == 2


def test_annotation_name_that_is_neither_pin_nor_net_fails():
    text = case("timing_slow.txt").replace("unannotated_unknown_names 0",
                                           "unannotated_unknown _9999_/Q\nunannotated_unknown_names 1")
    with pytest.raises(flowreports.FlowReportError):
        flowreports.timing(text)


def test_annotation_without_its_unknown_count_fails():
    text = case("timing_slow.txt").replace("unannotated_unknown_names 0\n", "")
    with pytest.raises(flowreports.FlowReportError):
        flowreports.timing(text)


@pytest.mark.parametrize("section", ["annotation", "constraints", "setup", "hold", "worst", "end"])
def test_missing_section_fails(section):
    text = case("timing_slow.txt").replace(f"== {section}\n", "")
    with pytest.raises(FlowReportError):
        flowreports.timing(text)


def test_setup_section_without_paths_fails():
    text = case("timing_slow.txt")
    start, end = text.index("== setup\n"), text.index("== hold\n")
    with pytest.raises(FlowReportError):
        flowreports.timing(text[:start] + "== setup\nNo paths found.\n" + text[end:])


@pytest.mark.parametrize("old, new", [("47.659   slack (MET)", "47.6.59   slack (MET)"),
                                      ("52.036   slack (MET)", "inf   slack (MET)"),
                                      ("cells 2988", "cells 2988.5"),
                                      ("registers 371", "registers many")])
def test_garbled_number_fails(old, new):
    text = case("timing_slow.txt")
    assert old in text
    with pytest.raises(FlowReportError):
        flowreports.timing(text.replace(old, new))


def test_path_without_slack_fails():
    text = case("timing_slow.txt").replace("1868.461   slack (MET)", "1868.461")
    with pytest.raises(FlowReportError):
        flowreports.timing(text)


def test_worst_that_disagrees_with_the_paths_fails():
    text = case("timing_slow.txt").replace("worst_hold 52.036", "worst_hold 12.036")
    with pytest.raises(FlowReportError):
        flowreports.timing(text)


def test_constraint_warnings_are_kept():
    text = case("timing_slow.txt").replace("== constraints\n", "== constraints\nWarning: There is 1 input port "
                                           "missing set_input_delay.\n  rst_n\n")
    assert "rst_n" in flowreports.timing(text)["constraints"]


# worst over the corners

def corner(setup, hold):
    return {"setup": TimingPath(setup, "a", "b", "clk4"), "hold": TimingPath(hold, "c", "d", "clk4")}


def test_worst_corner_in_both_orders():
    first = {"slow": corner(10.0, 50.0), "fast": corner(500.0, 20.0)}
    second = {"fast": corner(500.0, 20.0), "slow": corner(10.0, 50.0)}
    for corners in (first, second):
        assert flowreports.worst_corner(corners, "setup") == ("slow", corners["slow"]["setup"])
        assert flowreports.worst_corner(corners, "hold") == ("fast", corners["fast"]["hold"])


def test_worst_corner_takes_negative_slack():
    corners = {"slow": corner(-3.0, 5.0), "fast": corner(2.0, -1.0)}
    assert flowreports.worst_corner(corners, "setup")[1].slack_ps == -3.0
    assert flowreports.worst_corner(corners, "hold")[1].slack_ps == -1.0


def test_worst_path_of_several_groups():
    found = flowreports.paths(case("timing_fast.txt").split("== hold")[1], "hold")
    assert len(found) == 4
    assert flowreports.worst(found).slack_ps == pytest.approx(23.385)
    assert flowreports.worst(list(reversed(found))).slack_ps == pytest.approx(23.385)


def test_no_corner_fails():
    with pytest.raises(FlowReportError):
        flowreports.worst_corner({}, "setup")
