"""Checks of the lane bench's own helpers: netlist, model comparison and compared window."""
import importlib.util
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))


def load_lane():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches/lane/lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load_lane()


import synthetic  # noqa: E402
from lane_streams import lane_stream, reset_word  # noqa: E402
from tura import eye, lock  # noqa: E402

SETTING = lane.Setting(zpu=47, zpd=54, pre=1, post=3, source="typed in for the test")


def test_grouped_array_holds_sixteen_cells_in_their_modes():
    text = lane.grouped_driver_array(SETTING)
    groups = re.findall(r"^xgroup(\d) .* mode(\d+) mode(\d+) .*cells=(\d+)$", text, re.M)
    counts = {int(mode): int(cells) for mode, _, _, cells in groups}
    assert counts == {lane.MODE_PRE: 1, lane.MODE_POST: 3, lane.MODE_MAIN: 12}
    # each group takes the mode pins of its first cell, which the static controls set to its mode
    levels, _ = lane.static_controls(SETTING)
    for mode, low, high, _ in groups:
        assert levels[f"mode{low}"] | (levels[f"mode{high}"] << 1) == int(mode)


def test_codes_reach_the_trim_pins():
    levels, _ = lane.static_controls(SETTING)
    assert sum(levels[f"zpu{bit}"] << bit for bit in range(7)) == 47
    assert sum(levels[f"zpd{bit}"] << bit for bit in range(7)) == 54


def test_preset_without_pre_cells_has_no_pre_group():
    text = lane.grouped_driver_array(lane.Setting(40, 50, 0, 2, "typed in for the test"))
    assert f"xgroup{lane.MODE_PRE} " not in text
    assert "cells=14" in text and "cells=2" in text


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


def fake_model(tmp_path, monkeypatch, output):
    binary = tmp_path / "fake_model"
    binary.write_text("#!/bin/sh\ncat <<'END'\n" + output + "\nEND\n")
    binary.chmod(0o755)
    monkeypatch.setattr(lane.model, "MODEL_BINARY", binary)
    folder = tmp_path / "params"
    folder.mkdir()
    return folder


MODEL_EYE = "eye_height_mv = {height}\neye_width_ui = {width}\neye_bits = 1016\neye_errors = 2"


def test_model_comparison_gives_both_errors(tmp_path, monkeypatch):
    folder = fake_model(tmp_path, monkeypatch, MODEL_EYE.format(height=180.0, width=0.6))
    lines = lane.model_comparison(folder, SETTING, PHASES, {"eye_height_mv": 150.0, "eye_width_ui": 0.75})
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["model_height_error_pct"]) == pytest.approx(20.0)
    assert float(figures["model_width_error_pct"]) == pytest.approx(20.0)
    assert float(figures["model_eye_height_mv"]) == pytest.approx(180.0)
    assert figures["model_eye_bits"] == "1016"
    assert figures["model_eye_errors"] == "2"


def test_closed_transistor_eye_gives_no_width_error(tmp_path, monkeypatch):
    folder = fake_model(tmp_path, monkeypatch, MODEL_EYE.format(height=20.0, width=0.2))
    lines = lane.model_comparison(folder, SETTING, PHASES, {"eye_height_mv": -22.0, "eye_width_ui": 0.0})
    names = [line.split(" = ")[0] for line in lines]
    assert "model_width_error_pct" not in names
    assert "model_height_error_pct" in names


@pytest.mark.parametrize("output", ["eye_height_mv = 20.0",
                                    "eye_height_mv = 20.0\neye_width_ui = 0.2\neye_bits = 1016"])
def test_model_eye_without_figures_fails(tmp_path, monkeypatch, output):
    folder = fake_model(tmp_path, monkeypatch, output)
    with pytest.raises(SystemExit):
        lane.model_comparison(folder, SETTING, PHASES, {"eye_height_mv": 150.0, "eye_width_ui": 0.75})


# preset other than the trained one

def test_no_given_preset_keeps_the_trained_setting():
    assert lane.given_preset({}) is None
    assert lane.given_preset({lane.PRESET_VARIABLE: " "}) is None
    assert lane.with_preset(SETTING, None) is SETTING


def test_given_preset_keeps_the_trained_codes():
    preset = lane.given_preset({lane.PRESET_VARIABLE: "0, 3"})
    assert preset == (0, 3)
    setting = lane.with_preset(SETTING, preset)
    assert (setting.zpu, setting.zpd, setting.pre, setting.post) == (47, 54, 0, 3)
    assert lane.PRESET_VARIABLE in setting.source


@pytest.mark.parametrize("text", ["3", "1;3", "a,3", "1,3,0", "4,0", "0,5", "3,4"])
def test_preset_that_is_garbled_or_refused_fails(text):
    with pytest.raises(ValueError):
        lane.given_preset({lane.PRESET_VARIABLE: text})


# compared window

def test_stop_leaves_the_compared_bits_at_the_latest_start_up_phase():
    stop = lane.stop_time()
    nominal = lane.NOMINAL_IDLE_END + (7 + lock.MARGIN) * lane.UI
    for late, expected in ((0, 291), (lane.STARTUP_UI, 259)):
        start = nominal + late * lane.UI
        times, _ = eye.bit_times(lane.UI, start, stop - lane.UI, 0.5)
        assert times.shape[0] == expected


def far_end(path, bits):
    # like a uic run, no sample at 0
    time, value = synthetic.wave(np.where(bits == 1, 0.2, -0.2), np.zeros(bits.size), 12e-12)
    return synthetic.write_wrdata(path, time[1:], value[1:])


def test_window_follows_the_lock(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "ROOT", ROOT)
    bits, last = lane_stream(90, 3, words=6)
    path = far_end(tmp_path / "far.txt", bits)
    figures = lane.find_window(path, bits.size * lane.UI)
    assert figures["lock_ns"] == pytest.approx((last + 7.5) * 0.04, abs=1e-3)
    assert figures["window_start_ns"] == pytest.approx((last + 7 + 16) * 0.04, abs=1e-3)


def test_no_lock_stops_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lane, "ROOT", ROOT)
    path = far_end(tmp_path / "far.txt", np.tile(reset_word(), 20))
    with pytest.raises(SystemExit):
        lane.find_window(path, 640 * lane.UI)
    assert "no lock" in capsys.readouterr().err


# bench phases and phase codes

PHASE_LINE = re.compile(r"^vck(\d+) ck\1_source 0 pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)$")


def crossings(errors):
    """Mid-rail rising and falling times of each bench phase, in ps within the first period."""
    times = {}
    for line in lane.phase_sources(errors):
        match = PHASE_LINE.match(line)
        if match:
            delay, rise, fall, width, period = (float(value) for value in match.groups()[1:])
            assert period == pytest.approx(160e-12) and rise == fall == pytest.approx(10e-12)
            times[int(match[1])] = ((delay + rise / 2) * 1e12, (delay + rise + width + fall / 2) * 1e12)
    assert sorted(times) == [0, 90, 180, 270]
    return times


def slot_widths(times):
    rises = [times[phase][0] for phase in (0, 90, 180, 270)]
    return [b - a for a, b in zip(rises, rises[1:] + [rises[0] + 160])]


@pytest.mark.parametrize("d_i, d_q, q", [(4, -4, 4), (-3, 5, -2)])
def test_phase_errors_give_the_slot_formulas(d_i, d_q, q):
    times = crossings((d_i * 1e-12, d_q * 1e-12, q * 1e-12))
    widths = slot_widths(times)
    assert widths == pytest.approx([40 + q, 40 + d_i - q, 40 + q + d_q - d_i, 40 - q - d_q], abs=1e-6)
    # each pair crosses: ck180 is ck0's complement and ck270 ck90's
    assert times[0][1] - times[0][0] == pytest.approx(80 + d_i, abs=1e-6)
    assert times[90][1] - times[90][0] == pytest.approx(80 + d_q, abs=1e-6)
    assert times[180][0] == pytest.approx(times[0][1], abs=1e-6)
    assert times[180][1] == pytest.approx(times[0][0] + 160, abs=1e-6)
    assert times[270][0] == pytest.approx(times[90][1], abs=1e-6)
    assert times[270][1] == pytest.approx(times[90][0] + 160, abs=1e-6)


def test_e1_is_the_default_set():
    assert lane.phase_set({}) == "e1"
    assert lane.phase_set({lane.PHASES_VARIABLE: " "}) == "e1"
    assert lane.PHASE_ERRORS["e1"] == pytest.approx((4e-12, -4e-12, 4e-12))
    assert slot_widths(crossings(lane.PHASE_ERRORS["e1"])) == pytest.approx([44, 40, 36, 40], abs=1e-6)


def test_ideal_phases_give_40_ps_slots():
    assert lane.phase_set({lane.PHASES_VARIABLE: "ideal"}) == "ideal"
    times = crossings(lane.PHASE_ERRORS["ideal"])
    assert slot_widths(times) == pytest.approx([40] * 4, abs=1e-6)
    assert [times[phase][1] - times[phase][0] for phase in times] == pytest.approx([80] * 4, abs=1e-6)


@pytest.mark.parametrize("text", ["E1", "e2", "ideal phases", "4,-4,4"])
def test_garbled_phase_setting_fails(text):
    with pytest.raises(ValueError):
        lane.phase_set({lane.PHASES_VARIABLE: text})


PHASES = lane.Phases("e1", (31, 97, 30), "typed in for the test")


def test_phase_codes_reach_their_pins():
    levels, lines = lane.static_controls(SETTING, PHASES)
    for name, code in zip(("duty_i", "duty_q", "skew_q"), PHASES.codes):
        assert sum(levels[f"{name}{bit}"] << bit for bit in range(7)) == code
    assert "rctl_duty_q0 duty_q0 ctl_high 1k" in lines and "rctl_skew_q0 skew_q0 0 1k" in lines


def test_found_phase_codes_are_the_default():
    assert lane.given_phase_codes({}) == "found"
    assert lane.given_phase_codes({lane.PHASE_CODES_VARIABLE: "found"}) == "found"
    assert lane.with_phase_codes(PHASES, "found") is PHASES


def test_mid_phase_codes_keep_the_bench_phases():
    assert lane.given_phase_codes({lane.PHASE_CODES_VARIABLE: " mid "}) == "mid"
    phases = lane.with_phase_codes(PHASES, "mid")
    assert phases.codes == (64, 64, 64) and phases.name == "e1"
    assert "31, 97, 30" in phases.source and lane.PHASE_CODES_VARIABLE in phases.source
    levels, _ = lane.static_controls(SETTING, phases)
    assert all(levels[f"{name}6"] == 1 and levels[f"{name}0"] == 0 for name in ("duty_i", "duty_q", "skew_q"))


@pytest.mark.parametrize("text", ["MID", "64", "mid code"])
def test_garbled_phase_codes_setting_fails(text):
    with pytest.raises(ValueError):
        lane.given_phase_codes({lane.PHASE_CODES_VARIABLE: text})


def test_phase_code_out_of_range_fails():
    with pytest.raises(ValueError):
        lane.static_controls(SETTING, lane.Phases("e1", (31, 128, 30), "typed in for the test"))


def test_lane_pins_carry_their_nets(tmp_path):
    """Every port of tx_lane meets the net of the same name in the deck, and each code pin is tied."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt driver_cell pre preb padp padn vdd vss\n.param cells=1\n.ends\n")
    lane.write_deck(tmp_path, tmp_path / "header.sp", netlist, 1e-9, SETTING, PHASES)
    deck = (tmp_path / "lane.sp").read_text().splitlines()
    instance = next(line for line in deck if line.startswith("xlane ")).split()[1:-1]
    text = (ROOT / "spice/tx_lane.sp").read_text()
    ports = re.search(r"^\.subckt tx_lane (.*)$", text, re.M)[1].split()
    assert len(instance) == len(ports)
    renamed = {"vdd": "vdd_tx", "vss": "0"}
    assert instance == [renamed.get(port, port) for port in ports]
    for name in ("duty_i", "duty_q", "skew_q"):
        for bit in range(7):
            assert sum(line.startswith(f"rctl_{name}{bit} {name}{bit} ") for line in deck) == 1
    assert deck[0].endswith("bench phases e1")
    assert sum(bool(PHASE_LINE.match(line)) for line in deck) == 4


def test_model_eye_runs_on_the_same_phases(tmp_path, monkeypatch):
    binary = tmp_path / "fake_model"
    binary.write_text('#!/bin/sh\necho "$@" > "$(dirname "$0")/arguments"\n'
                      + "".join(f"echo {line}\n" for line in MODEL_EYE.format(height=150.0, width=0.75)
                                .splitlines()))
    binary.chmod(0o755)
    monkeypatch.setattr(lane.model, "MODEL_BINARY", binary)
    (tmp_path / "params").mkdir()
    for phases, ideal in ((PHASES, False), (lane.Phases("ideal", (63, 65, 64), "typed in"), True)):
        lane.model_comparison(tmp_path / "params", SETTING, phases,
                              {"eye_height_mv": 150.0, "eye_width_ui": 0.75})
        arguments = (tmp_path / "arguments").read_text().split()
        assert ("+phases=ideal" in arguments) == ideal
        codes = [int(word.split("=")[1]) for word in arguments if word.startswith(("+duty", "+skew"))]
        assert tuple(codes) == phases.codes
