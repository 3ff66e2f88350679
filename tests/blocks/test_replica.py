"""Known-answer tests of the replica leg bench measurements, run around ideal stand-ins."""
import shutil
import subprocess

import pytest

import standins as s
from harness import ROOT, run

PULL_UP = "64000/(code+40)"
PULL_DOWN = "70000/(code+57.5)"


def replica_figures(**options):
    figures, _ = run("replica_leg.sp", s.driver_cell(r_pu=PULL_UP, r_pd=PULL_DOWN) + s.replica_leg(**options))
    return figures


def half_weight(offset, code, weight=0.5):
    """Half finger in codes on a law K/(code + offset): how far code + weight moves towards code + 1."""
    def law(x):
        return 1 / (x + offset)
    return (law(code) - law(code + weight)) / (law(code) - law(code + 1))


def test_equal_legs_agree_and_half_weight_known():
    figures = replica_figures()
    for name in ("replica_pu_diff_cal_pct", "replica_pd_diff_cal_pct", "replica_pu_diff_link_pct",
                 "replica_pd_diff_link_pct", "replica_diff_worst_pct"):
        assert figures[name] == pytest.approx(0, abs=0.01)
    for code in (16, 48, 80, 112):
        assert figures[f"replica_pu_half_code{code}"] == pytest.approx(half_weight(40, code), abs=0.0005)
        assert figures[f"replica_pd_half_code{code}"] == pytest.approx(half_weight(57.5, code), abs=0.0005)
    # on a law K/(code + offset) the weight is 0.5 (x + 1)/(x + 0.5) with x = code + offset, so the
    # smallest is the pull-down at code 112 and the largest the pull-up at code 16
    assert figures["replica_half_min_codes"] == pytest.approx(half_weight(57.5, 112), abs=0.0005)
    assert figures["replica_half_max_codes"] == pytest.approx(half_weight(40, 16), abs=0.0005)


@pytest.mark.parametrize("scale_pu, scale_pd", [(1.03, 1.0), (1.0, 1.02), (2.0, 1.0)])
def test_known_resistance_ratio(scale_pu, scale_pd):
    figures = replica_figures(r_pu=f"{scale_pu}*{PULL_UP}", r_pd=f"{scale_pd}*{PULL_DOWN}")
    assert figures["replica_pu_diff_cal_pct"] == pytest.approx(100 * (scale_pu - 1), abs=0.01)
    assert figures["replica_pu_diff_link_pct"] == pytest.approx(100 * (scale_pu - 1), abs=0.01)
    assert figures["replica_pd_diff_cal_pct"] == pytest.approx(100 * (scale_pd - 1), abs=0.01)
    assert figures["replica_pd_diff_link_pct"] == pytest.approx(100 * (scale_pd - 1), abs=0.01)
    assert figures["replica_diff_worst_pct"] == pytest.approx(100 * (max(scale_pu, scale_pd) - 1), abs=0.01)


@pytest.mark.parametrize("low, high", [(0.01, -0.02), (-0.02, 0.01)])
def test_largest_difference_in_either_order(low, high):
    law = f"{PULL_UP}*(1 + {low}*(code < 64) + {high}*(code > 63.5))"
    figures = replica_figures(r_pu=law)
    assert figures["replica_pu_diff_cal_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["replica_diff_worst_pct"] == pytest.approx(2.0, abs=0.01)


def test_link_point_read_at_its_own_bias():
    # 4% off only with a quarter of the supply across the leg
    figures = replica_figures(r_pu=f"{PULL_UP}*(1 + 0.04*(v(node) > 0.6*vdd))",
                              r_pd=f"{PULL_DOWN}*(1 + 0.04*(v(node) < 0.4*vdd))")
    assert figures["replica_pu_diff_cal_pct"] == pytest.approx(0, abs=0.01)
    assert figures["replica_pd_diff_cal_pct"] == pytest.approx(0, abs=0.01)
    assert figures["replica_pu_diff_link_pct"] == pytest.approx(4.0, abs=0.01)
    assert figures["replica_pd_diff_link_pct"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("weight", [1.0, 0.25])
def test_wrong_half_weight_is_seen(weight):
    figures = replica_figures(half_weight=weight)
    assert figures["replica_half_min_codes"] == pytest.approx(half_weight(57.5, 112, weight), abs=0.0005)
    assert figures["replica_half_max_codes"] == pytest.approx(half_weight(40, 16, weight), abs=0.0005)


def test_fingers_on_wrong_code_bits_are_caught():
    figures = replica_figures(bits=reversed(range(7)))
    assert figures["replica_diff_worst_pct"] > 20


def test_open_replica_gives_no_figures():
    figures = replica_figures(connected=False)
    assert "replica_diff_worst_pct" not in figures
    assert "replica_half_min_codes" not in figures


def test_open_cell_half_gives_no_figures():
    figures, _ = run("replica_leg.sp", s.driver_cell(r_pu=PULL_UP, r_pd=PULL_DOWN, connected=False)
                     + s.replica_leg())
    assert "replica_diff_worst_pct" not in figures


def test_fault_patch_applies_to_the_replica(tmp_path):
    patch = ROOT / "tests" / "faults" / "replica_code_bits.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    (tmp_path / "spice").mkdir()
    shutil.copy(ROOT / "spice" / "replica_leg.sp", tmp_path / "spice")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    before = (ROOT / "spice" / "replica_leg.sp").read_text().splitlines()
    after = (tmp_path / "spice" / "replica_leg.sp").read_text().splitlines()
    changed = [(old.split()[:3], new.split()[:3]) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert changed == [(["Npfinger5", "finger5", "codeb5"], ["Npfinger5", "finger5", "codeb6"]),
                       (["Npfinger6", "finger6", "codeb6"], ["Npfinger6", "finger6", "codeb5"]),
                       (["Nnfinger5", "finger5", "code5"], ["Nnfinger5", "finger5", "code6"]),
                       (["Nnfinger6", "finger6", "code6"], ["Nnfinger6", "finger6", "code5"])]
