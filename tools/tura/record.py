"""Committed summary of a whole sign-off run, read back by the datasheet."""

import argparse
import csv
import datetime
import json
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from tura.cpu_report import ReportError, run_seconds

REPOSITORY = Path(__file__).resolve().parents[2]
CONFIG = REPOSITORY / "signoff" / "tura.toml"
GENERATOR = "tools/tura/record.py"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LOGS = ("command.log", "post.log")

# Benches that simulate no corner, and the flow, which times the kit's own corners
SINGLE_RUN = {"logic", "constraints", "flow"}

# Rows whose about text does not say where the figure comes from
SOURCES = {
    "model_eye_height": "model against schematic",
    "model_eye_width": "model against schematic",
    "zout_model": "model",
    "zout_seeds": "schematic",
    "logic_failures": "RTL on the model",
    "logic_cases": "RTL on the model",
    "reset_unknowns": "RTL",
    "flow_setup": "extracted layout",
    "flow_hold": "extracted layout",
    "flow_derate": "extracted layout",
    "flow_route": "routed layout",
    "handoff_setup": "extracted layout against schematic",
    "handoff_hold": "extracted layout against schematic",
    "constraints_unconstrained": "synthesised netlist",
    "logic_area": "placed layout",
}


class RecordError(Exception):
    pass


def load_config(path):
    """Corners and rows of a sign-off configuration and the limits it includes."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from error
    rows, corners = [], []
    included = config.get("include")
    if included:
        limits = tomllib.loads((REPOSITORY / included if not Path(included).is_absolute()
                                else Path(included)).read_text())
        corners = [corner["name"] for corner in limits.get("corner", [])]
        rows += [dict(row, origin="specification") for row in limits.get("spec", [])]
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += [dict(row, origin="project") for row in config.get("spec", [])]
    no_corners = {bench["name"] for bench in config.get("bench", []) if "no_corners" in bench}
    if not corners or not rows:
        raise RecordError(f"{path} gives no corners or no rows")
    return corners, rows, no_corners


def source_of(row):
    if row["name"] in SOURCES:
        return SOURCES[row["name"]]
    about = row.get("about", "")
    if "transistor" in about:
        return "schematic"
    if "(model)" in about:
        return "model"
    raise RecordError(f"row {row['name']}: no source known, and its about text names none")


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RecordError(f"{path}: {error}") from error
    if not isinstance(report, dict):
        raise RecordError(f"{path} is not a report object")
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise RecordError(f"{path} has no {key}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise RecordError(f"{path} has no spec check with items")
    for name, value in report["figures"].items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise RecordError(f"{path}: figure {name} is not a number ({value!r})")
    return report


def read_values(path, known):
    """Every row's figures by corner from the run's values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != VALUES_HEADER:
                raise RecordError(f"{path}: header {header}, expected {VALUES_HEADER}")
            for number, line in enumerate(reader, start=2):
                if len(line) != len(VALUES_HEADER):
                    raise RecordError(f"{path}:{number}: {len(line)} fields")
                row, corner, value, _, netlist = line
                if row not in known:
                    raise RecordError(f"{path}:{number}: no row {row} in the configuration")
                try:
                    number_value = float(value)
                except ValueError as error:
                    raise RecordError(f"{path}:{number}: {value!r} is not a number") from error
                if not math.isfinite(number_value):
                    raise RecordError(f"{path}:{number}: {value!r} is not finite")
                entry = values.setdefault(row, {})
                entry.setdefault(corner, []).append(number_value)
                entry.setdefault("_netlist", set()).add(netlist)
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    return values


def printed(folder, name):
    """Every value that a bench run printed as `name = value`."""
    found = []
    for log in LOGS:
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            key, sep, value = line.partition(" = ")
            if sep and key.strip() == name:
                try:
                    found.append(float(value))
                except ValueError as error:
                    raise RecordError(f"{path}: {line!r} is not a figure") from error
    return found


def met(row, values):
    low, high = row.get("min"), row.get("max")
    return all((low is None or value >= low) and (high is None or value <= high) for value in values)


def worst(row, values):
    """The value nearest its limit, or the smallest when the row has none."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return min(values)
    def margin(value):
        return min(value - low if low is not None else math.inf,
                   high - value if high is not None else math.inf)
    return min(values, key=margin)


def bench_runs(spec):
    runs = []
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        try:
            seconds = run_seconds(folder)
        except ReportError as error:
            raise RecordError(str(error)) from error
        standins = []
        log = folder / "command.log"
        if log.is_file():
            standins = [line.split(":", 1)[1].strip()
                        for line in log.read_text(errors="replace").splitlines()
                        if line.startswith("stand-in:")]
        runs.append({"bench": folder.parent.name, "corner": folder.name, "cpu_s": seconds,
                     "standins": standins})
    if not runs:
        raise RecordError(f"{spec} holds no bench runs")
    return runs


def record(report_path, config=CONFIG, spec=None, commit=None, date=None):
    report_path = Path(report_path)
    spec = Path(spec) if spec else report_path.parent / "spec"
    if not spec.is_dir():
        raise RecordError(f"{spec} is not a folder")
    corners, rows, no_corners = load_config(config)
    known = {row["name"]: row for row in rows}
    report = read_report(report_path)
    values = read_values(spec / "values.csv", known)
    items = {}
    for item in report["checks"]["spec"]["items"]:
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            raise RecordError(f"{report_path}: a spec item has no name or status")
        if item["name"] not in known:
            raise RecordError(f"{report_path}: no row {item['name']} in the configuration")
        items[item["name"]] = item

    recorded = []
    for row in rows:
        name = row["name"]
        bench, _, figure = row["figure"].partition(".")
        single = bench in SINGLE_RUN or bench in no_corners
        held_corners = ["tt"] if single else row.get("corners", corners)
        found = values.get(name, {})
        held = {corner: found[corner] for corner in held_corners if corner in found}
        extra = [corner for corner in found if corner not in held and not corner.startswith("_")]
        if extra:
            raise RecordError(f"values.csv holds {name} at {', '.join(extra)}, where it is not held")

        # the worst figure the report gives must be one that the values list holds
        reported = report["figures"].get(f"spec.{name}")
        every = [value for corner in held for value in held[corner]]
        if reported is not None and not any(math.isclose(reported, value, rel_tol=1e-6, abs_tol=1e-9)
                                            for value in every):
            raise RecordError(f"row {name}: the report's {reported} is none of the run's values {every}")
        if reported is None and every:
            raise RecordError(f"row {name}: values.csv holds figures but the report has none")

        status = "not run"
        if every:
            status = "met" if met(row, every) else "missed"
        item = items.get(name, {})
        if item.get("status") == "pass" and status != "met":
            raise RecordError(f"row {name}: the report passes it, but its figures give {status}")
        if item.get("status") == "fail" and status == "met":
            raise RecordError(f"row {name}: the report fails it, but its figures are within the limit")

        # the same figure at corners that the row does not hold, from the bench's own logs
        unheld = {}
        if not single:
            for corner in corners:
                folder = spec / bench / corner
                if corner not in held_corners and folder.is_dir():
                    printed_values = printed(folder, figure)
                    if printed_values:
                        unheld[corner] = printed_values

        entry = {
            "name": name,
            "about": row.get("about", ""),
            "figure": row["figure"],
            "bench": bench,
            "unit": row.get("unit", ""),
            "min": row.get("min"),
            "max": row.get("max"),
            "stretch": bool(row.get("stretch", False)),
            "corners": held_corners,
            "single_run": single,
            "origin": row["origin"],
            "source": source_of(row),
            "netlist": sorted(found.get("_netlist", [])),
            "status": status,
            "worst": worst(row, every) if every else None,
            "values": held,
            "unheld": unheld,
        }
        if "pending" in item:
            entry["pending"] = item["pending"]
        elif status == "not run":
            prefix = f"stretch row {name}, not measured: "
            notes = [note[len(prefix):] for note in report["checks"]["spec"].get("notes", [])
                     if isinstance(note, str) and note.startswith(prefix)]
            if notes:
                entry["pending"] = notes[0]
        recorded.append(entry)

    stamp = date or datetime.datetime.fromtimestamp(report_path.stat().st_mtime,
                                                    datetime.timezone.utc).strftime("%Y-%m-%d")
    return {
        "generated": f"by {GENERATOR} from a whole sign-off run; rebuild it with make record, never by hand",
        "run": {
            "date": stamp,
            "commit": commit,
            "verdict": report["verdict"],
            "signoff_version": report.get("version"),
            "spec_seconds": report["checks"]["spec"].get("seconds"),
            "not_run": report.get("not_run", []),
        },
        "corners": corners,
        "rows": recorded,
        "runs": bench_runs(spec),
    }


def tree_commit(tree):
    try:
        head = subprocess.run(["git", "-C", str(tree), "rev-parse", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(tree), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"no git commit for {tree}: {error}") from error
    return head + (" with uncommitted changes" if dirty else "")


def copy_eyes(spec, corners, folder):
    """The lane bench's own eye plots, one a corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        source = Path(spec) / "lane" / corner / "eye.png"
        if not source.is_file():
            raise RecordError(f"{source} is missing")
        shutil.copyfile(source, folder / f"eye_{corner}.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tura.record",
                                     description="Summarise a whole sign-off run for the datasheet.")
    parser.add_argument("report", help="report.json of the run, e.g. build/signoff/tura/report.json")
    parser.add_argument("--spec", help="its spec folder (default: spec beside the report)")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--tree", default=".", help="git tree that the run was made from")
    parser.add_argument("--commit", help="the run's commit, in place of the tree's HEAD")
    parser.add_argument("--date", help="the run's date, in place of the report's time stamp")
    parser.add_argument("--output", required=True)
    parser.add_argument("--eyes", help="copy each corner's lane eye plot into this folder")
    args = parser.parse_args(argv)
    try:
        commit = args.commit or tree_commit(args.tree)
        summary = record(args.report, args.config, args.spec, commit, args.date)
        if args.eyes:
            spec = Path(args.spec) if args.spec else Path(args.report).parent / "spec"
            copy_eyes(spec, summary["corners"], args.eyes)
    except RecordError as error:
        print(f"tura.record: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(summary, indent=1) + "\n")
    print(f"{output}: {len(summary['rows'])} rows, {len(summary['runs'])} bench runs, "
          f"verdict {summary['run']['verdict']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
