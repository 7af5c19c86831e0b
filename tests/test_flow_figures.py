import importlib.util
import shutil
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "flow_figures.py"
spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def figures(route, final, slack):
    return flow_figures.figures(CASES / route, CASES / final, CASES / slack)


def test_known_answer():
    result = figures("route_dirty.json", "final_dirty.json", "slack_slow_setup_fast_hold.rpt")
    # 3 DRC, 1 antenna net, 2 slew and 1 capacitance violators
    assert result["violations"] == 7
    assert result["drc_violations"] == 3 and result["antenna_violations"] == 1
    assert result["max_fanout_violations"] == 0
    assert result["setup_slack_slow_ns"] == 3.5 and result["hold_slack_fast_ns"] == -0.12


def test_clean_run_has_no_violations():
    result = figures("route_clean.json", "final_clean.json", "slack_slow_setup_fast_hold.rpt")
    assert result["violations"] == 0


@pytest.mark.parametrize("slack", ["slack_slow_setup_fast_hold.rpt", "slack_fast_setup_slow_hold.rpt"])
def test_worst_corner_in_both_orders(slack):
    result = figures("route_clean.json", "final_clean.json", slack)
    assert result["setup_slack_ns"] == 3.5
    assert result["hold_slack_ns"] == -0.12


@pytest.mark.parametrize("route, final, slack", [
    ("route_clean.json", "final_clean.json", "no_such_report.rpt"),
    ("no_such_metrics.json", "final_clean.json", "slack_slow_setup_fast_hold.rpt"),
    ("route_clean.json", "final_truncated.json", "slack_slow_setup_fast_hold.rpt"),
    ("route_clean.json", "final_no_fanout.json", "slack_slow_setup_fast_hold.rpt"),
    ("route_clean.json", "final_fraction.json", "slack_slow_setup_fast_hold.rpt"),
    ("route_clean.json", "final_clean.json", "slack_no_fast.rpt"),
    ("route_clean.json", "final_clean.json", "slack_nan.rpt"),
    ("route_clean.json", "final_clean.json", "slack_unconstrained.rpt"),
    ("route_clean.json", "final_clean.json", "slack_split_line.rpt"),
    ("route_clean.json", "final_clean.json", "slack_twice.rpt"),
])
def test_missing_or_garbled_report_fails(route, final, slack):
    with pytest.raises(flow_figures.ReportError):
        figures(route, final, slack)


def work_folder(root, slack):
    logs = root / "logs" / flow_figures.STAGE
    reports = root / "reports" / flow_figures.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route_clean.json", logs / "5_2_route.json")
    shutil.copy(CASES / "final_clean.json", logs / "6_report.json")
    if slack:
        shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    return root


def test_main_prints_figures(tmp_path, capsys):
    assert flow_figures.main(["flow_figures.py", str(work_folder(tmp_path, "slack_fast_setup_slow_hold.rpt"))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["violations = 0", "setup_slack_ns = 3.5000", "hold_slack_ns = -0.1200"]


def test_main_fails_without_the_slack_report(tmp_path, capsys):
    assert flow_figures.main(["flow_figures.py", str(work_folder(tmp_path, None))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_corner_slack.rpt" in captured.err
