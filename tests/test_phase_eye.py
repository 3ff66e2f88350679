"""Eye width against phase error: slot formulas, log reading and its failures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from tura import phase_eye  # noqa: E402

CASES = ROOT / "tests" / "cases" / "phase_eye"


def test_e1_slots():
    assert phase_eye.slot_widths(4, -4, 4) == [44, 40, 36, 40]
    assert phase_eye.slot_error(4, -4, 4) == 4
    assert phase_eye.slot_widths(0, 0, 0) == [40] * 4


@pytest.mark.parametrize("errors, worst", [((0, 0, 3), 3), ((0, 0, -3), 3), ((6, 0, 0), 6), ((0, 2, 0), 2),
                                           ((3, 0, 3), 3)])
def test_single_errors_give_their_worst_slot(errors, worst):
    widths = phase_eye.slot_widths(*errors)
    assert sum(widths) == pytest.approx(160)
    assert phase_eye.slot_error(*errors) == pytest.approx(worst)


def test_quadrature_skew_widens_slot_zero():
    # a late Q pair opens slot 0 and closes slot 1, not the other way round
    widths = phase_eye.slot_widths(0, 0, 2)
    assert widths[0] == 42 and widths[1] == 38


def test_lane_log_known_answer():
    point = phase_eye.lane_point("E1", CASES / "lane_e1.log")
    assert point["codes"] == [36, 91, 32] and not point["mid"]
    assert point["slot_error_ps"] == 4 and point["eye_width_ui"] == 0.902
    assert point["bits"] == 327 and point["errors"] == 0


def test_lane_log_on_mid_codes(tmp_path):
    text = (CASES / "lane_e1.log").read_text()
    for name, code in (("duty_i", 36), ("duty_q", 91), ("skew_q", 32)):
        text = text.replace(f"{name}_code = {code}", f"{name}_code = 64")
    log = tmp_path / "mid.log"
    log.write_text(text)
    assert phase_eye.lane_point("E1 mid", log)["mid"]


@pytest.mark.parametrize("change", [("eye_width_ui = 0.902", ""), ("phase_q_ps = 4", "phase_q_ps = four"),
                                    ("skew_q_code = 32", "")])
def test_broken_lane_log_fails(tmp_path, change):
    log = tmp_path / "lane.log"
    log.write_text((CASES / "lane_e1.log").read_text().replace(*change))
    with pytest.raises(phase_eye.PhaseEyeError):
        phase_eye.lane_point("E1", log)


def test_missing_lane_log_fails(tmp_path):
    with pytest.raises(phase_eye.PhaseEyeError):
        phase_eye.lane_point("E1", tmp_path / "none.log")


def test_missing_model_fails(tmp_path):
    with pytest.raises(phase_eye.PhaseEyeError):
        phase_eye.run_model(tmp_path / "no_model", tmp_path, ["+mode=bist"])


@pytest.mark.parametrize("given", ["E1", "=x.log", "E1="])
def test_garbled_lane_argument_fails(tmp_path, given):
    assert phase_eye.main([str(tmp_path), "--corner", "ss", "--lane", given, "--image",
                           str(tmp_path / "a.png"), "--output", str(tmp_path / "a.json")]) == 1
