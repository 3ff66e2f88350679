"""Known-answer checks of the phasecal bench: bench phases, mismatch lines, decks, the logic's
lines, the comparator decisions and the model's phase cases."""
import pathlib
import re
import statistics
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/phasecal"))

import phasecal  # noqa: E402
import charz  # noqa: E402
from comparator_mismatch import threshold_shifts  # noqa: E402

PS = 1e-12
SUPPLY = 0.665
SIGMA = 0.03


# bench phases

def crossings(case):
    """(rise, fall) mid-rail crossing of each line in ps, from the pulse lines that the deck gets."""
    found = {}
    for line in phasecal.phase_sources(case):
        match = re.match(r"^vck(\d+) \S+ 0 pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)$", line)
        if match:
            delay, rise, fall, width, period = (float(match[index]) for index in range(2, 7))
            assert rise == fall == 10 * PS and period == 160 * PS
            found[int(match[1])] = ((delay + rise / 2) / PS, (delay + rise + width + fall / 2) / PS)
    return found


def test_e1_pulses_carry_the_error_model():
    edges = crossings(phasecal.E1)
    origin = edges[0][0]
    relative = {line: (rise - origin, fall - origin) for line, (rise, fall) in edges.items()}
    # k0 high 84 ps, k180 its complement, the Q pair 4 ps late with k90 high 76 ps
    assert relative[0] == pytest.approx((0, 84))
    assert relative[180] == pytest.approx((84, 160))
    assert relative[90] == pytest.approx((44, 120))
    assert relative[270] == pytest.approx((120, 204))


def test_every_line_sits_behind_50_ohm():
    lines = phasecal.phase_sources(phasecal.E1)
    for phase in (0, 90, 180, 270):
        assert f"rck{phase} ck{phase}_source ck{phase} 50" in lines


def test_common_rise_and_fall_difference_and_a_late_line():
    ideal = crossings(phasecal.Case("ideal"))
    common = crossings(phasecal.Case("common", rise_fall=2 * PS))
    late = crossings(phasecal.Case("late", late_line=2, late=3 * PS))
    for line in (0, 90, 180, 270):
        assert common[line][0] == pytest.approx(ideal[line][0] - 1)
        assert common[line][1] == pytest.approx(ideal[line][1] + 1)
        shift = 3 if line == 180 else 0
        assert late[line][0] == pytest.approx(ideal[line][0] + shift)
        assert late[line][1] == pytest.approx(ideal[line][1] + shift)


def test_a_line_high_for_less_than_its_edges_is_refused():
    with pytest.raises(phasecal.PhasecalError):
        phasecal.phase_sources(phasecal.Case("narrow", d_i=-75 * PS))


# mismatch

NETLIST = """* two levels of subcircuits, one fin count from a parameter
.subckt stage in out vdd vss slow=3
Nn out in vss vss nmos_rvt l=20n nfin={slow} $ sized by the parent
Np out in vdd vdd pmos_rvt l=20n nfin=4
.ends stage
.subckt phase_buffer in out vdd vss
xa in mid vdd vss stage
xb mid out vdd vss stage slow=12
.ends phase_buffer
.subckt phase_detector k0 k90 k180 k270 vdd vss
Nd1 a k0 vss vss nmos_slvt l=20n nfin=1
+ asej=1
Nd2 b k90 vss vss nmos_slvt l=20n nfin=9
.ends phase_detector
.subckt comparator_strongarm inp inn vdd vss
Nc1 a inp vss vss nmos_slvt l=20n nfin=4
Nc2 b inn vss vss nmos_slvt l=20n nfin=16
.ends comparator_strongarm
"""


def shifts(lines):
    found = {}
    for line in lines:
        match = re.fullmatch(r"alter @n\.(\S+)\[delvtrand\] = (\S+)", line)
        assert match, line
        found[match[1]] = float(match[2])
    return found


def test_mismatch_reaches_every_device_with_its_own_fins():
    found = shifts(phasecal.mismatch_lines(NETLIST, SIGMA))
    buffers = [f"{buffer}.{stage}.{device}" for buffer in phasecal.BUFFERS for stage in ("xa", "xb")
               for device in ("nn", "np")]
    assert sorted(found) == sorted(buffers + ["xdetector.nd1", "xdetector.nd2", "xcmp.nc1", "xcmp.nc2"])
    devices = phasecal.flat_devices(phasecal.subcircuits(NETLIST), "phase_buffer", "xbuf0")
    assert devices == [("xbuf0.xa.nn", 3), ("xbuf0.xa.np", 4), ("xbuf0.xb.nn", 12), ("xbuf0.xb.np", 4)]


def test_comparator_draws_are_those_of_the_comparator_mismatch_bench():
    found = shifts(phasecal.mismatch_lines(NETLIST, SIGMA, seed=3))
    expected = threshold_shifts(3, [("nc1", 4), ("nc2", 16)], SIGMA)
    assert [found["xcmp.nc1"], found["xcmp.nc2"]] == pytest.approx([shift for _, shift in expected], rel=1e-5)


def test_draws_follow_vt_sigma_over_root_fins():
    one_fin = "\n".join(f"Nd{index} a k0 vss vss nmos_slvt l=20n nfin=1" for index in range(800))
    four_fins = "\n".join(f"Nd{index} a k0 vss vss nmos_slvt l=20n nfin=4" for index in range(800))
    spread = {}
    for fins, body in ((1, one_fin), (4, four_fins)):
        netlist = NETLIST.replace("Nd1 a k0 vss vss nmos_slvt l=20n nfin=1\n+ asej=1\nNd2 b k90 vss vss "
                                  "nmos_slvt l=20n nfin=9", body)
        found = shifts(phasecal.mismatch_lines(netlist, SIGMA))
        spread[fins] = statistics.pstdev(value for name, value in found.items() if name.startswith("xdetector"))
    assert spread[1] == pytest.approx(SIGMA, rel=0.1)
    assert spread[4] == pytest.approx(SIGMA / 2, rel=0.1)


def test_same_seed_same_draws_and_another_seed_others():
    assert phasecal.mismatch_lines(NETLIST, SIGMA) == phasecal.mismatch_lines(NETLIST, SIGMA)
    assert phasecal.mismatch_lines(NETLIST, SIGMA, seed=2) != phasecal.mismatch_lines(NETLIST, SIGMA)


@pytest.mark.parametrize("netlist", [NETLIST.replace("nfin=9", "w=90n"), NETLIST.replace("nfin=4\n", "nfin={wide}\n"),
                                     NETLIST.replace(".subckt comparator_strongarm", ".subckt other")])
def test_unreadable_netlist_fails(netlist):
    with pytest.raises(phasecal.PhasecalError):
        phasecal.mismatch_lines(netlist, SIGMA)


# decks

@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.param vdd=0.665\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return charz.Corner("ss", SUPPLY, 1.15, 1.1, header, netlist, tmp_path)


def test_loop_deck_has_e1_mismatch_logic_and_its_step(corner):
    mismatch = phasecal.mismatch_lines(NETLIST, SIGMA)
    text = phasecal.loop_deck(corner, phasecal.E1, mismatch)
    assert text.splitlines()[0].startswith("phasecal bench")
    assert f".include {corner.header}" in text and f".include {corner.netlist}" in text
    for line in phasecal.phase_sources(phasecal.E1) + mismatch:
        assert line in text
    assert 'simulation="./tura_phasecal_cosim.so"' in text
    assert "rise_delay=2p fall_delay=2p" in text and "t_rise=5p t_fall=5p" in text and "delay=5p" in text
    assert "in_low={vdd/2} in_high={vdd/2}" in text
    assert "option xtrtol=7" in text
    assert re.search(r"^tran 1p \S+ 0 2e-12 uic$", text, re.M)
    assert "xret0 0 k180_late s0 vtree 0 retime_flop" in text and "latch_tree\n" not in text
    assert "added here by the phasecal bench" not in text


def test_reference_deck_runs_at_1_ps_trtol_1_and_the_whole_latch_tree(corner):
    text = phasecal.loop_deck(corner, phasecal.E1, [], reference=True)
    assert re.search(r"^tran 1p \S+ 0 1e-12 uic$", text, re.M)
    assert "xtrtol" not in text
    assert re.search(r"^xtree 0 vbench 0 vbench .* latch_tree$", text, re.M)
    assert "* no mismatch" in text


def test_slot_deck_holds_the_codes_at_rest(corner):
    codes = {"duty_i": 37, "duty_q": 90, "skew_q": 64, "trim": 1}
    text = phasecal.slot_deck(corner, phasecal.E1, [], codes)
    assert "d_cosim" not in text
    # 37 = 0100101, bit 0 first
    for bit, level in enumerate("1010010"):
        assert f"vl_duty_i{bit} l_duty_i{bit} 0 {{{'vdd' if level == '1' else 0}}}" in text
    assert "vl_skew_q6 l_skew_q6 0 {vdd}" in text and "vl_skew_q0 l_skew_q0 0 {0}" in text
    assert "vl_trim0 l_trim0 0 {vdd}" in text and "vl_trim1 l_trim1 0 {0}" in text
    assert "vl_sel0 l_sel0 0 {vdd}" in text and "vl_sel1 l_sel1 0 {vdd}" in text
    assert "vl_window l_window 0 {0}" in text and "vl_cmpck l_cmpck 0 {0}" in text
    assert re.search(r"^tran 1p \S+ 0 1e-12 uic$", text, re.M)


def test_cosimulation_vector_is_msb_first():
    assert phasecal.COSIM_OUTPUTS[:7] == [f"skew_q{bit}" for bit in range(6, -1, -1)]
    assert phasecal.COSIM_OUTPUTS[21:28] == [f"trim{bit}" for bit in range(6, -1, -1)]
    assert phasecal.COSIM_OUTPUTS[28:] == ["sel1", "sel0", "window", "cmpck"]
    assert len(phasecal.COSIM_OUTPUTS) == 32


# the logic's lines

LOGIC = {"done": 1, "failed": 0, "timeout": 0, "trim": 70, "duty_i": 37, "duty_q": 90, "skew_q": 41,
         "words": 72}


def loop_log(logic=None, pins=None, ended=1, drop=(), replace=None, supply=SUPPLY):
    printed = {**LOGIC, **(logic or {})}
    carried = {name: printed[name] for name in phasecal.CODE_NAMES}
    carried.update(pins or {})
    lines = ["Reference value :  1.0e-09\rReference value :  2.0e-09\rphase_logic_done = %d" % printed["done"]]
    lines += [f"phase_logic_{name} = {printed[name]}" for name in phasecal.LOGIC_VALUES if name != "done"]
    lines += [f"phasecal_loop_ended = {ended}", "phasecal_end_time = 1.0184E-07", f"phasecal_supply = {supply}"]
    for name in phasecal.CODE_NAMES:
        lines += [f"phasecal_level_{name}{bit} = {supply if carried[name] >> bit & 1 else 3e-6}"
                  for bit in range(7)]
    lines += ["Total analysis time (seconds) = 1234.5", phasecal.LOOP_DONE]
    text = "\n".join(line for line in lines if not line.startswith(tuple(drop)) or not drop)
    return text.replace(*replace) if replace else text


def test_known_log_gives_the_printed_codes():
    loop = phasecal.read_loop(loop_log())
    assert loop.codes == {"duty_i": 37, "duty_q": 90, "skew_q": 41, "trim": 70}
    assert (loop.failed, loop.timeout, loop.words) == (False, False, 72)
    assert phasecal.analysis_seconds(loop_log()) == 1234.5


def test_a_failed_calibration_is_read_not_refused():
    loop = phasecal.read_loop(loop_log(logic={"failed": 1, "duty_i": 64, "duty_q": 64, "skew_q": 64}))
    assert loop.failed and loop.codes["duty_i"] == 64


@pytest.mark.parametrize("drop", ["phase_logic_skew_q", "phase_logic_words", "phasecal_level_duty_q3",
                                  "phasecal_supply", "phasecal_loop_ended", phasecal.LOOP_DONE])
def test_missing_line_fails(drop):
    with pytest.raises(phasecal.PhasecalError):
        phasecal.read_loop(loop_log(drop=(drop,)))


@pytest.mark.parametrize("replace", [("phase_logic_duty_i = 37", "phase_logic_duty_i = x7"),
                                     ("phase_logic_duty_i = 37", "phase_logic_duty_i = 37.5"),
                                     ("phase_logic_failed = 0", "phase_logic_failed = 2"),
                                     ("phase_logic_done = 1", "phase_logic_done = 0"),
                                     ("phasecal_supply = 0.665", "phasecal_supply = nan")])
def test_garbled_value_fails(replace):
    with pytest.raises(phasecal.PhasecalError):
        phasecal.read_loop(loop_log(replace=replace))


def test_run_that_stopped_before_the_window_went_idle_fails():
    with pytest.raises(phasecal.PhasecalError, match="still in use"):
        phasecal.read_loop(loop_log(ended=0))


@pytest.mark.parametrize("pins", [{"duty_i": 36}, {"duty_q": 91}, {"skew_q": 41 ^ 64}, {"trim": 71}])
def test_pins_that_differ_from_the_logic_fail(pins):
    with pytest.raises(phasecal.PhasecalError, match="pins carry"):
        phasecal.read_loop(loop_log(pins=pins))


def test_duty_codes_are_not_swapped():
    loop = phasecal.read_loop(loop_log(logic={"duty_i": 90, "duty_q": 37}))
    assert (loop.codes["duty_i"], loop.codes["duty_q"]) == (90, 37)


def test_pin_between_the_rails_fails():
    with pytest.raises(phasecal.PhasecalError, match="between the rails"):
        phasecal.read_loop(loop_log(replace=("phasecal_level_trim6 = 0.665", "phasecal_level_trim6 = 0.3")))


def slot_log(codes, end_time=phasecal.SLOT_STOP):
    lines = [f"phasecal_end_time = {end_time:.6e}", f"phasecal_supply = {SUPPLY}"]
    for name in phasecal.CODE_NAMES:
        lines += [f"phasecal_level_{name}{bit} = {SUPPLY if codes[name] >> bit & 1 else 0}" for bit in range(7)]
    return "\n".join(lines + [phasecal.SLOTS_DONE])


def test_slot_run_must_finish_on_its_codes():
    codes = {"duty_i": 37, "duty_q": 90, "skew_q": 41, "trim": 70}
    phasecal.read_slot_run(slot_log(codes), codes)
    with pytest.raises(phasecal.PhasecalError, match="stopped"):
        phasecal.read_slot_run(slot_log(codes, end_time=phasecal.SLOT_STOP / 2), codes)
    with pytest.raises(phasecal.PhasecalError, match="pins carry"):
        phasecal.read_slot_run(slot_log({**codes, "skew_q": 40}), codes)
    with pytest.raises(phasecal.PhasecalError, match="did not finish"):
        phasecal.read_slot_run(slot_log(codes).replace(phasecal.SLOTS_DONE, ""), codes)


# comparator decisions

def decision_waves(selects, decisions, rail=SUPPLY, bad=None):
    """Three samples a comparison: clock high with the decision held, then the clock falling."""
    time, columns = [], {name: [] for name in ("l_cmpck", "decp", "decn", "sel0", "sel1")}
    for index, (select, decision) in enumerate(zip(selects, decisions)):
        for step, clock in enumerate((0.0, rail, 0.0)):
            time.append((3 * index + step) * 1e-10)
            columns["l_cmpck"].append(clock)
            high = rail if decision else 0.0
            columns["decp"].append(high if step else rail)
            columns["decn"].append((rail - high) if step else rail)
            columns["sel0"].append(rail * (select & 1))
            columns["sel1"].append(rail * (select >> 1))
    if bad is not None:
        columns["decn"][3 * bad + 1] = rail / 2
    return np.array(time), {name: np.array(values) for name, values in columns.items()}


def test_decisions_are_read_where_the_clock_falls():
    selects = [3, 3, 0, 0, 0, 2]
    taken = [0, 1, 1, 0, 0, 1]
    time, waves = decision_waves(selects, taken)
    found = phasecal.decisions(time, waves, SUPPLY)
    assert found == list(zip(selects, taken))
    assert phasecal.decision_text(found) == "3:01 0:100 2:1"


def test_a_comparator_output_between_the_rails_fails():
    time, waves = decision_waves([3, 3], [0, 1], bad=1)
    with pytest.raises(phasecal.PhasecalError, match="comparator outputs"):
        phasecal.decisions(time, waves, SUPPLY)


# the model's phase cases

def test_model_cases_are_read_from_the_model_bench():
    cases = {case.name: case for case in phasecal.model_cases()}
    assert len(cases) >= 8
    assert cases["e1"] == phasecal.Case("e1", 4 * PS, -4 * PS, 4 * PS)
    assert cases["d_i_minus_6"].d_i == pytest.approx(-6 * PS)
    assert cases["k180_late_3"].late_line == 2 and cases["k180_late_3"].late == pytest.approx(3 * PS)
    assert cases["rise_fall_2"].rise_fall == pytest.approx(2 * PS)
    mismatch = [case for case in cases.values() if case.mismatch]
    assert [case.name for case in mismatch] == ["mismatch_seed"]
    assert (mismatch[0].d_i, mismatch[0].d_q, mismatch[0].q) == (phasecal.E1.d_i, phasecal.E1.d_q, phasecal.E1.q)


@pytest.mark.parametrize("case", ["""    cases.push_back('{"bad", 6e-12, 0.0, 0.0, 0.0, -1, 0.0});""",
                                  """    cases.push_back('{"bad", 6e-1x, 0.0, 0.0, 0.0, -1, 0.0, 0});""",
                                  """    cases.push_back('{"bad", 6e-12, 0.0, 0.0, 0.0, 5, 0.0, 0});"""])
def test_unreadable_model_case_fails(tmp_path, case):
    bench = tmp_path / "tb.sv"
    bench.write_text(f"""    cases.push_back('{{"good", 0.0, 0.0, 6e-12, 0.0, -1, 0.0, 0}});\n{case}\n""")
    with pytest.raises(phasecal.PhasecalError):
        phasecal.model_cases(bench)


def test_no_model_cases_fails(tmp_path):
    bench = tmp_path / "tb.sv"
    bench.write_text("module tb; endmodule\n")
    with pytest.raises(phasecal.PhasecalError):
        phasecal.model_cases(bench)
    with pytest.raises(phasecal.PhasecalError):
        phasecal.model_cases(tmp_path / "missing.sv")


# slot widths

def slot_waves(path, d_i=0.0, q=0.0, drift=0.0):
    """k0 to k270 from the phase origin to the slot run's stop, with linear 10 ps edges. From the
    middle of the run on, k0 falls `drift` later."""
    period, edge = 160 * PS, 10 * PS
    time = np.arange(0, phasecal.SLOT_STOP + period, 0.5 * PS)
    middle = phasecal.SLOT_SETTLE + phasecal.SLOT_PERIODS / 2 * period
    columns = []
    for line in range(4):
        rise = np.arange(-2, 40) * period + line * period / 4 + (q if line % 2 else 0.0)
        fall = rise + period / 2
        if line == 0:
            fall = fall + d_i + np.where(fall > middle, drift, 0.0)
        if line == 2:
            rise = rise + d_i
        level = np.zeros_like(time)
        for up, down in zip(rise, fall):
            level += np.clip((time - up) / edge + 0.5, 0, 1) - np.clip((time - down) / edge + 0.5, 0, 1)
        columns.append(SUPPLY * level)
    np.savetxt(path, np.column_stack([time, *columns]), fmt="%.9e")
    return path


def test_slots_are_read_over_the_settled_periods(tmp_path):
    slots = phasecal.read_slots(slot_waves(tmp_path / "waves.txt", d_i=4 * PS, q=-2 * PS))
    # w0 = 40 + q, w1 = 40 + d_I - q, w2 = 40 + q - d_I, w3 = 40 - q
    assert slots.result.widths / PS == pytest.approx([38, 46, 34, 42], abs=0.02)
    assert slots.result.worst_error / PS == pytest.approx(6, abs=0.02)
    assert slots.result.periods >= phasecal.SLOT_PERIODS
    assert slots.drift < 0.01 * PS


def test_slots_that_still_move_fail(tmp_path):
    with pytest.raises(phasecal.PhasecalError, match="moved"):
        phasecal.read_slots(slot_waves(tmp_path / "waves.txt", drift=0.3 * PS))


def test_missing_slot_waveform_fails(tmp_path):
    with pytest.raises(phasecal.MeasurementError):
        phasecal.read_slots(tmp_path / "none.txt")


# step limit

def fake_runs(monkeypatch, outcomes):
    """charz.run_deck stand-in: each call takes the next outcome, an error text or a log."""
    calls = []

    def run_deck(corner, name, text, done_mark=None):
        calls.append((name, re.search(r"^tran 1p \S+ 0 (\S+) uic$", text, re.M)[1]))
        outcome = outcomes[len(calls) - 1]
        if outcome.startswith("ngspice failed"):
            raise charz.BenchError(outcome)
        return corner.folder / name, {}, outcome

    monkeypatch.setattr(charz, "run_deck", run_deck)
    monkeypatch.setattr(phasecal, "LIBRARY", pathlib.Path("/nonexistent/tura_phasecal_cosim.so"))
    return calls


COLLAPSE = "ngspice failed on e1/loop: doAnalyses: TRAN:  Timestep too small; time = 5.2e-09"


def test_a_collapsed_loop_run_runs_again_at_a_finer_limit(corner, monkeypatch):
    calls = fake_runs(monkeypatch, [COLLAPSE, loop_log()])
    folder, log_text, step = phasecal.run_loop(corner, phasecal.E1, [])
    assert calls == [("e1_mismatch_seed/loop", "2e-12"), ("e1_mismatch_seed/loop_1ps", "1e-12")]
    assert step == 1 * PS and folder == corner.folder / "e1_mismatch_seed/loop_1ps"
    assert phasecal.read_loop(log_text).codes["duty_i"] == 37


def test_a_run_that_collapses_at_every_limit_or_fails_otherwise_fails(corner, monkeypatch):
    fake_runs(monkeypatch, [COLLAPSE, COLLAPSE])
    with pytest.raises(charz.BenchError, match="Timestep too small"):
        phasecal.run_loop(corner, phasecal.E1, [])
    calls = fake_runs(monkeypatch, ["ngspice failed on e1/loop: Error: no such device"])
    with pytest.raises(charz.BenchError, match="no such device"):
        phasecal.run_loop(corner, phasecal.E1, [])
    assert len(calls) == 1


def test_the_reference_run_is_never_coarsened(corner, monkeypatch):
    calls = fake_runs(monkeypatch, [COLLAPSE])
    with pytest.raises(charz.BenchError):
        phasecal.run_loop(corner, phasecal.E1, [], reference=True)
    assert calls == [("e1_mismatch_seed/loop", "1e-12")]
