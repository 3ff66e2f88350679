"""Tests of the reading code of benches/model/detector_gain.py on made-up slot results and logs."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))

import detector_gain as dg  # noqa: E402
from phase_detector import SlotResult  # noqa: E402
from tura.wave import MeasurementError  # noqa: E402

GAINS = {"i": 0.8e9, "q": 0.75e9, "s": 1.1e9}
REST = 0.2e-3


def results(offset=0.5e-3, gains=GAINS, swap=None, drop=None):
    """Slot results of a detector whose port is REST + offset + gain x measure on every select."""
    found = []
    for slot in dg.SLOTS:
        if slot.label == drop:
            continue
        measures = {"i": 0.3e-12, "q": -0.2e-12, "s": -8e-12}
        port = REST
        if not slot.label.startswith(("warm", "rest")):
            select = int(slot.label[3])
            name = "iqs"[select]
            sign = 1 if slot.label.endswith("plus") else -1
            measures[name] = sign * 4.8e-12 + (-8e-12 if name == "s" else 0.0)
            port = REST + offset + gains[name] * measures[name] * (-1 if swap == name else 1)
        found.append(SlotResult(slot, port, 0.31, 1, measures))
    return found


def test_known_gains_and_offset():
    params = dg.params_from(results())
    for name, gain in GAINS.items():
        assert params[f"pd_gain_{name}"] == pytest.approx(gain, rel=1e-9)
    assert params["pd_offset"] == pytest.approx(0.5e-3, rel=1e-9)


def test_twice_the_gain_reads_twice():
    doubled = {name: 2 * gain for name, gain in GAINS.items()}
    params = dg.params_from(results(gains=doubled))
    assert params["pd_gain_q"] == pytest.approx(1.5e9, rel=1e-9)
    assert dg.params_from(results(offset=-0.5e-3))["pd_offset"] == pytest.approx(-0.5e-3, rel=1e-9)


def test_swapped_sign_fails():
    with pytest.raises(MeasurementError):
        dg.params_from(results(swap="s"))


def test_missing_slot_fails():
    with pytest.raises(MeasurementError):
        dg.params_from(results(drop="sel1_minus"))
    with pytest.raises(MeasurementError):
        dg.common_mode(results(drop="rest"))


def test_common_mode_comes_from_the_rest_slot():
    assert dg.common_mode(results()) == pytest.approx(0.31)


def test_trip_is_read_in_volts():
    log = "detector_trip_mv = -0.162\ndetector_trip_held_errors = 0\n"
    assert dg.read_trip(log) == pytest.approx(-0.162e-3)
    assert dg.read_trip(log.replace("-0.162", "0.324")) == pytest.approx(0.324e-3)


@pytest.mark.parametrize("log", ["", "detector_trip_mv = -0.162\n",
                                 "detector_trip_mv = nan\ndetector_trip_held_errors = 0\n",
                                 "detector_trip_mv = low\ndetector_trip_held_errors = 0\n",
                                 "detector_trip_mv = 0.1\ndetector_trip_held_errors = 2\n"])
def test_missing_or_garbled_trip_fails(log):
    with pytest.raises(MeasurementError):
        dg.read_trip(log)
