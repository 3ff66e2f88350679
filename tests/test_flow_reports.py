"""Readers of the flow's timing, route and constraint reports."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow  # noqa: E402
from reports import ReportError, check_setup, corner_timing, route_violations  # noqa: E402

UNITS = """\
 time 1ps
 capacitance 1fF
 resistance 1kohm
"""


def path(kind, slack, delays, external=0.0):
    """A report_checks path in OpenSTA's layout, launched at 320 ps, with the given pin delays."""
    lines = [
        "Startpoint: u_ser/word_phase_q (falling edge-triggered flip-flop clocked by c1)",
        "Endpoint: data_o[3] (output port clocked by c1)",
        "Path Group: c1",
        f"Path Type: {kind}",
        "",
        "  Delay    Time   Description",
        "---------------------------------------------------------",
        " 320.000  320.000   clock c1 (fall edge)",
        "   0.000  320.000   clock source latency",
    ]
    time = 320.0
    if external:
        time += external
        lines.append(f" {external:.3f} {time:.3f}   input external delay")
    for number, delay in enumerate(delays):
        time += delay
        lines.append(f" {delay:.3f} {time:.3f} ^ u{number}/Y (BUFx2_ASAP7_75t_R)")
    verdict = "MET" if slack >= 0 else "VIOLATED"
    lines += [
        f"          {time:.3f}   data arrival time",
        "",
        " 640.000  640.000   clock c1 (rise edge)",
        "  -8.850  631.150   library setup time",
        "          631.150   data required time",
        "---------------------------------------------------------",
        f"          {slack:.3f}   slack ({verdict})",
        "",
    ]
    return "\n".join(lines) + "\n"


def handoff_path(kind, slack, port="data_o[7]", launch="rise", capture="fall"):
    """A path from the 32:16 stage to a data_o port as OpenSTA gives it, captured on the falling edge
    at 320 ps: launched at 0 for setup and at 640 ps for hold, with output delays of 70.8 and -0.5 ps."""
    verdict = "MET" if slack >= 0 else "VIOLATED"
    start = 0.0 if kind == "max" else 640.0
    required = 320.0 - 70.8 if kind == "max" else 320.0 + 0.5
    arrival = required - slack if kind == "max" else required + slack
    lines = [
        "Startpoint: u_ser32to16.data_o[7]$_DFF_P_",
        "            (rising edge-triggered flip-flop clocked by c1)",
        f"Endpoint: {port} (output port clocked by c1)",
        "Path Group: c1",
        f"Path Type: {kind}",
        "",
        "      Delay        Time   Description",
        "-----------------------------------------------------------------",
        f"{start:11.6f} {start:11.6f}   clock c1 ({launch} edge)",
        f"  48.800000 {start + 48.8:11.6f} ^ u_ser32to16.data_o[7]$_DFF_P_/CLK (DFFHQx4_ASAP7_75t_SL)",
        f" {arrival - start - 48.8:10.6f} {arrival:11.6f} ^ data_o[7] (out)",
        f"             {arrival:.6f}   data arrival time",
        "",
        f" 320.000000  320.000000   clock c1 ({capture} edge)",
        "   0.000000  320.000000   clock network delay (propagated)",
        f" {required - 320.0:10.6f} {required:11.6f}   output external delay",
        f"             {required:.6f}   data required time",
        "-----------------------------------------------------------------",
        f"             {slack:.6f}   slack ({verdict})",
        "",
    ]
    return "\n".join(lines) + "\n"


def report(corner="slow", setup=-12.5, hold=8.25, late=1.05, early=0.95, unit="ps", area=612.3,
           external=0.0, other_setup=40.0, other_hold=30.0, handoff_setup=96.25, handoff_hold=425.5,
           margin="10"):
    """One corner's report: two groups a kind, the worst path alone, the handoff, then the worst
    path underated."""
    base = [40.0, 25.5, 34.5]
    setup_path = path("max", setup, [delay * late for delay in base], external)
    hold_path = path("min", hold, [delay * early for delay in base], external)
    return "".join([
        f"corner: {corner}\n",
        UNITS.replace("1ps", f"1{unit}"),
        f"core area um2: {area}\n",
        f"handoff margin ps: {margin}\n",
        "==== setup\n", path("max", other_setup, base), setup_path,
        "==== hold\n", hold_path, path("min", other_hold, base),
        "==== setup worst\n", setup_path,
        "==== hold worst\n", hold_path,
        "==== handoff setup\n", handoff_path("max", handoff_setup),
        "==== handoff hold\n", handoff_path("min", handoff_hold),
        "==== setup underated\n", path("max", setup + 5, base, external),
        "==== hold underated\n", path("min", hold + 5, base, external),
        "==== end\n",
    ])


def test_known_report():
    result = corner_timing(report())
    assert result["corner"] == "slow"
    assert result["setup_slack_ps"] == pytest.approx(-12.5)
    assert result["hold_slack_ps"] == pytest.approx(8.25)
    assert result["late_derate_pct"] == pytest.approx(5.0, abs=0.01)
    assert result["early_derate_pct"] == pytest.approx(5.0, abs=0.01)
    assert result["core_area_um2"] == pytest.approx(612.3)
    assert result["handoff_setup_slack_ps"] == pytest.approx(96.25)
    assert result["handoff_hold_slack_ps"] == pytest.approx(425.5)
    assert result["handoff_margin_ps"] == pytest.approx(10.0)


def test_corner_and_signs_follow_the_report():
    result = corner_timing(report(corner="fast", setup=30.0, hold=-4.0, late=1.10, early=0.98))
    assert result["corner"] == "fast"
    assert result["setup_slack_ps"] == pytest.approx(30.0)
    assert result["hold_slack_ps"] == pytest.approx(-4.0)
    assert result["late_derate_pct"] == pytest.approx(10.0, abs=0.01)
    assert result["early_derate_pct"] == pytest.approx(2.0, abs=0.01)


def test_worst_group_in_either_order():
    # the worst path may sit in the first group or the second
    result = corner_timing(report(setup=12.0, other_setup=-3.0, hold=2.0, other_hold=9.0)
                           .replace("==== setup worst\n" + path("max", 12.0, [42.0, 26.775, 36.225]),
                                    "==== setup worst\n" + path("max", -3.0, [42.0, 26.775, 36.225])))
    assert result["setup_slack_ps"] == pytest.approx(-3.0)
    assert result["hold_slack_ps"] == pytest.approx(2.0)


def test_external_delay_is_not_derated():
    # 256 ps of input delay on the path must not dilute the 5%
    result = corner_timing(report(external=256.0))
    assert result["late_derate_pct"] == pytest.approx(5.0, abs=0.01)


def test_no_derate_reads_zero():
    result = corner_timing(report(late=1.0, early=1.0))
    assert result["late_derate_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["early_derate_pct"] == pytest.approx(0.0, abs=0.01)


def test_worst_handoff_path_in_either_order():
    for first, second in [(96.25, 31.5), (31.5, 96.25)]:
        text = report().replace(handoff_path("max", 96.25),
                                handoff_path("max", first) + handoff_path("max", second, port="data_o[12]"))
        assert corner_timing(text)["handoff_setup_slack_ps"] == pytest.approx(31.5)


def test_handoff_may_violate():
    result = corner_timing(report(setup=-20.0, handoff_setup=-20.0, margin="12.5"))
    assert result["handoff_setup_slack_ps"] == pytest.approx(-20.0)
    assert result["handoff_margin_ps"] == pytest.approx(12.5)


def without_arrival(text):
    start = text.index("==== setup worst")
    return text[:start] + text[start:].replace("data arrival time", "arrival", 1)


@pytest.mark.parametrize("text", [
    "",
    report().replace("==== hold underated\n", ""),
    report().replace("==== setup worst\n", ""),
    report(other_setup=-20.0),
    report().replace("==== hold worst\n", "==== hold worst\n" + path("min", 8.25, [1.0])),
    report().replace("==== end\n", ""),
    report().replace("corner: slow\n", ""),
    report().replace("core area um2: 612.3\n", ""),
    report(unit="ns"),
    report().replace("slack (VIOLATED)", "slack (MET)", 1),
    report(setup=5.0).replace("slack (MET)", "slack (VIOLATED)", 1),
    report().replace("Path Type: max", "Path Type: min", 1),
    report().replace("==== hold\n", "==== hold\nNo paths found.\n"),
    without_arrival(report()),
    report().replace("   slack (VIOLATED)", "   slack (VIOLATED)\n   1.0   slack (MET)", 1),
])
def test_broken_reports_fail(text):
    with pytest.raises(ReportError):
        corner_timing(text)


def handoff_section(text, kind):
    start = text.index(f"==== handoff {kind}\n")
    return start, text.index("==== ", start + 1)


def replace_in_handoff(kind, old, new):
    text = report()
    start, end = handoff_section(text, kind)
    assert old in text[start:end]
    return text[:start] + text[start:end].replace(old, new, 1) + text[end:]


@pytest.mark.parametrize("text", [
    report().replace("==== handoff setup\n", ""),
    report().replace("==== handoff hold\n" + handoff_path("min", 425.5), ""),
    report().replace(handoff_path("max", 96.25), "No paths found.\n"),
    report().replace(handoff_path("min", 425.5), ""),
    report().replace(handoff_path("max", 96.25), handoff_path("max", 96.25, port="reg_read_data_o[0]")),
    report().replace(handoff_path("min", 425.5), handoff_path("min", 425.5, port="_5101_/D")),
    replace_in_handoff("setup", "output port clocked by c1", "output port clocked by cw"),
    report().replace(handoff_path("max", 96.25), handoff_path("max", 96.25, capture="rise")),
    report().replace(handoff_path("min", 425.5), handoff_path("min", 425.5, launch="fall")),
    replace_in_handoff("hold", "clock c1 (rise edge)", "clock cw (rise edge)"),
    report(handoff_setup=-30.0),
    report(handoff_hold=2.0),
    replace_in_handoff("setup", "slack (MET)", "slack (VIOLATED)"),
    replace_in_handoff("hold", "Path Type: min", "Path Type: max"),
    replace_in_handoff("setup", "96.250000   slack", "96.25000O   slack"),
    replace_in_handoff("hold", "Startpoint: ", "Startpoint: u_ser32to16.data_o[3]$_DFF_P_\nStartpoint: "),
    report().replace("handoff margin ps: 10\n", ""),
    report(margin="ten"),
    report().replace("handoff margin ps: 10\n", "handoff margin ps: 10\nhandoff margin ps: 5\n"),
])
def test_broken_handoff_fails(text):
    with pytest.raises(ReportError):
        corner_timing(text)


def timing(corner, setup, hold, late=5.0, early=5.0, handoff_setup=100.0, handoff_hold=400.0,
           margin=10.0):
    return {"corner": corner, "setup_slack_ps": setup, "hold_slack_ps": hold,
            "late_derate_pct": late, "early_derate_pct": early, "core_area_um2": 500.0,
            "handoff_setup_slack_ps": handoff_setup, "handoff_hold_slack_ps": handoff_hold,
            "handoff_margin_ps": margin}


@pytest.mark.parametrize("slow, fast", [
    (timing("slow", -3.0, 20.0, late=5.0), timing("fast", 40.0, 6.0, early=4.0)),
    (timing("slow", 40.0, 6.0, early=4.0), timing("fast", -3.0, 20.0, late=5.0)),
])
def test_worst_of_both_corners(slow, fast):
    found = dict(flow.figures([slow, fast]))
    assert found["setup_slack_ps"] == -3.0
    assert found["hold_slack_ps"] == 6.0
    assert found["derate_pct"] == 4.0
    assert found["setup_slack_slow_ps"] == slow["setup_slack_ps"]
    assert found["hold_slack_fast_ps"] == fast["hold_slack_ps"]


@pytest.mark.parametrize("slow, fast", [
    (timing("slow", 0, 0, handoff_setup=116.3, handoff_hold=389.4),
     timing("fast", 0, 0, handoff_setup=168.5, handoff_hold=435.9)),
    (timing("slow", 0, 0, handoff_setup=168.5, handoff_hold=435.9),
     timing("fast", 0, 0, handoff_setup=116.3, handoff_hold=389.4)),
])
def test_handoff_margin_is_worst_slack_plus_margin(slow, fast):
    found = dict(flow.figures([slow, fast]))
    assert found["handoff_setup_margin_ps"] == pytest.approx(126.3)
    assert found["handoff_hold_margin_ps"] == pytest.approx(399.4)
    assert found["handoff_setup_slack_slow_ps"] == slow["handoff_setup_slack_ps"]
    assert found["handoff_hold_slack_fast_ps"] == fast["handoff_hold_slack_ps"]
    assert found["handoff_setup_margin_fast_ps"] == pytest.approx(fast["handoff_setup_slack_ps"] + 10)
    assert found["handoff_hold_margin_slow_ps"] == pytest.approx(slow["handoff_hold_slack_ps"] + 10)


def test_handoff_margin_split_between_corners():
    # worst setup at one corner and worst hold at the other
    found = dict(flow.figures([timing("slow", 0, 0, handoff_setup=-4.0, handoff_hold=300.0),
                               timing("fast", 0, 0, handoff_setup=50.0, handoff_hold=2.5)]))
    assert found["handoff_setup_margin_ps"] == pytest.approx(6.0)
    assert found["handoff_hold_margin_ps"] == pytest.approx(12.5)


def test_corners_with_different_margins_fail():
    with pytest.raises(ReportError):
        flow.figures([timing("slow", 0, 0, margin=10.0), timing("fast", 0, 0, margin=5.0)])


def listing(folder, slow=("slow_a.lib", "slow_b.lib"), fast=("fast_a.lib",), fast_first=False):
    for name in slow + fast:
        (folder / name).write_text("library () {}\n")
    lines = {"slow": "SLOW_LIB_FILES: " + " ".join(str(folder / name) for name in slow),
             "fast": "FAST_LIB_FILES: " + " ".join(str(folder / name) for name in fast)}
    order = ["fast", "slow"] if fast_first else ["slow", "fast"]
    return "\n".join(["make: Entering directory '/tmp'"] + [lines[corner] for corner in order]) + "\n"


@pytest.mark.parametrize("fast_first", [False, True])
def test_corner_libraries(tmp_path, fast_first):
    found = flow.corner_libraries(listing(tmp_path, fast_first=fast_first))
    assert [Path(name).name for name in found["slow"]] == ["slow_a.lib", "slow_b.lib"]
    assert [Path(name).name for name in found["fast"]] == ["fast_a.lib"]


@pytest.mark.parametrize("damage", ["no fast", "missing file", "empty"])
def test_broken_library_listing_fails(tmp_path, damage):
    text = listing(tmp_path)
    if damage == "no fast":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("FAST"))
    elif damage == "missing file":
        (tmp_path / "slow_b.lib").unlink()
    else:
        text = text.replace("FAST_LIB_FILES: " + str(tmp_path / "fast_a.lib"), "FAST_LIB_FILES: ")
    with pytest.raises(ReportError):
        flow.corner_libraries(text)


def test_route_count():
    assert route_violations(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    assert route_violations(json.dumps({"detailedroute__route__drc_errors": 0, "other": 1})) == 0


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps({"detailedroute__route__wirelength": 120}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": "3"}),
    json.dumps({"detailedroute__route__drc_errors": True}),
    json.dumps([3]),
])
def test_broken_route_metrics_fail(text):
    with pytest.raises(ReportError):
        route_violations(text)


CHECK = """\
Warning 1212: SIMPLE.lib line 13156, timing group from output port.
==== check
Warning: There is 1 input port missing set_input_delay.
  clk_half_i
Warning: There are 2 unclocked register/latch pins.
  _5101_/CLK
  _5102_/CLK
Warning: There are 3 unconstrained endpoints.
  data_o[0]
  data_o[1]
  _5101_/D
==== end
"""


def test_check_setup_counts():
    counts = check_setup(CHECK)
    assert counts["no_input_delay"] == 1
    assert counts["unclocked"] == 2
    assert counts["unconstrained"] == 3
    assert counts["no_output_delay"] == 0
    assert counts["loops"] == 0
    assert counts["other"] == 0


def test_clean_check_setup():
    counts = check_setup("==== check\n==== end\n")
    assert set(counts.values()) == {0}


def test_unknown_warning_counts_as_other():
    counts = check_setup("==== check\nWarning 1060: no master clock found for generated clock cw.\n"
                         "==== end\n")
    assert counts["other"] == 1


@pytest.mark.parametrize("text", [
    "",
    CHECK.replace("==== end\n", ""),
    CHECK.replace("==== check\n", ""),
    CHECK.replace("  clk_half_i\n", "clk_half_i\n"),
    "==== check\nsomething unexpected\n==== end\n",
])
def test_broken_check_setup_fails(text):
    with pytest.raises(ReportError):
        check_setup(text)
