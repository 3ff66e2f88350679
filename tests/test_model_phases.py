"""The model's phase path: slot widths and each detector measure against their known answers, and a
folder that the model must refuse."""

import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import model_params  # noqa: E402

BUILD = ROOT / "build" / "model-phases"
SOURCES = ["model/tura_model_params_pkg.sv", "model/tura_model_phases.sv",
           "model/tura_model_phase_detector.sv", "tests/model/tb_tura_model_phases.sv"]

GAIN = 4e8
OFFSET = 1e-3
WINDOW = 8
# 0.1 ps a code on each trim's own edge, nothing on the other edge
LINEAR = model_params.PhaseTrims(span=6.4e-12, bow=0.0, coupling=0.0, skew_fall=1.0)


@pytest.fixture(scope="module")
def binary():
    command = ["verilator", "--binary", "--timing", "--assert", "-Wno-fatal", "-Wno-WIDTH",
               "--build-jobs", "1", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1",
               "--top-module", "tb_tura_model_phases", "--Mdir", str(BUILD), "-o", "tb",
               *(str(ROOT / source) for source in SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return BUILD / "tb"


def folder(tmp_path, **changes):
    settings = dict(pd_gain=GAIN, pd_offset=OFFSET, trims=LINEAR) | changes
    return replace(model_params.Folder(), **settings).write(tmp_path / "params")


def run(binary, params, *plusargs):
    result = subprocess.run([str(binary), f"+params={params}", "+phases=ideal", *plusargs,
                             "+verilator+quiet"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return figures


def detector(measure_ps):
    """outp - outn for a measure of one period, in ps, over the window."""
    return GAIN * WINDOW * measure_ps * 1e-12 + OFFSET


# errors in ps: (plusargs, widths w0..w3, m_I, m_Q, m_S), from the slot formulas and
# m_I = 2 d_I, m_Q = 2 d_Q, m_S = 8 q + 4 (d_Q - d_I)
CASES = {
    "i_duty": (["+d_i_ps=3"], (40, 43, 37, 40), 6, 0, -12),
    "q_duty": (["+d_q_ps=-2.5"], (40, 40, 37.5, 42.5), 0, -5, -10),
    "skew": (["+q_ps=1.5"], (41.5, 38.5, 41.5, 38.5), 0, 0, 12),
    "k180_late": (["+late_line=180", "+late_ps=3"], (38.5, 41.5, 38.5, 41.5), 0, 0, -12),
    "common_rise_fall": (["+rise_fall_ps=2"], (40, 40, 40, 40), 0, 0, 0),
    "e1": (["+d_i_ps=4", "+d_q_ps=-4", "+q_ps=4"], (44, 40, 36, 40), 8, -8, 0),
    # duty_i 20 codes up moves k0 falling and k180 rising 2 ps later; skew_q 10 down moves the Q
    # pair 1 ps earlier
    "codes": (["+duty_i=84", "+skew_q=54"], (39, 43, 37, 41), 4, 0, -16),
}


@pytest.mark.parametrize("name", CASES)
def test_known_answers(binary, tmp_path, name):
    plusargs, widths, m_i, m_q, m_s = CASES[name]
    figures = run(binary, folder(tmp_path), *plusargs)
    for slot, width in enumerate(widths):
        assert figures[f"slot_width_{slot}_ps"] == pytest.approx(width, abs=1e-4), slot
    for select, measure in enumerate((m_i, m_q, m_s)):
        assert figures[f"detector_{select}_v"] == pytest.approx(detector(measure), abs=1e-6), select
    assert figures["detector_3_v"] == 0
    shifts = [figures[f"slot_shift_{slot}_ps"] for slot in range(4)]
    assert sum(shifts) == pytest.approx(0, abs=1e-6)
    assert shifts[1] - shifts[0] == pytest.approx(widths[0] - 40, abs=1e-4)


def test_e1_is_the_default(binary, tmp_path):
    params = folder(tmp_path)
    result = subprocess.run([str(binary), f"+params={params}", "+verilator+quiet"], capture_output=True,
                            text=True, timeout=60)
    assert "slot_width_2_ps = 36.000000" in result.stdout


def refused(binary, params, message):
    result = subprocess.run([str(binary), f"+params={params}", "+verilator+quiet"], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_trim_table_fails(binary, tmp_path):
    params = folder(tmp_path)
    (params / "phase_trim.txt").unlink()
    refused(binary, params, "cannot open")


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:100], "has 100 codes"),
    (lambda rows: rows[:40] + [rows[40].replace("e-12", "e-l2", 1)] + rows[41:], "expected seven numbers"),
    (lambda rows: rows[:40] + [rows[40] + " 1e-12"] + rows[41:], "expected seven numbers"),
    (lambda rows: rows[:40] + [rows[41], rows[40]] + rows[42:], "out of order"),
])
def test_garbled_trim_table_fails(binary, tmp_path, change, message):
    params = folder(tmp_path)
    rows = (params / "phase_trim.txt").read_text().splitlines()
    (params / "phase_trim.txt").write_text("\n".join(rows[:1] + change(rows[1:])) + "\n")
    refused(binary, params, message)


def test_trim_that_moves_its_edge_the_wrong_way_fails(binary, tmp_path):
    params = folder(tmp_path, trims=replace(LINEAR, span=-6.4e-12))
    refused(binary, params, "does not delay its edge")


def test_detector_gain_of_the_wrong_sign_fails(binary, tmp_path):
    params = folder(tmp_path, pd_gain=-GAIN)
    refused(binary, params, "turn over")
