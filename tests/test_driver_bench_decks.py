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


def test_one_simulated_impedance_for_each_number_of_tap_cells():
    assert driver.SIMULATED == {0: (0, 0), 1: (0, 1), 2: (0, 2), 3: (0, 3), 4: (0, 4), 5: (1, 4),
                                6: (2, 4)}
    assert {pre + post for pre, post in driver.PRESETS} == set(driver.SIMULATED)
    assert all(preset in driver.PRESETS for preset in driver.SIMULATED.values())
    assert driver.PRE_CHECK in driver.PRESETS and driver.POST_CHECK == driver.SIMULATED[3]


def test_pre_and_post_cells_alike_within_the_bounds_in_either_order():
    post = (53.26, 11.75, 6.25e9)
    assert driver.alike((53.30, 11.76, 6.25e9), post) and driver.alike(post, (53.30, 11.76, 6.25e9))
    assert not driver.alike((53.36, 11.75, 6.25e9), post)
    assert not driver.alike(post, (53.36, 11.75, 6.25e9))
    assert not driver.alike((53.26, 11.72, 6.25e9), post)
    assert not driver.alike((float("nan"), 11.75, 6.25e9), post)


def stream_points(lines):
    return {source: points for source, points in
            re.findall(r"^v(s\d) s\d_source 0 pwl\((.*)\)$", "\n".join(lines), re.M)}


def test_held_streams_put_each_tap_on_its_stream():
    # phases held inside slot 1: main passes s1, pre s2 and post s0
    points = stream_points(driver.held_streams(VDD, [(0, 1, 0)]))
    assert points == {"s0": "0 0", "s1": "0 0.7", "s2": "0 0", "s3": "0 0.7"}
    points = stream_points(driver.held_streams(VDD, [(1, 0, 1)]))
    assert points == {"s0": "0 0.7", "s1": "0 0", "s2": "0 0.7", "s3": "0 0"}


def test_held_streams_step_through_the_states():
    states = [driver.STATES[name] for name in driver.STATES]
    points = stream_points(driver.held_streams(VDD, states))
    # main: high, low, high, low, each change after the first hold and then every state hold
    assert points["s1"] == "0 0.7 1200p 0.7 1210p 0 1500p 0 1510p 0.7 1800p 0.7 1810p 0"
    # post: high, low, low, high
    assert points["s0"] == "0 0.7 1200p 0.7 1210p 0 1800p 0 1810p 0.7"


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


def test_preset_impedance_gives_zout_and_the_worst_point():
    frequency = np.array([1e9, 6.25e9])
    zout, loss, at = driver.preset_impedance(frequency, np.array([110.0, 140.0], dtype=complex))
    assert zout == pytest.approx(55.0)
    assert loss == pytest.approx(-20 * np.log10(40 / 240))
    assert at == pytest.approx(6.25e9)


def written_deck(tmp_path, monkeypatch, run):
    decks = {}

    def fake_run(corner, name, text, done_mark=None, may_fail=()):
        decks[name] = text
        raise driver.charz.BenchError("stopped after the deck was written")

    monkeypatch.setattr(driver.charz, "run_deck", fake_run)
    with pytest.raises(driver.charz.BenchError):
        run(corner(tmp_path))
    (name, text), = decks.items()
    return name, text


def groups_of(text):
    return {int(mode): int(cells) for mode, cells in
            re.findall(r"^xgroup(\d) .*cells=(\d+)$", text, re.M)}


def test_impedance_deck_holds_one_state_and_one_analysis(tmp_path, monkeypatch):
    name, text = written_deck(tmp_path, monkeypatch,
                              lambda where: driver.run_impedance(where, 48, 54, 1, 3))
    assert name == "impedance_pre1_post3"
    assert groups_of(text) == {1: 1, 2: 12, 3: 3}
    assert text.count(driver.AC_SWEEP) == 1 and text.count(driver.OPERATING_POINT) == 1
    assert "\nop\n" not in text and ".tran" not in text
    assert "rctl_zpu4 zpu4 ctl_high 1k" in text and "rctl_zpu0 zpu0 0 1k" in text
    assert stream_points(text.splitlines()) == {"s0": "0 0.7", "s1": "0 0.7", "s2": "0 0.7",
                                                "s3": "0 0.7"}


def test_level_deck_runs_the_four_states(tmp_path, monkeypatch):
    name, text = written_deck(tmp_path, monkeypatch, lambda where: driver.run_levels(where, 48, 54, 4))
    assert name == "levels_post4"
    assert groups_of(text) == {2: 12, 3: 4}
    assert re.search(r"^\.tran 1p 2100p 0 5p uic$", text, re.M)
    assert driver.AC_SWEEP not in text


def test_pattern_deck_carries_the_pattern_and_step(tmp_path, monkeypatch):
    name, text = written_deck(tmp_path, monkeypatch, lambda where: driver.run_pattern(where, 48, 54, 2))
    assert name == "pattern_post2"
    assert re.search(r"^\.tran 1p \{1060p\+trim_delay\} 0 3p uic$", text, re.M)
    assert len(re.findall(r"^\+ \) td=\{trim_delay\}$", text, re.M)) == 4
    assert groups_of(text) == {2: 14, 3: 2}
    assert len(re.findall(r"^vs\d s\d_source 0 pwl\($", text, re.M)) == 4


def pattern_deck_run(tmp_path, monkeypatch, printed, delay):
    """run_pattern on a fake deck whose pad carries the pattern 60 ps (clock buffer, mux and driver)
    after the slot starts at the clock buffers' inputs, those `delay` after the bench's."""
    time = np.arange(0, 1.6e-9, 0.25e-12)
    level = np.zeros_like(time)
    for index, bit in enumerate(driver.PATTERN):
        start = driver.bench_streams.ORIGIN + delay + 60e-12 + index * driver.UI
        level = np.where(time >= start, 0.3 if bit else -0.3, level)

    def fake_run(corner, name, text, done_mark=None, may_fail=()):
        folder = tmp_path / name
        folder.mkdir()
        np.savetxt(folder / "pattern.txt", np.column_stack([time, level, time, np.zeros_like(time)]))
        return folder, printed, ""

    monkeypatch.setattr(driver.charz, "run_deck", fake_run)
    return driver.run_pattern(corner(tmp_path), 48, 54, 2)


@pytest.mark.parametrize("delay", [35e-12, 62e-12])
def test_pattern_reading_follows_the_trim_delay(tmp_path, monkeypatch, delay):
    levels = pattern_deck_run(tmp_path, monkeypatch, {"trim_delay_ps": delay * 1e12}, delay)
    assert levels == pytest.approx({"first_one": 0.3, "run_one": 0.3, "first_zero": -0.3, "run_zero": -0.3})


@pytest.mark.parametrize("printed", [{}, {"trim_delay_ps": -1.0}, {"trim_delay_ps": 400.0}])
def test_pattern_deck_without_a_trim_delay_fails(tmp_path, monkeypatch, printed):
    with pytest.raises(driver.charz.BenchError):
        pattern_deck_run(tmp_path, monkeypatch, printed, 50e-12)
