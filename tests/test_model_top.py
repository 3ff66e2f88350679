"""The model testbench around the logic: bring-up, training, PRBS31, wake, a calibration that
cannot converge, and the Rref sweep. LOGIC_ROOT names another tree for rtl/ and the calibration
models, as for make model."""

import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import model_params  # noqa: E402

TT = ROOT / "tests" / "cases" / "model_tt"


@pytest.fixture(scope="module")
def model_binary():
    logic_root = os.environ.get("LOGIC_ROOT", ".")
    result = subprocess.run(["make", "-s", "model", f"LOGIC_ROOT={logic_root}"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return ROOT / "build" / "model" / "tb_tura_model"


def run(binary, folder, mode, *plusargs):
    result = subprocess.run([str(binary), f"+params={folder}", f"+mode={mode}", *plusargs,
                             "+verilator+quiet"], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    lines = [line.partition(" = ") for line in result.stdout.splitlines()]
    return [(name, float(value)) for name, sep, value in lines if sep]


def last(figures, name):
    values = [value for key, value in figures if key == name]
    assert values, f"no {name} printed"
    return values[-1]


def leg_column(folder, leg, column):
    rows = (Path(folder) / f"leg_{leg}.txt").read_text().split("\n")
    return [float(row.split()[column]) for row in rows if row and not row.startswith("#")]


def r_link(folder, leg, code):
    return leg_column(folder, leg, 3)[code]


def test_bist(model_binary):
    figures = run(model_binary, TT, "bist")
    assert last(figures, "failures") == 0
    assert last(figures, "cal_failed") == 0
    for name in ("zout_pu_ohm", "zout_pd_ohm"):
        assert 45 <= last(figures, name) <= 55
    assert last(figures, "zout_pd_ohm") == pytest.approx(r_link(TT, "pd", int(last(figures, "zpd_code"))) / 16, abs=0.001)
    assert 0 < last(figures, "bringup_ns") < 2000
    assert 0 < last(figures, "wake_ns") < 100
    assert last(figures, "prbs31_bits") >= 32768
    assert last(figures, "prbs31_errors") == 0
    assert last(figures, "prbs31_checker_errors") == 0
    assert last(figures, "fail_cal_failed") == 1
    heights = [value for name, value in figures if name.startswith("eye_height_mv_pre")]
    assert len(heights) == 19
    assert last(figures, "eye_height_mv") == pytest.approx(max(heights), abs=0.001)


def test_training_on_a_lossless_channel(model_binary, tmp_path):
    # With no loss every FFE cell only takes swing away, so preset 0/0 must win with the full
    # divider: vdd * 200 / (100 + (r_pu + r_pd) / 16) between the levels.
    lossless = model_params.Channel(loss_db=0.0, line_poles=(), near_cap=0.0, far_cap=0.0, length=0.5e-9)
    folder = replace(model_params.Folder(), channel=lossless, edge_time=0.0,
                     slot_edge=(0.0, 0.0, 0.0, 0.0), rise_skew=0.0).write(tmp_path / "lossless")
    figures = run(model_binary, folder, "wake")
    assert last(figures, "preset_pre") == 0 and last(figures, "preset_post") == 0
    pull_up = r_link(folder, "pu", int(last(figures, "zpu_code")))
    pull_down = r_link(folder, "pd", int(last(figures, "zpd_code")))
    expected = 700.0 * 200 / (100 + (pull_up + pull_down) / 16)
    assert last(figures, "eye_height_mv") == pytest.approx(expected, abs=0.5)
    assert last(figures, "eye_height_mv_pre0_post1") < expected - 50


def test_lane_mode_uses_given_codes(model_binary):
    figures = run(model_binary, TT, "lane", "+zpu=30", "+zpd=30", "+pre=1", "+post=2")
    assert last(figures, "zpu_code") == 30 and last(figures, "preset_post") == 2
    stronger = run(model_binary, TT, "lane", "+zpu=90", "+zpd=90", "+pre=1", "+post=2")
    # stronger legs drive a larger swing
    assert last(stronger, "eye_height_mv") > last(figures, "eye_height_mv") + 20


def test_rref_sweep_rounds_to_the_nearest_code(model_binary):
    figures = run(model_binary, TT, "rref_sweep", "+sweep_points=9")
    half = leg_column(TT, "pd", 2)
    points = [value for name, value in figures if name == "rref_ohm"]
    codes = [int(value) for name, value in figures if name == "zpd_code"]
    assert len(points) == len(codes) == 9
    assert len(set(codes)) >= 2
    for rref, code in zip(points, codes):
        # the stored code is the first whose half-finger leg is no weaker than Rref; within 0.5%
        # of that boundary the trimmed comparator may land either side
        expected = next(c for c in range(128) if half[c] <= rref)
        near = abs(half[expected] - rref) < 0.005 * rref or abs(half[expected - 1] - rref) < 0.005 * rref
        assert code == expected or (near and abs(code - expected) == 1), (rref, code, expected)


def test_phase_cases(model_binary):
    figures = run(model_binary, TT, "phase_cases")
    assert last(figures, "phase_cases") == 10
    assert 0 < last(figures, "phase_slot_error_ps") < 1.0
    assert last(figures, "failures") == 0


def test_lane_eye_sees_the_phases_and_their_correction(model_binary):
    common = ("+zpu=47", "+zpd=54", "+post=2")
    ideal = run(model_binary, TT, "lane", "+phases=ideal", *common)
    e1 = run(model_binary, TT, "lane", *common)
    corrected = run(model_binary, TT, "lane", "+duty_i=25", "+duty_q=101", "+skew_q=24", *common)
    assert last(corrected, "duty_q_code") == 101 and last(e1, "duty_q_code") == 64
    # E1 at mid code narrows the slots to 36 ps, and the codes that the logic finds restore them
    assert last(e1, "eye_width_ui") < last(ideal, "eye_width_ui") - 0.05
    assert last(corrected, "eye_width_ui") == pytest.approx(last(ideal, "eye_width_ui"), abs=0.01)


def test_training_on_e1_finds_the_phase_codes(model_binary):
    figures = run(model_binary, TT, "wake")
    assert last(figures, "phase_cal_failed") == 0
    assert (last(figures, "duty_i_code"), last(figures, "duty_q_code"), last(figures, "skew_q_code")) == (25, 101, 24)
    ideal = run(model_binary, TT, "wake", "+phases=ideal")
    assert all(60 <= last(ideal, name) <= 64 for name in ("duty_i_code", "duty_q_code", "skew_q_code"))
