import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import synthetic
from tura import eye, prbs

UI = synthetic.UI
COUNT = 200
SWING = 0.2
RISE = 16e-12
SPREAD = 8e-12

# Bit boundaries fall 33 ps after START. With the centre 13 ps after START the
# first counted bit is bit 11, the first whose centre less one UI is inside.
START = 10 * UI + 7e-12
FIRST = 11
COUNTED = 188
PHASE = 17
OFFSET = (FIRST + PHASE) % 127


def sent(count=COUNT):
    """Sent bits, bit n being reference[(n + PHASE) % 127]."""
    return np.resize(np.roll(prbs.reference("prbs7"), -PHASE), count)


def history(bits):
    previous = np.roll(bits, 1)
    return previous, np.roll(bits, 2), np.roll(bits, -1)


def write(path, levels, shifts=None, *extras):
    shifts = np.zeros(len(levels)) if shifts is None else shifts
    time, value = synthetic.wave(levels, shifts, RISE, *extras)
    return synthetic.write_wrdata(path, time, value)


def measure(path, **window):
    return eye.measure_file(str(path), UI, window.get("start", START), window.get("stop"))


@pytest.fixture(scope="module")
def clean_file(tmp_path_factory):
    # edges after a run of two or more cross SPREAD/2 late, the others SPREAD/2 early
    bits = sent()
    previous, before, _ = history(bits)
    shifts = np.where(previous == before, SPREAD / 2, -SPREAD / 2)
    return write(tmp_path_factory.mktemp("eye") / "clean.txt", np.where(bits == 1, SWING, -SWING), shifts)


# known eyes

def test_crossing_spread_on_both_edges(clean_file):
    result = measure(clean_file)

    assert result.bits == COUNTED
    assert result.errors == 0
    assert result.offset == OFFSET
    assert result.eye_height_mv == pytest.approx(2 * SWING * 1e3, abs=0.5)
    assert result.eye_width_ui == pytest.approx(1 - SPREAD / UI, abs=0.005)
    assert result.centre_ps == pytest.approx(13.0, abs=0.2)


@pytest.mark.parametrize("sign, centre_ps", [(+1, 15.0), (-1, 11.0)])
def test_crossing_spread_on_rising_edges_only(tmp_path, sign, centre_ps):
    # A late rising edge closes the left side by SPREAD/2, an early one the
    # right side, so the centre moves by a quarter of SPREAD and the width
    # loses half of it. Only rising edges after three zeros move, so the mean
    # crossing moves by SPREAD/8 and the first guess is 1 ps off.
    bits = sent()
    previous, before, _ = history(bits)
    late = (bits == 1) & (previous == 0) & (before == 0) & (np.roll(bits, 3) == 0)
    result = measure(write(tmp_path / "wave.txt", np.where(bits == 1, SWING, -SWING),
                           np.where(late, sign * SPREAD, 0.0)))

    assert result.errors == 0
    assert result.eye_height_mv == pytest.approx(2 * SWING * 1e3, abs=0.5)
    assert result.eye_width_ui == pytest.approx(1 - SPREAD / 2 / UI, abs=0.005)
    assert result.centre_ps == pytest.approx(centre_ps, abs=0.2)


@pytest.mark.parametrize("one_levels, zero_levels, height_mv", [
    ((0.30, 0.12), (-0.25, -0.20), 320.0),
    ((0.25, 0.18), (-0.30, -0.12), 300.0),
])
def test_height_takes_the_worst_one_and_zero(tmp_path, one_levels, zero_levels, height_mv):
    # levels after a bit of the same and of the other value
    bits = sent()
    previous, _, _ = history(bits)
    same = previous == bits
    levels = np.where(bits == 1, np.where(same, *one_levels), np.where(same, *zero_levels))
    result = measure(write(tmp_path / "wave.txt", levels))

    assert result.errors == 0
    assert result.offset == OFFSET
    assert result.eye_height_mv == pytest.approx(height_mv, abs=0.5)
    assert 0.5 < result.eye_width_ui < 1.0


@pytest.mark.parametrize("side", [1, 0])
def test_height_is_taken_at_the_centre(tmp_path, side):
    # Bits of one side that follow the other value sag by 150 mV from 16 ps
    # into the bit on, so the eye is 600 mV high before 12 ps and 450 mV at
    # the centre.
    bits = sent()
    previous, _, _ = history(bits)
    sags = (bits == side) & (previous != side)
    depth = -0.15 if side else 0.15
    shifts = np.zeros(COUNT)
    extra = synthetic.droop(sags, depth, 12e-12, 16e-12, shifts, RISE)
    result = measure(write(tmp_path / "wave.txt", np.where(bits == 1, 0.3, -0.3), shifts, extra))

    assert result.errors == 0
    assert 16.0 < result.centre_ps + UI * 1e12 - 33.0 < 24.0
    assert result.eye_height_mv == pytest.approx(450.0, abs=0.5)


def test_closed_eye(tmp_path):
    # isolated ones stay below zero and below the zeros that follow a one
    bits = sent()
    previous, _, following = history(bits)
    isolated = (bits == 1) & (previous == 0) & (following == 0)
    levels = np.select([isolated, bits == 1, previous == 1], [-0.15, 0.30, -0.10], -0.30)
    result = measure(write(tmp_path / "wave.txt", levels))

    counted = slice(FIRST, FIRST + COUNTED)
    assert result.bits == COUNTED
    assert result.offset == OFFSET
    assert result.errors == int(isolated[counted].sum())
    assert result.eye_height_mv == pytest.approx(-50.0, abs=0.5)
    assert result.eye_width_ui == 0.0


def test_stop_limits_the_window(clean_file):
    result = measure(clean_file, stop=START + 150 * UI)
    assert result.bits == 148
    assert result.errors == 0


# bit check

def test_inverted_stream_reports_half_errors(tmp_path):
    bits = sent()
    result = measure(write(tmp_path / "wave.txt", np.where(bits == 1, -SWING, SWING)))
    assert result.bits == COUNTED
    assert 0.4 * result.bits < result.errors < 0.6 * result.bits


def test_single_flipped_bit(tmp_path):
    bits = sent()
    levels = np.where(bits == 1, SWING, -SWING)
    levels[150] = -levels[150] / 2
    result = measure(write(tmp_path / "wave.txt", levels))
    assert result.errors == 1
    assert result.offset == OFFSET

    # Sorted by its decision the flipped bit would leave 300 mV. Sorted by
    # the sent bit it is the worst of its side.
    assert result.eye_height_mv == pytest.approx(SWING / 2 * 1e3, abs=0.5)


# bad input

def lines_of(path):
    return Path(path).read_text().splitlines(keepends=True)


def cut_last_line(source, target):
    text = Path(source).read_text()
    target.write_text(text[: text.rindex("\n", 0, len(text) - 1) + 6])


def swap_lines(source, target):
    lines = lines_of(source)
    lines[5000], lines[5001] = lines[5001], lines[5000]
    target.write_text("".join(lines))


def replace_field(text):
    def build(source, target):
        lines = lines_of(source)
        lines[4000] = lines[4000].split()[0] + " " + text + "\n"
        target.write_text("".join(lines))
    return build


def drop_lines(source, target):
    lines = lines_of(source)
    target.write_text("".join(lines[:6000] + lines[6040:]))


def keep_third(source, target):
    lines = lines_of(source)
    target.write_text("".join(lines[: len(lines) // 3]))


def three_vectors(source, target):
    target.write_text("".join(line.rstrip("\n") + line.rstrip("\n") + line for line in lines_of(source)))


BAD_FILES = [
    ("missing", None, {}, "cannot read"),
    ("empty", lambda source, target: target.write_text(""), {}, "is empty"),
    ("blank", lambda source, target: target.write_text("\n  \n"), {}, "is empty"),
    ("binary", lambda source, target: target.write_bytes(b"\x00\xff\xfe" * 40), {}, "not a text file"),
    ("cut_line", cut_last_line, {}, "truncated line"),
    ("ends_early", keep_third, {"stop": (COUNT - 10) * UI}, "before stop"),
    ("too_short", keep_third, {}, "need at least 127"),
    ("backwards", swap_lines, {}, "goes backwards"),
    ("word", replace_field("volts"), {}, "non-numeric field 'volts'"),
    ("nan", replace_field("nan"), {}, "not finite"),
    ("gap", drop_lines, {}, "time step"),
    ("columns", three_vectors, {}, "6 columns, expected 2"),
    ("early_start", lambda source, target: target.write_text(Path(source).read_text()),
     {"start": -1e-12}, "before the first sample"),
    ("flat", lambda source, target: synthetic.write_wrdata(
        target, np.linspace(0, COUNT * UI, 8001), np.zeros(8001)), {}, "no zero crossing"),
]


@pytest.mark.parametrize("name, build, window, message", BAD_FILES, ids=[case[0] for case in BAD_FILES])
def test_bad_file_fails(tmp_path, clean_file, capsys, name, build, window, message):
    target = tmp_path / f"{name}.txt"
    if build is not None:
        build(clean_file, target)

    with pytest.raises(eye.MeasurementError, match=message):
        measure(target, **window)

    argv = [str(target), f"--ui={UI!r}", f"--start={window.get('start', START)!r}"]
    if "stop" in window:
        argv.append(f"--stop={window['stop']!r}")
    assert eye.main(argv) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and message in err


def test_bad_arguments_fail(clean_file):
    with pytest.raises(eye.MeasurementError, match="UI must be"):
        eye.measure_file(str(clean_file), 0.0, START)
    with pytest.raises(eye.MeasurementError, match="not after start"):
        eye.measure_file(str(clean_file), UI, START, START)
    with pytest.raises(eye.MeasurementError, match="finite"):
        eye.measure_file(str(clean_file), UI, START, float("nan"))


# command line

def run_cli(*argv):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "tools"))
    return subprocess.run([sys.executable, "-m", "tura.eye", *argv], capture_output=True,
                          text=True, env=environment, check=False)


def test_cli_prints_every_figure(clean_file):
    done = run_cli(str(clean_file), "--ui", "40e-12", "--start", repr(START), "--pattern", "prbs7")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["bits", "errors", "eye_height_mv", "eye_width_ui", "centre_ps", "offset"]
    assert int(figures["bits"]) == COUNTED
    assert int(figures["errors"]) == 0
    assert float(figures["eye_height_mv"]) == pytest.approx(400.0, abs=0.5)
    assert float(figures["eye_width_ui"]) == pytest.approx(1 - SPREAD / UI, abs=0.005)
    assert int(figures["offset"]) == OFFSET


def test_cli_fails_on_missing_file(tmp_path):
    done = run_cli(str(tmp_path / "none.txt"), "--ui", "40e-12", "--start", "0")
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("tura.eye: cannot read") and done.stderr.count("\n") == 1
