# ---------------------------------------------------------------------------
# flowreport.py  slack and violation counts from the flow's reports
# ---------------------------------------------------------------------------
import json
import math
import os
import re


class FlowReportError(Exception):
    pass


WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^liberty corner: (\S+)\s*$")
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.\s*$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.\s*$")
VIOLATION = re.compile(r"^violation type: \S")
FAILURE = re.compile(r"^(\[ERROR|Error:|Warning: There)")

# Clock-tree dummy loads drive no net, so they are the only drivers that a
# complete SPEF leaves without parasitics.
FLOATING_DRIVER = re.compile(r"^clkload\d+/\S+$")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: slack is {text}")
    return value


def read_text(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"{path}: missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


# ---------------------------------------------------------------------------
# slack
# ---------------------------------------------------------------------------
def worst_slacks(text, corner, where="slack report"):
    """Worst setup and hold slack (ns) of one corner's report."""
    found_corner = None
    unannotated = partial = None
    floating = []
    worst = {"max": [], "min": []}
    paths = {"max": [], "min": []}
    path_type = None
    listing = False

    for line in text.splitlines():
        if FAILURE.match(line):
            raise FlowReportError(f"{where}: {line.strip()}")

        match = CORNER.match(line)
        if match:
            if found_corner is not None:
                raise FlowReportError(f"{where}: two corner lines")
            found_corner = match.group(1)
            continue

        match = UNANNOTATED.match(line)
        if match:
            unannotated = int(match.group(1))
            listing = True
            continue
        match = PARTIAL.match(line)
        if match:
            partial = int(match.group(1))
            listing = False
            continue
        if listing:
            floating.append(line.strip())
            continue

        match = PATH_TYPE.match(line)
        if match:
            path_type = match.group(1)
            continue
        match = PATH_SLACK.match(line)
        if match:
            if path_type is None:
                raise FlowReportError(f"{where}: slack line outside a path")
            value = number(match.group(1), where)
            if (match.group(2) == "VIOLATED") != (value < 0):
                raise FlowReportError(f"{where}: '{line.strip()}' contradicts itself")
            paths[path_type].append(value)
            path_type = None
            continue
        if "slack" in line and not line.lstrip().startswith(("Startpoint", "Endpoint")):
            match = WORST.match(line)
            if not match:
                raise FlowReportError(f"{where}: unparsed line '{line.strip()}'")
            worst[match.group(1)].append(number(match.group(2), where))

    if found_corner != corner:
        raise FlowReportError(f"{where}: corner {found_corner}, expected {corner}")
    if unannotated is None or partial is None:
        raise FlowReportError(f"{where}: no parasitic annotation report")
    floating = [name for name in floating if name]
    if partial != 0 or len(floating) != unannotated \
            or not all(FLOATING_DRIVER.match(name) for name in floating):
        raise FlowReportError(f"{where}: drivers without parasitics: {floating}")
    for kind in ("max", "min"):
        if not worst[kind]:
            raise FlowReportError(f"{where}: no worst {kind} slack")
    return (min(worst["max"] + paths["max"]), min(worst["min"] + paths["min"]))


def read_slacks(path, corner):
    return worst_slacks(read_text(path), corner, where=path)


# ---------------------------------------------------------------------------
# violations
# ---------------------------------------------------------------------------
def count_violations(text, where="DRC report"):
    """Violations listed in a detailed router's DRC report; empty is clean."""
    count = 0
    for line in text.splitlines():
        if VIOLATION.match(line):
            count += 1
    if count == 0 and text.strip():
        raise FlowReportError(f"{where}: text but no violation entries")
    return count


def router_violations(report_path, metrics_path):
    """The router's count, from its report and its metrics, which must agree."""
    listed = count_violations(read_text(report_path), where=report_path)
    try:
        metrics = json.loads(read_text(metrics_path))
        counted = metrics["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowReportError(f"{metrics_path}: no violation count ({error})") from None
    if not isinstance(counted, int) or counted < 0:
        raise FlowReportError(f"{metrics_path}: violation count {counted!r}")
    if counted != listed:
        raise FlowReportError(f"router: {counted} violations counted, {listed} listed")
    return listed


def checked_violations(report_path):
    return count_violations(read_text(report_path), where=report_path)
