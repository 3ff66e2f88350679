"""Known-answer tests of the phase detector's measurement code on synthetic phases."""
import numpy as np
import pytest

from tura import phase_detector as pd
from tura.mux_timing import read_named
from tura.wave import MeasurementError

VDD = 0.7
PERIOD = 160e-12
EDGE = 8e-12
STEP = 0.25e-12
PERIODS = 20


def line(time, rise, high):
    """A phase with linear edges that crosses mid-rail rising at `rise` and falling `high` later."""
    phase = np.mod(time - rise + EDGE / 2, PERIOD)
    wave = np.where(phase < EDGE, phase / EDGE, np.where(phase < high, 1.0,
                    np.where(phase < high + EDGE, 1 - (phase - high) / EDGE, 0.0)))
    return VDD * wave


def phases(d_i=0.0, d_q=0.0, q=0.0, late180=0.0):
    time = np.arange(0, PERIODS * PERIOD, STEP)
    waves = {"k0": line(time, 20e-12, 80e-12 + d_i),
             "k90": line(time, 60e-12 + q, 80e-12 + d_q),
             "k180": line(time, 100e-12 + d_i + late180, 80e-12 - d_i),
             "k270": line(time, 140e-12 + q + d_q, 80e-12 - d_q)}
    return time, waves


def measures(**errors):
    time, waves = phases(**errors)
    return pd.window_measures(time, waves, VDD, 300e-12, 2.9e-9)


def test_no_error_reads_zero():
    found = measures()
    assert all(abs(value) < 1e-15 for value in found.values())


def test_duty_errors_read_twice_per_period_over_eight_periods():
    found = measures(d_i=1e-12, d_q=-0.5e-12)
    assert found["i"] == pytest.approx(16e-12, rel=1e-6)
    assert found["q"] == pytest.approx(-8e-12, rel=1e-6)
    # m_S = 8q + 4 d_Q - 4 d_I a period
    assert found["s"] == pytest.approx(8 * (-2e-12 - 4e-12), rel=1e-6)


def test_skew_reads_eight_times_per_period():
    found = measures(q=0.3e-12)
    assert found["s"] == pytest.approx(64 * 0.3e-12, rel=1e-6)
    assert abs(found["i"]) < 1e-15 and abs(found["q"]) < 1e-15
    assert measures(q=-0.3e-12)["s"] == pytest.approx(-64 * 0.3e-12, rel=1e-6)


def test_one_late_line_shows_on_the_skew_select_only():
    found = measures(late180=3e-12)
    assert abs(found["i"]) < 1e-15
    assert found["s"] == pytest.approx(-32 * 3e-12, rel=1e-6)


def test_missing_or_silent_line_fails():
    time, waves = phases()
    del waves["k90"]
    with pytest.raises(MeasurementError):
        pd.window_measures(time, waves, VDD, 300e-12, 2.9e-9)
    time, waves = phases()
    waves["k270"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        pd.window_measures(time, waves, VDD, 300e-12, 2.9e-9)


def test_port_is_read_before_the_clock_rises():
    time = np.arange(0, 2e-9, 1e-12)
    clock = np.where(time > 1.2e-9, VDD, 0.0)
    outp = 0.3 + np.where(time > 1.1e-9, 0.004, 0.0) + np.where(time > 1.3e-9, 0.3, 0.0)
    outn = np.full_like(time, 0.3)
    port, common, rise = pd.port_before_clock(time, outp, outn, clock, VDD, 1e-9, 1.5e-9)
    assert port == pytest.approx(0.004, abs=1e-9)
    assert common == pytest.approx(0.302, abs=1e-9)
    assert rise == pytest.approx(1.2e-9, abs=1e-12)
    port, _, _ = pd.port_before_clock(time, outn, outp, clock, VDD, 1e-9, 1.5e-9)
    assert port == pytest.approx(-0.004, abs=1e-9)
    with pytest.raises(MeasurementError):
        pd.port_before_clock(time, outp, outn, clock, VDD, 1.3e-9, 1.5e-9)


def test_decision_needs_full_swing():
    time = np.array([0.0, 1e-9])
    high, low, middle = np.full(2, VDD), np.zeros(2), np.full(2, VDD / 2)
    assert pd.decision(time, high, low, 0.5e-9, VDD) == 1
    assert pd.decision(time, low, high, 0.5e-9, VDD) == 0
    assert pd.decision(time, middle, low, 0.5e-9, VDD) is None
    with pytest.raises(MeasurementError):
        pd.decision(time, high, low, 2e-9, VDD)


def test_fit_finds_gain_and_offset():
    # 0.5 mV per ps of window measure, and the port meets the rest level 1 mV higher at 2 ps
    gain, offset = pd.select_fit(0.0045 + 0.001, -0.0045 + 0.001, 9e-12, -9e-12, 0.002)
    assert gain == pytest.approx(0.5e9, rel=1e-9)
    assert offset == pytest.approx(2e-12, rel=1e-9)
    _, offset = pd.select_fit(0.0045 - 0.001, -0.0045 - 0.001, 9e-12, -9e-12, -0.002)
    assert offset == pytest.approx(-2e-12, rel=1e-9)


def test_fit_refuses_a_swapped_sign():
    with pytest.raises(MeasurementError):
        pd.select_fit(-0.004, 0.004, 9e-12, -9e-12, 0.0)
    with pytest.raises(MeasurementError):
        pd.select_fit(0.004, -0.004, -9e-12, 9e-12, 0.0)


def test_worst_takes_the_largest_magnitude_in_either_order():
    pairs = [("a", 0.05), ("b", -0.12), ("c", 0.1)]
    assert pd.worst(pairs) == ("b", -0.12)
    assert pd.worst(pairs[::-1]) == ("b", -0.12)
    with pytest.raises(MeasurementError):
        pd.worst([])


def test_rising_charge_of_a_known_pulse():
    time = np.arange(0, 1e-9, 0.5e-12)
    wave = line(time, 100e-12, 80e-12)
    # 2 uA for 5 ps around every rising crossing, and a falling-edge current that must not count
    phase = np.mod(time - 100e-12, PERIOD)
    current = np.where((phase < 2.5e-12) | (phase > PERIOD - 2.5e-12), 2e-6, 0.0)
    current -= np.where(np.abs(phase - 80e-12) < 2.5e-12, 3e-6, 0.0)
    charge = pd.rising_charge(time, current, wave, VDD, 50e-12, 900e-12)
    assert charge == pytest.approx(1e-17, rel=0.05)
    with pytest.raises(MeasurementError):
        pd.rising_charge(time, current, np.zeros_like(time), VDD, 50e-12, 900e-12)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(k0)\n0 0\n1e-12 zero\n")
    with pytest.raises(MeasurementError):
        read_named(path)


def test_steps_centre_on_the_nets_own_error():
    # 3.2 ps of m_I is 0.2 ps of d_I, 6.4 ps of m_S is 0.1 ps of q
    steps = pd.centred_steps({"i": 3.2e-12, "q": -1.6e-12, "s": 6.4e-12}, 0.3e-12)
    assert steps[0] == pytest.approx((0.1e-12, -0.5e-12), abs=1e-18)
    assert steps[1] == pytest.approx((0.4e-12, -0.2e-12), abs=1e-18)
    assert steps[2] == pytest.approx((0.2e-12, -0.4e-12), abs=1e-18)
    plus, minus = pd.centred_steps({"i": 0.0, "q": 0.0, "s": 0.0}, 0.3e-12)[0]
    assert plus == pytest.approx(0.3e-12) and minus == pytest.approx(-0.3e-12)


def test_steps_fail_without_an_own_measure():
    with pytest.raises(MeasurementError):
        pd.centred_steps({"i": 0.0, "q": 0.0}, 0.3e-12)
    with pytest.raises(MeasurementError):
        pd.centred_steps({"i": 0.0, "q": float("nan"), "s": 0.0}, 0.3e-12)
    with pytest.raises(MeasurementError):
        pd.centred_steps(None, 0.3e-12)


def test_rising_charge_takes_the_whole_edge_and_leaves_out_a_chop():
    time = np.arange(0, 2e-9, 0.5e-12)
    wave = line(time, 100e-12, 80e-12)
    phase = np.mod(time - 100e-12, PERIOD)
    # 2 uA for 5 ps at the crossing and 1 uA for 5 ps in a tail 30 ps later: 15 aC an edge
    current = np.where((phase < 2.5e-12) | (phase > PERIOD - 2.5e-12), 2e-6, 0.0)
    current += np.where(np.abs(phase - 30e-12) < 2.5e-12, 1e-6, 0.0)
    # one edge also takes a large chop charge
    current += np.where(np.abs(time - (100e-12 + 5 * PERIOD + 10e-12)) < 5e-12, 20e-6, 0.0)
    charge = pd.rising_charge(time, current, wave, VDD, 50e-12, 1.9e-9)
    assert charge == pytest.approx(1.5e-17, rel=0.05)
    assert pd.rising_charge(time, 2 * current, wave, VDD, 50e-12, 1.9e-9) == pytest.approx(3e-17, rel=0.05)


def test_spread_in_either_order():
    assert pd.spread_percent([3.0, 3.03, 3.0, 2.97]) == pytest.approx(2.0, rel=1e-9)
    assert pd.spread_percent([2.97, 3.0, 3.03, 3.0]) == pytest.approx(2.0, rel=1e-9)
    assert pd.spread_percent([3.0, 3.0, 3.0, 3.0]) == 0.0
    for bad in ([3.0], [3.0, float("nan")], [0.0, 0.0]):
        with pytest.raises(MeasurementError):
            pd.spread_percent(bad)
