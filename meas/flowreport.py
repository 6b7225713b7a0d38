# ---------------------------------------------------------------------------
# flowreport.py  slack and violation counts from the flow's reports
# ---------------------------------------------------------------------------
import hashlib
import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from collections import Counter, namedtuple


class FlowReportError(Exception):
    pass


WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
STARTPOINT = re.compile(r"^Startpoint: (\S+)")
ENDPOINT = re.compile(r"^Endpoint: (\S+)")
CORNER = re.compile(r"^liberty corner: (\S+)\s*$")
LIBERTY_FILE = re.compile(r"^liberty file: (\S+)\s*$")
LIBERTY_LIBRARY = re.compile(r"^liberty library: (\S+)\s*$")
ASYNC_MARK = "paths from asynchronous inputs:"
NO_PATHS = "No paths found."
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.\s*$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.\s*$")
VIOLATION = re.compile(r"^violation type: \S")
FAILURE = re.compile(r"^(\[ERROR|Error:|Warning: There)")

# Clock-tree dummy loads drive no net, so they are the only drivers that a
# complete SPEF leaves without parasitics.
FLOATING_DRIVER = re.compile(r"^clkload\d+/\S+$")

# the kit's standard-cell Liberty of each corner (the platform's SLOW_LIB_FILES
# and FAST_LIB_FILES)
CORNER_LIBRARY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C",
}

Timing = namedtuple("Timing", "setup hold hold_from hold_to libraries")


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
def check_libraries(files, libraries, corner, where):
    """The corner's own standard-cell Liberty, and nothing else, was read."""
    expected = CORNER_LIBRARY.get(corner)
    if expected is None:
        raise FlowReportError(f"{where}: no Liberty known for corner {corner}")
    if not files or not libraries:
        raise FlowReportError(f"{where}: no Liberty file or library listed")
    names = [os.path.basename(path) for path in files]
    if names != [expected + ".lib"]:
        raise FlowReportError(f"{where}: Liberty files {names}, want {expected}.lib")
    if libraries != [expected]:
        raise FlowReportError(f"{where}: libraries {libraries}, want {expected}")


def read_timing(text, corner, where="slack report"):
    """Worst setup and hold slack (ns) of one corner's report, and the worst hold path."""
    found_corner = None
    files, libraries = [], []
    unannotated = partial = None
    floating = []
    worst = {"max": [], "min": []}
    paths = {"max": [], "min": []}
    path_type = start = end = None
    listing = False
    async_state = None            # None, "waiting", "clean"

    for line in text.splitlines():
        if FAILURE.match(line):
            raise FlowReportError(f"{where}: {line.strip()}")

        match = CORNER.match(line)
        if match:
            if found_corner is not None:
                raise FlowReportError(f"{where}: two corner lines")
            found_corner = match.group(1)
            continue
        match = LIBERTY_FILE.match(line)
        if match:
            files.append(match.group(1))
            continue
        match = LIBERTY_LIBRARY.match(line)
        if match:
            libraries.append(match.group(1))
            continue

        if line.strip() == ASYNC_MARK:
            if async_state is not None:
                raise FlowReportError(f"{where}: two asynchronous-input sections")
            async_state = "waiting"
            continue
        if async_state == "waiting" and line.strip():
            if line.strip() != NO_PATHS:
                raise FlowReportError(f"{where}: a timed path from an asynchronous input: "
                                      f"'{line.strip()}'")
            async_state = "clean"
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

        match = STARTPOINT.match(line)
        if match:
            start, end, path_type = match.group(1), None, None
            continue
        match = ENDPOINT.match(line)
        if match:
            end = match.group(1)
            continue
        match = PATH_TYPE.match(line)
        if match:
            path_type = match.group(1)
            continue
        match = PATH_SLACK.match(line)
        if match:
            if path_type is None or start is None or end is None:
                raise FlowReportError(f"{where}: slack line outside a path")
            value = number(match.group(1), where)
            if (match.group(2) == "VIOLATED") != (value < 0):
                raise FlowReportError(f"{where}: '{line.strip()}' contradicts itself")
            paths[path_type].append((value, start, end))
            path_type = start = end = None
            continue
        if "slack" in line:
            match = WORST.match(line)
            if not match:
                raise FlowReportError(f"{where}: unparsed line '{line.strip()}'")
            worst[match.group(1)].append(number(match.group(2), where))

    if found_corner != corner:
        raise FlowReportError(f"{where}: corner {found_corner}, expected {corner}")
    check_libraries(files, libraries, corner, where)
    if async_state != "clean":
        raise FlowReportError(f"{where}: no report of the asynchronous inputs' paths")
    if unannotated is None or partial is None:
        raise FlowReportError(f"{where}: no parasitic annotation report")
    floating = [name for name in floating if name]
    if partial != 0 or len(floating) != unannotated \
            or not all(FLOATING_DRIVER.match(name) for name in floating):
        raise FlowReportError(f"{where}: drivers without parasitics: {floating}")
    for kind in ("max", "min"):
        if not worst[kind]:
            raise FlowReportError(f"{where}: no worst {kind} slack")
        if not paths[kind]:
            raise FlowReportError(f"{where}: no {kind} path listed")

    hold_path = min(paths["min"])
    if abs(hold_path[0] - min(worst["min"])) > 1e-4:
        raise FlowReportError(f"{where}: worst hold slack {min(worst['min'])} is on no "
                              f"listed path (best listed {hold_path[0]})")
    setup = min(worst["max"] + [value for value, _, _ in paths["max"]])
    return Timing(setup, hold_path[0], hold_path[1], hold_path[2], libraries)


def read_slacks(path, corner):
    return read_timing(read_text(path), corner, where=path)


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


# ---------------------------------------------------------------------------
# KLayout deck
# ---------------------------------------------------------------------------
def klayout_violations(lyrdb_path, count_path, deck_path):
    """Items of the kit's deck on the final GDS, by rule, every rule counted.

    The report must come from the given deck, its items must name its own
    categories, and the count that the flow wrote beside it must agree.
    """
    read_text(deck_path)
    text = read_text(lyrdb_path)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{lyrdb_path}: not a report database ({error})") from None
    generator = root.findtext("generator") or ""
    if root.tag != "report-database" or root.find("categories") is None \
            or root.find("items") is None:
        raise FlowReportError(f"{lyrdb_path}: not a KLayout report database")
    if os.path.basename(deck_path) not in generator:
        raise FlowReportError(f"{lyrdb_path}: made by '{generator}', not by {deck_path}")

    known = {name.text for name in root.iter("name")}
    items = Counter()
    values = 0
    for item in root.find("items"):
        category = (item.findtext("category") or "").strip("'")
        if category not in known:
            raise FlowReportError(f"{lyrdb_path}: item of unknown category '{category}'")
        items[category] += 1
        values += len(item.findall("values/value"))

    counted_text = read_text(count_path).strip()
    if not re.fullmatch(r"\d+", counted_text):
        raise FlowReportError(f"{count_path}: '{counted_text}' is not a count")
    if int(counted_text) != values:
        raise FlowReportError(f"{count_path}: {counted_text} violations, the report lists {values}")
    return items


# ---------------------------------------------------------------------------
# density after fill
# ---------------------------------------------------------------------------
DENSITY_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                  "TopMetal1", "TopMetal2")
DENSITY_GDS = re.compile(r"^gds (\S+) sha256 ([0-9a-f]{64})$")
DENSITY_CELL = re.compile(r"^cell (\S+) extent ([0-9.]+) x ([0-9.]+) um$")
DENSITY_HEAD = re.compile(r"^layer\s+drawn %\s+filler %\s+total %$")
DENSITY_ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)$")

Density = namedtuple("Density", "gds sha256 cell layers")

# Percent figures carry two decimals, so a union may differ from the sum by
# rounding alone.
ROUNDING = 0.02


def read_density(path):
    """Per-layer density of the final GDS: drawn, filler and merged total, in percent."""
    lines = [line.rstrip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3:
        raise FlowReportError(f"{path}: no density table")
    gds = DENSITY_GDS.match(lines[0])
    cell = DENSITY_CELL.match(lines[1])
    if not gds or not cell or not DENSITY_HEAD.match(lines[2]):
        raise FlowReportError(f"{path}: unparsed header")
    layers = {}
    for line in lines[3:]:
        match = DENSITY_ROW.match(line)
        if not match or match.group(1) not in DENSITY_LAYERS:
            raise FlowReportError(f"{path}: unparsed line '{line}'")
        name = match.group(1)
        if name in layers:
            raise FlowReportError(f"{path}: {name} listed twice")
        drawn, filler, total = (number(value, path) for value in match.groups()[1:])
        if not all(0 <= value <= 100 for value in (drawn, filler, total)):
            raise FlowReportError(f"{path}: {name} density outside 0 to 100 %")
        if abs(drawn + filler - total) > ROUNDING:
            raise FlowReportError(f"{path}: {name} filler overlaps drawn shapes "
                                  f"({drawn} + {filler} against {total} %)")
        layers[name] = (drawn, filler, total)
    missing = [name for name in DENSITY_LAYERS if name not in layers]
    if missing:
        raise FlowReportError(f"{path}: no density of {', '.join(missing)}")
    return Density(gds.group(1), gds.group(2), cell.group(1), layers)


def check_density_source(density, gds_path):
    """The density report must describe exactly the GDS on disk."""
    if not os.path.isfile(gds_path):
        raise FlowReportError(f"{gds_path}: missing")
    if density.gds != os.path.basename(gds_path):
        raise FlowReportError(f"density report of {density.gds}, not of {gds_path}")
    with open(gds_path, "rb") as handle:
        digest = hashlib.sha256(handle.read()).hexdigest()
    if digest != density.sha256:
        raise FlowReportError(f"{gds_path}: changed since its density was taken")
