"""Checks of the lane bench's own netlist helpers."""
import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_lane():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches/lane/lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load_lane()


def test_grouped_array_holds_sixteen_cells_in_their_modes():
    text = lane.grouped_driver_array()
    groups = re.findall(r"^xgroup(\d) .* mode(\d+) mode(\d+) .*cells=(\d+)$", text, re.M)
    counts = {int(mode): int(cells) for mode, _, _, cells in groups}
    assert counts == {lane.MODE_PRE: lane.PRE_CELLS, lane.MODE_POST: lane.POST_CELLS,
                      lane.MODE_MAIN: lane.CELLS - lane.PRE_CELLS - lane.POST_CELLS}
    # each group takes the mode pins of its first cell, which the static controls set to its mode
    levels, _ = lane.static_controls()
    for mode, low, high, _ in groups:
        assert levels[f"mode{low}"] | (levels[f"mode{high}"] << 1) == int(mode)


def test_cell_without_cells_parameter_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt driver_cell pre preb padp padn vdd vss\nr1 padp vdd 800\n.ends\n")
    with pytest.raises(SystemExit):
        lane.check_grouping(netlist)


def test_cell_with_cells_parameter_is_taken(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt driver_cell pre preb padp padn vdd vss\n.param cells=1\n"
                       "r1 padp vdd {800/cells}\n.ends\n")
    lane.check_grouping(netlist)


def test_missing_cell_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mux_4to1 a b\n.ends\n")
    with pytest.raises(SystemExit):
        lane.check_grouping(netlist)
