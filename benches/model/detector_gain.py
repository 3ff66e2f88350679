"""Phase detector gains, offset and comparator offset for the model's params.txt, from transistor runs."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for folder in ("tools", "benches/model", "benches/blocks"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import charz  # noqa: E402
import comparator_mismatch  # noqa: E402
import phase_detector as bench  # noqa: E402
from tura import phase_detector as measure  # noqa: E402
from tura.wave import MeasurementError  # noqa: E402

# one window to leave the initial conditions, the rest level, then each select at plus and minus
# one trim step; no mismatch, comparator at code 64
SLOTS = [bench.Slot("warm", 3), bench.Slot("rest", 3)] + bench.STEP_SLOTS
TRIP_DONE_MARK = "detector comparator trip finished"
TRIP_WINDOW = "20m"
TRIP_STEPS = 13


def params_from(results):
    """pd_gain_i, pd_gain_q and pd_gain_s in V of outp - outn per second of window measure, and
    pd_offset, the outp - outn at zero measure less the rest level at select 3, averaged over the
    three selects, from the slots of SLOTS."""
    by_label = {result.slot.label: result for result in results}
    missing = [slot.label for slot in SLOTS if slot.label not in by_label]
    if missing:
        raise MeasurementError(f"no run of {', '.join(missing)}")
    rest = by_label["rest"].port
    params, offsets = {}, []
    for select, name in bench.SELECT_MEASURE.items():
        plus, minus = by_label[f"sel{select}_plus"], by_label[f"sel{select}_minus"]
        gain, offset = measure.select_fit(plus.port, minus.port, plus.measures[name], minus.measures[name], rest)
        params[f"pd_gain_{name}"] = gain
        offsets.append(-gain * offset)
    params["pd_offset"] = sum(offsets) / len(offsets)
    return params


def common_mode(results):
    """The mean of outp and outn that the comparator sees, from the rest slot."""
    for result in results:
        if result.slot.label == "rest":
            return result.common
    raise MeasurementError("no rest slot")


def trip_deck(corner, vref):
    """The comparator block bench's circuit with a trip-point search at code 64 about `vref`."""
    circuit = comparator_mismatch.bench_circuit(comparator_mismatch.BENCH.read_text())
    title = "* detector comparator trip point at the detector's common mode"
    lines = [".control",
             f"let period = {comparator_mismatch.PERIOD}",
             f"let stop_time = {comparator_mismatch.FIRST_STOP}",
             f"let vref = {vref:.6g}",
             f"let high_level = {0.9 * corner.vdd:.6g}",
             f"let low_level = {0.1 * corner.vdd:.6g}",
             "let held_errors = 0",
             "stop when time > $&stop_time",
             "tran 1p 2u 0 5p"]
    lines += comparator_mismatch.offset_search("", TRIP_WINDOW, TRIP_STEPS, "trip_mv",
                                               f"the trip point lies outside {TRIP_WINDOW}")
    lines += ["echo detector_trip_mv = $&trip_mv",
              "echo detector_trip_held_errors = $&held_errors",
              f"echo {TRIP_DONE_MARK}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join([title, f".include {corner.header}", f".include {corner.netlist}", circuit] + lines) + "\n"


def read_trip(log_text):
    """The trip point in V from a trip deck's log; a missing, garbled or unheld result fails."""
    trip = re.search(r"^detector_trip_mv = (\S+)\s*$", log_text, re.M)
    held = re.search(r"^detector_trip_held_errors = (\S+)\s*$", log_text, re.M)
    if not trip or not held:
        raise MeasurementError("the trip deck printed no trip point")
    try:
        value, errors = float(trip[1]), float(held[1])
    except ValueError:
        raise MeasurementError(f"the trip point reads {trip[1]!r}") from None
    if not math.isfinite(value):
        raise MeasurementError("the trip point is not a number")
    if errors:
        raise MeasurementError(f"{errors:.0f} decisions were not held at full swing")
    return value * 1e-3


def characterise(corner):
    """pd_gain_i, pd_gain_q, pd_gain_s, pd_offset and pd_cmp_offset at one corner, in SI units."""
    deck = bench.deck_text(corner, SLOTS)
    folder, _, _ = charz.run_deck(corner, "detector_gain", deck, bench.DONE_MARK)
    _, _, _, results = bench.read_run(folder, SLOTS, corner.vdd)
    params = params_from(results)
    _, _, log_text = charz.run_deck(corner, "detector_trip", trip_deck(corner, common_mode(results)),
                                    TRIP_DONE_MARK)
    params["pd_cmp_offset"] = -read_trip(log_text)
    return params
