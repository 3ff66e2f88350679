"""Known-answer tests of the phase monitor bench measurements: the real parent around ideal dividers."""
import re

import pytest

import standins as s
from harness import ROOT, run

PERIOD_NS = 0.16


def parent():
    """The monitor's own parent. Its stages come from the stand-ins."""
    text = (ROOT / "spice" / "phase_monitor.sp").read_text()
    assert ".subckt divider_static" not in text, "divider_static belongs in its own file"
    return text


def test_static_stage_has_its_own_file():
    text = (ROOT / "spice" / "divider_static.sp").read_text()
    assert re.search(r"^\.subckt divider_static clk q qb vdd vss$.*^\.ends divider_static$", text, re.M | re.S)


def monitor(edit=None):
    """The monitor's own netlist with ideal divide-by-2 stages, a resistor drawing a known supply
    current, and any edit of the stage chain."""
    text = parent().replace(".ends phase_monitor", "rsupply vdd vss 70k\n.ends phase_monitor")
    if edit:
        text = edit(text)
    return s.clock_buffer(20) + s.phase_buffer(40) + s.divider_tspc(20) + s.divider_static(20) + text


def without_logic_input(body):
    """The stand-ins carry no device models, so the synchroniser inverters become their gate load."""
    body = re.sub(r"^N[np]sync(\d) .*$", "", body, flags=re.M)
    return body + "\n" + "\n".join(f"cgate{k} mon{k} 0 0.5f" for k in range(4)) + "\n"


def figures_of(text):
    figures, _ = run("phase_monitor.sp", text, edit=without_logic_input)
    return figures


def test_divide_by_32_known():
    figures = figures_of(monitor())
    assert figures["monitor_start_failures"] == 0
    assert figures["monitor_input_period_ps"] == pytest.approx(160, abs=0.1)
    assert figures["monitor_period_inputs_min"] == pytest.approx(32, abs=0.05)
    assert figures["monitor_period_inputs_max"] == pytest.approx(32, abs=0.05)
    assert figures["monitor_half_inputs_min"] == pytest.approx(16, abs=0.05)
    assert figures["monitor_half_inputs_max"] == pytest.approx(16, abs=0.05)
    edges = [figures[f"monitor_edge{n}_ns"] for n in range(1, 4)]
    for first, second in zip(edges, edges[1:]):
        assert second - first == pytest.approx(16 * PERIOD_NS, abs=0.005)
    # the last crossing is within one half period of the end of the run
    assert 10.6 - 16 * PERIOD_NS < edges[2] < 10.6
    # 20 to 80% of the dac bridge's 4 ps ramp
    assert figures["monitor_rise_ps"] == pytest.approx(2.4, abs=0.3)
    assert figures["monitor_fall_ps"] == pytest.approx(2.4, abs=0.3)
    # 0.7 V across 70 kohm
    assert figures["monitor_supply_ua"] == pytest.approx(10.0, rel=0.01)


def test_divide_by_16_is_caught():
    # mon taken from the fourth stage
    figures = figures_of(monitor(lambda text: text.replace("xstage4 q3 q4 qb4", "xstage4 q3 mon qb4")
                                 .replace("xstage5 q4 mon qb5", "xstage5 q3 q5 qb5")))
    assert figures["monitor_start_failures"] == 4
    assert figures["monitor_half_inputs_min"] == pytest.approx(8, abs=0.05)
    assert figures["monitor_half_inputs_max"] == pytest.approx(8, abs=0.05)
    assert figures["monitor_period_inputs_max"] == pytest.approx(16, abs=0.05)


def test_divide_by_64_gives_no_figures():
    def sixth_stage(text):
        text = text.replace("xstage5 q4 mon qb5", "xstage5 q4 q5 qb5")
        return text.replace(".ends phase_monitor", "xstage6 q5 mon qb6 vdd vss divider_static\n.ends phase_monitor")
    figures = figures_of(monitor(sixth_stage))
    assert "monitor_period_inputs_min" not in figures


def test_stage_dividing_by_three_is_caught():
    broken = (s.clock_buffer(20) + s.phase_buffer(40) + s.divider_tspc(20, modulus=3) + s.divider_static(20)
              + parent())
    figures = figures_of(broken)
    assert figures.get("monitor_start_failures", 4) > 0


def test_static_stage_dividing_by_three_is_caught():
    broken = (s.clock_buffer(20) + s.phase_buffer(40) + s.divider_tspc(20) + s.divider_static(20, modulus=3)
              + parent())
    figures = figures_of(broken)
    assert figures.get("monitor_start_failures", 4) > 0


def test_static_stages_are_the_last_three():
    # the first two stages load the bench phase as the lane's divider does; the rest hold any phase
    stages = re.findall(r"^xstage(\d) \S+ \S+ \S+ vdd vss (\w+)$", parent(), re.M)
    assert stages == [("1", "divider_tspc"), ("2", "divider_tspc"),
                      ("3", "divider_static"), ("4", "divider_static"), ("5", "divider_static")]


def test_open_output_gives_no_figures():
    figures = figures_of(monitor(lambda text: text.replace("xstage5 q4 mon qb5", "xstage5 q4 q5 qb5")))
    assert "monitor_period_inputs_min" not in figures
    assert "monitor_supply_ua" not in figures


def devices(cell):
    """Device lines of a cell without their comments, by name."""
    text = (ROOT / "spice" / f"{cell}.sp").read_text()
    return {line.split()[0]: line.split("$")[0].split() for line in text.splitlines()
            if line[:1] and line[0] in "NC"}


def test_monitor_has_no_tspc_cell_of_its_own():
    # the first stage must load the bench phase exactly as the lane's divider loads ck0
    assert not (ROOT / "spice" / "divider_tspc_monitor.sp").exists()
    assert "divider_tspc_monitor" not in parent()


def test_tspc_pull_down_on_x_is_two_rvt_fins():
    # one lvt fin left x too slow to fall in 160 ps phases once the keeper loaded y
    nn1 = devices("divider_tspc")["Nn1"]
    assert nn1[1:5] == ["x", "z", "vss", "vss"]
    assert "nmos_rvt" in nn1 and "nfin=2" in nn1
