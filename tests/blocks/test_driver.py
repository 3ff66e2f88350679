"""Known-answer tests of the driver leg and driver cell bench measurements, run around ideal stand-ins."""
import math

import pytest

import standins as s
from harness import run

# Stand-in legs: 800 ohm at code 40 (pull-up) and code 30 (pull-down), both times rspread
PULL_UP = "64000/(code+40)"
PULL_DOWN = "70000/(code+57.5)"


@pytest.mark.parametrize("r_pu, r_pd, code_pu, code_pd", [
    (PULL_UP, PULL_DOWN, 40, 30),
    (PULL_DOWN, PULL_UP, 30, 40),
])
def test_leg_codes_and_steps(r_pu, r_pd, code_pu, code_pd):
    figures, _ = run("driver_leg.sp", s.driver_cell(r_pu=r_pu, r_pd=r_pd))
    assert figures["zpu_code_800"] == code_pu
    assert figures["zpd_code_800"] == code_pd
    assert figures["zpu_from_high"] == 127 - code_pu
    assert figures["zpd_from_low"] == code_pd
    # the larger neighbour step: 80/79 - 1 on the first law, 87.5/86.5 - 1 on the second
    steps = {40: 100 * (80 / 79 - 1), 30: 100 * (87.5 / 86.5 - 1)}
    assert figures["zpu_step_pct"] == pytest.approx(steps[code_pu], rel=0.01)
    assert figures["zpd_step_pct"] == pytest.approx(steps[code_pd], rel=0.01)
    laws = {40: lambda code: 64000 / (code + 40), 30: lambda code: 70000 / (code + 57.5)}
    assert figures["leg_pu_code0_ohm"] == pytest.approx(laws[code_pu](0), rel=0.005)
    assert figures["leg_pd_code127_ohm"] == pytest.approx(laws[code_pd](127), rel=0.005)
    # worst over rspread 0.85 and 1.15 in either order: the second law lands on code 17 at 0.85,
    # the first on code 28, whose step 68/67 - 1 is the largest
    assert figures["leg_code_margin_worst"] == 17
    assert figures["leg_step_worst_pct"] == pytest.approx(100 * (68 / 67 - 1), rel=0.01)


def test_leg_open_pad_gives_no_code():
    figures, _ = run("driver_leg.sp", s.driver_cell(connected=False))
    assert "zpd_code_800" not in figures
    assert "zpu_code_800" not in figures
    assert "leg_code_margin_worst" not in figures


def cell_deck(**options):
    """The cell bench drives the cells from three muxes on four phase buffers."""
    # The phase buffers are plain copies here. With the bridge stand-in, ngspice 45 stops with a heap
    # error ("malloc(): invalid next size") in the run after the deck's alterparam and reset.
    return (s.clock_buffer(20) + s.phase_buffer(0) + s.mux_4to1_analog()
            + s.driver_cell(r_pu="800", r_pd="800", **options))


def cell_figures(**options):
    figures, _ = run("driver_cell.sp", cell_deck(**options))
    return figures


def test_cell_levels_follow_the_tap_weights():
    figures = cell_figures()
    # 16 legs of 800 ohm make 50 ohm per side into 100 ohm: 0.7 Vppd with every cell on main
    assert figures["driver_swing_vppd"] == pytest.approx(0.7, rel=0.01)
    # 1 pre, 13 main, 2 post: long run 10/16, first bit 14/16, last bit 12/16, single bit 16/16;
    # bits after an edge settle to within a few percent at their centre
    assert figures["driver_run_mvppd"] == pytest.approx(437.5, rel=0.01)
    assert figures["driver_first_mvppd"] == pytest.approx(612.5, rel=0.04)
    assert figures["driver_last_mvppd"] == pytest.approx(525.0, rel=0.04)
    assert figures["driver_single_mvppd"] == pytest.approx(700.0, rel=0.05)
    assert figures["driver_post_step_db"] == pytest.approx(20 * math.log10(14 / 10), abs=0.35)
    assert figures["driver_pre_step_db"] == pytest.approx(20 * math.log10(12 / 10), abs=0.35)


def test_cell_supply_current_known():
    figures = cell_figures()
    # static pull-up current of both halves, bit by bit over the 24-bit pattern
    bits = [0] * 6 + [1] * 6 + [0] * 6 + [1, 0, 1, 1, 0, 0]
    total = 0.0
    for k, bit in enumerate(bits):
        after, before = bits[(k + 1) % 24], bits[k - 1]
        high_p = 13 * bit + (1 - after) + 2 * (1 - before)
        high_n = 16 - high_p
        difference = 0.7 * (high_p - high_n) / 16 / 2
        pad_p, pad_n = 0.35 + difference / 2, 0.35 - difference / 2
        total += (high_p * (0.7 - pad_p) + high_n * (0.7 - pad_n)) / 800
    # the pad capacitors add their edge charge on top of the static current
    assert figures["driver_supply_ma"] == pytest.approx(1000 * total / 24, rel=0.25)


def test_cell_post_tap_uninverted_is_caught():
    figures = cell_figures(post_inverted=False)
    # the post cells then drive both pads alike: the common mode moves by 1/8 of the supply, which
    # voids the levels, and the differential post-cursor step would be gone anyway
    assert abs(figures.get("driver_post_step_db", 0.0)) < 0.5
    assert "driver_run_mvppd" not in figures


def test_cell_open_pad_gives_no_levels():
    figures = cell_figures(connected=False)
    for name in ("driver_swing_vppd", "driver_run_mvppd", "driver_post_step_db", "driver_pad_cap_ff",
                 "driver_idle_leak_ua"):
        assert name not in figures


@pytest.mark.parametrize("taus", [(4, 4, 4, 8), (8, 4, 4, 4)])
def test_cell_gate_edge_worst_of_four(taus):
    figures = cell_figures(gate_tau_ps=taus)
    assert figures["driver_gate_edge_ps"] == pytest.approx(8 * math.log(4), abs=0.4)


def test_cell_missing_gate_gives_no_edge():
    deck = cell_deck().replace("rpulldown_n pulldown_n_step pulldown_n 1k", "rpulldown_n pulldown_n_step pulldown_n 1g")
    figures, _ = run("driver_cell.sp", deck)
    assert "driver_gate_edge_ps" not in figures


@pytest.mark.parametrize("pins", [(0.6, 1.1), (1.1, 0.6)])
def test_cell_pin_capacitance_worst_of_main_pins(pins):
    figures = cell_figures(pin_cap_ff=pins)
    assert figures["driver_pin_cap_ff"] == pytest.approx(1.1, rel=0.03)


@pytest.mark.parametrize("pads", [(3.0, 5.0), (5.0, 3.0)])
def test_cell_pad_capacitance_worst_of_pads(pads):
    figures = cell_figures(pad_cap_ff=pads)
    assert figures["driver_pad_cap_ff"] == pytest.approx(80.0, rel=0.01)
    assert figures["driver_cell_pad_cap_ff"] == pytest.approx(5.0, rel=0.01)


def test_cell_idle_leak_known():
    # 1 Mohm to vss per cell: 16 in parallel leak 0.7 V / 62.5 kohm with the pads at the supply
    figures = cell_figures(idle_ohm=1e6)
    assert figures["driver_idle_leak_ua"] == pytest.approx(11.2, rel=0.01)
