"""Targets of the Makefile that take a corner."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULE = re.compile(r"^([\w.%-]+):(?!=)\s*(.*)$")


def corner_targets():
    """{target: prerequisites} of every rule whose recipe reads CORNER."""
    targets, current = {}, None
    for line in (ROOT / "Makefile").read_text().splitlines():
        match = RULE.match(line)
        if match:
            current = None if "%" in match[1] else (match[1], match[2].split())
        elif not line.startswith("\t"):
            current = None
        elif current and "$(CORNER)" in line:
            targets[current[0]] = current[1]
    return targets


def make(*args):
    # A make that runs these tests must not hand its -j or -k to this one.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    return subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, capture_output=True, text=True,
                          env=environment, timeout=60)


def test_every_corner_target_checks_its_corner_first():
    targets = corner_targets()
    assert {"lane", "params", "driver", "zcal", "blocks", "presets"} <= set(targets)
    for target, prerequisites in targets.items():
        assert prerequisites[:1] == [f"check-corner-{target}"], target


@pytest.mark.parametrize("target", sorted(corner_targets()))
def test_unknown_corner_names_the_target(target):
    result = make(target, "CORNER=nokit", "BENCH=blk_mux")
    assert result.returncode == 2
    assert f"make {target}: no corner 'nokit'; the corners are: tt ss ff" in result.stderr


def test_known_corner_passes_the_check():
    assert make("check-corner-zcal", "CORNER=ss").returncode == 0


@pytest.mark.parametrize("given, phases", [((), "e1"), (("PHASES=ideal",), "ideal")])
def test_lane_hands_its_phase_set_to_the_bench(given, phases):
    result = make("-n", "lane", "CORNER=ss", *given)
    assert result.returncode == 0
    runs = [line for line in result.stdout.splitlines() if "signoff sim" in line]
    assert len(runs) == 1 and runs[0].startswith(f"TURA_LANE_PHASES={phases} TURA_LANE_PHASE_CODES=found signoff sim ")


def test_lane_hands_mid_phase_codes_to_the_bench():
    result = make("-n", "lane", "CORNER=ss", "PHASE_CODES=mid")
    assert result.returncode == 0
    assert "TURA_LANE_PHASES=e1 TURA_LANE_PHASE_CODES=mid signoff sim " in result.stdout
