"""The model bench's decks and files, run around behavioural stand-ins with known answers."""
import pathlib
import stat
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/model"))

import charz  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

HEADER = ".param vdd=0.7\n.param rspread=1.0\n.param cspread=1.0\n.param wire_c=0.15f\n.param vt_sigma=0.03\n"
PORTS = ("pre preb main mainb post postb mode0 mode1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 "
         "zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss")


def code_of(prefix):
    return " + ".join(f"{2 ** bit}*u(v({prefix}{bit}) - v(vdd)/2)" for bit in range(7))


# Each leg follows its code and takes 20% more resistance per supply's worth across it, so the
# calibration point (half the supply) reads 1.10 times the base value and the link point 1.05 times.
LEG_STANDIN = f"""
.subckt driver_cell {PORTS}
.param cells=1
bpu vdd padp i = (v(vdd) - v(padp)) / ((1000 - 2*({code_of('zpu')})) * (1 + 0.2*(v(vdd) - v(padp))/v(vdd)))
bpd padn vss i = v(padn) / ((1200 - 3*({code_of('zpd')})) * (1 + 0.2*v(padn)/v(vdd)))
.ends driver_cell
"""

# Replica legs of known resistance; the half finger takes 1 ohm off the pull-up and 1.5 ohm off
# the pull-down.
REPLICA_STANDIN = f"""
.subckt replica_leg code0 code1 code2 code3 code4 code5 code6 half node vdd vss
.param pullup=0
bpu vdd node i = pullup*(v(vdd) - v(node)) / (900 - 2*({code_of('code')}) - u(v(half) - v(vdd)/2))
bpd node vss i = (1 - pullup)*v(node) / (1100 - 3*({code_of('code')}) - 1.5*u(v(half) - v(vdd)/2))
.ends replica_leg
"""

CAP_STANDIN = f"""
.subckt driver_cell {PORTS}
.param cells=1
rpd padp vss {{800/cells}}
cp padp vss {{5f*cells}}
rpu padn vdd {{800/cells}}
cn padn vss {{3f*cells}}
.ends driver_cell
"""

OPEN_STANDIN = f"""
.subckt driver_cell {PORTS}
.param cells=1
cp padp vss {{5f*cells}}
cn padn vss {{3f*cells}}
.ends driver_cell
"""

CHANNEL_STANDIN = """
.subckt channel nearp nearn farp farn vss
rlegp nearp farp 10
rlegn nearn farn 10
cnp nearp vss 200f
cnn nearn vss 200f
cfp farp vss 200f
cfn farn vss 200f
.ends channel
"""


def corner(tmp_path, cells):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(cells)
    return charz.Corner("tt", 0.7, 1.0, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice",
                        tmp_path / "run")


def test_legs_follow_the_code_at_both_bias_points(tmp_path):
    legs, replicas = charz.sweep_legs(corner(tmp_path, LEG_STANDIN), 1.0)
    assert replicas is None
    codes = np.arange(measure.CODES)
    cal, link = legs["pu"]
    assert cal == pytest.approx((1000 - 2 * codes) * 1.10, rel=1e-4)
    assert link == pytest.approx((1000 - 2 * codes) * 1.05, rel=1e-4)
    cal, link = legs["pd"]
    assert cal == pytest.approx((1200 - 3 * codes) * 1.10, rel=1e-4)
    assert link == pytest.approx((1200 - 3 * codes) * 1.05, rel=1e-4)


def test_replicas_with_the_half_finger_off_and_on(tmp_path):
    standin = tmp_path / "replica_standin.sp"
    standin.write_text(REPLICA_STANDIN)
    here = corner(tmp_path, LEG_STANDIN + f'.include "{standin}"\n')
    assert here.has_cell("replica_leg")
    legs, replicas = charz.sweep_legs(here, 1.0, replicas=True)
    codes = np.arange(measure.CODES)
    off, half = replicas["pu"]
    assert off == pytest.approx(900 - 2 * codes, rel=1e-5)
    assert half == pytest.approx(899 - 2 * codes, rel=1e-5)
    off, half = replicas["pd"]
    assert off == pytest.approx(1100 - 3 * codes, rel=1e-5)
    assert half == pytest.approx(1098.5 - 3 * codes, rel=1e-5)
    assert legs["pu"][1] == pytest.approx((1000 - 2 * codes) * 1.05, rel=1e-4)


def test_netlist_without_the_replica_says_so(tmp_path):
    assert not corner(tmp_path, LEG_STANDIN).has_cell("replica_leg")


def test_netlist_that_includes_a_missing_file_fails(tmp_path):
    with pytest.raises(charz.BenchError):
        corner(tmp_path, '.include "nowhere.sp"\n').has_cell("replica_leg")


def test_pad_capacitance_of_one_cell(tmp_path):
    assert charz.pad_capacitance(corner(tmp_path, CAP_STANDIN), 50, 50) == pytest.approx(5e-15, rel=1e-3)


def test_open_pad_fails(tmp_path):
    with pytest.raises(charz.BenchError):
        charz.pad_capacitance(corner(tmp_path, OPEN_STANDIN), 50, 50)


def test_channel_step_settles_to_the_divider(tmp_path, monkeypatch):
    standin = tmp_path / "channel_standin.sp"
    standin.write_text(CHANNEL_STANDIN)
    deck = (ROOT / "benches/model/channel_step.sp").read_text().replace(
        ".include spice/channel.sp", f".include {standin}")
    (tmp_path / "channel_step.sp").write_text(deck)
    monkeypatch.setattr(charz, "HERE", tmp_path)
    time, far, near, far_dc, error = charz.channel_step(corner(tmp_path, ""), 50.0, 50e-15)
    assert far_dc == pytest.approx(100 / (100 + 2 * 50 + 2 * 10), rel=1e-4)
    assert far[-1] == pytest.approx(far_dc, rel=1e-3)
    assert abs(error) < 0.01
    assert time[1] - time[0] == pytest.approx(charz.CHANNEL_DT)
    assert far[0] == pytest.approx(0, abs=1e-6)


def test_deck_that_sets_a_corner_parameter_is_refused(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\n.param vdd=0.8\n.end\n")
    with pytest.raises(charz.BenchError):
        charz.prepare(deck, corner(tmp_path, ""))


def test_deck_with_an_error_fails(tmp_path):
    with pytest.raises(charz.BenchError):
        charz.run_deck(corner(tmp_path, ""), "broken", "broken deck\nr1 a 0 {nothing}\n.tran 1p 10p\n"
                       ".control\nrun\nquit\n.endc\n.end\n")


def test_deck_that_never_reaches_its_mark_fails(tmp_path):
    with pytest.raises(charz.BenchError):
        charz.run_deck(corner(tmp_path, ""), "short", "short deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n"
                       "quit\n.endc\n.end\n", "never_printed")


def test_missing_block_deck_fails(tmp_path):
    with pytest.raises(charz.BenchError, match="missing"):
        charz.run_block_deck(corner(tmp_path, ""), "benches/blocks/absent.sp", ["timing_margin_ps"], "absent")


def test_block_deck_without_the_figures_fails(tmp_path):
    deck = tmp_path / "other.sp"
    deck.write_text("other deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet other_ps = 3\nprint other_ps\n"
                    "quit\n.endc\n.end\n")
    with pytest.raises(charz.BenchError, match="printed no timing_margin_ps"):
        charz.run_block_deck(corner(tmp_path, ""), str(deck), ["timing_margin_ps"], "other")



ENDED_DECK = ("ended deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet first_ps = 3\nprint first_ps\n"
              "* end of the model bench's copy\nlet second_ps = 4\nprint second_ps\nquit\n.endc\n.end\n")


def test_block_deck_ends_at_its_end_line(tmp_path, monkeypatch):
    deck = tmp_path / "ended.sp"
    deck.write_text(ENDED_DECK)
    monkeypatch.setattr(charz, "BLOCK_DECK_ENDS", {str(deck): "* end of the model bench's copy"})
    figures = charz.run_block_deck(corner(tmp_path, ""), str(deck), ["first_ps"], "ended")
    assert figures["first_ps"] == 3
    assert "second_ps" not in figures


def test_block_deck_without_its_end_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "ended.sp"
    deck.write_text(ENDED_DECK.replace("* end of the model bench's copy\n", ""))
    monkeypatch.setattr(charz, "BLOCK_DECK_ENDS", {str(deck): "* end of the model bench's copy"})
    with pytest.raises(charz.BenchError, match="end of the model bench"):
        charz.run_block_deck(corner(tmp_path, ""), str(deck), ["first_ps"], "ended")


def test_each_bench_simulates_a_deck_in_its_own_folder(tmp_path):
    deck = "own deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet level = v(a)\nprint level\nquit\n.endc\n.end\n"
    benches = []
    for name in ("lane", "driver"):
        (tmp_path / name).mkdir()
        benches.append(corner(tmp_path / name, ""))
    found = [charz.run_deck(bench, "legs_1", deck) for bench in benches]
    for bench, (folder, figures, log_text) in zip(benches, found):
        assert folder == bench.folder / "legs_1"
        assert figures == {"level": 1.0}
        assert (folder / "deck.log").read_text(errors="replace") == log_text
        assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "deck.log", "deck.sp"]


# parameter folder

TRIM_STEP = 0.125e-12


def linear_trim_table():
    """Each trim moves its own edge by TRIM_STEP a code and leaves the other edge alone."""
    rows = []
    for code in range(128):
        own = (code - 64) * TRIM_STEP
        rows.append((code, own, 0.0, 0.0, own, own, own))
    return rows


def result_of(rref=816.4):
    result = charz.Result()
    leg = 1.0 / np.linspace(1 / 2000, 1 / 600, measure.CODES)
    result.legs = {"pu": (leg * 1.02, measure.half_finger_estimate(leg * 1.02), leg),
                   "pd": (leg * 1.03, measure.half_finger_estimate(leg * 1.03), leg)}
    result.params = {name: 1e-12 for name in charz.PARAM_ORDER}
    result.params.update(vdd=0.7, ui=40e-12, rref=rref, cmp_trim_bits=7, channel_rsource=50.0,
                         channel_dt=0.5e-12)
    time = np.arange(100) * 0.5e-12
    result.channel = (time, 1 - np.exp(-time / 10e-12))
    result.standins = ["a stand-in for the test"]
    result.phase_trim = linear_trim_table()
    return result


def test_folder_is_written_and_read_back(tmp_path):
    folder = charz.write_folder(tmp_path / "params", result_of(), "tt")
    params = charz.read_params(folder)
    assert params["rref"] == pytest.approx(816.4)
    assert params["cmp_trim_bits"] == 7
    rows = (folder / "leg_pd.txt").read_text().split("\n")
    assert rows[0].split()[0] == "0" and rows[127].split()[0] == "127"
    assert float(rows[127].split()[3]) == pytest.approx(600, rel=1e-5)
    assert "# stand-in: a stand-in for the test" in (folder / "params.txt").read_text()
    step = np.loadtxt(folder / "channel_step.txt")
    assert step.shape == (100, 2) and step[1, 0] == pytest.approx(0.5e-12)


def test_trim_table_is_written_with_its_stand_in_note(tmp_path):
    folder = charz.write_folder(tmp_path / "params", result_of(), "tt")
    lines = (folder / "phase_trim.txt").read_text().splitlines()
    assert lines[1] == "# stand-in: a stand-in for the test"
    rows = [line.split() for line in lines if not line.startswith("#")]
    assert len(rows) == 128 and rows[0][0] == "0" and rows[127][0] == "127"
    assert float(rows[0][1]) == pytest.approx(-64 * TRIM_STEP)
    assert float(rows[127][4]) == pytest.approx(63 * TRIM_STEP)
    assert float(rows[127][2]) == 0


def test_folder_without_a_trim_table_is_not_written(tmp_path):
    result = result_of()
    result.phase_trim = None
    with pytest.raises(charz.BenchError, match="0 rows"):
        charz.write_folder(tmp_path / "params", result, "tt")


def table_with(change):
    rows = [list(row) for row in linear_trim_table()]
    change(rows)
    return rows


def test_trim_table_known_good():
    rows = charz.check_trim_table(linear_trim_table())
    assert rows[64] == (64, 0, 0, 0, 0, 0, 0)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows.pop(), "127 rows"),
    (lambda rows: rows[5].__setitem__(3, "x"), "not a number"),
    (lambda rows: rows[5].__setitem__(0, 6), "row 5"),
    (lambda rows: rows[9].pop(), "row 9"),
    (lambda rows: rows[9].__setitem__(2, float("nan")), "row 9"),
    (lambda rows: rows[64].__setitem__(1, 0.2e-12), "mid code"),
    # each trim's own edge turned the other way, one at a time
    (lambda rows: [row.__setitem__(1, -row[1]) for row in rows], "rise_r"),
    (lambda rows: [row.__setitem__(4, -row[4]) for row in rows], "fall_f"),
    (lambda rows: [row.__setitem__(6, -row[6]) for row in rows], "skew_f"),
])
def test_trim_table_refuses(change, message):
    with pytest.raises(charz.BenchError, match=message):
        charz.check_trim_table(table_with(change))


def test_detector_figures():
    values = {"pd_gain_i": 4e8, "pd_gain_q": 3e8, "pd_gain_s": 5e8, "pd_offset": -1e-3, "pd_cmp_offset": 2e-3}
    assert charz.check_detector(values) == values


@pytest.mark.parametrize("name, value, message", [
    ("pd_gain_q", None, "no pd_gain_q"),
    ("pd_gain_s", -4e8, "not positive"),
    ("pd_offset", float("nan"), "not a number"),
])
def test_detector_figures_refused(name, value, message):
    values = {"pd_gain_i": 4e8, "pd_gain_q": 4e8, "pd_gain_s": 4e8, "pd_offset": 0.0, "pd_cmp_offset": 0.0}
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(charz.BenchError, match=message):
        charz.check_detector(values)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(charz.BenchError):
        charz.read_params(tmp_path)


def test_garbled_or_missing_parameter_fails(tmp_path):
    folder = charz.write_folder(tmp_path / "params", result_of(), "tt")
    text = (folder / "params.txt").read_text()
    (folder / "params.txt").write_text(text.replace("rref 816.4", "rref 8l6.4"))
    with pytest.raises(charz.BenchError):
        charz.read_params(folder)
    (folder / "params.txt").write_text(text.replace("rref 816.4\n", ""))
    with pytest.raises(charz.BenchError):
        charz.read_params(folder)


# the model binary

def fake_model(tmp_path, monkeypatch, output, code=0):
    binary = tmp_path / "fake_model"
    binary.write_text("#!/bin/sh\ncat <<'END'\n" + output + "\nEND\nexit " + str(code) + "\n")
    binary.chmod(binary.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(model, "MODEL_BINARY", binary)
    folder = tmp_path / "params"
    folder.mkdir(exist_ok=True)
    return folder


TRAINING = """cal_failed = 0
zpu_code = 47
zpd_code = 54
trim_code = 64
zout_pu_ohm = 49.9
zout_pd_ohm = 50.2
preset_pre = 1
preset_post = 2
wake_ns = 26.0
bringup_ns = 260.0
duty_i_code = 31
duty_q_code = 97
skew_q_code = 32
pd_trim_code = 60
phase_cal_failed = 0"""


def arguments_model(tmp_path, monkeypatch, output):
    """A model binary that writes its arguments beside itself and prints `output`."""
    binary = tmp_path / "fake_model"
    binary.write_text('#!/bin/sh\necho "$@" > "$(dirname "$0")/arguments"\n'
                      "cat <<'END'\n" + output + "\nEND\n")
    binary.chmod(binary.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(model, "MODEL_BINARY", binary)
    (tmp_path / "params").mkdir(exist_ok=True)
    return tmp_path / "params", lambda: (tmp_path / "arguments").read_text().split()


def test_eye_runs_the_given_phases_and_codes(tmp_path, monkeypatch):
    folder, arguments = arguments_model(tmp_path, monkeypatch, "eye_height_mv = 200\neye_width_ui = 0.9")
    model.eye(folder, 47, 54, 0, 4, 508, (31, 97, 30))
    assert "+phases=ideal" not in arguments()
    assert [word for word in arguments() if word.startswith(("+duty", "+skew"))] == ["+duty_i=31", "+duty_q=97",
                                                                                     "+skew_q=30"]
    model.eye(folder, 47, 54, 0, 4, 508, (63, 65, 64), "ideal")
    assert "+phases=ideal" in arguments()
    assert [word for word in arguments() if word.startswith(("+duty", "+skew"))] == ["+duty_i=63", "+duty_q=65",
                                                                                     "+skew_q=64"]


@pytest.mark.parametrize("codes, phases", [((31, 97), "e1"), ((31, 97, 30), "E1"), ((31, 97, 30), "e2")])
def test_eye_with_garbled_phases_or_codes_fails(tmp_path, monkeypatch, codes, phases):
    folder, _ = arguments_model(tmp_path, monkeypatch, "eye_height_mv = 200\neye_width_ui = 0.9")
    with pytest.raises(charz.BenchError):
        model.eye(folder, 47, 54, 0, 4, 508, codes, phases)


def test_training_takes_the_phase_set(tmp_path, monkeypatch):
    folder, arguments = arguments_model(tmp_path, monkeypatch, TRAINING)
    model.train(folder)
    assert "+mode=wake" in arguments() and "+phases=ideal" not in arguments()
    model.train(folder, "ideal")
    assert "+phases=ideal" in arguments()
    with pytest.raises(charz.BenchError):
        model.train(folder, "e2")


def test_training_figures_are_read(tmp_path, monkeypatch):
    figures = model.train(fake_model(tmp_path, monkeypatch, TRAINING))
    assert figures["zpd_code"] == 54 and figures["zout_pu_ohm"] == pytest.approx(49.9)


@pytest.mark.parametrize("line", ["wake_ns = 26.0", "skew_q_code = 32", "phase_cal_failed = 0"])
def test_training_without_a_figure_fails(tmp_path, monkeypatch, line):
    folder = fake_model(tmp_path, monkeypatch, TRAINING.replace(line, line.split(" = ")[0] + " = x"))
    with pytest.raises(charz.BenchError):
        model.train(folder)


PHASE_CASES = """phase case e1: duty_i 25, duty_q 101, skew_q 24, trim 59, failed 0, slot residuals 0.006 -0.098 -0.054 0.145 ps
phase case q_plus_6: duty_i 63, duty_q 63, skew_q 126, trim 59, failed 1, slot residuals 6.000 -6.000 6.000 -6.000 ps
phase_slot_error_ps = 6.000
phase_cases = 2"""


def test_phase_cases_are_read(tmp_path, monkeypatch):
    lines, worst, count = model.phase_cases(fake_model(tmp_path, monkeypatch, PHASE_CASES))
    assert count == 2 and worst == pytest.approx(6.0)
    assert lines[1].startswith("phase case q_plus_6") and "failed 1" in lines[1]


@pytest.mark.parametrize("replace", [
    ("phase_cases = 2", "phase_cases = 3"),
    ("phase_slot_error_ps = 6.000", "phase_slot_error_ps = high"),
    ("phase_slot_error_ps = 6.000\n", ""),
    ("0.145 ps", "0.145"),
    ("failed 1", "failed yes"),
])
def test_garbled_phase_cases_fail(tmp_path, monkeypatch, replace):
    with pytest.raises(charz.BenchError):
        model.phase_cases(fake_model(tmp_path, monkeypatch, PHASE_CASES.replace(*replace)))


def test_model_that_exits_with_an_error_fails(tmp_path, monkeypatch):
    with pytest.raises(charz.BenchError):
        model.train(fake_model(tmp_path, monkeypatch, TRAINING, code=1))
    with pytest.raises(charz.BenchError):
        model.train(fake_model(tmp_path, monkeypatch, TRAINING + "\n%Error: assertion failed"))


def test_missing_model_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL_BINARY", tmp_path / "nothing")
    with pytest.raises(charz.BenchError):
        model.train(tmp_path)


def sweep_output(points):
    rows = []
    for index in range(points):
        rows += [f"rref_ohm = {800 + index:.2f}", f"cal_failed = {int(index == 3)}", "zpu_code = 47",
                 "zpd_code = 54", "trim_code = 64", f"zout_pu_ohm = {49 + index / 10:.3f}",
                 f"zout_pd_ohm = {51 - index / 10:.3f}"]
    return "\n".join(rows)


def test_rref_sweep_is_read_point_by_point(tmp_path, monkeypatch):
    points = model.sweep_rref(fake_model(tmp_path, monkeypatch, sweep_output(model.SWEEP_POINTS)))
    assert len(points) == model.SWEEP_POINTS
    assert points[5] == pytest.approx((805.0, 49.5, 50.5, 0))
    assert points[3][3] == 1


def test_rref_sweep_with_a_point_missing_fails(tmp_path, monkeypatch):
    folder = fake_model(tmp_path, monkeypatch, sweep_output(model.SWEEP_POINTS - 1))
    with pytest.raises(charz.BenchError):
        model.sweep_rref(folder)


def test_deck_without_its_marker_fails():
    with pytest.raises(charz.BenchError):
        charz.insert("deck\n.end\n", charz.STREAMS_MARK, "vs0 src0 0 0")


MEASURE_DECK = """measure deck
v1 a 0 pulse(0 1 10p 1p 1p 50p 100p)
r1 a 0 1k
.tran 1p 200p
.control
{before}
run
meas tran never when v(a)=5 rise=1
meas tran rises when v(a)=0.5 rise=1
{use}
echo measure_deck_complete
quit
.endc
.end
"""


def test_unused_failed_measure_passes(tmp_path):
    _, figures, _ = charz.run_deck(corner(tmp_path, ""), "unused", MEASURE_DECK.format(before="", use=""),
                                   "measure_deck_complete")
    assert figures["rises"] == pytest.approx(10.5e-12, rel=1e-3)


def test_failed_measure_that_other_lines_use_fails(tmp_path):
    deck = MEASURE_DECK.format(before="let never = 1", use="let later = never*2\nprint later")
    with pytest.raises(charz.BenchError):
        charz.run_deck(corner(tmp_path, ""), "reused", deck, "measure_deck_complete")
    charz.run_deck(corner(tmp_path, ""), "allowed", deck, "measure_deck_complete", may_fail=["never"])


def test_may_fail_is_read_from_the_configuration():
    assert charz.bench_may_fail("benches/blocks/no_such_deck.sp") == []


# latch-tree deck on E1 at two code sets

def test_latch_tree_deck_holds_the_phase_line_once():
    text = (charz.ROOT / charz.LATCH_TREE_DECK).read_text()
    assert text.splitlines().count(charz.LATCH_TREE_PHASE_LINE) == 1


def test_latch_tree_phase_edit_sets_errors_and_codes():
    edit = charz.latch_tree_phases((4e-12, -4e-12, 4e-12), (31, 97, 30))
    text = edit(f"title\n{charz.LATCH_TREE_PHASE_LINE}\n.end\n")
    assert ".param phase_d_i=4e-12 phase_d_q=-4e-12 phase_q=4e-12 duty_i=31 duty_q=97 skew_q=30" in text
    assert charz.LATCH_TREE_PHASE_LINE not in text


@pytest.mark.parametrize("errors, codes", [((4e-12, -4e-12), (31, 97, 30)),
                                           ((4e-12, -4e-12, 4e-12), (31, 128, 30)),
                                           ((4e-12, -4e-12, 4e-12), (31, 97.5, 30))])
def test_latch_tree_phase_edit_refuses_garbled_settings(errors, codes):
    with pytest.raises(charz.BenchError):
        charz.latch_tree_phases(errors, codes)


def test_latch_tree_deck_without_its_phase_line_fails():
    with pytest.raises(charz.BenchError):
        charz.latch_tree_phases((4e-12, -4e-12, 4e-12), (64, 64, 64))("title\n.end\n")


def tree_runs(monkeypatch, margin):
    runs = []

    def fake_tree(corner, codes, name):
        runs.append((codes, name))
        return {"timing_margin_ps": margin, "tree_latency_ps": 700.0, "margin_s0_setup_ps": margin}
    monkeypatch.setattr(charz, "run_latch_tree", fake_tree)
    return runs


TRAINED_CODES = {"duty_i_code": 31.0, "duty_q_code": 97.0, "skew_q_code": 30.0}


@pytest.mark.parametrize("found, mid", [(12.0, 18.0), (18.0, 12.0)])
def test_timing_margin_is_the_worse_of_both_code_sets(monkeypatch, found, mid):
    runs = tree_runs(monkeypatch, found)
    codes, at_codes, margins, worse = model.found_code_margin("corner", TRAINED_CODES, mid)
    assert runs == [((31, 97, 30), "latch_tree_codes")]
    assert codes == (31, 97, 30) and at_codes == found and worse == min(found, mid)
    assert margins == {"codes_margin_s0_setup_ps": found}


def test_mid_codes_are_not_run_twice(monkeypatch):
    runs = tree_runs(monkeypatch, 1.0)
    codes, at_codes, margins, worse = model.found_code_margin(
        "corner", {name: 64.0 for name in TRAINED_CODES}, 15.0)
    assert runs == [] and codes == (64, 64, 64) and at_codes == worse == 15.0 and margins == {}
