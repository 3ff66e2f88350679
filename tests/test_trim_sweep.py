"""Known-answer tests of the phase trim measurement on synthetic phase nets."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import trim_waves as cases
from tura import trim_sweep as sweep
from tura.wave import MeasurementError

POST = ROOT / "benches" / "blocks" / "phase_trim.py"
VDD = cases.VDD


def figures(shifts=None, **options):
    return sweep.figures(*cases.waves(shifts, **options), VDD)


@pytest.fixture(scope="module")
def linear():
    return figures()


def test_schedule_reads_each_edge_after_its_code_and_before_the_next():
    # an edge is read only if its bench phase moves at most a quarter period before the code changes,
    # ahead of the trim stages, and an eighth of a period or more before the next change
    for piece in sweep.SWEEPS:
        for index in range(len(piece.codes)):
            change = piece.switch_time(index)
            rise = sweep.rise_time(piece.line, piece.rise_period(index))
            fall = sweep.rise_time(piece.line, piece.fall_period(index)) + sweep.HIGH
            assert change < rise + sweep.PERIOD / 8 and change < fall
            if index + 1 < len(piece.codes):
                assert max(rise, fall) + sweep.PERIOD / 8 < piece.switch_time(index + 1)


def test_every_code_of_every_trim_is_swept():
    for trim in sweep.TRIMS:
        read = set()
        for piece in sweep.SWEEPS:
            if piece.trim == trim:
                read |= set(piece.codes)
        assert read == set(range(sweep.CODES))


def test_linear_trims_known_answer(linear):
    # 0.1 ps a code about mid code: -6.4 ps at code 0 and +6.3 ps at code 127
    for name in ("rise", "fall", "skew_rise", "skew_fall"):
        assert linear[f"{name}_early_ps"] == pytest.approx(-6.4, abs=0.005)
        assert linear[f"{name}_late_ps"] == pytest.approx(6.3, abs=0.005)
        assert linear[f"{name}_step_ps"] == pytest.approx(0.1, abs=0.002)
        assert linear[f"{name}_backward"] == 0
    assert linear["trim_range_ps"] == pytest.approx(6.3, abs=0.005)
    assert linear["trim_step_ps"] == pytest.approx(0.1, abs=0.002)
    assert linear["trim_backward_steps"] == 0


def test_cross_edge_known_answer(linear):
    # the other edge moves 0.01 ps a code, 0.64 ps at code 0
    assert linear["rise_cross_ps"] == pytest.approx(0.64, abs=0.005)
    assert linear["fall_cross_ps"] == pytest.approx(0.64, abs=0.005)


def test_insertion_and_load_known_answer(linear):
    for line in sweep.LINES:
        assert linear[f"insertion_{line}_rise_ps"] == pytest.approx(cases.MID_RISE * 1e12, abs=0.005)
        assert linear[f"insertion_{line}_fall_ps"] == pytest.approx(cases.MID_FALL * 1e12, abs=0.005)
        assert linear[f"load_{line}_ff"] == pytest.approx(2.0, rel=0.01)
    assert linear["load_spread_pct"] == pytest.approx(0.0, abs=0.01)


def test_twice_the_gain_gives_twice_the_range_and_step():
    double = figures(cases.delays(rise=lambda code: cases.linear(code, 0.2e-12)))
    assert double["rise_early_ps"] == pytest.approx(-12.8, abs=0.005)
    assert double["rise_step_ps"] == pytest.approx(0.2, abs=0.002)
    assert double["trim_step_ps"] == pytest.approx(0.2, abs=0.002)
    assert double["fall_step_ps"] == pytest.approx(0.1, abs=0.002)


def test_swapped_edge_is_seen():
    # a rise trim that moves the falling edge instead shows no range and a large cross-edge shift
    shifts = cases.delays()
    shifts["rise"] = {"rise": lambda code: 0.0, "fall": lambda code: cases.linear(code, 0.1e-12)}
    swapped = figures(shifts)
    assert abs(swapped["rise_early_ps"]) < 0.005
    assert swapped["trim_range_ps"] == pytest.approx(0.0, abs=0.005)
    assert swapped["rise_cross_ps"] == pytest.approx(6.4, abs=0.005)


def test_inverted_sign_is_seen():
    inverted = figures(cases.delays(fall=lambda code: cases.linear(code, -0.1e-12)))
    assert inverted["fall_early_ps"] == pytest.approx(6.4, abs=0.005)
    assert inverted["fall_backward"] == 127
    assert inverted["trim_range_ps"] < 0


@pytest.mark.parametrize("trim", ["rise", "fall"])
def test_largest_step_and_backward_step_in_either_trim(trim):
    # a carry that jumps 0.5 ps and then steps back 0.1 ps, in one trim or the other
    def carry(code):
        return cases.linear(code, 0.1e-12) + (0.4e-12 if code >= 64 else 0.0) - (0.2e-12 if code >= 65 else 0.0)
    found = figures(cases.delays(**{trim: carry}))
    assert found["trim_step_ps"] == pytest.approx(0.5, abs=0.002)
    assert found[f"{trim}_step_ps"] == pytest.approx(0.5, abs=0.002)
    assert found["trim_backward_steps"] >= 2
    assert found[f"{trim}_backward"] == 1
    other = "fall" if trim == "rise" else "rise"
    assert found[f"{other}_step_ps"] == pytest.approx(0.1, abs=0.002)


@pytest.mark.parametrize("trim", ["rise", "fall"])
def test_shortest_range_in_either_trim(trim):
    short = figures(cases.delays(**{trim: lambda code: cases.linear(code, 0.05e-12)}))
    assert short["trim_range_ps"] == pytest.approx(3.15, abs=0.005)


@pytest.mark.parametrize("heavy", [0, 3])
def test_unequal_load_in_either_line(heavy):
    loads = [1.0] * 4
    loads[heavy] = 1.1
    found = figures(loads=tuple(loads))
    assert found[f"load_{sweep.LINES[heavy]}_ff"] == pytest.approx(2.2, rel=0.01)
    assert found["load_spread_pct"] == pytest.approx(100 * 0.1 / 1.025, rel=0.01)


def test_short_run_fails():
    with pytest.raises(MeasurementError, match="before the sweep ends"):
        figures(stop=sweep.stop_time() / 2)


def test_missing_edge_fails():
    time, sources, phases, currents = cases.waves()
    phases[1][time > sweep.stop_time() / 2] = 0.0
    with pytest.raises(MeasurementError, match="k90"):
        sweep.figures(time, sources, phases, currents, VDD)


def test_stuck_bench_phase_fails():
    time, sources, phases, currents = cases.waves()
    sources[2][time > sweep.stop_time() / 3] = VDD
    with pytest.raises(MeasurementError, match="k180: the bench phase has no"):
        sweep.figures(time, sources, phases, currents, VDD)


def test_no_load_fails():
    time, sources, phases, currents = cases.waves()
    with pytest.raises(MeasurementError, match="no charge"):
        sweep.figures(time, sources, phases, 0 * currents, VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        sweep.read_waves(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0.2\n1e-12 nan x\n")
    with pytest.raises(MeasurementError):
        sweep.read_waves(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0 " + " ".join(["0"] * 11) + "\n1e-12 " + " ".join(["0"] * 10) + "\n")
    with pytest.raises(MeasurementError):
        sweep.read_waves(short)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True, env=env)


def test_post_script_prints_figures(tmp_path):
    cases.write(tmp_path / sweep.WAVES, *cases.waves())
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["trim_step_ps"]) == pytest.approx(0.1, abs=0.002)
    assert float(printed["cpu_s"]) == 12.5


def test_post_script_fails_without_log_or_waves(tmp_path):
    cases.write(tmp_path / sweep.WAVES, *cases.waves())
    assert run_post(tmp_path).returncode == 1
    (tmp_path / sweep.WAVES).unlink()
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    assert run_post(tmp_path).returncode == 1


def test_deck_holds_the_generated_sources():
    deck = (ROOT / "benches" / "blocks" / "phase_trim.sp").read_text()
    generated = subprocess.run([sys.executable, "-m", "tura.trim_sweep"], cwd=ROOT / "tools",
                               capture_output=True, text=True, check=True).stdout
    assert generated.strip() in deck
