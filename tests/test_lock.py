import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import synthetic
from lane_streams import continuation, lane_stream, noisy_stream, reset_word
from tura import lock, prbs
from tura.wave import MeasurementError

UI = synthetic.UI
SWING = 0.2
RISE = 12e-12
START = 3 * UI + 7e-12


# streams with a known lock

@pytest.mark.parametrize("idle, copies, half_first", [
    (0, 1, False), (40, 3, False), (117, 5, False), (64, 2, True), (9, 8, True),
])
def test_lane_stream_locks_after_the_last_reset_word(idle, copies, half_first):
    # For k < 7, bit k of a copy takes its history from the copy before, so it obeys the
    # recurrence exactly where the reset word agrees with the word that follows it. The lock
    # is one bit after the last disagreement in bits 0 to 6 of the last copy.
    bits, last = lane_stream(idle, copies, half_first)
    word = reset_word()
    after = continuation(word, 32)
    disagree = [k for k in range(7) if word[k] != after[k]]
    assert disagree[-1] == 6
    assert lock.find_lock(bits) == last + 7


@pytest.mark.parametrize("phase", [0, 1, 17, 63, 100, 126])
@pytest.mark.parametrize("idle", [200, 213, 231])
def test_noisy_idle_locks_seven_bits_into_the_sequence(idle, phase):
    bits, first = noisy_stream(idle, phase)
    assert lock.find_lock(bits) == first + 7


def test_lock_needs_the_whole_run():
    # 47 bits obey from first + 7. The flipped bit breaks itself and the two bits that take
    # it as history, 6 and 7 bits later, so the next run starts at first + 62.
    bits, first = noisy_stream(200, 40)
    bits[first + 54] ^= 1
    assert lock.find_lock(bits, run=47) == first + 7
    assert lock.find_lock(bits, run=48) == first + 62


def test_zeros_obey_but_never_lock():
    bits = np.zeros(400, dtype=np.uint8)
    assert prbs.obeys(bits, "prbs7")[7:].all()
    with pytest.raises(MeasurementError, match="no lock"):
        lock.find_lock(bits)


# streams that never become PRBS

def test_repeated_reset_word_never_locks():
    word = reset_word()
    for rotation in range(32):
        bits = np.tile(np.roll(word, rotation), 40)
        with pytest.raises(MeasurementError, match="longest obeying run 27"):
            lock.find_lock(bits)
        with pytest.raises(MeasurementError, match="no lock"):
            lock.find_lock(np.concatenate([np.zeros(50, dtype=np.uint8), bits]))


def test_no_repeated_word_obeys_for_32_bits():
    reference = prbs.reference("prbs7")
    longest = []
    for phase in range(127):
        word = np.resize(np.roll(reference, -phase), 32)
        bits = np.tile(word, 12)
        longest.append(lock.longest_run(prbs.obeys(bits, "prbs7")[7:]))
        with pytest.raises(MeasurementError, match="no lock"):
            lock.find_lock(bits)
    assert max(longest) == 31


@pytest.mark.parametrize("name, build", [
    ("random", lambda: np.random.default_rng(5).integers(0, 2, 3000, dtype=np.uint8)),
    ("ones", lambda: np.ones(400, dtype=np.uint8)),
    ("inverted", lambda: 1 - np.resize(prbs.reference("prbs7"), 400)),
    ("reversed", lambda: np.resize(prbs.reference("prbs7")[::-1], 400)),
])
def test_stream_that_is_not_prbs7_never_locks(name, build):
    with pytest.raises(MeasurementError, match="no lock"):
        lock.find_lock(build())


def test_bad_lock_arguments_fail():
    bits, _ = noisy_stream(200, 0)
    with pytest.raises(MeasurementError, match="fewer than the lock run"):
        lock.find_lock(bits[:40])
    with pytest.raises(MeasurementError, match="at least one bit"):
        lock.find_lock(bits, run=0)
    with pytest.raises(ValueError, match="unknown pattern"):
        lock.find_lock(bits, pattern="prbs9")


# waveforms

def write(path, bits, levels=None, shifts=None):
    levels = np.where(bits == 1, SWING, -SWING) if levels is None else levels
    shifts = np.zeros(bits.size) if shifts is None else shifts
    time, value = synthetic.wave(levels, shifts, RISE)
    return synthetic.write_wrdata(path, time, value)


def test_waveform_lock_and_window(tmp_path):
    # bit n spans n UI to n + 1 UI, so the lock bit's centre is half a UI into it and the
    # window opens at the leading edge of bit lock + MARGIN
    bits, last = lane_stream(70, 4)
    result = lock.measure_file(write(tmp_path / "far.txt", bits), UI, START)

    assert result.lock_s == pytest.approx((last + 7.5) * UI, abs=1e-12)
    assert result.window_start_s == pytest.approx((last + 7 + lock.MARGIN) * UI, abs=1e-12)
    assert result.centre_ps == pytest.approx(UI / 2 * 1e12 - 7.0, abs=0.5)
    assert result.lock_bit == last + 7 - 4


@pytest.mark.parametrize("phase", [0, 31, 90])
def test_noise_like_idle_waveform(tmp_path, phase):
    # idle levels within 40 mV of zero, decided at random, with edges 5 ps early or late
    bits, first = noisy_stream(150, phase, count=260)
    rng = np.random.default_rng(11)
    levels = np.where(bits == 1, SWING, -SWING)
    levels[:first] = np.where(bits[:first] == 1, 1, -1) * rng.uniform(0.005, 0.04, first)
    shifts = rng.choice([-5e-12, 5e-12], bits.size)
    shifts[first:] = 0.0
    result = lock.measure_file(write(tmp_path / "far.txt", bits, levels, shifts), UI, START)

    assert result.lock_s == pytest.approx((first + 7.5) * UI, abs=4e-12)
    assert result.window_start_s == pytest.approx((first + 7 + lock.MARGIN) * UI, abs=4e-12)


def test_swapped_pads_never_lock(tmp_path):
    bits, _ = lane_stream(70, 4)
    path = write(tmp_path / "far.txt", bits, np.where(bits == 1, -SWING, SWING))
    with pytest.raises(MeasurementError, match="no lock"):
        lock.measure_file(path, UI, START)


def test_lock_too_late_for_the_margin_fails(tmp_path):
    bits, last = lane_stream(70, 4, words=2)
    path = write(tmp_path / "far.txt", bits)
    with pytest.raises(MeasurementError, match="no bit after the margin"):
        lock.measure_file(path, UI, START, margin=200)
    with pytest.raises(MeasurementError, match="must not be negative"):
        lock.measure_file(path, UI, START, margin=-1)


# bad files

@pytest.fixture(scope="module")
def good_file(tmp_path_factory):
    bits, _ = lane_stream(70, 4)
    return write(tmp_path_factory.mktemp("lock") / "far.txt", bits)


def garble(source, target):
    lines = Path(source).read_text().splitlines(keepends=True)
    lines[3000] = lines[3000].split()[0] + " volts\n"
    target.write_text("".join(lines))


def cut(source, target):
    text = Path(source).read_text()
    target.write_text(text[: text.rindex("\n", 0, len(text) - 1) + 6])


def before_lock(source, target):
    lines = Path(source).read_text().splitlines(keepends=True)
    target.write_text("".join(line for line in lines if float(line.split()[0]) < 150 * UI))


def flat(source, target):
    synthetic.write_wrdata(target, np.linspace(0, 600 * UI, 8001), np.full(8001, -SWING))


BAD_FILES = [
    ("missing", None, "cannot read"),
    ("empty", lambda source, target: target.write_text(""), "is empty"),
    ("garbled", garble, "non-numeric field 'volts'"),
    ("cut_line", cut, "truncated line"),
    ("binary", lambda source, target: target.write_bytes(b"\x00\xff" * 64), "not a text file"),
    ("before_lock", before_lock, "no lock"),
    ("flat", flat, "no zero crossing"),
]


@pytest.mark.parametrize("name, build, message", BAD_FILES, ids=[case[0] for case in BAD_FILES])
def test_bad_file_fails(tmp_path, good_file, capsys, name, build, message):
    target = tmp_path / f"{name}.txt"
    if build is not None:
        build(good_file, target)
    with pytest.raises(MeasurementError, match=message):
        lock.measure_file(target, UI, START)

    assert lock.main([str(target), f"--ui={UI!r}", f"--start={START!r}"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and message in err


# command line

def test_cli_prints_every_figure(good_file):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "tools"))
    done = subprocess.run([sys.executable, "-m", "tura.lock", str(good_file), "--ui", "40e-12",
                           "--start", repr(START)], capture_output=True, text=True,
                          env=environment, check=False)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["lock_ns", "window_start_ns", "lock_bit", "decided_bits", "centre_ps"]
    last = 70 + 3 * 32
    assert float(figures["lock_ns"]) == pytest.approx((last + 7.5) * UI * 1e9, abs=1e-3)
    assert float(figures["window_start_ns"]) == pytest.approx((last + 23) * UI * 1e9, abs=1e-3)


def test_rule_names_run_and_margin():
    text = lock.rule()
    assert "48 consecutive bits" in text and "16 bits after the lock" in text
    assert "x[n] = x[n-6] xor x[n-7]" in text
