"""Route and timing figures of the sequencer's flow run, from its reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# route stage metrics that count as violations
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

SLACK_LINE = re.compile(r"^(\S+) (\w+)_slack_ns(?: (\S+))?\s*$")

# OpenSTA reports 1e30 for a check with no constrained path
UNCONSTRAINED = 1e20


class FlowReportError(Exception):
    pass


def read_corner_slack(text, corners=CORNERS):
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = SLACK_LINE.match(line)
        if not match:
            continue
        corner, check, value = match.groups()
        if corner not in corners or check not in CHECKS:
            raise FlowReportError(f"line {number}: unexpected slack line {line!r}")
        try:
            seconds = float(value)
        except (TypeError, ValueError):
            raise FlowReportError(f"line {number}: no number in {line!r}") from None
        if not math.isfinite(seconds) or abs(seconds) >= UNCONSTRAINED:
            raise FlowReportError(f"line {number}: {corner} {check} has no constrained path ({value})")
        if (corner, check) in slack:
            raise FlowReportError(f"line {number}: {corner} {check} slack given twice")
        slack[corner, check] = seconds

    missing = [f"{corner} {check}" for corner in corners for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowReportError("no slack for " + ", ".join(missing))
    return slack


def worst_slack(slack, check):
    return min(value for (corner, kind), value in slack.items() if kind == check)


def read_route_violations(metrics_text, drc_report_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError("route metrics are not a JSON object")

    counts = {}
    for name in ROUTE_METRICS:
        if name not in metrics:
            raise FlowReportError(f"route metrics lack {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowReportError(f"route metric {name} is not a count: {value!r}")
        counts[name] = value

    # The router leaves its DRC report empty when it ends clean, so an empty
    # report must go with a zero count and a filled one with a count above zero.
    drc_errors = counts["detailedroute__route__drc_errors"]
    if (drc_errors == 0) != (drc_report_text.strip() == ""):
        raise FlowReportError(
            f"route DRC report and metrics disagree ({drc_errors} errors, report "
            f"{'empty' if not drc_report_text.strip() else 'not empty'})")
    return sum(counts.values())


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def figures(reports, logs, corners=CORNERS):
    reports, logs = Path(reports), Path(logs)
    slack = read_corner_slack(read_text(reports / "6_corner_slack.rpt"), corners)
    violations = read_route_violations(read_text(logs / "5_2_route.json"),
                                       read_text(reports / "5_route_drc.rpt"))
    return {
        "route_violations": violations,
        "setup_slack_ns": worst_slack(slack, "setup"),
        "hold_slack_ns": worst_slack(slack, "hold"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="the flow's reports folder of the design")
    parser.add_argument("logs", help="the flow's logs folder of the design")
    args = parser.parse_args(argv)
    try:
        found = figures(args.reports, args.logs)
    except FlowReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
