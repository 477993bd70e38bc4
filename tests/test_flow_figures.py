import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def work_tree(tmp_path, finish="finish_met.rpt", drc="route_drc_clean.rpt",
              route="route_clean.json", final="report_final.json"):
    reports = tmp_path / "reports" / figures.PLACE
    logs = tmp_path / "logs" / figures.PLACE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, folder, target in ((finish, reports, "6_finish.rpt"), (drc, reports, "5_route_drc.rpt"),
                                 (route, logs, "5_2_route.json"), (final, logs, "6_report.json")):
        if name:
            shutil.copy(CASES / name, folder / target)
    return tmp_path


# slack of each corner

def test_each_corner_takes_its_worst_path_group():
    found = figures.corner_slacks(case("finish_met.rpt"))
    assert found == {("max", "slow"): 67.7666, ("min", "slow"): 0.2741,
                     ("max", "fast"): 69.1124, ("min", "fast"): 0.1157}


def test_setup_worst_at_slow_and_hold_worst_at_fast():
    found = figures.corner_slacks(case("finish_met.rpt"))
    assert figures.worst_slack(found, "max") == (67.7666, "slow")
    assert figures.worst_slack(found, "min") == (0.1157, "fast")


def test_setup_worst_at_fast_and_hold_worst_at_slow_keep_their_sign():
    # fast sections come first here, and the worst rows are negative
    found = figures.corner_slacks(case("finish_violated.rpt"))
    assert figures.worst_slack(found, "max") == (-1.25, "fast")
    assert figures.worst_slack(found, "min") == (-0.04, "slow")


def test_a_missing_corner_fails():
    found = figures.corner_slacks(case("finish_slow_only.rpt"))
    with pytest.raises(figures.ReportError, match="fast"):
        figures.worst_slack(found, "max")


def test_a_garbled_row_fails():
    with pytest.raises(figures.ReportError, match="unreadable row"):
        figures.corner_slacks(case("finish_garbled.rpt"))


def test_a_section_without_paths_fails():
    with pytest.raises(figures.ReportError, match="no slack table"):
        figures.corner_slacks(case("finish_no_paths.rpt"))


def test_a_report_without_corner_sections_gives_no_slack():
    # the stock report alone has only the worst setup slack over both corners
    text = case("finish_met.rpt").split("finish report_checks")[0]
    with pytest.raises(figures.ReportError, match="no max slack at slow, fast"):
        figures.worst_slack(figures.corner_slacks(text), "max")


# electrical limits

def test_electrical_violations_add_up_over_the_limits():
    assert figures.electrical_violations(case("finish_met.rpt")) == 0
    assert figures.electrical_violations(case("finish_electrical.rpt")) == 3


def test_a_missing_violation_count_fails():
    with pytest.raises(figures.ReportError, match="max cap"):
        figures.electrical_violations(case("finish_no_counts.rpt"))


# routing violations

def test_router_violations_are_counted():
    assert figures.drc_count(case("route_drc_two.rpt")) == 2
    assert figures.drc_count(case("route_drc_clean.rpt")) == 0


def test_a_drc_report_without_violations_but_with_text_fails():
    with pytest.raises(figures.ReportError):
        figures.drc_count(case("route_drc_garbled.rpt"))


def test_route_metric_is_read_and_must_be_a_count():
    assert figures.route_metric(case("route_clean.json")) == 0
    assert figures.route_metric(case("route_two.json")) == 2
    with pytest.raises(figures.ReportError):
        figures.route_metric('{"detailedroute__route__wirelength": 18546}')
    with pytest.raises(figures.ReportError):
        figures.route_metric('{"detailedroute__route__drc_errors": -1}')
    with pytest.raises(figures.ReportError):
        figures.route_metric("{ not json")


# whole reading of a work folder

def test_a_clean_run_gives_its_figures(tmp_path):
    lines = figures.figures(work_tree(tmp_path))
    assert lines[:6] == ["setup_slack_ns = 67.7666", "hold_slack_ns = 0.1157", "violations = 0",
                         "electrical_violations = 0", "core_area_um2 = 18098.6", "cells = 766"]


def test_violations_agree_between_report_and_metrics(tmp_path):
    lines = figures.figures(work_tree(tmp_path, drc="route_drc_two.rpt", route="route_two.json"))
    assert "violations = 2" in lines


def test_report_and_metrics_that_disagree_fail(tmp_path):
    with pytest.raises(figures.ReportError, match="lists 2 violations, the router counted 0"):
        figures.figures(work_tree(tmp_path, drc="route_drc_two.rpt"))


@pytest.mark.parametrize("missing", ["finish", "drc", "route", "final"])
def test_a_missing_report_fails(tmp_path, missing):
    with pytest.raises(figures.ReportError, match="cannot read"):
        figures.figures(work_tree(tmp_path, **{missing: None}))


def test_the_command_exits_non_zero_without_reports(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "setup_slack_ns" not in result.stdout
