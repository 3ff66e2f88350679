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


def report(corner="slow", setup=-12.5, hold=8.25, late=1.05, early=0.95, unit="ps", area=612.3,
           external=0.0, other_setup=40.0, other_hold=30.0):
    """One corner's report: two groups a kind, the worst path alone, then that path underated."""
    base = [40.0, 25.5, 34.5]
    setup_path = path("max", setup, [delay * late for delay in base], external)
    hold_path = path("min", hold, [delay * early for delay in base], external)
    return "".join([
        f"corner: {corner}\n",
        UNITS.replace("1ps", f"1{unit}"),
        f"core area um2: {area}\n",
        "==== setup\n", path("max", other_setup, base), setup_path,
        "==== hold\n", hold_path, path("min", other_hold, base),
        "==== setup worst\n", setup_path,
        "==== hold worst\n", hold_path,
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


def timing(corner, setup, hold, late=5.0, early=5.0):
    return {"corner": corner, "setup_slack_ps": setup, "hold_slack_ps": hold,
            "late_derate_pct": late, "early_derate_pct": early, "core_area_um2": 500.0}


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
