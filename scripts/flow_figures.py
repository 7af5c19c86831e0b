import json
import math
import sys
from pathlib import Path

STAGE = Path("sky130hd") / "lg_trim_fsm" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# VIOLATION COUNTS
# The detailed router's metrics hold its last DRC count and the antenna check that follows it. The
# final report's metrics hold the slew, capacitance and fanout violators of the routed design.
ROUTE_COUNTS = {
    "detailedroute__route__drc_errors": "drc_violations",
    "detailedroute__antenna__violating__nets": "antenna_violations",
}
FINAL_COUNTS = {
    "finish__timing__drv__max_slew": "max_slew_violations",
    "finish__timing__drv__max_cap": "max_cap_violations",
    "finish__timing__drv__max_fanout": "max_fanout_violations",
}

# OpenSTA gives an unconstrained corner an infinite slack of about 1e30 s
UNCONSTRAINED_NS = 1e20


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def counts(path, names):
    """Named counts from an ORFS metrics file; a missing key or a value that is no count raises."""
    try:
        metrics = json.loads(read_text(path))
    except ValueError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a metrics object")
    found = {}
    for key, name in names.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        found[name] = value
    return found


def corner_slack(path):
    """{(corner, check): slack in ns} from lines 'CORNER setup|hold SLACK' of the final report hook."""
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"{path}:{number}: cannot read {line.strip()!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"{path}:{number}: no constrained path ({fields[2]})")
        key = (fields[0], fields[1])
        if key in slack:
            raise ReportError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def figures(route_metrics, final_metrics, slack_report):
    """Printed figures, in order: the violation total and worst slacks first, then their parts."""
    parts = counts(route_metrics, ROUTE_COUNTS) | counts(final_metrics, FINAL_COUNTS)
    slack = corner_slack(slack_report)
    result = {
        "violations": sum(parts.values()),
        "setup_slack_ns": min(slack[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slack[corner, "hold"] for corner in CORNERS),
    }
    result |= parts
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slack[corner, check]
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    work = Path(argv[1])
    try:
        result = figures(work / "logs" / STAGE / "5_2_route.json",
                         work / "logs" / STAGE / "6_report.json",
                         work / "reports" / STAGE / "6_corner_slack.rpt")
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
