"""The datasheet: known cells from a small run, missing inputs, wire-load margins, fin counts, the
model's scan mode and the committed file."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import datasheet_run  # noqa: E402
from tura import datasheet, plot_training, record  # noqa: E402


@pytest.fixture
def record_path(tmp_path):
    report = datasheet_run.write_run(tmp_path / "run")
    summary = record.record(report, datasheet_run.CONFIG, commit="abc123", date="2026-12-20")
    path = tmp_path / "signoff.json"
    path.write_text(json.dumps(summary))
    return path


def table_line(text, start):
    lines = [line for line in text.splitlines() if line.startswith(start)]
    assert len(lines) == 1, f"{len(lines)} lines start with {start!r}"
    return [item.strip() for item in lines[0].strip("|").split("|")]


def test_known_cells(record_path, tmp_path):
    text = datasheet.build(record_path, tmp_path)
    assert table_line(text, "| Far-end eye height") == [
        "Far-end eye height, trained preset (transistors) (`eye_height_ss`)", "at least 50 mV",
        "(241.1)", "226.2", "(250.7)", "met", "schematic", "`lane`"]
    assert table_line(text, "| Calibrated output impedance that")[2:5] == ["49.6 to 50.04", "45.5 to 54.9", "50"]
    assert table_line(text, "| Idle to first")[6] == "model"
    assert table_line(text, "| Failed checks")[2] == "0"
    assert table_line(text, "| `lane`") == ["`lane`", "1263.9", "985.3", "1352.0", "3601.2"]
    assert "Commit | `abc123`" in text


def test_missing_rows_and_inputs_say_not_run(record_path, tmp_path):
    text = datasheet.build(record_path, tmp_path, wires_path=tmp_path / "absent.csv",
                           training_path=tmp_path / "absent.json")
    assert table_line(text, "| Calibrated output impedance (transistors)")[2:6] == ["not run"] * 4
    assert table_line(text, "| `zout`") == ["`zout`", "not run", "the zcal bench is not built"]
    assert table_line(text, "| Placed area")[2] == "not run"
    assert "(`make wires2x`): not run." in text
    assert "Core area of the routed logic from the flow: not run" in text
    assert "margin scan: not run." in text
    assert "Far-end eye at ff, lane on the schematic: not run." in text
    # no empty cell anywhere
    assert "|  |" not in text and "| |" not in text


def test_wire_load_margins(record_path, tmp_path):
    text = datasheet.build(record_path, tmp_path, wires_path=CASES / "datasheet_wires2x.csv")
    # at least 50 mV: 176.15 mV of margin drops to 150.15
    assert table_line(text, "| `eye_height_ss`") == ["`eye_height_ss`", "ss", "176.2 mV", "150.2 mV",
                                                     "-26 mV", "met"]
    # at most 3 ps: 2.789 ps of margin drops to 2.5, and 2.829 ps to -0.2, a miss
    assert table_line(text, "| `mux_skew` | tt") == ["`mux_skew`", "tt", "2.789 ps", "2.5 ps", "-0.289 ps", "met"]
    assert table_line(text, "| `mux_skew` | ss") == ["`mux_skew`", "ss", "2.829 ps", "-0.2 ps", "-3.029 ps",
                                                     "missed"]
    # rows in the record's order, corners in the record's order
    assert text.index("| `eye_height_ss`") < text.index("| `mux_skew` | tt") < text.index("| `mux_skew` | ss")
    assert table_line(text, "| `zout_model` | ff") == ["`zout_model`", "ff", "50", "not run", "not run", "not run"]
    assert "- `logic_failures` (the RTL takes no corner)" in text


@pytest.mark.parametrize("content", [
    "row,corner,figure\neye_height_ss,ss,226\n",
    "row,corner,figure_1x,figure_2x\neye_height_ss,ss,226.15,lots\n",
    "row,corner,figure_1x,figure_2x\nnokit,ss,1,2\n",
    "row,figure_1x,figure_2x\neye_height_ss,226.15,200\n",
])
def test_garbled_wire_table_fails(record_path, tmp_path, content):
    path = tmp_path / "wires2x.csv"
    path.write_text(content)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(record_path, tmp_path, wires_path=path)


def test_garbled_record_fails(record_path, tmp_path):
    summary = json.loads(record_path.read_text())
    summary["rows"][0]["values"]["tt"] = ["zero"]
    record_path.write_text(json.dumps(summary))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(record_path, tmp_path)
    record_path.write_text("{")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(record_path, tmp_path)
    assert datasheet.main(["--record", str(tmp_path / "absent.json"), "--output", str(tmp_path / "d.md")]) == 1


def test_fin_count():
    subcircuits = datasheet.parse_netlists([CASES / "datasheet_fins.sp"])
    assert datasheet.fins(subcircuits, "inv") == 5
    assert datasheet.fins(subcircuits, "leg") == 6
    assert datasheet.fins(subcircuits, "leg", {"pullup": 1, "cells": 2}) == 8
    counts = {}
    assert datasheet.fins(subcircuits, "top", {}, counts) == 2 * 5 + 18 + 1
    assert counts == {"inv": 2, "leg": 1}


def test_fin_count_refuses_what_it_cannot_read(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text(".subckt a x vss\nNn x x vss vss nmos_lvt l=20n\n.ends a\n"
                    ".subckt b x vss\nNn x x vss vss nmos_lvt nfin={2*wide}\n.ends b\n")
    subcircuits = datasheet.parse_netlists([path])
    for name in ("a", "b", "nokit"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.fins(subcircuits, name)


def test_committed_datasheet_rebuilds_exactly():
    text = datasheet.build(ROOT / "doc" / "runs" / "signoff.json", ROOT / "doc", ROOT / "doc" / "wires2x.csv",
                           ROOT / "doc" / "runs" / "training.json")
    assert text == (ROOT / "doc" / "datasheet.md").read_text()


# The model's scan mode and its reader

SCAN = "\n".join(["trace = 6.51 0 64 64 64 0", "trace = 60.00 3 63 54 64 1", "trace = 70.00 6 63 54 48 0",
                  "phase_trace = 53.87 3 1 0 64 64 64 64 0", "phase_trace = 55.15 3 0 1 64 64 64 64 1",
                  "phase_trace = 56.43 0 1 0 32 64 64 64 0", "phase_trace = 57.71 0 0 1 32 80 64 64 0",
                  "phase_trace = 58.99 1 0 1 32 96 71 64 1", "phase_trace = 60.27 2 0 1 32 96 71 40 0",
                  "bringup_ns = 160.640", "zpu_code = 48", "zpd_code = 54", "trim_code = 63",
                  "duty_i_code = 96", "duty_q_code = 71", "skew_q_code = 40", "pd_trim_code = 32",
                  "eye_height_mv_pre0_post0 = 179.444", "eye_height_mv_pre0_post4 = 235.606",
                  "preset_pre = 0", "preset_post = 4", "eye_height_mv = 235.606", "eye_width_ui = 0.9020",
                  "eye_bits = 1016", "eye_errors = 0"]
                 + [f"scan = {phase / 4:.4f} {100 * (1 - 2 * abs(phase / 4)):.3f}" for phase in range(-4, 5)]
                 + ["noise_mv_rms = 0.0", "jitter_ps_rms = 0.0", "failures = 0"])


def test_scan_reader_known_answers():
    figures, trace, scan, presets = plot_training.parse(SCAN)
    assert trace[-1] == (70.0, 6, 63, 54, 48, 0)
    assert presets == {(0, 0): 179.444, (0, 4): 235.606}
    # a triangle of 100 mV peak and 1 UI base
    assert plot_training.opening(scan, 0.0) == pytest.approx(1.0)
    assert plot_training.opening(scan, 50.0) == pytest.approx(0.5)
    assert plot_training.opening(scan, 150.0) == 0.0


def test_phase_trace_reader_known_answers():
    rows = plot_training.parse_phase(SCAN)
    assert len(rows) == 6 and rows[0] == (53.87, 3, 1, 0, 64, 64, 64, 64, 0)
    # each decision carries the trial code of its own search, not another's
    assert plot_training.phase_decisions(rows) == [(55.15, 3, 64, 1), (57.71, 0, 80, 0),
                                                   (58.99, 1, 71, 1), (60.27, 2, 40, 0)]


@pytest.mark.parametrize("change", ["phase_trace = 1 2 3", "phase_trace = 61.0 5 0 1 64 64 64 64 0",
                                    "phase_trace = 61.0 0 0 1 64 128 64 64 0",
                                    "phase_trace = 61.0 0 0 1 64 x 64 64 0", "no phase trace"])
def test_phase_trace_reader_refuses_broken_output(change):
    lines = SCAN.splitlines()
    if change == "no phase trace":
        lines = [line for line in lines if not line.startswith("phase_trace")]
    else:
        lines.append(change)
    with pytest.raises(plot_training.TrainingError):
        plot_training.parse_phase("\n".join(lines))


@pytest.mark.parametrize("change", ["trace = 1 2", "failures = 1", "no scan", "never active", "no codes"])
def test_scan_reader_refuses_broken_output(change):
    lines = SCAN.splitlines()
    if change == "no scan":
        lines = [line for line in lines if not line.startswith("scan")]
    elif change == "never active":
        lines = [line for line in lines if not line.startswith("trace = 70")]
    elif change == "no codes":
        lines = [line for line in lines if not line.startswith("zpu_code")]
    elif change == "failures = 1":
        lines[-1] = change
    else:
        lines.append(change)
    with pytest.raises(plot_training.TrainingError):
        plot_training.parse("\n".join(lines))


@pytest.fixture(scope="module")
def model_binary():
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return ROOT / "build" / "model" / "tb_tura_model"


def test_scan_mode_of_the_model(model_binary):
    text, seconds = plot_training.run_model(model_binary, CASES / "model_tt")
    figures, trace, scan, presets = plot_training.parse(text)
    assert seconds > 0
    # the codes in use once active are those the logic reports
    active = [row for row in trace if row[1] == plot_training.STATE_ACTIVE]
    assert active[-1][3] == figures["zpd_code"] and active[-1][4] == figures["zpu_code"]
    # each search visits the middle code first
    for state, (_, column) in plot_training.SEARCHES.items():
        codes = [row[2 + column] for row in trace if row[1] == state]
        assert 64 in codes[:3], f"state {state} starts at {codes[:3]}"
    assert len(presets) == 19
    assert (figures["preset_pre"], figures["preset_post"]) == max(presets, key=presets.get)
    assert len(scan) == 129
    centre = next(height for phase, height in scan if phase == 0)
    assert centre == pytest.approx(figures["eye_height_mv"], abs=0.001)
    assert plot_training.opening(scan, 0.0) == pytest.approx(figures["eye_width_ui"], abs=2 / 64)
    assert figures["noise_mv_rms"] == 0 and figures["jitter_ps_rms"] == 0


# Lane on real clock phases

PHASE = {"corner": "ss", "eye_bits": 1016,
         "model": {"q alone": [
             {"slot_error_ps": 0.0, "width_mid_ui": 0.90, "width_found_ui": 0.90, "phase_cal_failed": 0},
             {"slot_error_ps": 6.0, "width_mid_ui": 0.72, "width_found_ui": 0.89, "phase_cal_failed": 0},
             {"slot_error_ps": 9.0, "width_mid_ui": 0.61, "width_found_ui": 0.61, "phase_cal_failed": 1}]},
         "lanes": [{"label": "E1 mid codes, run of abc", "d_i_ps": 4.0, "d_q_ps": -4.0, "q_ps": 4.0,
                    "codes": [64, 64, 64], "bits": 327, "errors": 0, "eye_height_mv": 173.18,
                    "eye_width_ui": 0.76}]}


def test_phase_section_known_answer():
    lines = datasheet.phase_section(PHASE)
    assert "| E1 mid codes, run of abc | +4, -4, +4 | 64, 64, 64 | 327, 0 | 173.2 | 0.76 |" in lines
    # the narrowest calibrated eye leaves out the failed calibration, which is listed on its own
    assert "| q alone | 0 to 9 | 0.61 | 0.89 | 9 ps |" in lines


def test_phase_section_without_a_record():
    assert datasheet.NOT_RUN in datasheet.phase_section(None)[-1]


def test_garbled_phase_record_fails(tmp_path):
    path = tmp_path / "phase_eye.json"
    path.write_text('{"corner": "ss"}')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_json(path, ("corner", "eye_bits", "model", "lanes"))
