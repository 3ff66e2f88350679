"""Readers of the OpenSTA and OpenROAD reports that the flow and constraints benches print from."""

import json
import re


class ReportError(Exception):
    pass


SECTION = re.compile(r"^==== (.+)$", re.MULTILINE)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$", re.MULTILINE)
PIN_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+[\^v]\s+\S+\s+\(.+\)\s*$")
TIME_UNIT = re.compile(r"^\s*time 1(\w+)\s*$", re.MULTILINE)
CORNER = re.compile(r"^corner: (\S+)\s*$", re.MULTILINE)
CORE_AREA = re.compile(r"^core area um2: (\d+(?:\.\d+)?)\s*$", re.MULTILINE)
HANDOFF_MARGIN = re.compile(r"^handoff margin ps: (-?\d+(?:\.\d+)?)\s*$", re.MULTILINE)
ENDPOINT = re.compile(r"^Endpoint: (\S+) \((.+)\)\s*$", re.MULTILINE)
CLOCK_EDGE = re.compile(r"^\s*-?\d+\.\d+\s+-?\d+\.\d+\s+clock (\S+) \((rise|fall) edge\)\s*$",
                        re.MULTILINE)
HANDOFF_PORT = re.compile(r"data_o\[\d+\]")

TIMING_SECTIONS = ("setup", "hold", "setup worst", "hold worst", "handoff setup", "handoff hold",
                   "setup underated", "hold underated", "end")


def sections(text, names):
    """Text between '==== name' markers; every name must appear once, in order."""
    found = SECTION.findall(text)
    if found != list(names):
        raise ReportError(f"report sections {found}, expected {list(names)}")
    parts = SECTION.split(text)
    # split gives [head, name, body, name, body, ...]
    return parts[0], {parts[i]: parts[i + 1] for i in range(1, len(parts), 2)}


def path_slacks(body, path_type):
    """Slack of each path in a report_checks section, its sign checked against MET or VIOLATED."""
    if "No paths found" in body:
        raise ReportError("the report has no path")
    types = PATH_TYPE.findall(body)
    slacks = SLACK.findall(body)
    if not types or set(types) != {path_type}:
        raise ReportError(f"path types {types}, expected {path_type} paths")
    if len(slacks) != len(types):
        raise ReportError(f"{len(slacks)} slack lines for {len(types)} paths")
    values = []
    for number, verdict in slacks:
        value = float(number)
        if (verdict == "MET") != (value >= 0):
            raise ReportError(f"slack {value} marked {verdict}")
        values.append(value)
    return values


def worst_slack(parts, kind, path_type):
    """Worst slack of every group, which the section of the worst path alone must repeat."""
    worst = min(path_slacks(parts[kind], path_type))
    alone = path_slacks(parts[f"{kind} worst"], path_type)
    if len(alone) != 1 or abs(alone[0] - worst) > 0.01:
        raise ReportError(f"the worst {kind} path gives {alone}, the groups {worst}")
    return worst


def handoff_slack(parts, kind, path_type):
    """Worst slack of the paths into data_o, launched on the rising and captured on the falling edge of c1."""
    body = parts[f"handoff {kind}"]
    slacks = path_slacks(body, path_type)
    paths = body.split("Startpoint:")[1:]
    if len(paths) != len(slacks):
        raise ReportError(f"handoff {kind} section holds {len(slacks)} slacks for {len(paths)} paths")
    for text in paths:
        ends = ENDPOINT.findall(text)
        if (len(ends) != 1 or not HANDOFF_PORT.fullmatch(ends[0][0])
                or ends[0][1] != "output port clocked by c1"):
            raise ReportError(f"handoff {kind} path ends at {ends}, expected a data_o port on c1")
        launch, _, capture = text.partition("data arrival time")
        edges = CLOCK_EDGE.findall(launch)[:1] + CLOCK_EDGE.findall(capture)[:1]
        if edges != [("c1", "rise"), ("c1", "fall")]:
            raise ReportError(f"handoff {kind} path clocked {edges}, expected c1 rise to c1 fall")
    worst = min(slacks)

    # The data_o paths belong to a group, so none can be worse than the worst of the groups
    if worst < worst_slack(parts, kind, path_type) - 0.01:
        raise ReportError(f"handoff {kind} slack {worst} is worse than the worst of every group")
    return worst


def arrival_delay(body):
    """Cell and net delays of a section's one path up to its data arrival, without edges or external delays."""
    if body.count("Startpoint:") != 1:
        raise ReportError("a section of one path holds no single path")
    head, marker, _ = body.partition("data arrival time")
    if not marker:
        raise ReportError("no data arrival time in the path")
    delays = [float(match.group(1)) for match in map(PIN_LINE.match, head.splitlines()) if match]
    total = sum(delays)
    if not delays or total <= 0:
        raise ReportError("no cell or net delay on the path")
    return total


def corner_timing(text):
    """Corner, slacks (ps), derates (%), core area and the SDC's handoff margin from one corner's report."""
    head, parts = sections(text, TIMING_SECTIONS)
    corners = CORNER.findall(head)
    if len(corners) != 1:
        raise ReportError("the report names no single corner")
    units = TIME_UNIT.findall(head)
    if units != ["ps"]:
        raise ReportError(f"time unit {units}, expected ps")
    areas = CORE_AREA.findall(head)
    if len(areas) != 1:
        raise ReportError("the report gives no core area")
    margins = HANDOFF_MARGIN.findall(head)
    if len(margins) != 1:
        raise ReportError("the report gives no single handoff margin")

    late = arrival_delay(parts["setup worst"]) / arrival_delay(parts["setup underated"])
    early = arrival_delay(parts["hold worst"]) / arrival_delay(parts["hold underated"])
    return {
        "corner": corners[0],
        "setup_slack_ps": worst_slack(parts, "setup", "max"),
        "hold_slack_ps": worst_slack(parts, "hold", "min"),
        "late_derate_pct": (late - 1) * 100,
        "early_derate_pct": (1 - early) * 100,
        "core_area_um2": float(areas[0]),
        "handoff_setup_slack_ps": handoff_slack(parts, "setup", "max"),
        "handoff_hold_slack_ps": handoff_slack(parts, "hold", "min"),
        "handoff_margin_ps": float(margins[0]),
    }


def route_violations(metrics_text):
    """Violations left by the detailed router, from the route step's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics unreadable: {error}") from error
    key = "detailedroute__route__drc_errors"
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"route metrics have no count under {key}")
    return value


CHECK_HEADER = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.$")
CHECK_KINDS = {
    "unconstrained endpoint": "unconstrained",
    "unconstrained endpoints": "unconstrained",
    "unclocked register/latch pin": "unclocked",
    "unclocked register/latch pins": "unclocked",
    "input port missing set_input_delay": "no_input_delay",
    "input ports missing set_input_delay": "no_input_delay",
    "output port missing set_output_delay": "no_output_delay",
    "output ports missing set_output_delay": "no_output_delay",
    "combinational loop in the design": "loops",
    "combinational loops in the design": "loops",
}


def check_setup(text):
    """Counts of each kind of missing constraint from 'check_setup -verbose' between its markers."""
    _, parts = sections(text, ("check", "end"))
    counts = dict.fromkeys(set(CHECK_KINDS.values()), 0)
    counts["other"] = 0
    listed = None
    for line in parts["check"].splitlines():
        if not line.strip():
            continue
        header = CHECK_HEADER.match(line)
        if header:
            kind = CHECK_KINDS.get(header.group(2), "other")
            counts[kind] += int(header.group(1))
            listed = kind
        elif line.startswith("  ") and listed:
            continue
        elif line.startswith("Warning"):
            counts["other"] += 1
            listed = None
        else:
            raise ReportError(f"unread line in check_setup: {line!r}")
    return counts
