import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def read_slack(path):
    """Worst slack in ns of an OpenSTA report_checks -format slack_only report."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from error
    if len(lines) < 3 or lines[0] != ["Group", "Slack"] or set("".join(lines[1])) != {"-"}:
        raise ReportError(f"{path}: not a slack_only report")

    slacks = []
    for fields in lines[2:]:
        if len(fields) != 2:
            raise ReportError(f"{path}: unexpected line {' '.join(fields)!r}")
        try:
            slack = float(fields[1])
        except ValueError:
            raise ReportError(f"{path}: slack {fields[1]!r} of group {fields[0]} is not a number") from None
        if not math.isfinite(slack):
            raise ReportError(f"{path}: group {fields[0]} has no timed path")
        slacks.append(slack)
    return min(slacks)


def read_route(path):
    """Detailed-route DRC errors and antenna nets from the flow's route metrics."""
    try:
        metrics = json.loads(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from error

    counts = {}
    for name, key in (("drc_violations", "detailedroute__route__drc_errors"),
                      ("antenna_nets", "detailedroute__antenna__violating__nets")):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        counts[name] = value
    return counts


def figures(reports, route_metrics):
    result = {}
    for check in CHECKS:
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = read_slack(Path(reports) / f"kosvel_{check}_{corner}.rpt")
        result[f"{check}_slack_ns"] = min(result[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
    route = read_route(route_metrics)
    result.update(route)
    result["route_violations"] = route["drc_violations"] + route["antenna_nets"]
    return result


def main(arguments):
    if len(arguments) != 2:
        print("usage: results.py REPORTS_DIR ROUTE_METRICS_JSON", file=sys.stderr)
        return 2
    try:
        values = figures(*arguments)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
