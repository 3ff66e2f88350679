"""Known-answer tests of the held-device benches around ideal stand-ins whose held nodes droop at set slopes."""
import math
import re

import pytest

import standins as s
from harness import run


def standin_devices(body):
    """Stand-ins have no transistors: a device's delvtrand becomes the value of its shift source and its
    drain current a node voltage of the same number."""
    body = re.sub(r"@n\.(\w+)\.(\w+)\[delvtrand\]", r"@v.\1.v\2[dc]", body)
    return re.sub(r"@n\.(\w+)\.(\w+)\[ids\]", r"v(\1.ids_\2)", body)


def sync_input_as_gate(body):
    """The synchroniser input's inverter becomes its gate capacitance."""
    body = re.sub(r"^Nn1 y a vss vss .*$", "cgate a vss 0.5f", body, flags=re.M)
    return re.sub(r"^Np1 y a vdd vdd .*$", "", body, flags=re.M)


def figures_of(deck, standins, edit=None):
    def edited(body):
        body = sync_input_as_gate(standin_devices(body))
        return edit(body) if edit else body
    figures, _ = run(deck, standins, edit=edited)
    return figures


def clock_stopped(source):
    """The named bench clock source held at 0 V, so its clock has no edge."""
    return lambda body: re.sub(rf"^{source} (\S+) 0 pulse\(.*\)$", rf"{source} \1 0 0", body, flags=re.M)


def instance_of(instance, cell):
    """One instance of the bench moved to another subcircuit."""
    return lambda body: re.sub(rf"^({instance} .*) divider_\w+$", rf"\1 {cell}", body, flags=re.M)


# divider held: the word-clock divider on 320 ps phases read from 60 ps after each edge, and the c1
# divider on 160 ps phases read from 30 ps, each window ending 5 ps before the next edge at mid-rail

DIVIDER_DECKS = [("divider_held.sp", 320, 60), ("divider_held_c1.sp", 160, 30)]


def divider(**options):
    return s.clock_buffer(20) + s.divider_tspc_held(**options)


@pytest.mark.parametrize("deck, phase_ps, settle_ps", DIVIDER_DECKS)
def test_divider_known_droop(deck, phase_ps, settle_ps):
    figures = figures_of(deck, divider(slopes={"np2": 0.2, "nn4": 0.1}))
    assert figures["div_held_readback_errors"] == 0
    assert figures["div_held_failures"] == 0
    # x held low leaves ground at 0.2 mV/ps from the rising edge
    assert figures["div_x_low_shifted_mv"] == pytest.approx(0.2 * (phase_ps - 5), abs=1.0)
    assert figures["div_x_low_shifted_drift_mv"] == pytest.approx(0.2 * (phase_ps - 5 - settle_ps), abs=1.0)
    # z held high leaves the supply at 0.1 mV/ps from the falling edge
    assert figures["div_z_high_shifted_mv"] == pytest.approx(0.1 * (phase_ps - 5), abs=1.0)
    assert figures["div_z_high_shifted_drift_mv"] == pytest.approx(0.1 * (phase_ps - 5 - settle_ps), abs=1.0)
    # nothing else moves
    for name in ("div_x_low_nominal_mv", "div_y_low_shifted_mv", "div_y_high_shifted_mv", "div_z_low_shifted_mv",
                 "div_z_high_nominal_mv"):
        assert figures[name] == pytest.approx(0, abs=0.5), name


@pytest.mark.parametrize("deck, phase_ps, settle_ps", DIVIDER_DECKS)
@pytest.mark.parametrize("slopes", [{"nn2": 0.15, "np3": 0.05}, {"nn2": 0.05, "np3": 0.15}])
def test_divider_each_level_keeps_its_own_droop(deck, phase_ps, settle_ps, slopes):
    figures = figures_of(deck, divider(slopes=slopes))
    assert figures["div_y_high_shifted_mv"] == pytest.approx(slopes["nn2"] * (phase_ps - 5), abs=1.0)
    assert figures["div_y_low_shifted_mv"] == pytest.approx(slopes["np3"] * (phase_ps - 5), abs=1.0)


@pytest.mark.parametrize("deck, phase_ps, settle_ps", DIVIDER_DECKS)
def test_divider_nominal_droop_shows_on_the_nominal_copy(deck, phase_ps, settle_ps):
    figures = figures_of(deck, divider(nominal=0.1))
    assert figures["div_y_high_nominal_mv"] == pytest.approx(0.1 * (phase_ps - 5), abs=1.0)
    assert figures["div_x_low_nominal_drift_mv"] == pytest.approx(0.1 * (phase_ps - 5 - settle_ps), abs=1.0)


@pytest.mark.parametrize("deck, phase_ps, settle_ps", DIVIDER_DECKS)
def test_divider_toggling_on_both_edges_is_caught(deck, phase_ps, settle_ps):
    broken = s.divider_tspc_held(both_edges=True).replace("divider_tspc", "divider_both")
    figures = figures_of(deck, divider() + broken, edit=instance_of("xn4", "divider_both"))
    # q of the broken copy crosses inside every low phase and reads the same at the end of each
    assert figures["div_failures_n4"] == 8
    assert figures["div_held_failures"] == 8
    for copy in ("nom", "p2", "p3", "n2", "p4"):
        assert figures[f"div_failures_{copy}"] == 0


@pytest.mark.parametrize("deck, phase_ps, settle_ps", DIVIDER_DECKS)
@pytest.mark.parametrize("options", [{"missing": ("x",)}, {"missing": ("z",)}, {"lost": ("nn2",)}])
def test_divider_missing_node_or_shift_fails(deck, phase_ps, settle_ps, options):
    with pytest.raises(RuntimeError):
        figures_of(deck, divider(**options))


@pytest.mark.parametrize("deck, phase_ps, settle_ps", DIVIDER_DECKS)
def test_divider_without_clock_edges_fails(deck, phase_ps, settle_ps):
    with pytest.raises(RuntimeError):
        figures_of(deck, divider(slopes={"np2": 0.2}), edit=clock_stopped("vck"))


# monitor held: stage 2 on 160 ps phases read from 30 ps, stage 5 on 1280 ps phases read from 60 ps

STAGE2_PHASE_PS = 160
STAGE5_PHASE_PS = 1280


def monitor(tspc=None, static=None):
    return (s.clock_buffer(20) + s.phase_buffer(40) + s.divider_tspc_held(**(tspc or {}))
            + s.divider_static_held(**(static or {})))


def test_monitor_known_droop_in_both_stages():
    figures = figures_of("monitor_held.sp", monitor({"slopes": {"np2": 0.2}}, {"slopes": {"nns": 0.02}}))
    assert figures["mon_held_readback_errors"] == 0
    assert figures["mon_held_failures"] == 0
    assert figures["mon2_x_low_shifted_mv"] == pytest.approx(0.2 * (STAGE2_PHASE_PS - 5), abs=1.0)
    assert figures["mon2_x_low_shifted_drift_mv"] == pytest.approx(0.2 * (STAGE2_PHASE_PS - 35), abs=1.0)
    assert figures["mon5_s_low_shifted_mv"] == pytest.approx(0.02 * (STAGE5_PHASE_PS - 5), abs=1.0)
    assert figures["mon5_s_high_shifted_mv"] == pytest.approx(0.02 * (STAGE5_PHASE_PS - 5), abs=1.0)
    assert figures["mon5_s_high_shifted_drift_mv"] == pytest.approx(0.02 * (STAGE5_PHASE_PS - 65), abs=1.0)
    assert figures["mon5_m_low_shifted_mv"] == pytest.approx(0, abs=0.5)
    assert figures["mon5_s_low_nominal_mv"] == pytest.approx(0, abs=0.5)
    # the worst of every figure is x at stage 2
    assert figures["mon_held_worst_mv"] == pytest.approx(0.2 * (STAGE2_PHASE_PS - 5), abs=1.0)


@pytest.mark.parametrize("slopes", [{"nnm": 0.01, "npm": 0.03}, {"nnm": 0.03, "npm": 0.01}])
def test_monitor_worst_master_device_in_either_order(slopes):
    figures = figures_of("monitor_held.sp", monitor(static={"slopes": slopes}))
    assert figures["mon5_m_high_shifted_mv"] == pytest.approx(0.03 * (STAGE5_PHASE_PS - 5), abs=1.0)
    assert figures["mon5_m_low_shifted_drift_mv"] == pytest.approx(0.03 * (STAGE5_PHASE_PS - 65), abs=1.0)


def test_monitor_last_stage_dividing_by_16_is_caught():
    # a last stage that changes state on both edges of its clock turns the monitor's 32 into 16
    broken = s.divider_static_held(both_edges=True).replace("divider_static", "divider_both")
    figures = figures_of("monitor_held.sp", monitor() + broken, edit=instance_of("x5pm", "divider_both"))
    assert figures["mon5_failures_pm"] == 3
    assert figures["mon_held_failures"] == 3
    for copy in ("nom", "nm", "ns", "ps"):
        assert figures[f"mon5_failures_{copy}"] == 0


def test_monitor_second_stage_toggling_on_both_edges_is_caught():
    broken = s.divider_tspc_held(both_edges=True).replace("divider_tspc", "divider_both")
    figures = figures_of("monitor_held.sp", monitor() + broken, edit=instance_of("x2p3", "divider_both"))
    assert figures["mon2_failures_p3"] == 8
    assert figures["mon_held_failures"] == 8


@pytest.mark.parametrize("tspc, static", [({"missing": ("y",)}, {}), ({}, {"missing": ("m",)}),
                                          ({}, {"lost": ("nps",)})])
def test_monitor_missing_node_or_shift_fails(tspc, static):
    with pytest.raises(RuntimeError):
        figures_of("monitor_held.sp", monitor(tspc, static))


@pytest.mark.parametrize("source", ["vck", "vck4"])
def test_monitor_without_clock_edges_fails(source):
    with pytest.raises(RuntimeError):
        figures_of("monitor_held.sp", monitor(), edit=clock_stopped(source))


# serializer held: x0 and y1b held through 320 ps low phases, read from 60 ps after clk falls

SERIALIZER_PHASE_PS = 320


def serializer(**options):
    return s.clock_buffer(20) + s.serializer_2to1_held(**options)


def test_serializer_known_droop_and_leakage():
    figures = figures_of("serializer_held.sp", serializer(slopes={"npx0c": 0.1, "nny1c": 0.05}))
    assert figures["ser_held_bit_errors"] == 0
    assert figures["ser_held_glitches"] == 0
    assert figures["ser_x0_low_shifted_mv"] == pytest.approx(0.1 * (SERIALIZER_PHASE_PS - 5), abs=1.0)
    assert figures["ser_x0_low_shifted_drift_mv"] == pytest.approx(0.1 * (SERIALIZER_PHASE_PS - 65), abs=1.0)
    assert figures["ser_y1b_high_shifted_mv"] == pytest.approx(0.05 * (SERIALIZER_PHASE_PS - 5), abs=1.0)
    assert figures["ser_x0_high_shifted_mv"] == pytest.approx(0, abs=0.5)
    assert figures["ser_x0_low_nominal_mv"] == pytest.approx(0, abs=0.5)
    # 1 nA times exp(90 mV/30 mV) against 1 nA
    assert figures["ser_held_leak_ratio_min"] == pytest.approx(math.exp(3), rel=1e-3)


def test_serializer_stuck_node_gives_bit_errors():
    figures = figures_of("serializer_held.sp", serializer(stuck=True))
    # x0 of three copies and q of five are wrong in the four windows that expect a one
    assert figures["ser_held_bit_errors"] == 32


def test_serializer_shift_that_leaks_no_more_fails():
    with pytest.raises(RuntimeError):
        figures_of("serializer_held.sp", serializer(leak_follows_shift=False))


@pytest.mark.parametrize("options", [{"missing": ("x0",)}, {"missing": ("y1b",)}, {"lost": ("npy1c",)}])
def test_serializer_missing_node_or_device_fails(options):
    with pytest.raises(RuntimeError):
        figures_of("serializer_held.sp", serializer(**options))


def test_serializer_without_clock_edges_fails():
    with pytest.raises(RuntimeError):
        figures_of("serializer_held.sp", serializer(), edit=clock_stopped("vclk"))
