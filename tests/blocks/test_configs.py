"""The cell lists and guard rows of the sign-off and crossed-corner configurations."""
import re
import tomllib

import pytest

from harness import ROOT

CONFIGS = ["signoff/tura.toml", "benches/crossed/crossed.toml"]


def config(path):
    return tomllib.loads((ROOT / path).read_text())


def bench_cells(bench):
    cells = bench.get("cell", [])
    return [cells] if isinstance(cells, str) else cells


@pytest.mark.parametrize("path", CONFIGS)
def test_library_cells_have_their_own_netlists(path):
    for cell in config(path)["library"]["cells"]:
        text = (ROOT / "spice" / f"{cell}.sp").read_text()
        assert re.search(rf"^\.subckt {cell} ", text, re.M), cell


@pytest.mark.parametrize("path", CONFIGS)
def test_bench_cells_are_library_cells(path):
    settings = config(path)
    library = set(settings["library"]["cells"])
    for bench in settings["bench"]:
        assert set(bench_cells(bench)) <= library, bench["name"]


@pytest.mark.parametrize("path", CONFIGS)
def test_every_tspc_stage_is_the_lane_divider(path):
    settings = config(path)
    assert "divider_tspc_monitor" not in settings["library"]["cells"]
    monitors = [bench for bench in settings["bench"] if bench["name"].startswith("blk_monitor")]
    assert monitors
    for bench in monitors:
        assert "divider_tspc" in bench_cells(bench)


def test_held_divider_rows_read_both_phase_lengths():
    rows = {row["figure"]: row for row in config("benches/crossed/crossed.toml")["spec"]}
    for bench in ("blk_divider_held", "blk_divider_held_c1"):
        for figure in ("div_x_low_shifted_mv", "div_x_low_shifted_drift_mv"):
            assert rows[f"{bench}.{figure}"]["max"] == 60
        assert rows[f"{bench}.div_held_failures"]["max"] == 0


@pytest.mark.parametrize("path", CONFIGS)
def test_benches_on_phase_buffers_have_the_trim_cell(path):
    settings = config(path)
    decks = 0
    for bench in settings["bench"]:
        if "deck" in bench and re.search(r" phase_buffer$", (ROOT / bench["deck"]).read_text(), re.M):
            decks += 1
            assert "phase_trim" in bench_cells(bench), bench["name"]
    assert decks >= 8


def test_command_benches_on_phase_buffers_have_the_trim_cell():
    benches = {bench["name"]: bench for bench in config("signoff/tura.toml")["bench"]}
    for name in ("lane", "model", "driver", "blk_latch_tree_startup"):
        assert "phase_trim" in bench_cells(benches[name]), name
