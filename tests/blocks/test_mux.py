"""Known-answer tests of the mux bench and its figures, run around ideal stand-ins."""
import importlib.util
import os
import re
import subprocess
import sys

import pytest

import standins as s
from harness import DONE, FIGURE, ROOT, bench_body

POST = ROOT / "benches" / "blocks" / "mux_4to1.py"
DECK = ROOT / "benches" / "blocks" / "mux_4to1.sp"
NETLIST = ROOT / "spice" / "mux_4to1.sp"
TREE = ROOT / "spice" / "latch_tree.sp"
S0_CLOCK_PS = 3.0


def fine_steps(body):
    """The stand-ins' adc bridges add up to one time step of jitter, so they run at 0.2 ps, the first
    run that finds the trim delay as well."""
    lines = body.splitlines()
    steps = [index for index, line in enumerate(lines) if line.startswith(".tran ")]
    assert len(steps) == 1
    fields = lines[steps[0]].split()
    lines[steps[0]] = f".tran 0.2p {fields[2]} 0 0.2p uic"
    first = [index for index, line in enumerate(lines) if line == "tran 1p 360p 0 2p uic"]
    assert len(first) == 1
    lines[first[0]] = "tran 0.2p 360p 0 0.2p uic"
    return "\n".join(lines)


def run_bench(folder, mux=None, edit=None, buffer_ps=20, s0_clock_ps=S0_CLOCK_PS, trim_ps=40):
    """The mux deck around stand-ins in folder, then its post script; returns figures and exit code."""
    standins = (s.clock_buffer(buffer_ps) + s.phase_buffer(trim_ps) + s.divider_tspc(20) + s.retime_flop(5, 5) +
                s.retime_latch(5, 5) +
                s.held_pass_gate(s0_clock_ps) + (mux or s.mux_4to1()) + s.phase_detector_inputs() +
                s.driver_cell(r_pu="800", r_pd="800", pin_cap_ff=(0.4, 0.4), other_pin_cap_ff=0.4))
    body = fine_steps(bench_body("mux_4to1.sp"))
    if edit:
        body = edit(body)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(s.HEADER + standins + "\n" + body + "\n")
    deck = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(deck.stdout + deck.stderr)
    if deck.returncode != 0 or not DONE.search(deck.stdout + deck.stderr):
        raise RuntimeError("mux deck did not run:\n" + deck.stdout[-2000:] + deck.stderr[-2000:])
    return post(folder)


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="0.7")
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.returncode


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    figures, code = run_bench(folder)
    assert code == 0
    return folder, figures


def test_ideal_slots_known(ideal):
    _, figures = ideal
    assert figures["mux_bit_errors"] == 0
    assert figures["mux_glitches"] == 0
    assert figures["mux_unsettled"] == 0
    for name in ("slot", "prbs", "isolated_one", "isolated_zero"):
        assert figures[f"mux_{name}_min_ps"] == pytest.approx(40.0, abs=0.5)
        assert figures[f"mux_{name}_max_ps"] == pytest.approx(40.0, abs=0.5)
    assert figures["mux_skew_ps"] == pytest.approx(0.0, abs=0.3)
    # 20 ps line, 1 ps wire, 2 ps output buffer and half the 10 ps ramp, plus the bridges' own delays
    assert 28 <= figures["mux_delay_ps"] <= 36
    # three stand-ins, each a 7 kohm resistor across 0.7 V
    assert figures["mux_supply_ua"] == pytest.approx(3 * 700 / 7, rel=0.01)
    assert figures["cpu_s"] >= 0


def test_ideal_edges_known(ideal):
    _, figures = ideal
    # 20-80% of a linear ramp is 0.6 of it: outputs ramp in 10 ps, the bus nets in 8 ps
    assert figures["mux_edge_output_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["mux_edge_internal_ps"] == pytest.approx(4.8, abs=0.3)
    assert figures["mux_edge_ps"] == pytest.approx(6.0, abs=0.3)


def test_late_slot_edge_moves_both_widths(tmp_path):
    figures, _ = run_bench(tmp_path, s.mux_4to1(ck0_late_ps=3))
    assert figures["mux_bit_errors"] == 0
    assert figures["mux_slot_min_ps"] == pytest.approx(37.0, abs=0.5)
    assert figures["mux_slot_max_ps"] == pytest.approx(43.0, abs=0.5)
    # a late slot 0 start makes the single one in slot 0 short and the single zero in slot 3 long
    assert figures["mux_isolated_one_min_ps"] == pytest.approx(37.0, abs=0.5)
    assert figures["mux_isolated_zero_max_ps"] == pytest.approx(43.0, abs=0.5)


# Skew is read on q and qb, and the internal edges on nets that drive nothing, so one run of each
# order serves both tests
SKEW_AND_EDGES = {"qb_rise_late": dict(qb_rise_ps=2 + 3.5, qb_fall_ps=2 + 1.0, slot_edge_ps=12, bus_edge_ps=8),
                  "qb_fall_late": dict(qb_rise_ps=2 + 1.0, qb_fall_ps=2 + 3.5, slot_edge_ps=8, bus_edge_ps=12)}


@pytest.fixture(scope="module", params=sorted(SKEW_AND_EDGES))
def skew_and_edges(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    figures, _ = run_bench(folder, s.mux_4to1(**SKEW_AND_EDGES[request.param]))
    return figures


def test_skew_worst_of_both_edges(skew_and_edges):
    assert skew_and_edges["mux_skew_ps"] == pytest.approx(3.5, abs=0.3)


def test_skew_sign_ignored_and_delay_is_the_later_output(ideal, tmp_path):
    _, reference = ideal
    figures, _ = run_bench(tmp_path, s.mux_4to1(q_rise_ps=4.5, q_fall_ps=4.5))
    assert figures["mux_skew_ps"] == pytest.approx(2.5, abs=0.3)
    assert figures["mux_delay_ps"] - reference["mux_delay_ps"] == pytest.approx(2.5, abs=0.3)


def test_delay_counts_from_the_clock_buffer_input(ideal, tmp_path):
    _, reference = ideal
    figures, _ = run_bench(tmp_path, buffer_ps=30)
    assert figures["mux_delay_ps"] - reference["mux_delay_ps"] == pytest.approx(10.0, abs=0.3)
    assert figures["mux_slot_min_ps"] == pytest.approx(40.0, abs=0.5)


def test_streams_and_figures_follow_the_trim_delay(ideal, tmp_path):
    _, reference = ideal
    assert reference["trim_delay_ps"] == pytest.approx(40.0, abs=0.3)
    figures, _ = run_bench(tmp_path, trim_ps=90)
    assert figures["trim_delay_ps"] == pytest.approx(90.0, abs=0.3)
    assert figures["mux_bit_errors"] == 0
    for name in ("mux_delay_ps", "mux_slot_min_ps", "mux_slot_max_ps", "mux_setup_ps", "mux_hold_ps"):
        assert figures[name] == pytest.approx(reference[name], abs=0.3)


# The output ramps are read on q and qb, and the data margins on the slot and stream nets, which the
# ramps never reach, so the early and late data runs carry the two orders of output edges
EDGES_AND_DATA = {"early_data": dict(edge_rise_ps=10, edge_fall_ps=15, data_delay_ps=4),
                  "late_data": dict(edge_rise_ps=15, edge_fall_ps=10, data_delay_ps=10)}


@pytest.fixture(scope="module")
def edges_and_data(tmp_path_factory):
    return {name: run_bench(tmp_path_factory.mktemp(name), s.mux_4to1(**settings))[0]
            for name, settings in EDGES_AND_DATA.items()}


@pytest.mark.parametrize("name", sorted(EDGES_AND_DATA))
def test_output_edge_worst_of_both(edges_and_data, name):
    assert edges_and_data[name]["mux_edge_output_ps"] == pytest.approx(0.6 * 15, abs=0.3)


def test_internal_edge_worst_of_nodes(skew_and_edges):
    assert skew_and_edges["mux_edge_internal_ps"] == pytest.approx(0.6 * 12, abs=0.3)
    assert skew_and_edges["mux_edge_ps"] == pytest.approx(0.6 * 12, abs=0.3)


def test_data_margins_follow_the_data_delay(edges_and_data):
    early, late = edges_and_data["early_data"], edges_and_data["late_data"]
    # later data leaves less setup before the next opening and more hold after the last closing
    assert early["mux_setup_ps"] - late["mux_setup_ps"] == pytest.approx(6.0, abs=0.3)
    assert late["mux_hold_ps"] - early["mux_hold_ps"] == pytest.approx(6.0, abs=0.3)
    assert 0 < late["mux_setup_ps"] < 40
    assert 0 < early["mux_hold_ps"] < 160


def stream_setups(figures):
    return {(tap, k): figures[f"mux_setup_{tap}_s{k}_ps"] for tap in ("pre", "main", "post") for k in range(4)}


def test_stream_setup_known(ideal):
    _, figures = ideal
    setups = stream_setups(figures)
    # The flops move q 15 + 2 ps after the phase crosses mid-rail, the stand-in mux's copies end their
    # 6 ps ramp 5 + 4.8 ps after that, and the pre mux's pass gate opens on the next phase, 1.2 + 3 ps
    # after its crossing: 40 - 26.8 + 4.2 = 17.4 ps, less the XSPICE gates' own delays of about 1 ps.
    for k in range(1, 4):
        assert 14.5 <= setups[("pre", k)] <= 17.9
        assert setups[("pre", k)] == pytest.approx(setups[("pre", 1)], abs=0.3)
    # s0 is clocked through the held-on pass gate
    assert setups[("pre", 0)] == pytest.approx(setups[("pre", 1)] - S0_CLOCK_PS, abs=0.3)
    for k in range(4):
        assert setups[("main", k)] - setups[("pre", k)] == pytest.approx(40.0, abs=0.3)
        assert setups[("post", k)] - setups[("pre", k)] == pytest.approx(80.0, abs=0.3)
    assert figures["mux_setup_ps"] == pytest.approx(setups[("pre", 0)], abs=0.01)


def test_s0_clock_delay_moves_only_s0(ideal, tmp_path):
    _, reference = ideal
    figures, _ = run_bench(tmp_path, s0_clock_ps=S0_CLOCK_PS + 4)
    before, after = stream_setups(reference), stream_setups(figures)
    for key in before:
        moved = 4.0 if key[1] == 0 else 0.0
        assert before[key] - after[key] == pytest.approx(moved, abs=0.3)


def test_s0_clock_as_in_the_latch_tree():
    """The bench's retiming is the latch tree's, with the phases renamed and the gates on its own supply."""
    tree = TREE.read_text().lower().splitlines()
    body = tree[next(n for n, line in enumerate(tree) if line.startswith(".subckt latch_tree")):]
    body = body[:next(n for n, line in enumerate(body) if line.startswith(".ends"))]
    names = {"ck0": "k0", "ck90": "k90", "ck180": "k180", "ck270": "k270", "ck180_late": "k180_late",
             "vdd": "vret", "vss": "0"}
    retiming = sorted(" ".join(names.get(net, net) for net in line.split())
                      for line in body if line.split()[-1:] in (["retime_flop"], ["retime_latch"], ["held_pass_gate"]))
    deck = sorted(line.lower() for line in DECK.read_text().splitlines()
                  if line.split()[-1:] in (["retime_flop"], ["retime_latch"], ["held_pass_gate"]))
    assert len(retiming) == 6
    assert deck == retiming
    assert ".include spice/latch_tree.sp" in DECK.read_text().splitlines()


def test_swapped_slots_are_caught(tmp_path):
    figures, _ = run_bench(tmp_path, s.mux_4to1(swap=True))
    assert figures["mux_bit_errors"] > 0
    for name in ("mux_slot_min_ps", "mux_skew_ps", "mux_edge_ps", "mux_delay_ps"):
        assert name not in figures


@pytest.mark.parametrize("q_net, qb_net", [("open", "qb"), ("q", "open")])
def test_disconnected_output_is_caught(tmp_path, q_net, qb_net):
    figures, _ = run_bench(tmp_path, s.mux_4to1(q_net=q_net, qb_net=qb_net))
    assert figures["mux_bit_errors"] > 0
    for name in ("mux_slot_min_ps", "mux_slot_max_ps", "mux_skew_ps", "mux_edge_ps", "mux_supply_ua"):
        assert name not in figures


def test_missing_waveform_file_fails(tmp_path):
    figures, code = post(tmp_path)
    assert code != 0
    assert figures == {}


def test_truncated_waveform_file_fails(ideal, tmp_path):
    folder, _ = ideal
    lines = (folder / "mux_waves.txt").read_text().splitlines()
    (tmp_path / "mux_waves.txt").write_text("\n".join(lines[:400] + [lines[400][:30]]) + "\n")
    figures, code = post(tmp_path)
    assert code != 0
    assert figures == {}


def test_missing_internal_node_fails(ideal, tmp_path):
    folder, _ = ideal
    lines = (folder / "mux_waves.txt").read_text().splitlines()
    names = lines[0].split()
    drop = names.index("v(xmain.bus_true)")
    kept = [" ".join(field for column, field in enumerate(line.split()) if column != drop) for line in lines]
    (tmp_path / "mux_waves.txt").write_text("\n".join(kept) + "\n")
    figures, code = post(tmp_path)
    assert code != 0
    assert figures == {}


def bench_module():
    spec = importlib.util.spec_from_file_location("mux_bench", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def mux_nets():
    """Nets of the transistor mux other than its ports and the midpoints of its series stacks."""
    lines = NETLIST.read_text().splitlines()
    ports = next(line.split()[2:] for line in lines if line.lower().startswith(".subckt"))
    nets = set()
    for line in lines:
        if line[:1] in "Nn":
            nets.update(line.split()[1:4])
    return {net for net in nets - set(ports) if not re.fullmatch(r"(nand|nor)\d", net)}


def test_every_mux_node_is_checked_and_written():
    internal = bench_module().internal_nodes()
    checked = {name.split(".", 1)[1] for name in internal if name.startswith("xmain.")}
    assert len(mux_nets()) > 20
    assert mux_nets() == checked
    written = next(line for line in DECK.read_text().splitlines() if line.startswith("wrdata")).split()
    assert [name for name in internal if f"v({name})" not in written] == []
