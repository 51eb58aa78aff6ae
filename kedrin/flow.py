"""Figures of the controller's OpenROAD flow, read from the flow's own reports and metrics."""

import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA gives a check without any path a slack of about 1e30.
UNTIMED = 1e20


class ReportError(ValueError):
    pass


def text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def corner_slacks(report):
    """{(corner, check): slack in ns} from lines such as 'slow setup 1.8139', every corner with both checks."""
    slacks = {}
    for line in report.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] not in CHECKS:
            raise ReportError(f"garbled slack line {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise ReportError(f"garbled slack line {line!r}") from None
        if not math.isfinite(value) or abs(value) >= UNTIMED:
            raise ReportError(f"{words[0]} {words[1]} has no timed path ({words[2]})")
        key = (words[0], words[1])
        if key in slacks:
            raise ReportError(f"{words[0]} {words[1]} is given twice")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks):
    return min(slacks.values())


def drc_violations(report):
    """Markers in detailed routing's DRC report, which is empty when there are none."""
    count = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and not count:
        raise ReportError("the DRC report is not empty but lists no violation")
    return count


def antenna_violations(log):
    """{'net': count, 'pin': count} from the last check_antennas summary in a log ('Found 0 net violations.')."""
    found = {}
    for kind in ("net", "pin"):
        counts = re.findall(rf"Found (\d+) {kind} violations", log)
        if not counts:
            raise ReportError(f"the log has no count of antenna {kind} violations")
        found[kind] = int(counts[-1])
    return found


def metrics(path):
    try:
        data = json.loads(text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path} holds no table of metrics")
    return data


def metric(data, key):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"metric {key} is {'missing' if value is None else repr(value)}")
    return value
