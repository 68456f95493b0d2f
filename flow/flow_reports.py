"""Figures read from the stock flow's route reports and from our own timing logs."""

import json
import math
import re
from pathlib import Path


class FlowError(Exception):
    pass


NUMBER = r"[-+]?\d+(?:\.\d*)?"
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
BBOX_LINE = re.compile(
    r"^\s*bbox = \( " + NUMBER + r", " + NUMBER + r" \) - \( " + NUMBER + r", " + NUMBER + r" \) on Layer \S+"
)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def drc_report_count(path):
    """Violations listed in the detailed router's report, each a type, srcs and bbox line."""
    count = 0
    expected = "type"
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        stripped = line.strip()
        if expected == "type" and stripped.startswith("violation type:"):
            expected = "srcs"
        elif expected == "srcs" and stripped.startswith("srcs:"):
            expected = "bbox"
        elif expected == "bbox" and BBOX_LINE.match(line):
            count += 1
            expected = "type"
        else:
            raise FlowError(f"{path}:{number}: unexpected line {stripped!r}")
    if expected != "type":
        raise FlowError(f"{path}: the last violation is cut short")
    return count


def route_metric_count(path):
    """The detailed router's final violation count from the route step's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from error
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path}: no detailed route violation count")
    return value


def route_violations(drc_report, route_metrics):
    listed = drc_report_count(drc_report)
    counted = route_metric_count(route_metrics)
    if listed != counted:
        raise FlowError(f"{drc_report} lists {listed} violations but the router counted {counted}")
    return listed


def worst_slacks(log):
    """Setup and hold worst slack (ns) from one timing log."""
    found = {}
    for line in read_text(log).splitlines():
        match = SLACK_LINE.match(line)
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise FlowError(f"{log}: worst slack {kind} appears twice")
        try:
            value = float(text)
        except ValueError as error:
            raise FlowError(f"{log}: unreadable slack {text!r}") from error
        # OpenSTA reports an unconstrained design as INF or 1e30, never as a real slack.
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{log}: no constrained path ({kind} slack {text})")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{log}: no worst slack {kind}")
    return found["max"], found["min"]


def derate_pct(sdc):
    """Least on-chip-variation derate (percent) in an SDC that the timer wrote back."""
    early = []
    late = []
    for number, line in enumerate(read_text(sdc).splitlines(), start=1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        try:
            factor = float(words[-1])
        except ValueError as error:
            raise FlowError(f"{sdc}:{number}: unreadable derate {line.strip()!r}") from error
        if "-early" in words:
            early.append(factor)
        elif "-late" in words:
            late.append(factor)
        else:
            raise FlowError(f"{sdc}:{number}: derate that is neither early nor late")
    if not early or not late:
        raise FlowError(f"{sdc}: no early and late derate")
    return 100.0 * min(min(1.0 - value for value in early), min(value - 1.0 for value in late))
