"""Logic cosimulation bench: PRBS7 from Verilator through the bridges and bench buffers."""

import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

import cosim_library
from tura import prbs
from tura.wave import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/blocks/cosim.sp"
LIBRARY = ROOT / "build/cosim/tura_lane_cosim.so"
LIBRARY_IN_DECK = "$ROOT/build/cosim/tura_lane_cosim.so"
RUN = ROOT / "build/cosim/blk_cosim_tt"
LIMITS = ROOT / "signoff/tura.limits.toml"
MODELS = Path("/opt/pdk/asap7/models")
OSDI = MODELS / "osdi/bsimcmg.osdi"

# bench timing, as in the deck
C1_PERIOD = 640e-12
# The deck runs to 20.5 ns. The tests stop it at 17.5 ns, which still leaves 18 c1 periods after
# COMPARE_FROM, more than the 261 bits that MIN_BITS needs.
DECK_TRAN = "tran 1p 20.5n 0 1p"
STOP = 17.5e-9
RESET_RELEASE = 2.985e-9
COMPARE_FROM = RESET_RELEASE + 4 * C1_PERIOD

# by this time the word held in reset fills the 32:16 stage
RESET_WORD_FROM = 1.0e-9

# A change must follow a c1 rising edge by 5 to 60 ps. The bridges and the cosimulation
# alone take 7 ps, and the 16:8 stage captures 320 ps after the edge.
LAUNCH_WINDOW = (5e-12, 60e-12)
MIN_BITS = 254

VECTORS = ["c1", "cw", "reset"] + [f"d{bit}" for bit in range(16)]
DONE_MARK = "cosim_complete"


class CosimError(RuntimeError):
    """The cosimulation could not be built or run."""


# Build and run

def corner_header(name="tt"):
    limits = tomllib.loads(LIMITS.read_text())
    corner = next((item for item in limits["corner"] if item["name"] == name), None)
    if corner is None:
        raise CosimError(f"no corner {name!r} in {LIMITS}")
    lines = [f".include {MODELS}/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return corner["vdd"], lines


def run_bench(run, library=LIBRARY):
    """Run the block deck in a plain ngspice and return (vdd, time, waves)."""
    if shutil.which("ngspice") is None:
        raise CosimError("ngspice is not on PATH")

    vdd, header = corner_header()
    title, *body = DECK.read_text().splitlines()
    text = "\n".join(body).replace(LIBRARY_IN_DECK, str(library)).replace("$ROOT", str(ROOT))
    if text.count(DECK_TRAN) != 1:
        raise CosimError(f"{DECK} has no '{DECK_TRAN}' line to shorten")
    text = text.replace(DECK_TRAN, f"tran 1p {STOP * 1e9:g}n 0 1p")

    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    (run / "run.sp").write_text("\n".join([title, *header, text]) + "\n")

    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = (run / "run.log").read_text(errors="replace")

    # the deck stops itself without a library, and d_cosim alone would only warn
    for line in log_text.splitlines():
        if "no cosimulation library" in line or "failed to load simulation binary" in line:
            raise CosimError(f"{line.strip()} (log: {run / 'run.log'})")
    if result.returncode != 0 or DONE_MARK not in log_text:
        raise CosimError(f"ngspice did not finish (exit {result.returncode}); "
                         f"see {run / 'run.log'}")
    output = run / "cosim.txt"
    if not output.is_file():
        raise CosimError(f"ngspice wrote no {output}")

    time, waves = read_wrdata(output, len(VECTORS))
    check_complete(time, STOP)
    return vdd, time, dict(zip(VECTORS, waves))


# Measurement

def check_complete(time, stop):
    if time[-1] < stop - 1e-12:
        raise MeasurementError(f"waveforms end at {time[-1] * 1e9:.3f} ns, "
                               f"before the stop time of {stop * 1e9:.3f} ns")


def crossings(time, wave, level, direction=0):
    """Interpolated times where wave crosses level (1 rising, -1 falling, 0 both)."""
    above = wave > level
    index = np.flatnonzero(above[:-1] != above[1:])
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    start, end = wave[index], wave[index + 1]
    return time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])


def sample_bits(time, c1, data, vdd, start):
    """Sample every data wave a quarter c1 period after each c1 rising edge from start on.

    Returns the bits cycle by cycle, data[0] first in each cycle.
    """
    edges = crossings(time, c1, vdd / 2, 1)
    edges = edges[(edges >= start) & (edges + C1_PERIOD / 4 <= time[-1])]
    if edges.size == 0:
        raise MeasurementError(f"no c1 rising edge after {start * 1e9:.3f} ns")
    at = edges + C1_PERIOD / 4
    samples = np.array([np.interp(at, time, wave) for wave in data])
    undecided = (samples > 0.2 * vdd) & (samples < 0.8 * vdd)
    if undecided.any():
        bit, cycle = np.argwhere(undecided)[0]
        raise MeasurementError(f"d{bit} is at {samples[bit, cycle]:.3f} V at "
                               f"{at[cycle] * 1e9:.4f} ns, not a logic level")
    return (samples > vdd / 2).astype(np.uint8).T.reshape(-1)


def prbs7_violations(bits):
    """Indices n where b[n] != b[n-6] ^ b[n-7]."""
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.size < 8:
        raise MeasurementError(f"{bits.size} bits are too few for the PRBS7 recurrence")
    return np.flatnonzero(bits[7:] != (bits[1:-6] ^ bits[:-7])) + 7


def check_prbs7(bits, minimum):
    """Return the number of bits checked, or raise unless all of at least minimum obey PRBS7."""
    bits = np.asarray(bits, dtype=np.uint8)
    violations = prbs7_violations(bits)
    if violations.size:
        raise MeasurementError(f"{violations.size} of {bits.size - 7} bits break the PRBS7 "
                               f"recurrence, the first at bit {violations[0]}")
    if not bits.any():
        raise MeasurementError("every bit is 0, which is no PRBS7")
    checked = bits.size - 7
    if checked < minimum:
        raise MeasurementError(f"only {checked} bits checked, at least {minimum} needed")
    return checked


def launch_delays(time, c1, data, vdd):
    """Delay of every data change from the c1 rising edge before it (inf before the first)."""
    edges = crossings(time, c1, vdd / 2, 1)
    delays = []
    for wave in data:
        changes = crossings(time, wave, vdd / 2)
        previous = np.searchsorted(edges, changes) - 1
        delay = np.full(changes.size, np.inf)
        known = previous >= 0
        delay[known] = changes[known] - edges[previous[known]]
        delays.append(delay)
    return np.concatenate(delays)


def check_launch(delays, window):
    """Return the earliest and latest change, or raise if any lies outside window."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0:
        raise MeasurementError("the data never change")
    low, high = window
    outside = (delays < low) | (delays > high)
    if outside.any():
        raise MeasurementError(
            f"{outside.sum()} data changes outside {low * 1e12:.0f} to {high * 1e12:.0f} ps "
            f"after a c1 rising edge (earliest {delays.min() * 1e12:.1f} ps, "
            f"latest {delays.max() * 1e12:.1f} ps)")
    return delays.min(), delays.max()


# Known answers for the measurement

# PRBS7 from the all-ones register, first bit first
PRBS7_START = "00000010000011000010100011110010"


def synthetic_lane(bits, launch, vdd=0.7, cycles=12, edge=10e-12):
    """c1 with real edges, and 16 data waves taking word k a given delay after rising edge k."""
    time = np.arange(0, cycles * C1_PERIOD, 0.5e-12)
    phase = np.mod(time - 100e-12, C1_PERIOD)
    c1 = np.clip(np.minimum(phase, C1_PERIOD / 2 + edge - phase) / edge, 0, 1) * vdd
    c1[time < 100e-12] = 0
    data = []
    for bit in range(16):
        wave = np.zeros_like(time)
        for cycle in range(cycles):
            change = 100e-12 + edge / 2 + cycle * C1_PERIOD + launch
            level = bits[cycle * 16 + bit] * vdd
            wave = np.where(time >= change, level, wave)
        data.append(wave)
    return time, c1, np.array(data)


def test_prbs7_check_known_answer():
    typed = np.array([int(char) for char in PRBS7_START], dtype=np.uint8)
    bits = prbs.generate("prbs7", 400, 0x7F)
    assert np.array_equal(bits[:typed.size], typed)
    assert check_prbs7(bits, MIN_BITS) == 393


def test_prbs7_check_rejects_inverted_stream():
    bits = prbs.generate("prbs7", 400, 0x7F)
    assert prbs7_violations(1 - bits).size == 393
    with pytest.raises(MeasurementError, match="393 of 393"):
        check_prbs7(1 - bits, MIN_BITS)


def test_prbs7_check_finds_one_flipped_bit():
    bits = prbs.generate("prbs7", 400, 0x7F)
    bits[100] ^= 1
    assert list(prbs7_violations(bits)) == [100, 106, 107]


def test_prbs7_check_rejects_reversed_half_words():
    bits = prbs.generate("prbs7", 400, 0x7F)
    reversed_halves = bits.reshape(-1, 16)[:, ::-1].reshape(-1)
    with pytest.raises(MeasurementError, match="break"):
        check_prbs7(reversed_halves, MIN_BITS)


def test_prbs7_check_rejects_zero_short_and_empty():
    with pytest.raises(MeasurementError, match="every bit is 0"):
        check_prbs7(np.zeros(400, dtype=np.uint8), MIN_BITS)
    with pytest.raises(MeasurementError, match="only 193"):
        check_prbs7(prbs.generate("prbs7", 200, 0x7F), MIN_BITS)
    with pytest.raises(MeasurementError, match="too few"):
        check_prbs7([], MIN_BITS)


def test_sampling_known_answer():
    bits = prbs.generate("prbs7", 12 * 16, 0x7F)
    time, c1, data = synthetic_lane(bits, 20e-12)
    sampled = sample_bits(time, c1, data, 0.7, 0)
    assert np.array_equal(sampled, bits[:sampled.size])
    assert sampled.size == 12 * 16


def test_sampling_rejects_undecided_level():
    bits = prbs.generate("prbs7", 12 * 16, 0x7F)
    time, c1, data = synthetic_lane(bits, 20e-12)
    data[5] = 0.35
    with pytest.raises(MeasurementError, match="d5 is at 0.350 V"):
        sample_bits(time, c1, data, 0.7, 0)


def test_launch_after_rising_edge_passes():
    bits = prbs.generate("prbs7", 12 * 16, 0x7F)
    time, c1, data = synthetic_lane(bits, 20e-12)
    earliest, latest = check_launch(launch_delays(time, c1, data, 0.7), LAUNCH_WINDOW)
    assert earliest == pytest.approx(20e-12, abs=0.5e-12)
    assert latest == pytest.approx(20e-12, abs=0.5e-12)


def test_launch_after_falling_edge_fails():
    bits = prbs.generate("prbs7", 12 * 16, 0x7F)
    time, c1, data = synthetic_lane(bits, C1_PERIOD / 2 + 20e-12)
    delays = launch_delays(time, c1, data, 0.7)
    assert delays == pytest.approx(np.full(delays.size, 340e-12), abs=0.5e-12)
    with pytest.raises(MeasurementError, match="outside 5 to 60 ps"):
        check_launch(delays, LAUNCH_WINDOW)


def test_launch_just_before_rising_edge_fails():
    bits = prbs.generate("prbs7", 12 * 16, 0x7F)
    time, c1, data = synthetic_lane(bits, C1_PERIOD - 3e-12)
    delays = launch_delays(time, c1, data, 0.7)
    assert delays == pytest.approx(np.full(delays.size, 637e-12), abs=0.5e-12)
    with pytest.raises(MeasurementError, match="outside 5 to 60 ps"):
        check_launch(delays, LAUNCH_WINDOW)


@pytest.mark.parametrize("delays", [[20e-12, 70e-12], [70e-12, 20e-12]])
def test_launch_reports_latest_in_either_order(delays):
    with pytest.raises(MeasurementError, match="1 data changes .* latest 70.0 ps"):
        check_launch(delays, LAUNCH_WINDOW)


def test_launch_rejects_no_changes():
    with pytest.raises(MeasurementError, match="never change"):
        check_launch([], LAUNCH_WINDOW)


def test_missing_and_garbled_output(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "cosim.txt", len(VECTORS))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0.2\n1e-12 0.1 nonsense\n")
    with pytest.raises(MeasurementError):
        read_wrdata(garbled, len(VECTORS))
    with pytest.raises(MeasurementError, match="before the stop time"):
        check_complete(np.array([0, 10e-9]), STOP)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CosimError, match="ngspice is not on PATH"):
        run_bench(tmp_path / "run")


def test_missing_library_stops_the_deck(tmp_path):
    with pytest.raises(CosimError, match="no cosimulation library"):
        run_bench(tmp_path / "run", library=tmp_path / "missing.so")


# The bench

@pytest.fixture(scope="module")
def bench():
    try:
        cosim_library.build(LIBRARY)
        return run_bench(RUN)
    except (CosimError, cosim_library.BuildError, MeasurementError) as error:
        pytest.fail(str(error))


def test_cosim_prbs7(bench):
    vdd, time, waves = bench
    data = [waves[f"d{bit}"] for bit in range(16)]
    bits = sample_bits(time, waves["c1"], data, vdd, COMPARE_FROM)
    assert check_prbs7(bits, MIN_BITS) >= MIN_BITS
    with pytest.raises(MeasurementError):
        check_prbs7(1 - bits, MIN_BITS)


def test_cosim_changes_follow_c1_rising(bench):
    vdd, time, waves = bench
    data = [waves[f"d{bit}"] for bit in range(16)]
    delays = launch_delays(time, waves["c1"], data, vdd)
    assert delays.size > 100
    check_launch(delays, LAUNCH_WINDOW)


def test_cosim_stream_is_prbs7_from_reset(bench):
    # From the c1 edge before the first word clock edge that samples reset low, every bit sent
    # continues PRBS7, and in reset every half word is a half of the reset word.
    vdd, time, waves = bench
    data = [waves[f"d{bit}"] for bit in range(16)]
    cw_edges = crossings(time, waves["cw"], vdd / 2, 1)
    first_word = cw_edges[cw_edges > RESET_RELEASE][0]
    bits = sample_bits(time, waves["c1"], data, vdd, first_word - C1_PERIOD / 2)
    assert check_prbs7(bits, MIN_BITS) >= MIN_BITS

    held = sample_bits(time, waves["c1"], data, vdd, RESET_WORD_FROM).reshape(-1, 16)
    held = held[:int((RESET_RELEASE - RESET_WORD_FROM) // C1_PERIOD)]
    reset_word = [int(char) for char in PRBS7_START]
    halves = {tuple(half) for half in held}
    assert held.shape[0] >= 2
    assert halves <= {tuple(reset_word[:16]), tuple(reset_word[16:])}
