import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tura import phase_slots
from tura.wave import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
VDD = 0.7
EDGE = 10 * PS
PERIODS = 8
START = 2 * phase_slots.PERIOD + 5 * PS
STOP = 6 * phase_slots.PERIOD + 5 * PS


def line(time, high_at, low_at, starts_high):
    """A phase line with linear edges centred on each crossing time."""
    level = np.full_like(time, VDD if starts_high else 0.0)
    for at in high_at:
        level += VDD * np.clip((time - at) / EDGE + 0.5, 0, 1)
    for at in low_at:
        level -= VDD * np.clip((time - at) / EDGE + 0.5, 0, 1)
    return level


def phases(d_i=0.0, d_q=0.0, q=0.0, shift=None, common=0.0):
    """k0, k90, k180 and k270 with the bench error model; `shift` delays named lines alone,
    and `common` gives every line that much more high time."""
    shift = shift or {}
    time = np.arange(0, (PERIODS + 1) * phase_slots.PERIOD, 0.25 * PS)
    periods = np.arange(-1, PERIODS + 1) * phase_slots.PERIOD
    edges = {
        "k0": (periods, periods + 80 * PS + d_i),
        "k180": (periods + 80 * PS + d_i, periods + 160 * PS),
        "k90": (periods + 40 * PS + q, periods + 120 * PS + q + d_q),
        "k270": (periods + 120 * PS + q + d_q, periods + 200 * PS + q),
    }
    waves = {}
    for name, (rise, fall) in edges.items():
        delay = shift.get(name, 0.0)
        rise, fall = rise + delay - common / 2, fall + delay + common / 2
        first_rise = rise[rise > -EDGE][0]
        first_fall = fall[fall > -EDGE][0]
        waves[name] = line(time, rise[rise > -EDGE], fall[fall > -EDGE], first_fall < first_rise)
    return time, waves


def measure(**errors):
    time, waves = phases(**errors)
    return phase_slots.measure_slots(time, waves["k0"], waves["k90"], waves["k180"], waves["k270"],
                                     START, STOP)


def close(widths, expected_ps):
    return np.allclose(np.asarray(widths) / PS, expected_ps, atol=0.02)


def test_ideal_phases_give_four_equal_slots():
    result = measure()
    assert result.periods == 3
    assert close(result.widths, [40, 40, 40, 40])
    assert result.worst_error < 0.02 * PS


def test_error_set_e1_gives_the_slot_formulas():
    # w0 = 40 + q, w1 = 40 + d_I - q, w2 = 40 + q + d_Q - d_I, w3 = 40 - q - d_Q
    result = measure(d_i=4 * PS, d_q=-4 * PS, q=4 * PS)
    assert close(result.widths, [44, 40, 36, 40])
    assert result.worst_error == pytest.approx(4 * PS, abs=0.02 * PS)


def test_skew_alone_moves_slot_0_by_its_size_not_twice():
    result = measure(q=3 * PS)
    assert close(result.widths, [43, 37, 43, 37])


def test_common_high_time_leaves_every_slot_at_40():
    result = measure(common=2 * PS)
    assert close(result.widths, [40, 40, 40, 40])


def test_one_line_delayed_alone_is_seen():
    result = measure(shift={"k180": 3 * PS})
    assert close(result.widths, [38.5, 41.5, 38.5, 41.5])


def test_swapped_pair_fails():
    # k180 read as k0 puts the quadrature crossings half a period away from their slots
    time, waves = phases(d_i=4 * PS, d_q=-4 * PS, q=4 * PS)
    with pytest.raises(MeasurementError, match="boundary 0->1"):
        phase_slots.measure_slots(time, waves["k180"], waves["k90"], waves["k0"], waves["k270"],
                                  START, STOP)


@pytest.mark.parametrize("d_i, expected", [(5 * PS, [40, 45, 35, 40]), (-5 * PS, [40, 35, 45, 40])])
def test_worst_error_in_either_sign(d_i, expected):
    result = measure(d_i=d_i)
    assert close(result.widths, expected)
    assert result.worst_error == pytest.approx(5 * PS, abs=0.02 * PS)


def test_worst_error_found_in_either_slot_order():
    small_first = measure(d_q=2 * PS, q=-1 * PS)
    assert close(small_first.widths, [39, 41, 41, 39])
    large_first = measure(q=3 * PS, d_q=-1 * PS)
    assert close(large_first.widths, [43, 37, 42, 38])
    assert small_first.worst_error == pytest.approx(1 * PS, abs=0.02 * PS)
    assert large_first.worst_error == pytest.approx(3 * PS, abs=0.02 * PS)


def test_short_window_fails():
    time, waves = phases()
    with pytest.raises(MeasurementError, match="whole periods"):
        phase_slots.measure_slots(time, waves["k0"], waves["k90"], waves["k180"], waves["k270"],
                                  START, START + 200 * PS)


def test_window_outside_the_waveform_fails():
    time, waves = phases()
    with pytest.raises(MeasurementError, match="outside"):
        phase_slots.measure_slots(time, waves["k0"], waves["k90"], waves["k180"], waves["k270"],
                                  START, 2 * time[-1])


def test_stopped_quadrature_pair_fails():
    time, waves = phases()
    held = np.full_like(time, VDD / 2)
    with pytest.raises(MeasurementError, match="crossings"):
        phase_slots.measure_slots(time, waves["k0"], held, waves["k180"], held + 0.1, START, STOP)


def write(path, time, waves, names=("k0", "k90", "k180", "k270")):
    columns = [time] + [waves[name] for name in names]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "tura.phase_slots", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env={"PYTHONPATH": str(ROOT / "tools")})


def test_command_prints_the_slots(tmp_path):
    time, waves = phases(d_i=4 * PS, d_q=-4 * PS, q=4 * PS)
    write(tmp_path / "phases.txt", time, waves)
    result = run(tmp_path / "phases.txt", "--start", START, "--stop", STOP)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["slot_0_ps"]) == pytest.approx(44, abs=0.02)
    assert float(figures["slot_error_ps"]) == pytest.approx(4, abs=0.02)


def test_command_fails_on_a_missing_file(tmp_path):
    result = run(tmp_path / "none.txt", "--start", START, "--stop", STOP)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_command_fails_on_a_garbled_file(tmp_path):
    time, waves = phases()
    write(tmp_path / "phases.txt", time, waves)
    lines = (tmp_path / "phases.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "phases.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path / "phases.txt", "--start", START, "--stop", STOP)
    assert result.returncode == 1
    assert "non-numeric" in result.stderr


def test_command_fails_on_three_phases(tmp_path):
    time, waves = phases()
    write(tmp_path / "phases.txt", time, waves, names=("k0", "k90", "k180"))
    result = run(tmp_path / "phases.txt", "--start", START, "--stop", STOP)
    assert result.returncode == 1
