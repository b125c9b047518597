import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow_figures  # noqa: E402
from flow_figures import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# router log

def test_router_count_is_the_last_iteration():
    assert flow_figures.router_violations(case("flow_route.log")) == 2


def test_router_count_of_a_clean_route_is_zero():
    log = case("flow_route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow_figures.router_violations(log) == 0


def test_router_log_without_a_count_fails():
    log = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError):
        flow_figures.router_violations(log)


def test_router_log_with_a_garbled_count_fails():
    log = case("flow_route.log").replace("Number of violations = 2.", "Number of violations = two.")
    with pytest.raises(ReportError):
        flow_figures.router_violations(log)


def test_unfinished_route_fails():
    log = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError):
        flow_figures.router_violations(log)


# DRC report

def test_drc_report_counts_each_violation():
    assert flow_figures.drc_violations(case("flow_drc.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert flow_figures.drc_violations("") == 0


def test_drc_report_with_an_unknown_line_fails():
    with pytest.raises(ReportError):
        flow_figures.drc_violations(case("flow_drc.rpt") + "total violations: 3\n")


def test_drc_detail_without_a_header_fails():
    report = case("flow_drc.rpt").split("\n", 1)[1]
    with pytest.raises(ReportError):
        flow_figures.drc_violations(report)


# timing reports

def test_worst_slack_is_the_hold_slack_when_hold_is_worse():
    assert flow_figures.worst_slack(case("flow_sta_hold_worst.rpt")) == pytest.approx(0.1129, abs=1e-6)


def test_worst_slack_is_the_setup_slack_when_setup_is_worse():
    assert flow_figures.worst_slack(case("flow_sta_setup_worst.rpt")) == pytest.approx(-0.35, abs=1e-6)


def test_worst_slack_keeps_a_violated_sign():
    report = case("flow_sta_hold_worst.rpt").replace(
        "             0.1129   slack (MET)", "            -0.1129   slack (VIOLATED)")
    assert flow_figures.worst_slack(report) == pytest.approx(-0.1129, abs=1e-6)


def test_report_without_min_paths_fails():
    report = case("flow_sta_hold_worst.rpt").split("Startpoint: rst_n (input port clocked by clk)\nEndpoint: count[3]")[0]
    with pytest.raises(ReportError):
        flow_figures.worst_slack(report)


def test_report_with_no_paths_fails():
    with pytest.raises(ReportError):
        flow_figures.worst_slack("No paths found.\nNo paths found.\n")


def test_garbled_slack_fails():
    report = case("flow_sta_hold_worst.rpt").replace("0.8772   slack (MET)", "0.87x2   slack (MET)")
    with pytest.raises(ReportError):
        flow_figures.worst_slack(report)


def test_slack_against_its_verdict_fails():
    report = case("flow_sta_hold_worst.rpt").replace("0.8772   slack (MET)", "0.8772   slack (VIOLATED)")
    with pytest.raises(ReportError):
        flow_figures.worst_slack(report)


# figures on stdout

def write_cases(folder):
    arguments = []
    for option, name in (("route-log", "flow_route.log"), ("drc", "flow_drc.rpt"),
                         ("slow", "flow_sta_setup_worst.rpt"), ("fast", "flow_sta_hold_worst.rpt")):
        (folder / name).write_text(case(name))
        arguments += [f"--{option}", str(folder / name)]
    return arguments


def test_figures_take_the_drc_count_when_it_is_larger(tmp_path, capsys):
    assert flow_figures.main(write_cases(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 3", "slack_slow_ns = -0.3500", "slack_fast_ns = 0.1129"]


def test_figures_take_the_router_count_when_it_is_larger(tmp_path, capsys):
    arguments = write_cases(tmp_path)
    (tmp_path / "flow_drc.rpt").write_text("")
    assert flow_figures.main(arguments) == 0
    assert capsys.readouterr().out.splitlines()[0] == "violations = 2"


def test_figures_with_a_missing_report_fail(tmp_path, capsys):
    arguments = write_cases(tmp_path)
    (tmp_path / "flow_sta_hold_worst.rpt").unlink()
    assert flow_figures.main(arguments) == 1
    assert capsys.readouterr().out == ""
