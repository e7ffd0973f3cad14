import subprocess
import sys

import pytest

from conftest import ROOT
from lahflash6.flow import FlowError, read, route_violations, worst_slacks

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
