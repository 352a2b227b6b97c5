# Stock flow reports

import json
import math
from pathlib import Path

STAGE = Path("sky130hd") / "ragscale_logic" / "base"
CORNERS = ("slow", "fast")
TIMING_KEYS = ("corner", "liberty", "setup_slack_ns", "hold_slack_ns")
ROUTE_METRIC = "detailedroute__route__drc_errors"
VIOLATION_DETAILS = ("srcs:", "bbox", "comment:")

# OpenSTA gives a slack of about 1e30 when no path is constrained.
SLACK_LIMIT_NS = 1e6


class FlowReportError(Exception):
    pass


def read_lines(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing {what}")
    try:
        return path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise FlowReportError(f"{path}: {what} is not text ({error.reason})") from None


def read_timing(path, corner):
    """Return the worst setup and hold slack in ns of one corner's timing report."""
    lines = read_lines(path, "timing report")
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split(None, 1)
        if len(words) != 2 or words[0] not in TIMING_KEYS:
            raise FlowReportError(f"{path}:{number}: unreadable line {line.strip()!r}")
        key, text = words[0], words[1].strip()
        if key in values:
            raise FlowReportError(f"{path}:{number}: second {key} line")
        if not key.endswith("_ns"):
            values[key] = text
            continue

        # check the slack
        try:
            value = float(text)
        except ValueError:
            raise FlowReportError(f"{path}:{number}: {key} {text!r} is not a number") from None
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise FlowReportError(f"{path}:{number}: {key} {text} is not a timed slack, "
                                  "so no path was constrained")
        values[key] = value

    for key in TIMING_KEYS:
        if key not in values:
            raise FlowReportError(f"{path}:{len(lines)}: report ends without a {key} line")
    if values["corner"] != corner:
        raise FlowReportError(f"{path}:1: report of corner {values['corner']!r}, "
                              f"where {corner!r} was expected")
    return {"setup_slack_ns": values["setup_slack_ns"], "hold_slack_ns": values["hold_slack_ns"]}


def count_drc_report(path):
    """Count the violations in a detailed router's DRC report, which is empty when clean."""
    lines = read_lines(path, "DRC report")
    count = 0
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0] in " \t" and count and line.split()[0].startswith(VIOLATION_DETAILS):
            continue
        else:
            raise FlowReportError(f"{path}:{number}: unreadable line {line.strip()!r}")
    return count


def read_route_metric(path):
    """Return the detailed router's final violation count from a stage's metrics."""
    path = Path(path)
    text = "\n".join(read_lines(path, "route metrics"))
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None
    if not isinstance(data, dict) or ROUTE_METRIC not in data:
        raise FlowReportError(f"{path}:{text.count(chr(10)) + 1}: no {ROUTE_METRIC} entry")
    value = data[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        line = text[:text.index(f'"{ROUTE_METRIC}"')].count("\n") + 1
        raise FlowReportError(f"{path}:{line}: {ROUTE_METRIC} is {value!r}, not a count")
    return value


def route_violations(drc_path, metrics_path):
    """Return the detailed-route violations, which the report and the metrics must agree on."""
    listed = count_drc_report(drc_path)
    counted = read_route_metric(metrics_path)
    if listed != counted:
        raise FlowReportError(f"{drc_path} lists {listed} violations, "
                              f"but {metrics_path} counts {counted}")
    return counted


def figures(work):
    """Return the bench's figures from a finished flow's work folder."""
    work = Path(work)
    result = {"route_violations": route_violations(work / "reports" / STAGE / "5_route_drc.rpt",
                                                   work / "logs" / STAGE / "5_2_route.json")}
    for corner in CORNERS:
        timing = read_timing(work / f"timing_{corner}.rpt", corner)
        result[f"setup_slack_{corner}_ns"] = timing["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = timing["hold_slack_ns"]
    return result


def lines(values):
    """Format the figures as the bench prints them."""
    result = [f"route_violations = {values['route_violations']}"]
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            result.append(f"{name} = {values[name]:.4f}")
    return result
