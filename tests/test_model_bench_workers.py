"""The model step's decks side by side: the same result whatever the worker count, and the first
error in the serial order."""
import pathlib
import random
import sys
import time

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/model"))

import charz  # noqa: E402
import detector_gain  # noqa: E402
import measure  # noqa: E402
import trim_table  # noqa: E402


# phase trims of 0.125 ps a code on their own edges, and a detector of 4e8 V/s
TABLE = [(code, (code - 64) * 0.125e-12, 0.0, 0.0, (code - 64) * 0.125e-12, (code - 64) * 0.125e-12,
          (code - 64) * 0.125e-12) for code in range(128)]
GAINS = {"pd_gain_i": 4e8, "pd_gain_q": 4e8, "pd_gain_s": 4e8, "pd_offset": 0.0, "pd_cmp_offset": 1e-3}


class PhaseBench:
    """trim_table or detector_gain answering at once, recording the corner it was given."""

    def __init__(self, answer):
        self.answer = answer
        self.corners = []

    def characterise(self, corner):
        self.corners.append(corner.name)
        if isinstance(self.answer, Exception):
            raise self.answer
        return self.answer


def phase_benches(monkeypatch, trims, detector):
    monkeypatch.setattr(trim_table, "characterise", trims.characterise)
    monkeypatch.setattr(detector_gain, "characterise", detector.characterise)
    return trims, detector


def table(ohm_at_zero, rspread):
    """Leg resistance falling with the code, conductance linear in it."""
    return 1.0 / (1.0 / (ohm_at_zero * rspread) + np.arange(measure.CODES) * 8e-6)


def fake_decks(monkeypatch, seed, broken=()):
    """Deck functions that answer after a random wait and record the order in which they ran."""
    draw = random.Random(seed)
    waits = {name: draw.uniform(0, 0.03) for name in ("legs", "cap", "channel", "edge", "taps", "latch_tree_mid",
                                                      "comparator")}
    ran = []

    def finish(name):
        time.sleep(waits[name])
        ran.append(name)
        if name in broken:
            raise charz.BenchError(f"{name} failed")

    def sweep_legs(corner, rspread, replicas=False):
        finish("legs")
        legs = {"pu": (table(2400, rspread) * 1.05, table(2400, rspread)),
                "pd": (table(2600, rspread) * 1.06, table(2600, rspread))}
        found = {leg: (cal * 1.001, cal * 0.995) for leg, (cal, _) in legs.items()}
        return legs, found if replicas else None

    def run_block_deck(corner, deck, wanted, name, edit=None):
        finish(name)
        return {figure: 1.0 + index for index, figure in enumerate(wanted)} | (
            {"tree_latency_ps": 997.0, "margin_s0_ps": 12.5} if name == "latch_tree_mid" else {})

    def pad_capacitance(corner, zpu, zpd):
        finish("cap")
        return 4e-15 + zpu * 1e-18

    def channel_step(corner, rsource, cdriver):
        finish("channel")
        grid = np.arange(8) * charz.CHANNEL_DT
        return grid, grid * rsource, grid * cdriver, 0.5, 0.1

    def driver_edge(corner, zpu, zpd):
        finish("edge")
        return [(True, 12e-12, 30e-12 + zpu * 1e-15), (False, 13e-12, 31e-12)]

    for name, function in (("sweep_legs", sweep_legs), ("run_block_deck", run_block_deck),
                           ("pad_capacitance", pad_capacitance), ("channel_step", channel_step),
                           ("driver_edge", driver_edge)):
        monkeypatch.setattr(charz, name, function)
    monkeypatch.setattr(charz, "thevenin_edge", lambda edges, time, near: (15e-12, 2e-12, 12.5e-12))
    phase_benches(monkeypatch, PhaseBench(TABLE), PhaseBench(GAINS))
    return ran


class Corner:
    name = "ss"
    rspread = 1.15
    vdd = 0.665

    def has_cell(self, cell):
        return True


def characterised(monkeypatch, workers, seed, rows=True):
    monkeypatch.setenv("TURA_WORKERS", str(workers))
    fake_decks(monkeypatch, seed)
    result = charz.characterise(Corner(), rows)
    return (list(result.figures.items()), list(result.params.items()), result.notes, result.standins,
            {leg: [table.tolist() for table in tables] for leg, tables in result.legs.items()})


@pytest.mark.parametrize("rows", [True, False])
def test_result_does_not_depend_on_the_workers(monkeypatch, rows):
    serial = characterised(monkeypatch, 1, 0, rows)
    for workers, seed in ((4, 1), (4, 2), (2, 3), (8, 4)):
        assert characterised(monkeypatch, workers, seed, rows) == serial
    assert ("trim_spare_codes" in dict(serial[0])) == rows
    assert ("timing_margin_mid_code_ps" in dict(serial[0])) == rows
    assert "timing_margin_ps" not in dict(serial[0])


def test_lane_step_leaves_out_the_rows_decks(monkeypatch):
    monkeypatch.setenv("TURA_WORKERS", "4")
    ran = fake_decks(monkeypatch, 5)
    charz.characterise(Corner(), rows=False)
    assert sorted(ran) == ["cap", "channel", "comparator", "edge", "legs", "taps"]


@pytest.mark.parametrize("seed", range(4))
def test_first_error_in_the_serial_order_is_raised(monkeypatch, seed):
    monkeypatch.setenv("TURA_WORKERS", "4")
    fake_decks(monkeypatch, seed, broken=("comparator", "taps"))
    with pytest.raises(charz.BenchError, match="taps failed"):
        charz.characterise(Corner())


def test_phase_path_from_its_benches(monkeypatch):
    monkeypatch.setenv("TURA_WORKERS", "2")
    fake_decks(monkeypatch, 7)
    table = [(code, (code - 64) * 0.2e-12, 0.0, 0.0, (code - 64) * 0.2e-12, (code - 64) * 0.1e-12,
              (code - 64) * 0.1e-12) for code in range(128)]
    gains = {"pd_gain_i": 3e8, "pd_gain_q": 3.1e8, "pd_gain_s": 2.9e8, "pd_offset": 2e-4, "pd_cmp_offset": -3e-3}
    benches = phase_benches(monkeypatch, PhaseBench(table), PhaseBench(gains))
    result = charz.characterise(Corner())
    assert result.phase_trim == table
    assert {name: result.params[name] for name in gains} == gains
    assert not any("phase" in text or "pd_gain" in text for text in result.standins)
    assert [bench.corners for bench in benches] == [["ss"], ["ss"]]


def test_phase_path_bench_with_a_bad_answer_fails(monkeypatch):
    monkeypatch.setenv("TURA_WORKERS", "2")
    fake_decks(monkeypatch, 8)
    phase_benches(monkeypatch, PhaseBench([(0, 0, 0, 0, 0, 0, 0)]), PhaseBench(GAINS))
    with pytest.raises(charz.BenchError, match="1 rows"):
        charz.characterise(Corner())


def test_phase_path_bench_that_fails_stops_the_step(monkeypatch):
    monkeypatch.setenv("TURA_WORKERS", "2")
    fake_decks(monkeypatch, 9)
    phase_benches(monkeypatch, PhaseBench(TABLE), PhaseBench(charz.BenchError("detector_gain failed")))
    with pytest.raises(charz.BenchError, match="detector_gain failed"):
        charz.characterise(Corner())


def test_garbled_worker_count_fails(monkeypatch):
    monkeypatch.setenv("TURA_WORKERS", "none")
    with pytest.raises(charz.BenchError, match="TURA_WORKERS"):
        charz.characterise(Corner())
