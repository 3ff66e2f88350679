"""A small whole run for the record and datasheet tests: report.json, values.csv and bench logs."""

import copy
import json
from pathlib import Path

CONFIG = Path(__file__).resolve().parent / "datasheet_config.toml"

VALUES = [
    ("prbs7", "tt", 0.0), ("prbs7", "ss", 0.0), ("prbs7", "ff", 0.0),
    ("eye_height_ss", "ss", 226.15),
    ("zout_model", "tt", 49.6), ("zout_model", "tt", 50.04),
    ("zout_model", "ss", 54.9), ("zout_model", "ss", 45.5),
    ("zout_model", "ff", 50.0),
    ("wake", "tt", 8.96), ("wake", "ss", 8.96), ("wake", "ff", 8.96),
    ("logic_failures", "tt", 0.0),
    ("mux_skew", "tt", 0.211), ("mux_skew", "ss", 0.171), ("mux_skew", "ff", 0.182),
]

REPORT = {
    "version": "1.6c",
    "name": "tura",
    "verdict": "OPEN",
    "not_run": [],
    "figures": {
        "spec.prbs7": 0.0,
        "spec.eye_height_ss": 226.15,
        "spec.zout_model": 54.9,
        "spec.wake": 8.96,
        "spec.logic_failures": 0.0,
        "spec.mux_skew": 0.211,
    },
    "checks": {
        "spec": {
            "status": "open",
            "seconds": 100.0,
            "items": [
                {"name": "prbs7", "status": "pass", "text": "0 bits (at most 0) at tt"},
                {"name": "eye_height_ss", "status": "pass", "text": "226.15 mV (at least 50) at ss"},
                {"name": "zout", "status": "fail", "text": "there is no [[bench]] named zcal yet",
                 "pending": "the zcal bench is not built"},
                {"name": "zout_model", "status": "pass", "text": "54.9 ohm at ss"},
                {"name": "wake", "status": "pass", "text": "8.96 ns at tt"},
                {"name": "logic_failures", "status": "pass", "text": "0 checks at tt"},
                {"name": "mux_skew", "status": "pass", "text": "0.211 ps at tt"},
            ],
            "figures": {},
            "notes": ["stretch row logic_area, not measured: there is no [[bench]] named flow yet"],
        },
    },
    "inputs": {},
}

LOGS = {
    ("lane", "tt", "command.log"): "stand-in: latency_word is 1 ns\nerrors = 0\neye_height_mv = 241.06\ncpu_s = 1263.9\n",
    ("lane", "ss", "command.log"): "errors = 0\neye_height_mv = 226.15\ncpu_s = 985.3\n",
    ("lane", "ff", "command.log"): "errors = 0\neye_height_mv = 250.70\ncpu_s = 1352.0\n",
    ("model", "tt", "command.log"): "zout_ohm = 49.600\nzout_ohm = 50.040\nwake_ns = 8.96\ncpu_s = 589.3\n",
    ("model", "ss", "command.log"): "zout_ohm = 54.9\nzout_ohm = 45.5\nwake_ns = 8.96\ncpu_s = 487.4\n",
    ("model", "ff", "command.log"): "zout_ohm = 50.0\nwake_ns = 8.96\ncpu_s = 568.5\n",
    ("logic", "tt", "command.log"): "failures = 0\ncases = 17\ncpu_s = 67.8\n",
    ("blk_mux", "tt", "post.log"): "mux_skew_ps = 0.211\ncpu_s = 174.334\n",
    ("blk_mux", "ss", "post.log"): "mux_skew_ps = 0.171\ncpu_s = 166.668\n",
    ("blk_mux", "ff", "post.log"): "mux_skew_ps = 0.182\ncpu_s = 153.434\n",
}


def write_run(folder, values=None, report=None, logs=None, header="row,where,value,unit,netlist"):
    """Write the run under folder and give the path of its report.json."""
    folder = Path(folder)
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    lines = [header] + [f"{row},{corner},{value},x,schematic" for row, corner, value in
                        (VALUES if values is None else values)]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for (bench, corner, name), text in (LOGS if logs is None else logs).items():
        (spec / bench / corner).mkdir(parents=True, exist_ok=True)
        (spec / bench / corner / name).write_text(text)
    path = folder / "report.json"
    path.write_text(json.dumps(REPORT if report is None else report))
    return path


def report_copy():
    return copy.deepcopy(REPORT)
