"""Lane model on its own: known eyes, tap polarity and timing, the fold against tura.eye, and
parameter folders that must stop the model."""

import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import model_params  # noqa: E402
from tura import eye  # noqa: E402

UI = 40e-12
SOURCES = ["rtl/tura_pkg.sv", "model/tura_model_pkg.sv", "model/tura_model_latch_tree.sv",
           "model/tura_model_mux.sv", "model/tura_model_driver.sv", "model/tura_model_channel.sv",
           "model/tura_model_receiver.sv", "model/tura_model_lane.sv",
           "tests/model/tb_tura_model_lane.sv"]

# Ideal channel, 16 equal legs of 800 ohm: the far end swings vdd * 100 / (100 + 2 * 50)
# either side of zero, so the eye is vdd high and one UI wide.
IDEAL_HEIGHT_MV = 700.0
ONE_POST_LEVELS_MV = [-306.25, 350.0, -350.0, -306.25]
ONE_PRE_LEVELS_MV = [-350.0, 350.0, -306.25, -306.25]


@pytest.fixture(scope="module")
def lane_binary(tmp_path_factory):
    build = tmp_path_factory.mktemp("model_lane")
    command = ["verilator", "--binary", "--timing", "--assert", "-O2", "-Wno-fatal", "-Wno-WIDTH",
               "--timescale", "1ps/1fs", "--top-module", "tb_tura_model_lane",
               "--Mdir", str(build / "obj"), "-o", "tb", *[str(ROOT / s) for s in SOURCES]]
    result = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return build / "obj" / "tb"


def run(binary, folder, *plusargs, expect_failure=False):
    result = subprocess.run([str(binary), f"+params={folder}", *plusargs, "+verilator+quiet"],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    if expect_failure:
        assert result.returncode != 0, output
        return output
    assert result.returncode == 0, output
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return figures


def folder(tmp_path, name="params", **changes):
    return model_params.ideal(**changes).write(tmp_path / name)


def levels(figures):
    return [figures[f"level_{k}_mv"] for k in (-1, 0, 1, 2)]


# known eyes

def test_ideal_eye(lane_binary, tmp_path):
    figures = run(lane_binary, folder(tmp_path))
    assert figures["eye_height_mv"] == pytest.approx(IDEAL_HEIGHT_MV, abs=0.5)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.02)
    assert figures["eye_errors"] == 0
    assert figures["eye_bits"] >= 508
    assert figures["rx_words"] >= 16 and figures["rx_errors"] == 0


def test_leg_resistance_sets_swing(lane_binary, tmp_path):
    # 1600 ohm legs give 100 ohm a pad, so each pad swings 0.7 V * 100 / (100 + 2 * 100) either side
    slow = model_params.Leg(switch=0.0, base=1300.0, finger=1e12, series=300.0, calibration_factor=1.0)
    figures = run(lane_binary, folder(tmp_path, pullup=slow, pulldown=slow))
    assert figures["eye_height_mv"] == pytest.approx(2 * 700.0 * 100 / 300, abs=0.5)


def test_step_behind_other_source_resistance(lane_binary, tmp_path):
    # the same channel characterised behind 25 ohm must give the same far end for a 50 ohm driver
    figures = run(lane_binary, folder(tmp_path, channel_rsource=25.0))
    assert figures["eye_height_mv"] == pytest.approx(IDEAL_HEIGHT_MV, abs=0.5)


def test_lossy_channel_eye_is_smaller(lane_binary):
    figures = run(lane_binary, ROOT / "tests" / "cases" / "model_tt")
    assert 100 < figures["eye_height_mv"] < 0.9 * IDEAL_HEIGHT_MV
    assert 0.5 < figures["eye_width_ui"] < 0.95
    assert figures["eye_errors"] == 0 and figures["rx_errors"] == 0


# taps: a post cell carries the previous bit inverted, a pre cell the next bit inverted

def test_post_cursor_levels(lane_binary, tmp_path):
    figures = run(lane_binary, folder(tmp_path), "+post=1", "+pattern=isolated_one", "+levels=4")
    assert levels(figures) == pytest.approx(ONE_POST_LEVELS_MV, abs=0.5)


def test_pre_cursor_levels(lane_binary, tmp_path):
    figures = run(lane_binary, folder(tmp_path), "+pre=1", "+pattern=isolated_one", "+levels=4")
    assert levels(figures) == pytest.approx(ONE_PRE_LEVELS_MV, abs=0.5)


@pytest.mark.parametrize("pattern", ["isolated_one", "isolated_zero"])
def test_worst_level_in_either_order(lane_binary, tmp_path, pattern):
    # one post cell: the lowest one or the highest zero is the 306.25 mV level, whichever way round
    figures = run(lane_binary, folder(tmp_path), "+post=1", f"+pattern={pattern}")
    assert figures["eye_height_mv"] == pytest.approx(350.0 + 306.25, abs=0.5)


# timing

def test_slot_edges_narrow_the_eye(lane_binary, tmp_path):
    # alternate slots 6 ps short and long
    figures = run(lane_binary, folder(tmp_path, slot_edge=(3e-12, -3e-12, 3e-12, -3e-12)))
    assert figures["eye_width_ui"] == pytest.approx(1.0 - 6e-12 / UI, abs=0.02)
    assert figures["eye_height_mv"] == pytest.approx(IDEAL_HEIGHT_MV, abs=0.5)


def test_rise_skew_narrows_the_eye(lane_binary, tmp_path):
    # rising edges 5 ps late and falling ones 5 ps early leave 30 ps of a 40 ps bit
    figures = run(lane_binary, folder(tmp_path, rise_skew=10e-12))
    assert figures["eye_width_ui"] == pytest.approx(0.75, abs=0.035)


def test_fold_matches_lane_measurement(lane_binary, tmp_path):
    dump = tmp_path / "far.txt"
    output = subprocess.run([str(lane_binary), f"+params={ROOT / 'tests' / 'cases' / 'model_tt'}",
                             f"+dump={dump}", "+verilator+quiet"], capture_output=True, text=True)
    assert output.returncode == 0, output.stdout + output.stderr
    figures = dict(line.split(" = ") for line in output.stdout.splitlines() if " = " in line)
    result = eye.measure_file(str(dump), UI, float(figures["window_start_s"]),
                              float(figures["window_stop_s"]))
    assert float(figures["eye_height_mv"]) == pytest.approx(result.eye_height_mv, abs=0.05)
    assert float(figures["eye_width_ui"]) == pytest.approx(result.eye_width_ui, abs=0.002)
    assert float(figures["eye_centre_ui"]) * UI * 1e12 == pytest.approx(result.centre_ps, abs=0.1)
    assert int(figures["eye_bits"]) == result.bits and result.errors == 0


# illegal presets

@pytest.mark.parametrize("cells", [["+pre=4"], ["+post=5"], ["+pre=2", "+post=5"]])
def test_illegal_preset_stops_the_model(lane_binary, tmp_path, cells):
    output = run(lane_binary, folder(tmp_path), *cells, expect_failure=True)
    assert "tura_model_driver: preset" in output


# broken parameter folders

def rewrite(path, edit):
    path.write_text(edit(path.read_text()))


def drop_row(text, index):
    rows = text.splitlines()
    return "\n".join(rows[:index] + rows[index + 1:]) + "\n"


def double(row):
    if row.startswith("#"):
        return row
    time, value = row.split()
    return f"{time} {2 * float(value):.6e}"


def replace_row(text, index, row):
    rows = text.splitlines()
    rows[index] = row
    return "\n".join(rows) + "\n"


BROKEN = {
    "no params.txt": ("params.txt", None, "cannot open"),
    "no leg_pu.txt": ("leg_pu.txt", None, "cannot open"),
    "no leg_pd.txt": ("leg_pd.txt", None, "cannot open"),
    "no channel_step.txt": ("channel_step.txt", None, "cannot open"),
    "name missing": ("params.txt", lambda t: t.replace("rise_skew", "# rise_skew"), "has no rise_skew"),
    "name twice": ("params.txt", lambda t: t + "ui 4e-11\n", "given twice"),
    "value garbled": ("params.txt", lambda t: t.replace("vdd 0.7", "vdd 0.7V"), "is not a number"),
    "value missing": ("params.txt", lambda t: t.replace("vdd 0.7", "vdd"), "expected 'name value'"),
    "leg row short": ("leg_pd.txt", lambda t: replace_row(t, 6, "5 800 790"), "expected 'code"),
    "leg code out of order": ("leg_pu.txt", lambda t: drop_row(t, 10), "out of order"),
    "leg table short": ("leg_pu.txt", lambda t: drop_row(t, 128), "has 127 codes"),
    "leg not positive": ("leg_pd.txt", lambda t: replace_row(t, 4, "3 800 790 -800"), "not positive"),
    "step off grid": ("channel_step.txt", lambda t: replace_row(t, 11, "2.6e-12 0"), "off the uniform grid"),
    "step not causal": ("channel_step.txt", lambda t: replace_row(t, 1, "0 0.2"), "not causal"),
    "step cut short": ("channel_step.txt", lambda t: "\n".join(t.splitlines()[:421]) + "\n", "cut short"),
    "step doubled": ("channel_step.txt", lambda t: "\n".join(double(r) for r in t.splitlines()) + "\n",
                     "not between 0 and the divider"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_folder_stops_the_model(lane_binary, tmp_path, case):
    name, edit, message = BROKEN[case]
    path = folder(tmp_path)
    if edit is None:
        (path / name).unlink()
    else:
        rewrite(path / name, edit)
    output = run(lane_binary, path, expect_failure=True)
    assert message in output


def test_no_folder_stops_the_model(lane_binary):
    result = subprocess.run([str(lane_binary), "+verilator+quiet"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "+params=FOLDER" in result.stdout + result.stderr
