# ------------------------------------------------------------------------------
# test_flow.py               figures read from the flow's reports
# ------------------------------------------------------------------------------

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "flow"
CASE = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import figures

ROUTE = (FIXTURE / "5_2_route.json").read_text()
FINISH = (FIXTURE / "6_report.json").read_text()
DRC = (FIXTURE / "5_route_drc_iter1.rpt").read_text()
STA = (FIXTURE / "sta_ss_100C_1v60.log").read_text()


def route_with(**values):
    data = json.loads(ROUTE)
    data.update(values)
    return json.dumps(data)


# ------------------------------------------------------------------------------
# Routing and antenna violations
# ------------------------------------------------------------------------------

def test_drc_markers_known_answer():
    assert figures.drc_count(DRC) == 21


def test_clean_route_has_no_violation():
    assert figures.violations(ROUTE, "", "") == 0


def test_drc_and_antenna_add_up():
    route = route_with(**{"detailedroute__route__drc_errors": 21,
                          "detailedroute__antenna__violating__nets": 3})
    assert figures.violations(route, DRC, "Net: net7\n") == 24


def test_report_against_router_count_fails():
    with pytest.raises(ValueError):
        figures.violations(ROUTE, DRC, "")


def test_antenna_report_without_count_fails():
    with pytest.raises(ValueError):
        figures.violations(ROUTE, "", "Net: net7\n")


def test_garbled_drc_report_fails():
    with pytest.raises(ValueError):
        figures.drc_count(DRC.replace("violation type: Short", "violation: Short", 1))


def test_cut_drc_report_fails():
    cut = DRC[:DRC.rindex("\tbbox")]
    with pytest.raises(ValueError):
        figures.drc_count(cut)


def test_missing_router_count_fails():
    data = json.loads(ROUTE)
    del data["detailedroute__route__drc_errors"]
    with pytest.raises(ValueError):
        figures.violations(json.dumps(data), "", "")


def test_garbled_metrics_fail():
    with pytest.raises(ValueError):
        figures.violations(ROUTE[:-40], "", "")


# ------------------------------------------------------------------------------
# Slack and area
# ------------------------------------------------------------------------------

def test_slack_known_answer():
    assert figures.slacks(STA) == (5.0443, 0.6449)


def test_area_known_answer():
    assert figures.metric(FINISH, "finish__design__instance__area__stdcell") == 938.4


@pytest.mark.parametrize("views", [("a", "b"), ("b", "a")])
def test_worst_of_two_views(tmp_path, views):
    for view in views:
        shutil.copy(CASE / f"sta_slack_{view}.log", tmp_path / f"sta_{view}.log")
    assert figures.corner_slacks(tmp_path, views) == (1.25, -0.15)


@pytest.mark.parametrize("text", [
    STA.replace("hold_slack_ns = 0.6449\n", ""),
    STA.replace("setup_slack_ns = 5.0443", "setup_slack_ns = nan"),
    STA.replace("setup_slack_ns = 5.0443", "setup_slack_ns = 5.0443 ns"),
    STA + "hold_slack_ns = 0.7000\n",
    "",
])
def test_bad_timing_output_fails(text):
    with pytest.raises(ValueError):
        figures.slacks(text)


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def run_folder(path):
    logs = path / "orfs" / "logs" / figures.STAGE
    reports = path / "orfs" / "reports" / figures.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(FIXTURE / "5_2_route.json", logs)
    shutil.copy(FIXTURE / "6_report.json", logs)
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
    shutil.copy(FIXTURE / "sta_ss_100C_1v60.log", path / "sta_ss_100C_1v60.log")
    shutil.copy(CASE / "sta_slack_a.log", path / "sta_ss_n40C_1v60.log")
    shutil.copy(CASE / "sta_slack_b.log", path / "sta_ff_n40C_1v95.log")


def test_run_known_answer(tmp_path):
    run_folder(tmp_path)
    assert figures.figures(tmp_path) == {
        "violations": 0,
        "setup_slack_slow_ns": 1.25,
        "hold_slack_slow_ns": 0.3,
        "setup_slack_fast_ns": 2.5,
        "hold_slack_fast_ns": -0.15,
        "area_um2": 938.4,
    }


def test_missing_report_prints_no_figure(tmp_path, capsys):
    run_folder(tmp_path)
    (tmp_path / "orfs" / "reports" / figures.STAGE / "drt_antennas.log").unlink()
    assert figures.main(["figures.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_flow_errors_fail(tmp_path):
    run_folder(tmp_path)
    finish = tmp_path / "orfs" / "logs" / figures.STAGE / "6_report.json"
    data = json.loads(finish.read_text())
    data["finish__flow__errors__count"] = 1
    finish.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        figures.figures(tmp_path)
