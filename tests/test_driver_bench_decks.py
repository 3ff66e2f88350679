"""Checks of the driver bench's presets, held tap states and generated decks."""
import importlib.util
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_driver():
    spec = importlib.util.spec_from_file_location("driver_bench", ROOT / "benches/driver/driver.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


driver = load_driver()
VDD = 0.7


def corner(tmp_path):
    return driver.charz.Corner("tt", VDD, 1.0, 1.0, tmp_path / "header.sp", tmp_path / "cells.sp",
                               tmp_path)


def test_presets_follow_the_register_rules():
    assert len(driver.PRESETS) == 19
    assert (0, 0) in driver.PRESETS and (2, 4) in driver.PRESETS and (3, 3) in driver.PRESETS
    assert (3, 4) not in driver.PRESETS and (0, 5) not in driver.PRESETS and (4, 0) not in driver.PRESETS


def test_held_state_puts_each_tap_on_its_stream():
    # phases held inside slot 1: main passes s1, pre s2 and post s0
    lines = driver.state_control("isolated_high", (0, 1, 0), VDD, levels=True, impedance=False)
    held = dict(re.findall(r"^alter (vs\d) dc = (\S+)$", "\n".join(lines), re.M))
    assert held == {"vs0": "0", "vs1": "0.7", "vs2": "0", "vs3": "0.7"}
    lines = driver.state_control("run_low", (1, 0, 1), VDD, levels=True, impedance=False)
    held = dict(re.findall(r"^alter (vs\d) dc = (\S+)$", "\n".join(lines), re.M))
    assert held == {"vs0": "0.7", "vs1": "0", "vs2": "0.7", "vs3": "0"}


def test_held_state_reads_impedance_only_when_asked():
    lines = driver.state_control("run_high", (1, 1, 1), VDD, levels=False, impedance=True)
    assert "op" not in lines and driver.AC_SWEEP in lines
    assert "wrdata run_high.txt zreal zimag" in lines
    lines = driver.state_control("run_low", (0, 0, 0), VDD, levels=True, impedance=False)
    assert "op" in lines and driver.AC_SWEEP not in lines


def printed_state(name, data, pad=0.18, common=0.0):
    printed = {f"{name}_{tap}": VDD if bit else -VDD for tap, bit in zip(("pre", "main", "post"), data)}
    printed.update({f"{name}_pad": pad, f"{name}_common": common})
    return printed


def test_state_check_takes_muxes_on_their_rails():
    driver.check_state(printed_state("run_high", (1, 1, 1)), "run_high", (1, 1, 1), VDD)


@pytest.mark.parametrize("change", [{"isolated_high_main": -VDD}, {"isolated_high_post": 0.5},
                                    {"isolated_high_common": 0.1}])
def test_state_check_refuses_wrong_mux_levels_and_undriven_pads(change):
    printed = printed_state("isolated_high", (0, 1, 0))
    printed.update(change)
    with pytest.raises(driver.charz.BenchError):
        driver.check_state(printed, "isolated_high", (0, 1, 0), VDD)


@pytest.mark.parametrize("missing", ["run_low_pre", "run_low_pad", "run_low_common"])
def test_state_check_refuses_a_missing_level(missing):
    printed = printed_state("run_low", (0, 0, 0))
    del printed[missing]
    with pytest.raises(driver.charz.BenchError):
        driver.check_state(printed, "run_low", (0, 0, 0), VDD)


def test_preset_impedance_takes_the_worse_state_in_either_order():
    frequency = np.array([1e9, 6.25e9])
    good = (frequency, np.array([100.0, 98.0], dtype=complex))
    bad = (frequency, np.array([110.0, 140.0], dtype=complex))
    for order in ((good, bad), (bad, good)):
        impedance = dict(zip(("run_high", "isolated_high"), order))
        zout, loss, at, state = driver.preset_impedance(impedance)
        assert state == ("isolated_high" if order[1] is bad else "run_high")
        assert loss == pytest.approx(-20 * np.log10(40 / 240))
        assert at == pytest.approx(6.25e9)
        assert zout[state] == pytest.approx(55.0)


def test_held_deck_groups_cells_and_sweeps(tmp_path, monkeypatch):
    decks = {}

    def fake_run(corner, name, text, done_mark=None, may_fail=()):
        decks[name] = text
        raise driver.charz.BenchError("stopped after the deck was written")

    monkeypatch.setattr(driver.charz, "run_deck", fake_run)
    with pytest.raises(driver.charz.BenchError):
        driver.run_held(corner(tmp_path), 48, 54, 1, 3, levels=False)
    text = decks["held_pre1_post3"]
    groups = {int(mode): int(cells) for mode, cells in
              re.findall(r"^xgroup(\d) .*cells=(\d+)$", text, re.M)}
    assert groups == {1: 1, 2: 12, 3: 3}
    assert text.count(driver.AC_SWEEP) == 2 and "\nop\n" not in text
    assert "rctl_zpu4 zpu4 ctl_high 1k" in text and "rctl_zpu0 zpu0 0 1k" in text


def test_pattern_deck_carries_the_pattern_and_step(tmp_path, monkeypatch):
    decks = {}

    def fake_run(corner, name, text, done_mark=None, may_fail=()):
        decks[name] = text
        raise driver.charz.BenchError("stopped after the deck was written")

    monkeypatch.setattr(driver.charz, "run_deck", fake_run)
    with pytest.raises(driver.charz.BenchError):
        driver.run_pattern(corner(tmp_path), 48, 54, 2)
    text = decks["pattern_post2"]
    assert re.search(r"^\.tran 1p 1060p 0 2p uic$", text, re.M)
    assert re.search(r"^xgroup3 .*cells=2$", text, re.M) and "xgroup1 " not in text
    assert len(re.findall(r"^vs\d s\d_source 0 pwl\($", text, re.M)) == 4
