import json
import os
import subprocess
from pathlib import Path

import pytest

import flow_figures
from flow_figures import FlowReportError, read_corner_slack, read_route_violations, worst_slack

ROOT = Path(__file__).resolve().parents[1]

SLACK_REPORT = """slow setup_slack_ns 98.7299
slow hold_slack_ns 0.3094
fast setup_slack_ns 99.3885
fast hold_slack_ns 0.1062
Startpoint: rst_n (input port clocked by clk)
Endpoint: cds$_DFF_PN1_ (removal check against rising-edge clock clk)
"""

CLEAN_METRICS = {
    "detailedroute__route__drc_errors__iter:0": 35,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__antenna__violating__pins": 0,
}


def slack_report(slow_setup, slow_hold, fast_setup, fast_hold, fast_first=False):
    slow = [f"slow setup_slack_ns {slow_setup}", f"slow hold_slack_ns {slow_hold}"]
    fast = [f"fast setup_slack_ns {fast_setup}", f"fast hold_slack_ns {fast_hold}"]
    lines = fast + slow if fast_first else slow + fast
    return "\n".join(lines) + "\n"


def write_run(folder, slack_text=SLACK_REPORT, metrics=None, drc_text=""):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    if slack_text is not None:
        (reports / "6_corner_slack.rpt").write_text(slack_text)
    if drc_text is not None:
        (reports / "5_route_drc.rpt").write_text(drc_text)
    if metrics is not None:
        (logs / "5_2_route.json").write_text(metrics if isinstance(metrics, str) else json.dumps(metrics))
    return reports, logs


# slack report

def test_known_answer_from_a_flow_report():
    slack = read_corner_slack(SLACK_REPORT)
    assert slack["slow", "setup"] == 98.7299
    assert slack["fast", "hold"] == 0.1062
    assert worst_slack(slack, "setup") == 98.7299
    assert worst_slack(slack, "hold") == 0.1062


@pytest.mark.parametrize("fast_first", [False, True])
def test_worst_setup_and_hold_from_either_corner(fast_first):
    slow_worse = read_corner_slack(slack_report(1.5, 0.2, 3.0, 0.05, fast_first))
    assert worst_slack(slow_worse, "setup") == 1.5
    assert worst_slack(slow_worse, "hold") == 0.05

    fast_worse = read_corner_slack(slack_report(3.0, 0.05, 1.5, 0.2, fast_first))
    assert worst_slack(fast_worse, "setup") == 1.5
    assert worst_slack(fast_worse, "hold") == 0.05


def test_negative_slack_is_the_worst():
    slack = read_corner_slack(slack_report(-0.42, 0.3, 0.8, -0.07))
    assert worst_slack(slack, "setup") == -0.42
    assert worst_slack(slack, "hold") == -0.07


def test_missing_corner_fails():
    text = "slow setup_slack_ns 1.0\nslow hold_slack_ns 0.2\n"
    with pytest.raises(FlowReportError, match="fast setup, fast hold"):
        read_corner_slack(text)


@pytest.mark.parametrize("line", [
    "fast hold_slack_ns abc",
    "fast hold_slack_ns",
    "fast hold_slack_ns nan",
    "fast hold_slack_ns 1e+30",
    "typical hold_slack_ns 0.1",
    "fast recovery_slack_ns 0.1",
])
def test_garbled_slack_line_fails(line):
    text = "slow setup_slack_ns 1.0\nslow hold_slack_ns 0.2\nfast setup_slack_ns 2.0\n" + line + "\n"
    with pytest.raises(FlowReportError):
        read_corner_slack(text)


def test_slack_given_twice_fails():
    with pytest.raises(FlowReportError, match="twice"):
        read_corner_slack(SLACK_REPORT + "slow hold_slack_ns 0.5\n")


# route violations

def test_clean_route_counts_zero():
    assert read_route_violations(json.dumps(CLEAN_METRICS), "") == 0


def test_route_violations_add_drc_and_antenna():
    metrics = dict(CLEAN_METRICS)
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    assert read_route_violations(json.dumps(metrics), "violation type: Short\n") == 5


@pytest.mark.parametrize("change", [
    {"detailedroute__route__drc_errors": None},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__antenna__violating__nets": 1.5},
])
def test_route_metric_not_a_count_fails(change):
    metrics = dict(CLEAN_METRICS)
    metrics.update(change)
    with pytest.raises(FlowReportError):
        read_route_violations(json.dumps(metrics), "")


def test_route_metric_missing_fails():
    metrics = dict(CLEAN_METRICS)
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(FlowReportError, match="lack"):
        read_route_violations(json.dumps(metrics), "")


def test_garbled_route_metrics_fail():
    with pytest.raises(FlowReportError, match="not JSON"):
        read_route_violations('{"detailedroute__route__drc_errors": 0,', "")


def test_drc_report_that_disagrees_with_metrics_fails():
    with pytest.raises(FlowReportError, match="disagree"):
        read_route_violations(json.dumps(CLEAN_METRICS), "violation type: Short\n")
    metrics = dict(CLEAN_METRICS, **{"detailedroute__route__drc_errors": 2})
    with pytest.raises(FlowReportError, match="disagree"):
        read_route_violations(json.dumps(metrics), "")


# command line

def test_main_prints_the_three_figures(tmp_path, capsys):
    reports, logs = write_run(tmp_path, metrics=CLEAN_METRICS)
    assert flow_figures.main([str(reports), str(logs)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 98.7299",
        "hold_slack_ns = 0.1062",
    ]


@pytest.mark.parametrize("missing", ["slack", "metrics", "drc"])
def test_main_fails_on_a_missing_report(tmp_path, capsys, missing):
    reports, logs = write_run(
        tmp_path,
        slack_text=None if missing == "slack" else SLACK_REPORT,
        metrics=None if missing == "metrics" else CLEAN_METRICS,
        drc_text=None if missing == "drc" else "",
    )
    assert flow_figures.main([str(reports), str(logs)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err


def test_main_fails_on_a_garbled_report(tmp_path, capsys):
    reports, logs = write_run(tmp_path, slack_text=SLACK_REPORT.replace("0.1062", "0.10.62"),
                              metrics=CLEAN_METRICS)
    assert flow_figures.main([str(reports), str(logs)]) == 1
    assert capsys.readouterr().out == ""


def test_flow_script_fails_without_the_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([str(ROOT / "flow" / "run_flow.sh")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "_slack_ns" not in result.stdout
