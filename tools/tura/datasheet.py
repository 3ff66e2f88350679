"""doc/datasheet.md from the committed run record, the RTL and the transistor netlists."""

import argparse
import ast
import csv
import json
import math
import operator
import re
import sys
import tomllib
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[2]
GENERATOR = "tools/tura/datasheet.py"
NOT_RUN = "not run"

# One site of the kit's 7.5-track library is one contacted gate pitch (0.054 um) by the cell
# height (0.270 um), and holds a gate over three N and three P fins.
SITE_WIDTH_UM = 0.054
SITE_HEIGHT_UM = 0.270
FINS_PER_SITE = 6
FIN_AREA_UM2 = SITE_WIDTH_UM * SITE_HEIGHT_UM / FINS_PER_SITE

# What the lane holds beyond tx_lane: both replica legs, the comparator and three phase monitors
AREA_TOPS = (
    ("tx_lane", {}, 1),
    ("replica_leg", {"pullup": 0}, 1),
    ("replica_leg", {"pullup": 1}, 1),
    ("comparator_strongarm", {}, 1),
    ("phase_monitor", {}, 3),
)

PORTS = {
    "clk_word_i": "word clock cw, 781.25 MHz, from the lane's divider",
    "clk_half_i": "c1, 1.5625 GHz, clocks the 32:16 stage",
    "rst_i": "reset, active high, synchronous to cw",
    "reg_write_i": "register write strobe",
    "reg_address_i": "register address",
    "reg_write_data_i": "register write data",
    "reg_read_data_o": "register read data",
    "word_i": "user word, sent when the pattern is word",
    "data_o": "16-bit stream to the latch tree, launched on the rising edge of c1",
    "rx_word_i": "received word for the checker",
    "rx_valid_i": "rx_word_i holds a word",
    "mode_o": "cell n takes bits 2n+1:2n (high impedance, pre, main or post)",
    "zpu_o": "pull-up trim code of every cell",
    "zpd_o": "pull-down trim code of every cell",
    "cal_short_o": "shorts the comparator inputs for the offset search",
    "cal_pullup_o": "selects the pull-up replica against Rref",
    "cmp_trim_o": "comparator offset trim",
    "cmp_clk_o": "comparator clock",
    "cmp_i": "comparator decision",
    "rep_pd_code_o": "pull-down replica code",
    "rep_pd_half_o": "pull-down replica half-weight finger",
    "rep_pdc_code_o": "pull-down code of the replica that carries the pull-up search",
    "rep_pu_code_o": "pull-up replica code",
    "rep_pu_half_o": "pull-up replica half-weight finger",
    "monitor_i": "phase monitors of ck90, ck180 and ck270, each divided by 32",
    "duty_i_o": "I duty trim of the ck0 and ck180 phase buffers",
    "duty_q_o": "Q duty trim of the ck90 and ck270 phase buffers",
    "skew_q_o": "quadrature skew trim of the ck90 and ck270 phase buffers",
    "pd_select_o": "phase detector measure (I duty, Q duty, skew, rest)",
    "pd_window_o": "phase detector integration window",
    "pd_cmp_clk_o": "phase detector comparator clock",
    "pd_trim_o": "phase detector comparator offset trim",
    "pd_cmp_i": "phase detector decision",
}

PINS = (
    ("ck0, ck90, ck180, ck270", "in", "6.25 GHz clock phases, 40 ps apart"),
    ("padp, padn", "out", "differential output, 50 ohm a side, 200 fF of pad and ESD each"),
    ("zq", "analog", "pad of the reference resistor Rref (816.4 ohm on the bench), to which the "
     "calibration matches each leg at 800 ohm"),
    ("vdd, vss", "supply", "0.7 V, 0.665 V at ss and 0.735 V at ff"),
)

REGISTERS = {
    "RegControl": ("control", "enable (0), idle (1), pattern (3:2; word, PRBS7, PRBS15, PRBS31), "
                   "checker enable (4), calibrate (5, write 1, reads 0)"),
    "RegStatus": ("status", "sequencer state (3:0), calibration done (4), calibration failed (5), "
                  "clock fault (6), preset refused (7), time-out (8), checker locked (9), phase "
                  "calibration failed (10); read only"),
    "RegPresetSelect": ("preset_select", "active preset (2:0)"),
    "RegPreset0": ("preset0 to preset7", "pre-cursor cells (2:0, 0 to 3), post-cursor cells (6:4, "
                   "0 to 4), pre + post at most 6; a write out of range is refused"),
    "RegZcalCode": ("zcal_code", "zpu (6:0), zpd (14:8), comparator trim (23:16); a write with bit 31 "
                    "set loads the codes"),
    "RegErrors": ("errors", "checker error count (15:0), saturating; a write clears it"),
    "RegTimeouts": ("timeouts", "clock check (7:0), calibration (15:8, in 4 word clocks), wake (23:16), "
                    "phase calibration (31:24, in 4 word clocks), in word clocks"),
    "RegPhaseCode": ("phase_code", "duty_i (6:0), duty_q (14:8), skew_q (22:16), detector comparator "
                     "trim (30:24); a write with bit 31 set loads the codes"),
}

PLOTS = (
    ("img/signoff/eye_tt.png", "Far-end eye at tt, lane on the schematic"),
    ("img/signoff/eye_ss.png", "Far-end eye at ss, lane on the schematic"),
    ("img/signoff/eye_ff.png", "Far-end eye at ff, lane on the schematic"),
    ("img/signoff/margin_scan.png", "Margin scan from the model"),
    ("img/signoff/training.png", "Calibration and preset search on the model at tt"),
    ("img/phase_searches_ss.png", "Phase calibration searches on the model at ss, bench phases at E1 (parameters of the model bench at ss, 7f0c922)"),
    ("img/phase_eye_ss.png", "Eye width against phase error at ss, model and transistor lane runs"),
    ("img/channel_loss.png", "Channel loss"),
    ("img/tura_digital_layout.png", "Routed logic"),
)


class DatasheetError(Exception):
    pass


# Numbers

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def cell(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)} {unit}"
    elif low is not None:
        text = f"at least {number(low)} {unit}"
    elif high is not None:
        text = f"at most {number(high)} {unit}"
    else:
        text = f"no limit, {unit}"
    return text + (" (stretch)" if row.get("stretch") else "")


def margin(row, value):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return None
    return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(item) for item in line) + " |" for line in lines]
    return out


# Inputs

def load_json(path, required_keys):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not isinstance(data, dict) or any(key not in data for key in required_keys):
        raise DatasheetError(f"{path} lacks one of {', '.join(required_keys)}")
    return data


def load_record(path):
    record = load_json(path, ("run", "corners", "rows", "runs"))
    for row in record["rows"]:
        for key in ("name", "about", "unit", "status", "values", "unheld", "source", "bench", "single_run"):
            if key not in row:
                raise DatasheetError(f"{path}: row {row.get('name', '?')} has no {key}")
        for corner, values in list(row["values"].items()) + list(row["unheld"].items()):
            if not values or not all(isinstance(value, (int, float)) for value in values):
                raise DatasheetError(f"{path}: row {row['name']} at {corner} holds no numbers")
    return record


def load_wires2x(path, rows):
    """Figures at 1x and 2x by (row, corner), and the rows left out with their reasons; None when the
    table is not there."""
    path = Path(path)
    if not path.is_file():
        return None
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        ones = [name for name in header if "1x" in name.lower()]
        twos = [name for name in header if "2x" in name.lower() and name.lower().startswith("figure")]
        if "row" not in header or "corner" not in header or len(ones) != 1 or len(twos) != 1:
            raise DatasheetError(f"{path}: header {header} names no row, corner, 1x and 2x figure")
        figures, left_out = {}, []
        for line_number, line in enumerate(reader, start=2):
            row = (line["row"] or "").strip()
            if row not in rows:
                raise DatasheetError(f"{path}:{line_number}: no row {row!r} in the record")
            corner = (line["corner"] or "").strip()
            if not corner:
                left_out.append((row, (line.get("note") or "no reason given").strip()))
                continue
            pair = []
            for column in (ones[0], twos[0]):
                text = (line[column] or "").strip()
                if text.lower() == NOT_RUN or text == "":
                    pair.append(None)
                    continue
                try:
                    pair.append(float(text))
                except ValueError as error:
                    raise DatasheetError(f"{path}:{line_number}: {text!r} is not a figure") from error
            figures[(row, corner)] = tuple(pair)
    return figures, left_out


# RTL

def rtl_ports(path):
    text = Path(path).read_text()
    parameters = {name: int(value) for name, value in
                  re.findall(r"parameter\s+int\s+unsigned\s+(\w+)\s*=\s*(\d+)", text)}
    start = text.index("module tura_digital")
    header = text[start:text.index(");", start)]
    ports = []
    for direction, width, name in re.findall(r"\b(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", header):
        bits = 1
        if width:
            high, low = width[1:-1].split(":")
            bits = evaluate(high, parameters) - evaluate(low, parameters) + 1
        ports.append((name, direction, bits))
    if not ports:
        raise DatasheetError(f"{path}: no ports found")
    return ports


def rtl_registers(path):
    text = Path(path).read_text()
    addresses = {name: int(value) for name, value in
                 re.findall(r"localparam\s+logic\s*\[4:0\]\s*(Reg\w+)\s*=\s*5'd(\d+)", text)}
    presets = int(re.search(r"NumPresets\s*=\s*(\d+)", text).group(1))
    code_reset = int(re.search(r"CodeReset\s*=\s*7'd(\d+)", text).group(1))
    timeouts = int(re.search(r"TimeoutsReset\s*=\s*32'h([0-9a-fA-F_]+)", text).group(1).replace("_", ""), 16)
    preset_reset = int(re.search(r"PresetReset\s*=\s*64'h([0-9a-fA-F_]+)", text).group(1).replace("_", ""), 16)
    if not addresses:
        raise DatasheetError(f"{path}: no register addresses found")
    return addresses, presets, code_reset, timeouts, preset_reset


# Netlists

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.Eq: operator.eq,
             ast.NotEq: operator.ne}


def evaluate(expression, names):
    """Arithmetic on numbers and parameter names, as in a netlist's braces."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise DatasheetError(f"unknown parameter {node.id} in {expression!r}")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            return OPERATORS[type(node.ops[0])](walk(node.left), walk(node.comparators[0]))
        raise DatasheetError(f"cannot evaluate {expression!r}")
    try:
        return walk(ast.parse(expression.strip().strip("{}"), mode="eval"))
    except SyntaxError as error:
        raise DatasheetError(f"cannot evaluate {expression!r}") from error


def suffixed(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip(), re.I)
    if not match:
        return text
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1)


def parse_netlists(paths):
    """Subcircuits by name: default parameters and body lines."""
    subcircuits = {}
    for path in paths:
        current = None
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            lower = line.lower()
            if lower.startswith("+"):
                raise DatasheetError(f"{path}: continuation lines are not read ({raw!r})")
            if lower.startswith(".subckt"):
                name = line.split()[1]
                defaults = {key: suffixed(value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
                current = {"params": defaults, "lines": [], "path": str(path)}
                subcircuits[name] = current
            elif lower.startswith(".ends"):
                current = None
            elif current is not None:
                if lower.startswith(".param"):
                    for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                        current["params"][key] = suffixed(value)
                else:
                    current["lines"].append(line)
    return subcircuits


def fins(subcircuits, name, overrides=None, counts=None):
    """Fins of one instance of a subcircuit, its instances expanded; counts gathers library cells."""
    if name not in subcircuits:
        raise DatasheetError(f"no subcircuit {name} in the netlists")
    circuit = subcircuits[name]
    params = dict(circuit["params"])
    params.update(overrides or {})
    total = 0
    taking = [True]
    for line in circuit["lines"]:
        lower = line.lower()
        if lower.startswith(".if"):
            taking.append(taking[-1] and bool(evaluate(line[3:].strip(), params)))
            continue
        if lower.startswith(".else"):
            outer = taking[-2]
            taking[-1] = outer and not taking[-1]
            continue
        if lower.startswith(".endif"):
            taking.pop()
            continue
        if not taking[-1]:
            continue
        if lower[0] in "nm":
            match = re.search(r"\bnfin\s*=\s*(\{[^}]*\}|\S+)", line, re.I)
            if not match:
                raise DatasheetError(f"{circuit['path']}: device without nfin: {line!r}")
            total += evaluate(match.group(1), params)
        elif lower[0] == "x":
            tokens = line.split()
            instance_params = {key: suffixed(value) for key, value in
                               (token.split("=", 1) for token in tokens[1:] if "=" in token)}
            nodes = [token for token in tokens[1:] if "=" not in token]
            child = nodes[-1]
            instance_params = {key: evaluate(str(value), params) if isinstance(value, str) else value
                               for key, value in instance_params.items()}
            total += fins(subcircuits, child, instance_params, counts)
            if counts is not None:
                counts[child] = counts.get(child, 0) + 1
    if len(taking) != 1:
        raise DatasheetError(f"{circuit['path']}: unbalanced .if in {name}")
    return total


def area_table(spice, library):
    subcircuits = parse_netlists(sorted(Path(spice).glob("*.sp")))
    counts, lane_fins = {}, 0
    for name, overrides, copies in AREA_TOPS:
        found = {}
        lane_fins += copies * fins(subcircuits, name, overrides, found)
        if name in library:
            found[name] = found.get(name, 0) + 1
        for child, count in found.items():
            counts[child] = counts.get(child, 0) + copies * count
    lines, cell_fins = [], 0
    for name in library:
        if name == "replica_leg":
            per = [fins(subcircuits, name, {"pullup": 0}), fins(subcircuits, name, {"pullup": 1})]
            each = f"{per[0]:.0f} and {per[1]:.0f}"
            total = sum(per)
        else:
            # a library cell inside another counts in its own row only
            inside = {}
            per_cell = fins(subcircuits, name, None, inside)
            per_cell -= sum(fins(subcircuits, child) * number_of for child, number_of in inside.items()
                            if child in library)
            each = f"{per_cell:.0f}"
            total = per_cell * counts.get(name, 0)
        cell_fins += total
        lines.append((f"`{name}`", each, counts.get(name, 0), f"{total:.0f}",
                      number(round(total * FIN_AREA_UM2, 3))))
    return lines, lane_fins, lane_fins - cell_fins


# Sections

def run_section(record, training):
    run = record["run"]
    spent = sum(entry["cpu_s"] for entry in record["runs"])
    lines = ["## Run", "",
             "The results come from one whole sign-off run, summarised in `doc/runs/signoff.json`. The "
             "model's trace and margin scan rerun the model on that run's parameters.", ""]
    lines += table(("Item", "Value"), [
        ("Date of the run", run["date"]),
        ("Commit", f"`{run['commit']}`" if run.get("commit") else NOT_RUN),
        ("Verdict", run["verdict"]),
        ("Sign-off tool version", run.get("signoff_version") or NOT_RUN),
        ("CPU time of the bench runs", f"{spent:.0f} s"),
    ])
    lines += ["",
              "The lane on the schematic compares a few hundred PRBS7 bits at each corner, so a count of "
              "zero errors is a count of bits and not an error rate. The model has no noise or jitter, "
              "so its eye and margins are estimates."]
    if run.get("not_run"):
        lines += ["", "The run left out " + ", ".join(str(item) for item in run["not_run"]) + "."]
    if training is None:
        lines += ["", f"The margin scan and the calibration trace of the model: {NOT_RUN}."]
    return lines


def row_cells(row, corners):
    cells = []
    for corner in corners:
        if corner in row["values"]:
            cells.append(cell(row["values"][corner]))
        elif corner in row["unheld"]:
            cells.append(f"({cell(row['unheld'][corner])})")
        else:
            cells.append(NOT_RUN)
    return cells


def status_text(row):
    if row["status"] == "met":
        return "met" + (" (stretch)" if row.get("stretch") else "")
    return row["status"]


def results_section(record):
    corners = record["corners"]
    header = ("Row", "Limit", *corners, "Status", "Source", "Bench")
    specification = [row for row in record["rows"] if not row["single_run"] and row.get("origin") != "project"]
    project = [row for row in record["rows"] if not row["single_run"] and row.get("origin") == "project"]
    single = [row for row in record["rows"] if row["single_run"]]

    def lines_of(rows):
        return [(f"{row['about']} (`{row['name']}`)", limit_text(row), *row_cells(row, corners),
                 status_text(row), row["source"], f"`{row['bench']}`") for row in rows]

    lines = ["## Results", "",
             "Each row gives its figure at every corner. A figure in parentheses comes from a corner at "
             "which the row is not held to its limit, printed by the same bench run. Where a bench gives "
             "several figures at one corner (Zout of each leg at each Rref, for example) the cell gives "
             "their range.", ""]
    lines += table(header, lines_of(specification))
    if project:
        lines += ["", "### Block budgets", "",
                  "The project holds the mux, the tap alignment and the latch-tree start-up to rows of its own.",
                  ""]
        lines += table(header, lines_of(project))
    lines += ["", "### Logic and layout", "",
              "These benches run once, because no corner of the lane bears on them. The flow times the "
              "kit's own slow and fast corners.", ""]
    lines += table(("Row", "Limit", "Figure", "Status", "Source", "Bench"),
                   [(f"{row['about']} (`{row['name']}`)", limit_text(row),
                     cell(row["values"]["tt"]) if "tt" in row["values"] else NOT_RUN,
                     status_text(row), row["source"], f"`{row['bench']}`") for row in single])
    missing = [row for row in record["rows"] if row["status"] != "met"]
    if missing:
        lines += ["", "### Rows not met in this run", "",
                  "A row is not run when its bench is not part of the sign-off configuration yet.", ""]
        lines += table(("Row", "Status", "Reason"),
                       [(f"`{row['name']}`", row["status"], row.get("pending", "no reason given"))
                        for row in missing])
    return lines


def wires_section(record, wires):
    lines = ["## Doubled wire loads", ""]
    if wires is None:
        lines += [f"The rerun of every transistor row with each local net at 0.30 fF (`make wires2x`): "
                  f"{NOT_RUN}. How each margin moves with doubled wire loads is therefore not known yet."]
        return lines
    figures, left_out = wires
    rows = {row["name"]: row for row in record["rows"]}
    order = list(rows)
    corners = record["corners"]
    lines += ["`make wires2x` reran every transistor row with each local net at twice its estimated load. "
              "The margin is the distance from the limit, positive when the row is met.", ""]
    body = []
    for (name, corner), (one, two) in sorted(figures.items(), key=lambda item: (
            order.index(item[0][0]), corners.index(item[0][1]) if item[0][1] in corners else len(corners))):
        row = rows[name]
        unit = row["unit"]
        if one is None or two is None:
            body.append((f"`{name}`", corner, number(one) if one is not None else NOT_RUN,
                         number(two) if two is not None else NOT_RUN, NOT_RUN, NOT_RUN))
            continue
        first, second = margin(row, one), margin(row, two)
        if first is None:
            body.append((f"`{name}`", corner, f"{number(one)} {unit}", f"{number(two)} {unit}",
                         f"figure {number(two - one)} {unit}", "no limit"))
        else:
            body.append((f"`{name}`", corner, f"{number(first)} {unit}", f"{number(second)} {unit}",
                         f"{number(second - first)} {unit}", "met" if second >= 0 else "missed"))
    lines += table(("Row", "Corner", "Margin at 1x", "Margin at 2x", "Change", "At 2x"), body)
    if left_out:
        reasons = {}
        for name, note in left_out:
            reasons.setdefault(note, []).append(f"`{name}`")
        lines += ["", "These rows were not rerun, because no wire load bears on them:", ""]
        lines += [f"- {', '.join(names)} ({note})" for note, names in reasons.items()]
    return lines


def area_section(record, spice, library):
    lines = ["## Area", ""]
    logic = next((row for row in record["rows"] if row["figure"] == "flow.core_area_um2"), None)
    if logic is not None and "tt" in logic["values"]:
        lines += [f"The routed logic takes {cell(logic['values']['tt'])} um2 of core area in the kit's "
                  "stock OpenROAD flow."]
    else:
        lines += [f"Core area of the routed logic from the flow: {NOT_RUN} in this record."]
    cells, total, parents = area_table(spice, library)
    lines += ["",
              "Nothing analog is drawn, so we estimate the analog area from fin counts. One site of the "
              f"kit's 7.5-track cell library ({SITE_WIDTH_UM} by {SITE_HEIGHT_UM} um in its LEF) holds one "
              f"gate over three N and three P fins, so we take {FIN_AREA_UM2 * 1e6:.0f} nm2 a fin. The fins "
              "are counted from the subcircuits under `spice/`. The estimate leaves out resistors, "
              "capacitors, wells, diffusion breaks and routing, so it is a lower bound. A small gate with "
              "its own diffusion breaks takes up to three times as much (the kit's INVx1 is three sites "
              "for six fins).", ""]
    lines += table(("Cell", "Fins each", "In the lane", "Fins", "Estimate (um2)"), cells)
    lines += ["",
              "A cell's fins leave out the library cells inside it, which have rows of their own "
              "(`phase_detector_inputs` inside `phase_detector`). "
              f"The parents (`latch_tree` and the others) add {parents:.0f} fins of their own. The lane "
              f"holds {total:.0f} fins in all, about {total * FIN_AREA_UM2:.1f} um2 by this estimate, with "
              "two replica legs, the comparator and three phase monitors counted beside `tx_lane`."]
    return lines


def phase_codes(entry):
    names = ("duty_i_code", "duty_q_code", "skew_q_code", "pd_trim_code")
    if not all(name in entry for name in names):
        return "not in this record"
    return f"{entry['duty_i_code']}, {entry['duty_q_code']}, {entry['skew_q_code']}; {entry['pd_trim_code']}"


def training_section(training):
    lines = ["## Calibration and preset on the model", ""]
    if training is None:
        return lines + [f"The model's calibration trace, preset search and margin scan: {NOT_RUN}."]
    lines += ["The logic calibrates and trains on the real-number model with the parameters that the "
              "run characterised at each corner. The margin scan folds "
              f"{training['scan_bits']} PRBS7 bits on the trained preset and gives the inner eye height at "
              "each sampling phase. It assumes no noise and no jitter, so every figure here is an "
              "estimate.", ""]
    body = [(entry["corner"], f"{entry['trim_code']}, {entry['zpd_code']}, {entry['zpu_code']}",
             f"{entry['preset_pre']} pre, {entry['preset_post']} post", number(entry["bringup_ns"]),
             number(entry["eye_height_mv"]), number(entry["eye_width_ui"]), number(entry["width_at_50mv_ui"]),
             f"{number(entry['noise_mv_rms'])} mV, {number(entry['jitter_ps_rms'])} ps",
             phase_codes(entry))
            for entry in training["corners"]]
    lines += table(("Corner", "Trim, zpd, zpu", "Preset", "Bring-up (ns)", "Eye height (mV)",
                    "Eye width (UI)", "Width above 50 mV (UI)", "Noise, jitter (rms)",
                    "Phase codes on E1 (duty_i, duty_q, skew_q; detector trim)"), body)
    return lines


def plots_section(doc):
    lines = ["## Plots", "",
             "The eyes are the lane bench's own plots of the run, copied by `make record`. The margin scan "
             "and the training plot come from `tools/tura/plot_training.py` on the same run's model "
             "parameters.", ""]
    for path, title in PLOTS:
        if (doc / path).is_file():
            lines += [f"![{title}]({path})", ""]
        else:
            lines += [f"{title}: {NOT_RUN}.", ""]
    return lines[:-1]


def cpu_section(record, corners, training, commands=()):
    benches = []
    for entry in record["runs"]:
        if entry["bench"] not in benches:
            benches.append(entry["bench"])
    seconds = {(entry["bench"], entry["corner"]): entry["cpu_s"] for entry in record["runs"]}
    body = []
    for bench in benches:
        cells = [f"{seconds[(bench, corner)]:.1f}" if (bench, corner) in seconds else NOT_RUN
                 for corner in corners]
        total = sum(value for (name, _), value in seconds.items() if name == bench)
        body.append((f"`{bench}`", *cells, f"{total:.1f}"))
    lines = ["## CPU time", "",
             "Seconds of each bench run, as the bench printed them. Command benches ("
             + ", ".join(name for name in benches if name in commands)
             + ") print the CPU time of their processes. Deck benches print ngspice's analysis time, which is wall-clock time and also counts "
             "waiting for a shared core. The benches that take no corner run once and appear under tt.", ""]
    lines += table(("Bench", *corners, "Total"), body)
    if training is not None:
        spent = ", ".join(f"{entry['cpu_s']:.1f} s at {entry['corner']}" for entry in training["corners"])
        lines += ["", f"The model's scan runs for the plots took {spent}."]
    standins = sorted({text for entry in record["runs"] for text in entry.get("standins", [])})
    if standins:
        lines += ["", "Stand-ins that the benches reported:", ""]
        lines += [f"- {text}" for text in standins]
    return lines


def phase_section(phase):
    lines = ["## Lane on real clock phases", ""]
    if phase is None:
        return lines + [f"Eye width against bench phase error: {NOT_RUN}."]
    corner = phase["corner"]
    lines += [f"The lane and model benches run with the bench phases at E1 (d_I = +4 ps, d_Q = -4 ps, "
              f"q = +4 ps), and the lane corrects them with the phase codes that the logic finds on the "
              f"model. These transistor lane runs at {corner} (schematic) show the lane on E1 with and "
              "without its phase codes beside ideal bench phases. Each names its run.", ""]
    body = [(lane["label"], f"{lane['d_i_ps']:+g}, {lane['d_q_ps']:+g}, {lane['q_ps']:+g}",
             ", ".join(str(code) for code in lane["codes"]), f"{lane['bits']}, {lane['errors']}",
             number(lane["eye_height_mv"]), number(lane["eye_width_ui"]))
            for lane in phase["lanes"]]
    lines += table(("Run", "d_I, d_Q, q (ps)", "Phase codes", "Bits, errors", "Eye height (mV)",
                    "Eye width (UI)"), body)
    lines += ["", f"The model at {corner} ({phase['eye_bits']} PRBS7 bits, no noise or jitter, an estimate) "
              "on each error family, with every phase code at mid code and with the codes that the logic "
              "finds. A calibration that fails leaves the codes at mid code.", ""]
    body = []
    for family, points in phase["model"].items():
        failed = [point for point in points if point["phase_cal_failed"]]
        body.append((family, f"{min(point['slot_error_ps'] for point in points):g} to "
                              f"{max(point['slot_error_ps'] for point in points):g}",
                     number(min(point["width_mid_ui"] for point in points)),
                     number(min(point["width_found_ui"] for point in points if not point["phase_cal_failed"])),
                     ", ".join(f"{point['slot_error_ps']:g} ps" for point in failed) or "none"))
    lines += table(("Errors", "Worst slot error (ps)", "Narrowest eye, mid codes (UI)",
                    "Narrowest eye, calibrated (UI)", "Calibration failed at"), body)
    return lines


def build(record_path, doc, wires_path=None, training_path=None, root=REPOSITORY, phase_path=None):
    record = load_record(record_path)
    training = None
    if training_path and Path(training_path).is_file():
        training = load_json(training_path, ("scan_bits", "corners"))
    phase = None
    if phase_path and Path(phase_path).is_file():
        phase = load_json(phase_path, ("corner", "eye_bits", "model", "lanes"))
    wires = load_wires2x(wires_path, {row["name"] for row in record["rows"]}) if wires_path else None
    config = tomllib.loads((root / "signoff" / "tura.toml").read_text())
    library = config["library"]["cells"]
    commands = [bench["name"] for bench in config.get("bench", []) if "command" in bench]

    ports = rtl_ports(root / "rtl" / "tura_digital.sv")
    unknown = [name for name, _, _ in ports if name not in PORTS]
    if unknown:
        raise DatasheetError(f"no description of the ports {', '.join(unknown)}")
    addresses, presets, code_reset, timeouts, preset_reset = rtl_registers(root / "rtl" / "tura_pkg.sv")
    unknown = [name for name in addresses if name not in REGISTERS]
    if unknown:
        raise DatasheetError(f"no description of the registers {', '.join(unknown)}")
    preset_values = ", ".join(f"{(preset_reset >> (8 * n)) & 0xff:02x}" for n in range(presets))
    resets = {"RegControl": "pattern PRBS7, other bits 0", "RegStatus": "read only",
              "RegPresetSelect": "0", "RegPreset0": f"hex {preset_values}",
              "RegZcalCode": f"zpu and zpd {code_reset}", "RegErrors": "0",
              "RegTimeouts": f"hex {timeouts:08x}", "RegPhaseCode": f"all four {code_reset}"}
    register_lines = []
    for name, address in sorted(addresses.items(), key=lambda item: item[1]):
        span = f"{address} to {address + presets - 1}" if name == "RegPreset0" else f"{address}"
        title, fields = REGISTERS[name]
        register_lines.append((span, f"`{title}`", fields, resets[name]))

    lines = ["# TURA datasheet", "",
             f"Generated by `{GENERATOR}` (`make datasheet`) from the committed run record. Edit the "
             "generator, never this file.", "",
             "TURA is one lane of a 25 Gb/s NRZ transmitter for chiplet-to-chiplet links on an organic "
             "package, in ASAP7 at 0.7 V. It takes a 32-bit word at 781.25 MHz and serialises it in "
             "logic (32:16), in a transistor latch tree (16:4) and in three quarter-rate 4:1 muxes that "
             "feed a segmented SST driver of 16 unit cells. The FFE is set by how many cells carry "
             "pre-cursor, main or post-cursor data, and a SAR calibration trims both driver legs to "
             "50 ohm against an external reference. The design is pre-layout on the kit's predictive "
             "FinFET models, so every analog figure is from the schematic or the model, and only the "
             "logic is placed and routed.", ""]
    lines += run_section(record, training) + [""]
    lines += ["## Ports", "", "The logic, `tura_digital`, has these ports. The host and calibration "
              "ports are on the word clock, `data_o` is on c1, and `monitor_i` is asynchronous.", ""]
    lines += table(("Port", "Direction", "Bits", "Function"),
                   [(f"`{name}`", direction, bits, PORTS[name]) for name, direction, bits in ports])
    lines += ["", "The analog lane adds these pins.", ""]
    lines += table(("Pin", "Direction", "Function"), PINS)
    lines += ["", "## Registers", "",
              "The host port writes a register on the word clock edge that sees `reg_write_i` asserted, "
              "and reads are combinational.", ""]
    lines += table(("Address", "Register", "Fields (bits)", "Reset"), register_lines)
    lines += ["", "A write of 1 to calibrate (`control`, bit 5) runs the clock check, the phase calibration "
              "and the three impedance searches again. The impedance and phase codes are found at the supply and "
              "temperature of the calibration and do not follow later changes, and idle keeps them. A host "
              "must issue a calibrate command after a large change of die temperature, since codes held "
              "from one end of the temperature range to the other can leave 45 to 55 ohm. The benches "
              "behind this datasheet calibrate and measure at the same corner; none runs codes held from "
              "another temperature."]
    lines += [""] + results_section(record) + [""]
    lines += wires_section(record, wires) + [""]
    lines += training_section(training) + [""]
    lines += phase_section(phase) + [""]
    lines += area_section(record, root / "spice", library) + [""]
    lines += plots_section(Path(doc)) + [""]
    lines += cpu_section(record, record["corners"], training, commands)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tura.datasheet", description=__doc__)
    parser.add_argument("--record", default=str(REPOSITORY / "doc" / "runs" / "signoff.json"))
    parser.add_argument("--training", default=str(REPOSITORY / "doc" / "runs" / "training.json"))
    parser.add_argument("--wires2x", default=str(REPOSITORY / "doc" / "wires2x.csv"))
    parser.add_argument("--phase", default=str(REPOSITORY / "doc" / "runs" / "phase_eye.json"))
    parser.add_argument("--output", default=str(REPOSITORY / "doc" / "datasheet.md"))
    parser.add_argument("--check", action="store_true", help="fail if the output differs from a rebuild")
    args = parser.parse_args(argv)
    try:
        text = build(args.record, Path(args.output).parent, args.wires2x, args.training,
                     phase_path=args.phase)
    except (DatasheetError, OSError) as error:
        print(f"tura.datasheet: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    if args.check:
        if not output.is_file() or output.read_text() != text:
            print(f"tura.datasheet: {output} differs from a rebuild; run make datasheet", file=sys.stderr)
            return 1
        return 0
    output.write_text(text)
    print(f"{output}: rebuilt from {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
