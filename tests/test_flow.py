import subprocess
import sys

import pytest

from conftest import ROOT
from lahflash6.flow import (FlowError, antenna_violations, read, route_figure, route_violations,
                            timing_warnings, worst_slacks)

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ROUTER VIOLATIONS
def test_clean_route_known_answer():
    assert route_violations(case("flow_route.log"), "") == 0


def test_last_count_is_taken():
    # The run's counts fall from 124 to 0, so only the last one may be read.
    log = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 2.")
    assert route_violations(log, case("flow_route_drc.rpt")) == 2


def test_markers_against_a_clean_log_fail():
    with pytest.raises(FlowError, match="marker file holds 2"):
        route_violations(case("flow_route.log"), case("flow_route_drc.rpt"))


def test_cut_route_log_fails():
    log = case("flow_route.log")
    with pytest.raises(FlowError, match="did not complete"):
        route_violations(log[: log.index("[INFO DRT-0198]")], "")


def test_garbled_route_count_fails():
    log = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(FlowError, match="not a number"):
        route_violations(log, "")


def test_route_log_without_counts_fails():
    with pytest.raises(FlowError, match="no violation count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        read(tmp_path / "5_route_drc.rpt")


# ANTENNA VIOLATIONS
FINAL_CHECK = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\nDesign area"


def final_check(nets, pins):
    """The whole route log of a run with the last antenna check's counts replaced."""
    log = case("flow_route_full.log")
    assert log.count(FINAL_CHECK) == 1
    lines = f"[INFO ANT-0002] Found {nets} net violations.\n[INFO ANT-0001] Found {pins} pin violations.\nDesign area"
    return log.replace(FINAL_CHECK, lines)


def test_clean_run_known_answer():
    assert antenna_violations(case("flow_route_full.log")) == 0
    assert route_figure(case("flow_route_full.log"), "") == 0


def test_antenna_violations_are_counted_into_the_route_figure():
    log = final_check(2, 3)
    assert antenna_violations(log) == 2
    assert route_figure(log, "") == 2


def test_antenna_and_router_violations_add():
    log = final_check(2, 3).replace("Number of violations = 0.", "Number of violations = 2.")
    assert route_figure(log, case("flow_route_drc.rpt")) == 4


def test_only_the_last_antenna_check_is_read():
    # The checks before the last one belong to the repair loop.
    log = case("flow_route_full.log").replace(
        "[INFO ANT-0002] Found 0 net violations.", "[INFO ANT-0002] Found 5 net violations.", 1)
    assert antenna_violations(log) == 0
    assert antenna_violations(final_check(1, 1)) == 1


def test_missing_antenna_check_fails():
    # The older case ends at the router, so it holds no antenna check.
    with pytest.raises(FlowError, match="no antenna check of nets"):
        route_figure(case("flow_route.log"), "")

    log = "\n".join(line for line in case("flow_route_full.log").splitlines() if "ANT-0001" not in line)
    with pytest.raises(FlowError, match="no antenna check of pins"):
        antenna_violations(log)


def test_antenna_check_before_routing_ends_is_not_read():
    log = case("flow_route_full.log")
    final = log.index("Took ")
    cut = log[:final].replace("[INFO DRT-0198]", FINAL_CHECK + "\n[INFO DRT-0198]")
    with pytest.raises(FlowError, match="no antenna check"):
        antenna_violations(cut)


def test_garbled_antenna_count_fails():
    with pytest.raises(FlowError, match="net count is not a number"):
        antenna_violations(final_check("O", 0))


def test_antenna_counts_that_disagree_fail():
    with pytest.raises(FlowError, match="0 nets and 2 pins"):
        antenna_violations(final_check(0, 2))


# TIMING WARNINGS
def test_clean_timing_log_passes():
    timing_warnings(case("flow_timing_slow.log"))


def test_unconstrained_endpoints_fail():
    # Without the thermometer input delays, 63 register inputs go untimed and the slack still reads.
    text = case("flow_timing_unconstrained.log")
    assert worst_slacks(text)["setup"] == 4.1905
    with pytest.raises(FlowError, match="unconstrained endpoints in the timing run: 63"):
        timing_warnings(text)


def test_single_unconstrained_endpoint_fails():
    text = case("flow_timing_slow.log") + "Warning: There is 1 unconstrained endpoint.\n  code_reg[0]/D\n"
    with pytest.raises(FlowError, match="unconstrained endpoints in the timing run: 1"):
        timing_warnings(text)


def test_garbled_unconstrained_line_still_fails():
    text = case("flow_timing_unconstrained.log").replace("There are 63 unconstrained", "There are 6E unconstrained")
    with pytest.raises(FlowError, match="unconstrained endpoints in the timing run: 6E"):
        timing_warnings(text)


def test_sta_warning_fails():
    with pytest.raises(FlowError, match=r"warned: \[WARNING STA-0366\] port 'rst_nn' not found\. and 3 more"):
        timing_warnings(case("flow_timing_warning.log"))


def test_missing_input_delay_fails():
    text = case("flow_timing_slow.log") + "Warning: There is 1 input port missing set_input_delay.\n  rst_n\n"
    with pytest.raises(FlowError, match="missing set_input_delay"):
        timing_warnings(text)


# SLACK
def test_slack_known_answer():
    assert worst_slacks(case("flow_timing_slow.log")) == {"setup": 1.5409, "hold": 0.5870}


def test_slack_in_either_order_and_sign():
    text = "worst slack min -0.0312\nworst slack max 2.25\n"
    assert worst_slacks(text) == {"setup": 2.25, "hold": -0.0312}


def test_cut_timing_log_fails():
    text = case("flow_timing_slow.log")
    with pytest.raises(FlowError, match="no worst slack min"):
        worst_slacks(text[: text.index("worst slack min")])


def test_garbled_slack_fails():
    text = case("flow_timing_slow.log").replace("1.5409", "1.54O9")
    with pytest.raises(FlowError, match="not a number"):
        worst_slacks(text)


def test_untimed_design_fails():
    with pytest.raises(FlowError, match="no path was timed"):
        worst_slacks("worst slack max INF\nworst slack min INF\n")


def test_repeated_slack_fails():
    with pytest.raises(FlowError, match="twice"):
        worst_slacks(case("flow_timing_slow.log") + "worst slack max 0.1\n")


# RUNNER
def test_missing_flow_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lahflash6.flow", "--work", str(tmp_path), "--skip-build"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and result.stdout == ""
    assert "no such file" in result.stderr


def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, "-m", "lahflash6.flow", "--work", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and result.stdout == ""
    assert "FLOW_HOME" in result.stderr
