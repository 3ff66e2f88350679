"""The model's trim table: known shifts from synthetic phase nets, and the phase_trim.txt format."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/model"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import charz  # noqa: E402
import trim_table  # noqa: E402
import trim_waves as cases  # noqa: E402
from tura import trim_sweep  # noqa: E402


@pytest.fixture(scope="module")
def table():
    time, sources, phases, _ = cases.waves()
    return trim_sweep.trim_table(trim_sweep.trim_shifts(time, sources, phases, cases.VDD))


def test_known_shifts(table):
    # each trim moves its own edges 0.1 ps a code and the other edge 0.01 ps a code
    code, rise_r, rise_f, fall_r, fall_f, skew_r, skew_f = table[0]
    assert code == 0
    assert rise_r == pytest.approx(-6.4e-12, abs=5e-15)
    assert rise_f == pytest.approx(-0.64e-12, abs=5e-15)
    assert fall_r == pytest.approx(-0.64e-12, abs=5e-15)
    assert fall_f == pytest.approx(-6.4e-12, abs=5e-15)
    assert skew_r == pytest.approx(-6.4e-12, abs=5e-15)
    assert skew_f == pytest.approx(-6.4e-12, abs=5e-15)
    assert table[127][1] == pytest.approx(6.3e-12, abs=5e-15)
    assert all(value == 0 for value in table[trim_sweep.MID][1:])


def test_skew_halves_meet_at_mid_code(table):
    # codes below mid come from k180 and the rest from k270, on the same line through 0
    steps = [table[code + 1][5] - table[code][5] for code in range(127)]
    assert min(steps) == pytest.approx(0.1e-12, abs=5e-15)
    assert max(steps) == pytest.approx(0.1e-12, abs=5e-15)


def test_unequal_trims_stay_in_their_columns():
    shifts = cases.delays(rise=lambda code: cases.linear(code, 0.2e-12))
    time, sources, phases, _ = cases.waves(shifts)
    rows = trim_sweep.trim_table(trim_sweep.trim_shifts(time, sources, phases, cases.VDD))
    assert rows[0][1] == pytest.approx(-12.8e-12, abs=5e-15)
    assert rows[0][4] == pytest.approx(-6.4e-12, abs=5e-15)


def test_write_then_read(tmp_path, table):
    path = tmp_path / "phase_trim.txt"
    trim_table.write_table(path, table)
    lines = path.read_text().splitlines()
    assert len(lines) == 128
    assert lines[0].split()[0] == "0"
    read = trim_table.read_table(path)
    for written, back in zip(table, read):
        assert back[0] == written[0]
        assert back[1:] == pytest.approx(written[1:], rel=1e-5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(charz.BenchError, match="cannot read"):
        trim_table.read_table(tmp_path / "phase_trim.txt")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines[:5] + lines[6:] + [lines[5]],
    lambda lines: lines[:3] + ["3 1e-12 2e-12 x 0 0 0"] + lines[4:],
    lambda lines: lines[:3] + ["3 1e-12 2e-12 0 0 0"] + lines[4:],
    lambda lines: lines[:3] + ["3 1e-12 2e-12 nan 0 0 0"] + lines[4:],
    lambda lines: lines[:3] + ["3 1e-12 2e-12 1e-6 0 0 0"] + lines[4:],
])
def test_garbled_file_fails(tmp_path, table, edit):
    path = tmp_path / "phase_trim.txt"
    trim_table.write_table(path, table)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(charz.BenchError):
        trim_table.read_table(path)


def test_short_table_is_not_written(tmp_path, table):
    with pytest.raises(charz.BenchError):
        trim_table.write_table(tmp_path / "phase_trim.txt", table[:-1])


def test_netlist_without_the_trim_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt clock_buffer in out vdd vss\n.ends\n")
    corner = charz.Corner("tt", 0.7, 1.0, 1.0, tmp_path / "header.sp", netlist, tmp_path)
    with pytest.raises(charz.BenchError, match="phase_trim"):
        trim_table.characterise(corner)


def test_model_table_runs_the_block_deck_at_its_own_step():
    text = trim_table.DECK.read_text()
    deck = trim_table.coarser(text)
    assert ".tran 1p 22380p 0 1p uic" in text and ".tran 1p 22380p 0 1p uic" not in deck
    assert ".tran 1p 22380p 0 2p uic" in deck
    assert deck.replace(".tran 1p 22380p 0 2p uic", "") == text.replace(".tran 1p 22380p 0 1p uic", "")
    assert trim_table.MODEL_STEP > trim_sweep.STEP


@pytest.mark.parametrize("edit", ["none", "two"])
def test_deck_without_one_transient_fails(edit):
    text = trim_table.DECK.read_text()
    line = ".tran 1p 22380p 0 1p uic"
    text = text.replace(line, "") if edit == "none" else text.replace(line, line + "\n" + line)
    with pytest.raises(charz.BenchError, match="transient"):
        trim_table.coarser(text)
