"""Known-answer tests of the comparator_strongarm bench and its mismatch run, around an ideal stand-in."""
import importlib.util
import math
import re
import sys

import pytest

import standins as s
from harness import ROOT, run


def flop_inputs_as_capacitors(body):
    """Stand-in decks load no transistor models, so each flop input becomes its gate capacitance."""
    lines = []
    for line in body.splitlines():
        if line.startswith("Nn q d"):
            lines.append("cgate d vss 0.4f")
        elif not line.startswith("Np q d"):
            lines.append(line)
    return "\n".join(lines)


def comparator_bench(**options):
    figures, _ = run("comparator_strongarm.sp", s.clock_buffer(20) + s.comparator_strongarm(**options),
                     edit=flop_inputs_as_capacitors)
    return figures


def test_known_offset_and_step():
    figures = comparator_bench(offset_mv=5.0, step_mv=0.8)
    assert figures["cmp_trim_bits"] == 7
    assert figures["cmp_trim_step_mv"] == pytest.approx(0.8, abs=0.005)
    assert figures["cmp_trim_step_min_mv"] == pytest.approx(0.8, abs=0.005)
    assert figures["cmp_trim_step_mean_mv"] == pytest.approx(0.8, abs=0.002)
    # 63 codes above 64 and 64 below it
    assert figures["cmp_trim_range_up_mv"] == pytest.approx(63 * 0.8, abs=0.05)
    assert figures["cmp_trim_range_down_mv"] == pytest.approx(64 * 0.8, abs=0.05)
    assert figures["cmp_trim_range_mv"] == pytest.approx(63 * 0.8, abs=0.05)
    assert figures["cmp_offset_mv"] == pytest.approx(5.0, abs=0.02)
    # the search keeps code 64 + 6, the last code whose trim is still below 5 mV, and leaves 0.2 mV
    assert figures["cmp_trim_code"] == 70
    assert figures["cmp_resolve_mv"] == pytest.approx(0.2, abs=0.02)
    assert figures["cmp_leg_step_mv"] == pytest.approx(0.7 * 0.025 / 4 * 1000, rel=1e-6)
    assert figures["cmp_leg_step_errors"] == 0
    assert figures["cmp_hold_errors"] == 0
    assert figures["cmp_static_ua"] == pytest.approx(10.0, rel=1e-3)


def test_negative_offset_rounds_down_to_its_code():
    figures = comparator_bench(offset_mv=-7.3, step_mv=0.6)
    assert figures["cmp_offset_mv"] == pytest.approx(-7.3, abs=0.02)
    # 64 - 13 codes: -7.3 mV + 13 * 0.6 mV leaves 0.5 mV
    assert figures["cmp_trim_code"] == 51
    assert figures["cmp_resolve_mv"] == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("step_mv", [0.6, 1.2])
def test_step_and_range_follow_the_trim_gain(step_mv):
    figures = comparator_bench(offset_mv=2.0, step_mv=step_mv)
    assert figures["cmp_trim_step_mv"] == pytest.approx(step_mv, rel=0.01)
    assert figures["cmp_trim_step_mean_mv"] == pytest.approx(step_mv, rel=0.005)
    assert figures["cmp_trim_range_mv"] == pytest.approx(63 * step_mv, rel=0.005)


@pytest.mark.parametrize("bump_code", [32, 96])
def test_worst_step_found_in_either_half(bump_code):
    # half a ladder step more at one carry makes that step 1.5 times the others
    figures = comparator_bench(step_mv=0.8, bump_code=bump_code, bump_mv=0.9)
    assert figures["cmp_trim_step_mv"] == pytest.approx(1.2, abs=0.01)
    assert figures["cmp_trim_step_min_mv"] == pytest.approx(0.8, abs=0.01)


def test_stuck_lowest_trim_bit_shows_in_the_steps():
    figures = comparator_bench(step_mv=0.8, stuck_bit=0)
    assert figures["cmp_trim_step_mv"] == pytest.approx(1.6, abs=0.01)
    assert figures["cmp_trim_step_min_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("options", [
    {"trim_sign": -1},
    {"stuck_bit": 6},
    {"outp_net": "open"},
])
def test_broken_comparator_stops_the_bench(options):
    with pytest.raises(RuntimeError):
        comparator_bench(offset_mv=5.0, **options)


def test_decision_time_takes_the_later_output_in_either_order():
    even = comparator_bench(outp_edge_ps=10, outn_edge_ps=10)["cmp_decision_ps"]
    slow_n = comparator_bench(outp_edge_ps=10, outn_edge_ps=50)["cmp_decision_ps"]
    slow_p = comparator_bench(outp_edge_ps=50, outn_edge_ps=10)["cmp_decision_ps"]
    # clk to q plus half an edge; the analog steps add up to 5 ps to both
    assert 35 <= even <= 40
    assert slow_n - even == pytest.approx(20, abs=1.5)
    assert slow_p - even == pytest.approx(20, abs=1.5)


def test_power_while_firing():
    # 10 uA through the static resistor, 10 uA more while clk is high (half of each period)
    figures = comparator_bench(clocked_ua=10)
    assert figures["cmp_static_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["cmp_power_uw"] == pytest.approx(0.7 * 15.0, rel=0.02)



# the model bench's copy, which ends after the trim figures

def model_bench_end(body):
    sys.path.insert(0, str(ROOT / "benches" / "model"))
    import charz
    mark = charz.BLOCK_DECK_ENDS[charz.COMPARATOR_DECK]
    return charz.insert(flop_inputs_as_capacitors(body), mark, f"{mark}\nquit")


def test_model_bench_copy_gives_the_same_trim_figures():
    standin = s.clock_buffer(20) + s.comparator_strongarm(offset_mv=5.0, step_mv=0.8)
    whole, _ = run("comparator_strongarm.sp", standin, edit=flop_inputs_as_capacitors)
    cut, _ = run("comparator_strongarm.sp", standin, edit=model_bench_end)
    trim = {name: value for name, value in whole.items()
            if name.startswith("cmp_trim_") and name != "cmp_trim_code" or name == "cmp_offset_mv"}
    assert len(trim) == 8
    assert {name: cut[name] for name in trim} == trim
    assert "cmp_trim_code" not in cut and "cmp_decision_ps" not in cut


# mismatch run

def mismatch_module():
    spec = importlib.util.spec_from_file_location(
        "comparator_mismatch", ROOT / "benches" / "blocks" / "comparator_mismatch.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


NETLIST = """.subckt clock_buffer in out vdd vss
Nn1 mid in vss vss nmos_slvt l=20n nfin=6
.ends clock_buffer
.subckt comparator_strongarm inp inn short trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk outp outn vdd vss
.param fin_area=0.918e-15
Nnin_p dinp gp tail vss nmos_lvt l=20n nfin=32 asej={32*fin_area}
Cw_tail tail vss {wire_c}
Nplatch_n latp latn vdd vdd pmos_rvt l=20n nfin=6
.ends comparator_strongarm
"""


def test_mismatch_devices_read_from_the_comparator_only():
    mismatch = mismatch_module()
    assert mismatch.devices(NETLIST) == [("nnin_p", 32), ("nplatch_n", 6)]


@pytest.mark.parametrize("netlist", [
    NETLIST.replace(" nfin=6\n.ends comparator", "\n.ends comparator"),
    NETLIST.replace("comparator_strongarm", "other_block"),
])
def test_mismatch_device_list_garbled_fails(netlist):
    with pytest.raises(SystemExit):
        mismatch_module().devices(netlist)


def step_breakpoints(circuit):
    """Clock delay and period, and the breakpoint source's times and repeat, all in ps."""
    clock = re.search(r"(?m)^vck sck 0 pulse\(0 \{vdd\} (\d+)p 10p 10p \d+p (\d+)p\)$", circuit)
    grid = re.search(r"(?m)^vgrid grid 0 pwl\((.*)\) r=0$", circuit)
    assert clock and grid, "the bench has no clock or no breakpoint source"
    times = [float(value.rstrip("p")) for value in grid.group(1).split()[0::2]]
    return float(clock.group(1)), float(clock.group(2)), times


def test_breakpoints_cover_every_decision():
    circuit = mismatch_module().bench_circuit((ROOT / "benches" / "blocks" / "comparator_strongarm.sp").read_text())
    delay, period, times = step_breakpoints(circuit)
    # the pattern repeats with the clock, and its last point closes the period
    assert times[-1] == period
    inside = [time - delay for time in times[1:-1]]
    assert inside[0] <= 20 and inside[-1] >= 80
    assert max(later - earlier for earlier, later in zip(inside, inside[1:])) <= 5


def test_mismatch_runs_the_bench_circuit_with_its_breakpoints():
    # the seeds must take the same steps as the bench, or the stop at ff comes back
    mismatch = mismatch_module()
    circuit = mismatch.bench_circuit(mismatch.BENCH.read_text())
    assert re.search(r"(?m)^vgrid grid 0 pwl\(", circuit)
    assert "xdut inp inn short" in circuit
    assert ".control" not in circuit.lower()


def test_mismatch_shifts_scale_with_fins():
    mismatch = mismatch_module()
    first = mismatch.threshold_shifts(3, [("a", 4), ("b", 16)], 0.03)
    second = mismatch.threshold_shifts(3, [("a", 16), ("b", 4)], 0.03)
    assert first == mismatch.threshold_shifts(3, [("a", 4), ("b", 16)], 0.03)
    assert first[0][1] / second[0][1] == pytest.approx(2.0)
    assert second[1][1] / first[1][1] == pytest.approx(2.0)
    assert first != mismatch.threshold_shifts(4, [("a", 4), ("b", 16)], 0.03)
    # the spread over many seeds is vt_sigma/sqrt(fins)
    shifts = [mismatch.threshold_shifts(seed, [("a", 9)], 0.03)[0][1] for seed in range(4000)]
    assert math.sqrt(sum(x * x for x in shifts) / len(shifts)) == pytest.approx(0.01, rel=0.05)


def test_mismatch_summary_flags_an_end_code():
    mismatch = mismatch_module()
    lines = mismatch.summary([(1, {"seed_offset_mv": -4.0, "seed_trim_code": 59, "seed_residual_mv": -0.3,
                                   "seed_hold_errors": 0}),
                              (2, {"seed_offset_mv": 9.5, "seed_trim_code": 127, "seed_hold_errors": 1}),
                              (3, {"seed_offset_mv": 2.0, "seed_trim_code": 66, "seed_residual_mv": 0.6,
                                   "seed_hold_errors": 0})])
    assert "cmp_seed1_offset_mv = -4.000" in lines
    assert "cmp_seed2_trim_code = 127" in lines
    assert "cmp_mismatch_offset_max_mv = 9.500" in lines
    assert "cmp_seed1_residual_mv = -0.300" in lines
    assert not any(line.startswith("cmp_seed2_residual_mv") for line in lines)
    assert "cmp_mismatch_residual_max_mv = 0.600" in lines
    assert "cmp_mismatch_code_margin = 0" in lines
    assert "cmp_mismatch_end_codes = 1" in lines
    assert "cmp_mismatch_hold_errors = 1" in lines


def seed_run(tmp_path, **options):
    mismatch = mismatch_module()
    header = tmp_path / "header.sp"
    header.write_text(s.HEADER)
    netlist = tmp_path / "cells.sp"
    netlist.write_text(s.clock_buffer(20) + s.comparator_strongarm(**options))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    circuit = flop_inputs_as_capacitors(mismatch.bench_circuit(mismatch.BENCH.read_text()))
    return mismatch.run_seed(tmp_path, header, netlist, circuit, 0.7, 1, [])


def test_mismatch_seed_run_known_offset(tmp_path):
    figures = seed_run(tmp_path, offset_mv=-6.1, step_mv=0.8)
    # a 12-step search over 160 mV resolves 0.04 mV
    assert figures["seed_offset_mv"] == pytest.approx(-6.1, abs=0.04)
    assert figures["seed_trim_code"] == 56
    # -6.1 mV + 8 * 0.8 mV at code 56
    assert figures["seed_residual_mv"] == pytest.approx(0.3, abs=0.01)
    assert figures["seed_hold_errors"] == 0


def test_mismatch_seed_run_wrong_way_trim_ends_at_a_code_end(tmp_path):
    figures = seed_run(tmp_path, offset_mv=3.0, trim_sign=-1)
    assert figures["seed_trim_code"] in (0, 127)
    assert "seed_residual_mv" not in figures


def test_mismatch_seed_run_missing_output_fails(tmp_path):
    with pytest.raises(SystemExit):
        seed_run(tmp_path, offset_mv=3.0, outp_net="open")
