"""Deck runs shared between the benches of one sign-off run."""
import pathlib
import sys
import threading
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/model"))

import charz  # noqa: E402
from tura import deck_cache  # noqa: E402

DECK = """legs deck
.include {header}
.include {netlist}
r1 a 0 1k
.end
"""


def bench_folder(run, bench, point="tt"):
    folder = run / "spec" / bench / point
    folder.mkdir(parents=True)
    return folder


def netlist(folder, heading, cell="r9 x 0 2k"):
    (folder / "cells.spice").write_text(f"* The cells of bench {heading}\n.include \"{folder.parent / 'leaf.sp'}\"\n{cell}\n")
    (folder / "header.spice").write_text("* tt\n.param vdd=0.7\n")
    return DECK.format(header=folder / "header.spice", netlist=folder / "cells.spice")


def test_store_belongs_to_the_sign_off_run(tmp_path):
    assert deck_cache.store_folder(bench_folder(tmp_path / "tura", "lane")) == (tmp_path / "tura/deck_cache").resolve()
    assert deck_cache.store_folder(tmp_path / "by_hand") is None


def test_netlists_that_differ_only_in_comments_share_a_key(tmp_path):
    lane, driver = bench_folder(tmp_path, "lane"), bench_folder(tmp_path, "driver")
    (lane.parent / "leaf.sp").write_text("* leaf\nr2 y 0 1\n")
    (driver.parent / "leaf.sp").write_text("* another leaf\nr2 y 0 1\n")
    assert deck_cache.key(netlist(lane, "lane"), "init", lane) == deck_cache.key(netlist(driver, "driver"), "init", driver)


@pytest.mark.parametrize("change", ["cell", "leaf", "init", "deck"])
def test_any_input_that_differs_gives_another_key(tmp_path, change):
    lane, driver = bench_folder(tmp_path, "lane"), bench_folder(tmp_path, "driver")
    (lane.parent / "leaf.sp").write_text("r2 y 0 1\n")
    (driver.parent / "leaf.sp").write_text("r2 y 0 1.5\n" if change == "leaf" else "r2 y 0 1\n")
    text = netlist(driver, "driver", "r9 x 0 3k" if change == "cell" else "r9 x 0 2k")
    if change == "deck":
        text = text.replace("r1 a 0 1k", "r1 a 0 1.1k")
    assert deck_cache.key(netlist(lane, "lane"), "init", lane) != deck_cache.key(
        text, "init 2" if change == "init" else "init", driver)


def test_missing_include_fails(tmp_path):
    lane = bench_folder(tmp_path, "lane")
    with pytest.raises(deck_cache.CacheError):
        deck_cache.key(netlist(lane, "lane"), "init", lane)


def test_file_that_includes_itself_fails(tmp_path):
    lane = bench_folder(tmp_path, "lane")
    (lane.parent / "leaf.sp").write_text(f".include {lane.parent / 'leaf.sp'}\n")
    with pytest.raises(deck_cache.CacheError):
        deck_cache.key(netlist(lane, "lane"), "init", lane)


class Corner:
    def __init__(self, folder):
        self.folder = folder


def fake_simulator(monkeypatch, fail=False):
    runs = []

    def simulate(folder):
        runs.append(folder)
        time.sleep(0.05)
        (folder / "deck.log").write_text("value = 2\nlegs_run_complete\nngspice-45 done\n")
        (folder / "legs.txt").write_text(f"{len(runs)}\n")
        return 1 if fail else 0

    monkeypatch.setattr(charz, "_simulate", simulate)
    return runs


def shared_benches(tmp_path, names):
    folders = [bench_folder(tmp_path, name) for name in names]
    for folder in folders:
        (folder.parent / "leaf.sp").write_text("r2 y 0 1\n")
    return [(Corner(folder), netlist(folder, folder.parent.name)) for folder in folders]


def test_second_bench_copies_the_first_run(tmp_path, monkeypatch):
    runs = fake_simulator(monkeypatch)
    (lane, lane_deck), (driver, driver_deck) = shared_benches(tmp_path, ["lane", "driver"])
    first = charz.run_deck(lane, "legs_1", lane_deck, "legs_run_complete", shared=True)
    second = charz.run_deck(driver, "legs_1", driver_deck, "legs_run_complete", shared=True)
    assert len(runs) == 1
    assert first[1] == second[1] == {"value": 2.0}
    assert (driver.folder / "legs_1/legs.txt").read_text() == "1\n"
    assert (driver.folder / "legs_1" / deck_cache.SOURCE).read_text().strip() == str(lane.folder / "legs_1")
    assert "spec/driver/tt/cells.spice" in (driver.folder / "legs_1/deck.sp").read_text()


def test_benches_at_once_simulate_a_deck_once(tmp_path, monkeypatch):
    runs = fake_simulator(monkeypatch)
    benches = shared_benches(tmp_path, ["lane", "driver", "model"])
    threads = [threading.Thread(target=charz.run_deck, args=(corner, "edge", deck, "legs_run_complete"),
                                kwargs={"shared": True}) for corner, deck in benches]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(runs) == 1
    assert all((corner.folder / "edge/legs.txt").read_text() == "1\n" for corner, _ in benches)


def test_decks_that_are_not_shared_always_run(tmp_path, monkeypatch):
    runs = fake_simulator(monkeypatch)
    (lane, deck), = shared_benches(tmp_path, ["lane"])
    charz.run_deck(lane, "taps", deck, "legs_run_complete")
    charz.run_deck(lane, "taps", deck, "legs_run_complete")
    assert len(runs) == 2


def test_failed_run_is_not_kept(tmp_path, monkeypatch):
    runs = fake_simulator(monkeypatch, fail=True)
    (lane, lane_deck), (driver, driver_deck) = shared_benches(tmp_path, ["lane", "driver"])
    for corner, deck in ((lane, lane_deck), (driver, driver_deck)):
        with pytest.raises(charz.BenchError, match="exit 1"):
            charz.run_deck(corner, "pad_cap", deck, "legs_run_complete", shared=True)
    assert len(runs) == 2


def test_copied_run_is_checked_as_if_run_here(tmp_path, monkeypatch):
    fake_simulator(monkeypatch)
    (lane, lane_deck), (driver, driver_deck) = shared_benches(tmp_path, ["lane", "driver"])
    charz.run_deck(lane, "legs_1", lane_deck, "legs_run_complete", shared=True)
    with pytest.raises(charz.BenchError, match="did not finish"):
        charz.run_deck(driver, "legs_1", driver_deck, "another_mark", shared=True)
