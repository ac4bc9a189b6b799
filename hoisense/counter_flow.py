"""Counter flow reports"""

import math
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Larger slacks come from a path group with nothing timed in it
LARGEST_SLACK_NS = 1e4

SLACK = re.compile(r"^slack (\S+) (\S+) (\S+) ns$", re.M)
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$", re.M)


class FlowReportError(RuntimeError):
    pass


def count(text, what):
    try:
        value = int(text)
    except ValueError:
        raise FlowReportError(f"{what} is not a count: {text!r}") from None
    if value < 0:
        raise FlowReportError(f"{what} is negative: {value}")
    return value


def read_slacks(report):
    """Slack in ns for each corner and check, from the lines 'slack CORNER CHECK VALUE ns'."""
    slacks = {}
    for corner, check, text in SLACK.findall(report):
        key = (corner, check)
        if corner not in CORNERS or check not in CHECKS:
            raise FlowReportError(f"unknown corner or check: slack {corner} {check}")
        if key in slacks:
            raise FlowReportError(f"slack {corner} {check} is reported twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowReportError(f"slack {corner} {check} is not a number: {text!r}") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FlowReportError(f"slack {corner} {check} has no timed path: {text}")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowReportError("no slack for " + ", ".join(missing))
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners."""
    return {check: min(slacks[(corner, check)] for corner in CORNERS) for check in CHECKS}


def read_route_violations(router_log, antenna_report):
    """Violations left by the detailed router's last pass, plus nets that break the antenna rule."""
    router = ROUTER_COUNT.findall(router_log)
    if not router:
        raise FlowReportError("the router's log has no violation count")
    antenna = ANTENNA_NETS.findall(antenna_report)
    if len(antenna) != 1:
        raise FlowReportError(f"expected one antenna check, found {len(antenna)}")
    return count(router[-1], "router violations") + count(antenna[0], "antenna nets")
