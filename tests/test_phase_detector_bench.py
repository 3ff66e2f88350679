"""Tests of the phase detector bench's step cases, settings and mismatch lines."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import phase_detector as bench  # noqa: E402
from tura.wave import MeasurementError  # noqa: E402

NETLIST = """
.subckt phase_detector_inputs k0 k90 k180 k270 vdd vss
Nnst0 sb0 si0 vss vss nmos_slvt l=20n nfin=4
Npst0 sb0 si0 vdd vdd pmos_slvt l=20n nfin=5
.ends phase_detector_inputs
.subckt phase_detector k0 k90 k180 k270 vdd vss
xinputs k0 k90 k180 k270 vdd vss phase_detector_inputs
Nnsrc sp vbp vdd vdd pmos_rvt l=20n nfin=24
.ends phase_detector
.subckt comparator_strongarm inp inn vdd vss
Nnin a inp tail vss nmos_lvt l=20n nfin=8
.ends comparator_strongarm
"""


def test_step_cases_sit_about_the_own_error_of_their_select():
    slots = bench.step_slots({"i": 3.2e-12, "q": 0.0, "s": -19.2e-12})
    assert [slot.label for slot in slots] == list(bench.STEP_LABELS)
    assert slots[0].errors.d_i == pytest.approx(0.1e-12) and slots[1].errors.d_i == pytest.approx(-0.5e-12)
    assert slots[2].errors.d_q == pytest.approx(0.3e-12) and slots[3].errors.d_q == pytest.approx(-0.3e-12)
    assert slots[4].errors.q == pytest.approx(0.6e-12) and slots[5].errors.q == pytest.approx(0.0, abs=1e-18)
    assert slots[0].errors.q == 0.0 and slots[4].errors.d_i == 0.0
    with pytest.raises(MeasurementError):
        bench.step_slots({"i": 0.0})


def test_extra_cases_only_when_asked(monkeypatch):
    monkeypatch.delenv(bench.EXTRA_VARIABLE, raising=False)
    assert not bench.extra_cases()
    monkeypatch.setenv(bench.EXTRA_VARIABLE, "1")
    assert bench.extra_cases()
    monkeypatch.setenv(bench.EXTRA_VARIABLE, "yes")
    with pytest.raises(bench.BenchError):
        bench.extra_cases()


def test_mismatch_reaches_the_input_stages():
    lines = bench.mismatch_lines(1, NETLIST, 0.03)
    names = [line.split()[1] for line in lines]
    assert names == ["@n.xdut.nnsrc[delvtrand]", "@n.xdut.xinputs.nnst0[delvtrand]",
                     "@n.xdut.xinputs.npst0[delvtrand]", "@n.xcmp.nnin[delvtrand]"]
    assert lines == bench.mismatch_lines(1, NETLIST, 0.03)
    with pytest.raises(bench.BenchError):
        bench.mismatch_lines(1, NETLIST.replace("phase_detector_inputs", "other"), 0.03)
