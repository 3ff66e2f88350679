import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import synthetic
from tura import prbs, taps
from tura.eye import MeasurementError

UI = synthetic.UI
COUNT = 120
SWING = 0.35
RISE = 12e-12
SKEW = {"pre": -1.5e-12, "main": 0.0, "post": 2e-12}

# Bit boundaries fall 33 ps after START, so the first decided slot is bit 11
# of the streams and the last is bit COUNT - 2, so slots 12 to COUNT - 3 are
# compared.
START = 10 * UI + 7e-12
COMPARED = np.arange(12, COUNT - 2)


def stream(shift=0):
    """Main stream shifted so that bit n is main[n + shift]."""
    main = np.resize(prbs.reference("prbs7"), COUNT + 4)
    return np.roll(main, -shift)[:COUNT]


def write(path, pre, main, post, single_scale=False):
    corners = []
    for name, bits in (("pre", pre), ("main", main), ("post", post)):
        levels = np.where(bits == 1, SWING, -SWING)
        corners.append(synthetic.nrz(levels, np.full(COUNT, SKEW[name]), RISE))
    time = synthetic.simulator_steps(np.concatenate([c[0] for c in corners]))
    values = [np.interp(time, *c) for c in corners]
    return synthetic.write_wrdata(path, time, *values, single_scale=single_scale)


def mismatches(bits, shift):
    main = stream()
    return int(np.sum(bits[COMPARED] != main[COMPARED + shift]))


def measure(path):
    return taps.measure_file(str(path), UI, START)


@pytest.fixture(scope="module")
def good_file(tmp_path_factory):
    return write(tmp_path_factory.mktemp("taps") / "good.txt", stream(1), stream(), stream(-1))


# tap order

def test_correct_taps(good_file):
    result = measure(good_file)
    assert result.tap_bits == COMPARED.size
    assert result.pre_mismatches == 0
    assert result.post_mismatches == 0


def test_single_scale_layout(tmp_path):
    result = measure(write(tmp_path / "waves.txt", stream(1), stream(), stream(-1), single_scale=True))
    assert (result.tap_bits, result.pre_mismatches, result.post_mismatches) == (COMPARED.size, 0, 0)


def test_pre_two_ahead(tmp_path):
    result = measure(write(tmp_path / "waves.txt", stream(2), stream(), stream(-1)))
    assert result.pre_mismatches == mismatches(stream(2), 1) > 30
    assert result.post_mismatches == 0


def test_post_is_main(tmp_path):
    result = measure(write(tmp_path / "waves.txt", stream(1), stream(), stream()))
    assert result.pre_mismatches == 0
    assert result.post_mismatches == mismatches(stream(), -1) > 30


def test_pre_and_post_swapped(tmp_path):
    result = measure(write(tmp_path / "waves.txt", stream(-1), stream(), stream(1)))
    assert result.pre_mismatches == mismatches(stream(-1), 1) > 30
    assert result.post_mismatches == mismatches(stream(1), -1) > 30


def test_single_wrong_pre_bit(tmp_path):
    pre = stream(1)
    pre[100] ^= 1
    result = measure(write(tmp_path / "waves.txt", pre, stream(), stream(-1)))
    assert (result.pre_mismatches, result.post_mismatches) == (1, 0)


# bad input

def one_vector(source, target):
    target.write_text("".join(" ".join(line.split()[:2]) + "\n" for line in source.read_text().splitlines()))


def skewed_time(source, target):
    lines = source.read_text().splitlines()
    fields = lines[3000].split()
    fields[2] = f"{float(fields[2]) + 1e-13:.8e}"
    lines[3000] = " ".join(fields)
    target.write_text("\n".join(lines) + "\n")


def cut_last_line(source, target):
    text = source.read_text()
    target.write_text(text[: text.rindex("\n", 0, len(text) - 1) + 40])


def constant_main(source, target):
    write(target, stream(1), np.zeros(COUNT, dtype=int), stream(-1))


def alternating_main(source, target):
    write(target, stream(1), np.arange(COUNT) % 2, stream(-1))


BAD_FILES = [
    ("missing", None, "cannot read"),
    ("one_vector", one_vector, "2 columns, expected 4 or 6"),
    ("time_columns", skewed_time, "time columns differ"),
    ("cut_line", cut_last_line, "truncated line"),
    ("constant_main", constant_main, "no zero crossing"),
    ("alternating_main", alternating_main, "cannot be told apart"),
]


@pytest.mark.parametrize("name, build, message", BAD_FILES, ids=[case[0] for case in BAD_FILES])
def test_bad_file_fails(tmp_path, good_file, capsys, name, build, message):
    target = tmp_path / f"{name}.txt"
    if build is not None:
        build(good_file, target)

    with pytest.raises(MeasurementError, match=message):
        measure(target)

    assert taps.main([str(target), f"--ui={UI!r}", f"--start={START!r}"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and message in err


def test_short_window_fails(good_file):
    with pytest.raises(MeasurementError, match="slots between start and stop"):
        taps.measure_file(str(good_file), UI, START, START + 5 * UI)


# command line

def test_cli(good_file):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "tools"))
    done = subprocess.run([sys.executable, "-m", "tura.taps", str(good_file), "--ui", "40e-12",
                           "--start", repr(START)], capture_output=True, text=True,
                          env=environment, check=False)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [f"tap_bits = {COMPARED.size}", "pre_mismatches = 0",
                                        "post_mismatches = 0"]
