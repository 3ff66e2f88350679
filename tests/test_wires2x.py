"""Doubled-wire configuration and its comparison table."""

import csv
import json
import tomllib
from pathlib import Path

import pytest

from tura.wires2x import Wires2xError, double_wires, generate, main, read_run, split_benches

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "tests" / "cases" / "wires2x_ci7" / "report.json"

LIMITS = """
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rspread = 1.0, cspread = 1.0, wire_c = 0.15e-15, vt_sigma = 0.030}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rspread = 1.15, cspread = 1.10, wire_c = 0.15e-15, vt_sigma = 0.030}

[[spec]]
name = "slot"
figure = "blk_mux.slot_ps"
min = 36
unit = "ps"

[[spec]]
name = "edge"
figure = "blk_mux.edge_ps"
max = 12
unit = "ps"

[[spec]]
name = "errors"
figure = "lane.errors"
max = 0
unit = "bits"

[[spec]]
name = "swing_ss"
figure = "driver.swing_vppd"
min = 0.36
corners = ["ss"]
reason = "specified at the slow corner"
unit = "Vppd"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "no corner bears on the RTL bench"
unit = "checks"
"""

CONFIG = """
include = "{limits}"

[[bench]]
name = "lane"
command = "python3 lane.py"

[[bench]]
name = "blk_mux"
deck = "mux.sp"

[[bench]]
name = "logic"
command = "python3 logic.py"
no_corners = "the RTL takes no corner"

[[fault]]
patch = "tests/faults/sar_keeps_bit.patch"
fails = "spec:logic_failures"
"""


def source(tmp_path, limits=LIMITS):
    (tmp_path / "small.limits.toml").write_text(limits)
    path = tmp_path / "small.toml"
    path.write_text(CONFIG.format(limits=tmp_path / "small.limits.toml"))
    return path


def run(folder, items, values, name="small", notes=()):
    """A report.json and its spec/values.csv; values holds (row, corner, value)."""
    (folder / "spec").mkdir(parents=True)
    report = {"name": name, "verdict": "FAIL", "checks": {"spec": {"items": items, "notes": list(notes)}}, "inputs": {}}
    (folder / "report.json").write_text(json.dumps(report))
    lines = ["row,where,value,unit,netlist"] + [f"{row},{corner},{value},ps,configured" for row, corner, value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder / "report.json"


def item(name, text, status="pass", pending=None):
    return {"name": name, "status": status, "text": text} | ({"pending": pending} if pending else {})


DRIVER_PENDING = item("swing_ss", "there is no [[bench]] named driver yet", "fail", "the driver bench is not in CI yet")
NO_LOGIC = item("logic_failures", "there is no [[bench]] named logic yet", "fail")


def both_runs(tmp_path, doubled_items=None, doubled_values=None):
    reference = run(tmp_path / "one", [
        item("slot", "37 ps (at least 36) at ss; 2 values from 37 to 40"),
        item("edge", "12.5 ps (at most 12) at ss; 2 values from 9 to 12.5", "fail"),
        item("errors", "0 bits (at most 0) at tt; 2 values from 0 to 0"),
        DRIVER_PENDING,
        item("logic_failures", "0 checks (at most 0) at tt"),
    ], [("slot", "tt", 40), ("slot", "ss", 37), ("edge", "tt", 9), ("edge", "ss", 12.5),
        ("errors", "tt", 0), ("errors", "ss", 0), ("logic_failures", "tt", 0)])
    doubled = run(tmp_path / "two", doubled_items or [
        item("slot", "35.5 ps (at least 36) at ss; 2 values from 35.5 to 38.25", "fail"),
        item("edge", "11.75 ps (at most 12) at ss; 2 values from 8 to 11.75"),
        item("errors", "0 bits (at most 0) at tt; 2 values from 0 to 0"),
        DRIVER_PENDING, NO_LOGIC,
    ], doubled_values or [("slot", "tt", 38.25), ("slot", "ss", 35.5), ("edge", "tt", 8), ("edge", "ss", 11.75),
                          ("errors", "tt", 0), ("errors", "ss", 0)], name="small-wires2x")
    return reference, doubled


def table(tmp_path, reference, doubled):
    out = tmp_path / "table" / "wires2x"
    status = main(["table", "--source", str(source(tmp_path)), "--reference", str(reference),
                   "--report", str(doubled), "--out", str(out)])
    lines = list(csv.DictReader(open(out.with_suffix(".csv")))) if out.with_suffix(".csv").exists() else []
    return status, out, {(line["row"], line["corner"]): line for line in lines}


# Generated configuration

def test_real_limits_doubled_and_nothing_else(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = generate("signoff/tura.toml", tmp_path)
    locked = tomllib.loads((ROOT / "signoff" / "tura.limits.toml").read_text())
    doubled = tomllib.loads((tmp_path / "tura.limits.toml").read_text())

    assert [corner["name"] for corner in doubled["corner"]] == ["tt", "ss", "ff"]
    for old, new in zip(locked["corner"], doubled["corner"]):
        assert old["params"]["wire_c"] == 0.15e-15
        assert new["params"]["wire_c"] == 0.30e-15
        assert new | {"params": new["params"] | {"wire_c": 0.15e-15}} == old
    assert {key: value for key, value in doubled.items() if key != "corner"} == \
           {key: value for key, value in locked.items() if key != "corner"}
    assert (tmp_path / "tura.limits.toml").read_text().startswith("# Generated by tools/tura/wires2x.py from signoff/tura.limits.toml")

    original = tomllib.loads((ROOT / "signoff" / "tura.toml").read_text())
    copy = tomllib.loads(config.read_text())
    assert copy["include"] == str(tmp_path / "tura.limits.toml")
    assert copy["name"] == "tura-wires2x"
    assert "fault" not in copy
    assert [bench["name"] for bench in copy["bench"]] == \
           [bench["name"] for bench in original["bench"] if "no_corners" not in bench]
    assert {"lane", "model", "blk_mux", "blk_taps"} <= {bench["name"] for bench in copy["bench"]}
    assert not {"logic", "constraints", "flow"} & {bench["name"] for bench in copy["bench"]}
    untouched = ("include", "name", "bench", "fault")
    assert {key: value for key, value in copy.items() if key not in untouched} == \
           {key: value for key, value in original.items() if key not in untouched}


def test_small_config_leaves_out_no_corner_benches_and_faults(tmp_path):
    config = tomllib.loads(generate(source(tmp_path), tmp_path / "out").read_text())
    assert [bench["name"] for bench in config["bench"]] == ["lane", "blk_mux"]
    assert "fault" not in config and config["name"] == "small-wires2x"
    kept, left_out = split_benches(tomllib.loads(source(tmp_path).read_text()))
    assert left_out == {"logic": "the RTL takes no corner"}


def test_corner_without_wire_c_fails(tmp_path):
    limits = LIMITS.replace("params = {rspread = 1.15, cspread = 1.10, wire_c = 0.15e-15, vt_sigma = 0.030}",
                            "params = {rspread = 1.15, cspread = 1.10, vt_sigma = 0.030}")
    with pytest.raises(Wires2xError, match="corner ss has no positive wire_c"):
        generate(source(tmp_path, limits), tmp_path / "out")
    assert not (tmp_path / "out" / "small.toml").exists()


@pytest.mark.parametrize("wire", ["0", "-0.15e-15", '"0.15f"', "true", "nan"])
def test_wire_c_that_is_no_load_fails(wire):
    limits = {"corner": [{"name": "tt", "params": {"wire_c": tomllib.loads(f"w = {wire}")["w"]}}]}
    with pytest.raises(Wires2xError, match="corner tt"):
        double_wires(limits)


def test_limits_without_corners_fail():
    with pytest.raises(Wires2xError, match="no \\[\\[corner\\]\\]"):
        double_wires({"kind": "models"})


# Reports

def test_sample_per_corner_figures():
    sample = read_run(SAMPLE)
    assert sample.name == "tura" and sample.verdict == "OPEN"
    assert sample.values[("prbs7", "ff")] == [0.0]
    assert sample.values[("eye_height_ss", "ss")] == [226.15]
    assert sample.values[("eye_width", "ss")] == [0.91]
    assert ("eye_height_ss", "tt") not in sample.values
    assert "pending" in sample.items["swing_ss"] and ("swing_ss", "ss") not in sample.values
    assert sample.netlists["energy_tt"] == "configured"


def test_report_and_values_of_different_runs_fail(tmp_path):
    path = run(tmp_path, [item("slot", "37 ps (at least 36) at ss; 2 values from 37 to 40")],
               [("slot", "tt", 40), ("slot", "ss", 37.5)])
    with pytest.raises(Wires2xError, match="row slot gives 37 at ss"):
        read_run(path)


def test_change_and_met_both_ways(tmp_path):
    status, out, lines = table(tmp_path, *both_runs(tmp_path))
    assert status == 0

    slot = lines[("slot", "ss")]
    assert (float(slot["figure_1x"]), float(slot["figure_2x"])) == (37, 35.5)
    assert float(slot["change"]) == -1.5 and slot["at_2x"] == "missed"
    assert float(lines[("slot", "tt")]["change"]) == -1.75 and lines[("slot", "tt")]["at_2x"] == "met"

    edge = lines[("edge", "ss")]
    assert float(edge["change"]) == -0.75 and edge["at_2x"] == "met"
    assert float(lines[("edge", "tt")]["change"]) == -1.0

    assert float(lines[("errors", "ss")]["change"]) == 0 and lines[("errors", "ss")]["at_2x"] == "met"
    assert lines[("swing_ss", "ss")]["at_2x"] == "not run"
    assert "pending in small-wires2x" in lines[("swing_ss", "ss")]["note"]
    assert ("swing_ss", "tt") not in lines
    assert lines[("logic_failures", "")]["at_2x"] == "not rerun"

    text = out.with_suffix(".md").read_text()
    assert text.startswith("Generated by tools/tura/wires2x.py")
    assert str(tmp_path / "one" / "report.json") in text and str(tmp_path / "two" / "report.json") in text
    assert "| slot | ss | >= 36 | ps | 37 | 35.5 | -1.5 | missed | schematic |" in text
    assert "| edge | ss | <= 12 | ps | 12.5 | 11.75 | -0.75 | met | schematic |" in text
    assert "| logic_failures | the RTL takes no corner |" in text


def test_missing_figure_fails_unless_pending(tmp_path):
    items = [item("slot", "38.25 ps (at least 36) at tt; 2 values from 38.25 to 40"),
             item("edge", "11.75 ps (at most 12) at ss; 2 values from 8 to 11.75"),
             item("errors", "1 of 2 runs gave no value: at ss, the lane timed out", "fail"),
             DRIVER_PENDING, NO_LOGIC]
    values = [("slot", "tt", 38.25), ("slot", "ss", 40), ("edge", "tt", 8), ("edge", "ss", 11.75)]
    status, out, lines = table(tmp_path, *both_runs(tmp_path, items, values))
    assert status == 1
    assert lines[("errors", "ss")]["figure_2x"] == "" and lines[("errors", "ss")]["at_2x"] == "not run"
    assert "the lane timed out" in lines[("errors", "ss")]["note"]
    assert "| errors | ss | <= 0 | bits | 0 | not run |" in out.with_suffix(".md").read_text()

    items[2] = item("errors", "1 of 2 runs gave no value: at ss, the lane timed out", "fail", "the lane at ss is open")
    status, _, lines = table(tmp_path / "pending", *both_runs(tmp_path / "pending", items, values))
    assert status == 0 and lines[("errors", "ss")]["at_2x"] == "not run"


def test_missing_report_fails(tmp_path, capsys):
    reference, _ = both_runs(tmp_path)
    assert main(["table", "--source", str(source(tmp_path)), "--reference", str(reference),
                 "--report", str(tmp_path / "absent" / "report.json"), "--out", str(tmp_path / "t")]) == 1
    assert "no such report" in capsys.readouterr().err


def test_missing_spec_section_fails(tmp_path):
    reference, doubled = both_runs(tmp_path)
    report = json.loads(doubled.read_text())
    del report["checks"]["spec"]
    doubled.write_text(json.dumps(report))
    with pytest.raises(Wires2xError, match="no checks.spec"):
        read_run(doubled)


def test_missing_values_fail(tmp_path):
    _, doubled = both_runs(tmp_path)
    (doubled.parent / "spec" / "values.csv").unlink()
    with pytest.raises(Wires2xError, match="values.csv: no such file"):
        read_run(doubled)


@pytest.mark.parametrize("garbled", ["12.5ps", "", "nan"])
def test_garbled_figure_fails(tmp_path, garbled):
    _, doubled = both_runs(tmp_path)
    values = doubled.parent / "spec" / "values.csv"
    values.write_text(values.read_text().replace("edge,tt,8,", f"edge,tt,{garbled},"))
    with pytest.raises(Wires2xError, match="values.csv:4"):
        read_run(doubled)


def test_garbled_report_fails(tmp_path):
    _, doubled = both_runs(tmp_path)
    doubled.write_text('{"checks": {"spec": ')
    with pytest.raises(Wires2xError, match="report.json"):
        read_run(doubled)


def test_short_values_line_fails(tmp_path):
    _, doubled = both_runs(tmp_path)
    values = doubled.parent / "spec" / "values.csv"
    values.write_text(values.read_text() + "edge,ff\n")
    with pytest.raises(Wires2xError, match="values.csv:8"):
        read_run(doubled)


def test_config_with_corners_of_its_own_fails(tmp_path):
    path = source(tmp_path)
    path.write_text(path.read_text() + '\n[[corner]]\nname = "ss_cold"\nparams = {wire_c = 0.15e-15}\n')
    with pytest.raises(Wires2xError, match="corners of its own"):
        generate(path, tmp_path / "out")
