"""The run record: figures by corner, worst values, sources, CPU times and broken runs."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import datasheet_run  # noqa: E402
from tura import record  # noqa: E402


def rows_of(summary):
    return {row["name"]: row for row in summary["rows"]}


@pytest.fixture
def summary(tmp_path):
    report = datasheet_run.write_run(tmp_path / "run")
    return record.record(report, datasheet_run.CONFIG, commit="abc123", date="2026-12-20")


def test_known_figures_by_corner(summary):
    rows = rows_of(summary)
    assert summary["corners"] == ["tt", "ss", "ff"]
    assert summary["run"] == {"date": "2026-12-20", "commit": "abc123", "verdict": "OPEN",
                              "signoff_version": "1.6c", "spec_seconds": 100.0, "not_run": []}
    eye = rows["eye_height_ss"]
    assert eye["values"] == {"ss": [226.15]}
    assert eye["unheld"] == {"tt": [241.06], "ff": [250.7]}
    assert eye["status"] == "met" and eye["source"] == "schematic" and eye["bench"] == "lane"
    assert rows["prbs7"]["values"] == {"tt": [0.0], "ss": [0.0], "ff": [0.0]}
    assert rows["wake"]["source"] == "model"
    assert rows["zout_model"]["source"] == "model"
    assert rows["mux_skew"]["origin"] == "project" and rows["prbs7"]["origin"] == "specification"


def test_worst_is_nearest_the_limit_in_either_order():
    row = {"min": 45, "max": 55}
    assert record.worst(row, [45.5, 54.9]) == 54.9
    assert record.worst(row, [54.9, 45.5]) == 54.9
    assert record.worst(row, [45.05, 54.9]) == 45.05
    assert record.worst({"max": 3}, [0.211, 0.5]) == 0.5
    assert record.worst({"max": 3}, [0.5, 0.211]) == 0.5
    assert record.worst({"min": 50}, [250.7, 226.15]) == 226.15


def test_rows_without_figures_are_not_run(summary):
    rows = rows_of(summary)
    assert rows["zout"]["status"] == "not run"
    assert rows["zout"]["values"] == {} and rows["zout"]["pending"] == "the zcal bench is not built"
    assert rows["logic_area"]["status"] == "not run"
    assert rows["logic_area"]["pending"] == "there is no [[bench]] named flow yet"


def test_single_run_benches(summary):
    rows = rows_of(summary)
    assert rows["logic_failures"]["single_run"] and rows["logic_failures"]["corners"] == ["tt"]
    assert rows["logic_area"]["single_run"]
    assert not rows["prbs7"]["single_run"]


def test_cpu_of_every_bench_run(summary):
    seconds = {(run["bench"], run["corner"]): run["cpu_s"] for run in summary["runs"]}
    assert seconds[("lane", "ss")] == 985.3
    assert seconds[("blk_mux", "ff")] == 153.434
    assert seconds[("logic", "tt")] == 67.8
    assert len(seconds) == 10
    lane = next(run for run in summary["runs"] if run["bench"] == "lane" and run["corner"] == "tt")
    assert lane["standins"] == ["latency_word is 1 ns"]


def test_a_missed_row(tmp_path):
    values = [item if item[:2] != ("prbs7", "ss") else ("prbs7", "ss", 3.0) for item in datasheet_run.VALUES]
    report = datasheet_run.report_copy()
    report["figures"]["spec.prbs7"] = 3.0
    report["checks"]["spec"]["items"][0]["status"] = "fail"
    path = datasheet_run.write_run(tmp_path / "run", values=values, report=report)
    rows = rows_of(record.record(path, datasheet_run.CONFIG, commit="abc123"))
    assert rows["prbs7"]["status"] == "missed" and rows["prbs7"]["worst"] == 3.0


@pytest.mark.parametrize("case", ["not json", "figure not a number", "no spec check",
                                  "values header", "values not a number", "unknown row",
                                  "report figure not in values", "passed but outside",
                                  "no cpu", "no values file"])
def test_broken_runs_fail(tmp_path, case):
    report = datasheet_run.report_copy()
    values, logs, header = None, None, "row,where,value,unit,netlist"
    if case == "figure not a number":
        report["figures"]["spec.wake"] = "fast"
    elif case == "no spec check":
        del report["checks"]["spec"]
    elif case == "values header":
        header = "row,corner,value"
    elif case == "values not a number":
        values = datasheet_run.VALUES + [("wake", "ff", "soon")]
    elif case == "unknown row":
        values = datasheet_run.VALUES + [("nokit", "tt", 1.0)]
    elif case == "report figure not in values":
        report["figures"]["spec.eye_height_ss"] = 230.0
    elif case == "passed but outside":
        values = [item if item[0] != "eye_height_ss" else ("eye_height_ss", "ss", 40.0)
                  for item in datasheet_run.VALUES]
        report["figures"]["spec.eye_height_ss"] = 40.0
    elif case == "no cpu":
        logs = dict(datasheet_run.LOGS)
        logs[("lane", "ss", "command.log")] = "errors = 0\neye_height_mv = 226.15\n"
    path = datasheet_run.write_run(tmp_path / "run", values=values, report=report, logs=logs, header=header)
    if case == "not json":
        path.write_text("{ verdict: OPEN")
    if case == "no values file":
        (tmp_path / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(record.RecordError):
        record.record(path, datasheet_run.CONFIG, commit="abc123")


def test_command_line(tmp_path):
    path = datasheet_run.write_run(tmp_path / "run")
    output = tmp_path / "signoff.json"
    arguments = [str(path), "--config", str(datasheet_run.CONFIG), "--commit", "abc123",
                 "--date", "2026-12-20", "--output", str(output)]
    assert record.main(arguments) == 0
    written = json.loads(output.read_text())
    assert written["generated"].startswith("by tools/tura/record.py")
    assert written["run"]["commit"] == "abc123"

    # the lane left no eye plot, so copying the eyes fails
    assert record.main(arguments + ["--eyes", str(tmp_path / "eyes")]) == 1
    path.write_text("[]")
    assert record.main(arguments) == 1
