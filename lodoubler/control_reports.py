"""Figures of the control logic's testbenches and of its run through the stock flow."""

import argparse
import json
import re
import sys
from pathlib import Path


class ReportError(Exception):
    """A log or report is missing, incomplete or not in the expected form."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


# TESTBENCH LOGS

BENCH_TOTALS = {"failures": "mismatch:", "unknown_outputs": "unknown:"}
TOTAL = re.compile(r"^(\w+) = (\d+)$")


def bench_total(path):
    """The total that one Icarus log prints, checked against the cases that it lists."""
    lines = read(path).splitlines()
    totals = [TOTAL.match(line) for line in lines]
    totals = [match for match in totals if match and match.group(1) in BENCH_TOTALS]
    if len(totals) != 1:
        raise ReportError(f"{path}: {len(totals)} total lines, expected one")
    name, count = totals[0].group(1), int(totals[0].group(2))
    listed = sum(line.startswith(BENCH_TOTALS[name]) for line in lines)
    if listed != count:
        raise ReportError(f"{path}: {name} = {count} but {listed} cases are listed")
    return name, count


def bench_figures(paths):
    """Sum of each total over the logs; every total must come from at least one log."""
    figures = dict.fromkeys(BENCH_TOTALS, None)
    for path in paths:
        name, count = bench_total(path)
        figures[name] = (figures[name] or 0) + count
    missing = [name for name, count in figures.items() if count is None]
    if missing:
        raise ReportError(f"no log gives {', '.join(missing)}")
    return figures


# FLOW REPORTS

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
CONSTRAINED = re.compile(r"^constraints complete = (\d)$")

FLOW_METRICS = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout", "finish__timing__drv__setup_violation_count",
                      "finish__timing__drv__hold_violation_count"],
}


def corner_slack(path):
    """Worst of setup and hold slack in one corner's timing log, in ns."""
    slack = {}
    complete = None
    for line in read(path).splitlines():
        line = line.strip()
        if match := SLACK.match(line):
            if match.group(1) in slack:
                raise ReportError(f"{path}: worst {match.group(1)} slack given twice")
            try:
                slack[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ReportError(f"{path}: cannot read {line!r}") from None
        elif match := CONSTRAINED.match(line):
            complete = match.group(1) == "1"
    if complete is None:
        raise ReportError(f"{path}: no constraint check")
    if not complete:
        raise ReportError(f"{path}: the constraints leave ports or endpoints untimed")
    if set(slack) != {"max", "min"}:
        raise ReportError(f"{path}: setup and hold slack not both given")
    return min(slack.values())


def route_drc_count(path):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    count = 0
    for line in read(path).splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{path}: cannot read {line!r}")
    return count


def metric_counts(path, keys):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    counts = {}
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, expected a count")
        counts[key] = value
    return counts


def flow_figures(work):
    """Slack at each corner and the violations left at the end of the flow."""
    work = Path(work)
    reports = work / "reports" / "sky130hd" / "control" / "base"
    logs = work / "logs" / "sky130hd" / "control" / "base"

    counts = {}
    for name, keys in FLOW_METRICS.items():
        counts.update(metric_counts(logs / name, keys))
    drc = route_drc_count(reports / "5_route_drc.rpt")
    if drc != counts["detailedroute__route__drc_errors"]:
        raise ReportError(f"the DRC report lists {drc} violations and the router's metrics "
                          f"{counts['detailedroute__route__drc_errors']}")

    figures = {
        "slack_slow_ns": corner_slack(work / "sta_slow.log"),
        "slack_fast_ns": corner_slack(work / "sta_fast.log"),
        "violations": sum(counts.values()),
    }
    return figures, counts


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="totals of the Icarus logs")
    bench.add_argument("logs", nargs="+")
    flow = commands.add_parser("flow", help="figures of the flow's work folder")
    flow.add_argument("work")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            figures = bench_figures(arguments.logs)
        else:
            figures, counts = flow_figures(arguments.work)
            for key, value in counts.items():
                print(f"{key}: {value}")
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
