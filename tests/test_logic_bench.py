"""Logic bench wrapper, its parameter case, and the RTL read by Yosys."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("benches/logic/logic.py", "logic_bench")
make_case = load("tests/cases/logic/make_case.py", "logic_case")


def test_figures_known_answer():
    text = "case 1: bring_up\nfailures = 0\ncases = 17\n"
    assert logic.figures(text, ("failures", "cases"), "bench") == {"failures": 0, "cases": 17}


@pytest.mark.parametrize("text", [
    "cases = 17\n",                            # missing
    "failures = 0\nfailures = 2\ncases = 3\n",  # twice
    "failures = none\ncases = 3\n",             # garbled
    "",                                         # empty
])
def test_figures_refuse_missing_or_garbled(text):
    with pytest.raises(SystemExit):
        logic.figures(text, ("failures", "cases"), "bench")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code == 1


def test_case_matches_its_generator(tmp_path):
    make_case.write(tmp_path)
    for name in ("params.txt", "leg_pd.txt", "leg_pu.txt"):
        assert (tmp_path / name).read_text() == (ROOT / "tests/cases/logic" / name).read_text()


def test_case_legs_fall_with_code():
    # and the 800 ohm link code sits well inside the range, with a step under 2.5% there
    for switch, base, finger in make_case.LEGS.values():
        legs = [make_case.leg(switch, base, finger, code, 1.0) for code in range(128)]
        assert all(later < earlier for earlier, later in zip(legs, legs[1:]))
        code = min(range(128), key=lambda c: abs(legs[c] - 800.0))
        assert 8 <= code <= 119
        assert 1 - legs[code + 1] / legs[code] < 0.025


def test_yosys_reads_rtl(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    sources = " ".join(str(ROOT / source) for source in logic.RTL)
    result = subprocess.run(["yosys", "-q", "-p", f"read_slang {sources} --top tura_digital; "
                             "hierarchy -check -top tura_digital"],
                            capture_output=True, text=True, cwd=tmp_path,
                            env={"TMPDIR": "/tmp", "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr[-2000:]
