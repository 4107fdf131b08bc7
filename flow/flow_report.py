"""Slack and routing figures of the trim SAR flow"""

import argparse
import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
BOX = re.compile(r"^\tbbox = \([-0-9.]+, [-0-9.]+\) - \([-0-9.]+, [-0-9.]+\) on Layer \S+\s*$")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError("%s is missing" % path)
    return path.read_text(errors="replace")


def worst_slack(text, check):
    """Worst slack in ns from the output of report_worst_slack -max or -min."""
    values = [match.group(2) for match in map(SLACK.match, text.splitlines())
              if match and match.group(1) == check]
    if len(values) != 1:
        raise ReportError("expected one 'worst slack %s' line, found %d" % (check, len(values)))
    try:
        slack = float(values[0])
    except ValueError:
        raise ReportError("worst slack %s is not a number: %s" % (check, values[0])) from None

    # Reject a slack that no constrained path gave
    # OpenSTA prints a huge or infinite slack when nothing is timed.
    if not math.isfinite(slack) or abs(slack) >= 1e6:
        raise ReportError("worst slack %s of %s ns means that no path was timed" % (check, values[0]))
    return slack


def drc_entries(text):
    """Number of violations in the detailed router's DRC report."""
    entries = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type: ") and line[16:].strip():
            if boxes != entries:
                raise ReportError("line %d: violation %d has no bbox" % (number, entries))
            entries += 1
        elif entries and line.startswith("\tsrcs:"):
            continue
        elif entries and BOX.match(line):
            boxes += 1
        else:
            raise ReportError("line %d of the DRC report is not understood: %r" % (number, line[:80]))
    if boxes != entries:
        raise ReportError("violation %d has no bbox" % entries)
    return entries


def route_violations(report, log):
    """Violations after detailed routing, from the report and checked against the router's last count."""
    entries = drc_entries(report)
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("the routing log does not show the router finishing")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise ReportError("the routing log has no final violation count")
    if int(counts[-1]) != entries:
        raise ReportError("the DRC report lists %d violations but the router ended with %s"
                          % (entries, counts[-1]))
    return entries


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--setup", required=True, help="slack log of the slow corner")
    parser.add_argument("--hold", required=True, help="slack log of the fast corner")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    args = parser.parse_args(argv)

    try:
        setup = worst_slack(read(args.setup), "max")
        hold = worst_slack(read(args.hold), "min")
        violations = route_violations(read(args.drc), read(args.route_log))
    except ReportError as error:
        print("flow_report.py: %s" % error, file=sys.stderr)
        return 1

    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    print("route_violations = %d" % violations)
    return 0


if __name__ == "__main__":
    sys.exit(main())
