"""Known-answer tests of the mux timing measurement on synthetic waveforms."""
from pathlib import Path

import numpy as np
import pytest

from tura import bench_streams, mux_timing
from tura.wave import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7
UI = bench_streams.UI
STEP = 0.1e-12


def ramp_wave(time, events, edge):
    """A rail-to-rail wave that starts low and moves linearly over `edge` at each (time, level)."""
    wave = np.zeros_like(time)
    level = 0.0
    for at, new in events:
        part = np.clip((time - at) / edge, 0, 1)
        wave = np.where(time >= at, level + (new - level) * part, wave)
        level = new
    return VDD * wave


def nrz(bits, delay, edge, offsets=None, time=None):
    """Outputs for bits by slot: each change crosses mid-rail at slot start + delay + offset."""
    offsets = offsets or {}
    events = []
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            centre = mux_timing.slot_start(n) + delay + offsets.get(n, 0.0)
            events.append((centre - edge / 2, float(bits[n])))
    level = float(bits[0])
    wave = np.full_like(time, level * VDD)
    for at, new in events:
        part = np.clip((time - at) / edge, 0, 1)
        wave = np.where(time >= at, VDD * (level + (new - level) * part), wave)
        level = new
    return wave


def bench_time(bits):
    return np.arange(0, mux_timing.slot_start(len(bits)) + 2 * UI, STEP)


# crossings and edges

def test_crossing_of_a_ramp():
    time = np.arange(0, 100e-12, STEP)
    wave = ramp_wave(time, [(40e-12, 1.0)], 10e-12)
    at, rising = mux_timing.crossings(time, wave, VDD / 2)
    assert at == pytest.approx([45e-12], abs=0.01e-12)
    assert list(rising) == [True]


@pytest.mark.parametrize("rise, fall", [(10e-12, 15e-12), (15e-12, 10e-12)])
def test_edges_of_both_directions(rise, fall):
    time = np.arange(0, 200e-12, STEP)
    wave = ramp_wave(time, [(40e-12, 1.0)], rise) + ramp_wave(time, [(120e-12, -1.0)], fall)
    found = mux_timing.edges(time, wave, VDD)
    assert [edge.rising for edge in found] == [True, False]
    # 20-80% of a linear ramp is 0.6 of it
    assert found[0].width == pytest.approx(0.6 * rise, abs=0.02e-12)
    assert found[1].width == pytest.approx(0.6 * fall, abs=0.02e-12)


def test_runt_pulse_does_not_settle():
    time = np.arange(0, 200e-12, STEP)
    # rises to 60% and falls back: both crossings lack their far threshold
    wave = np.interp(time, [0, 40e-12, 60e-12, 80e-12, 200e-12], [0, 0, 0.6 * VDD, 0, 0])
    found = mux_timing.edges(time, wave, VDD)
    assert len(found) == 2
    # the rise never reaches 80%, and the fall starts from below it
    assert np.isnan(found[0].end) and np.isnan(found[1].begin)
    assert np.isnan(found[0].width) and np.isnan(found[1].width)


# one mux against its bits

def mux_bits():
    bits, _ = bench_streams.mux_pattern()
    return bits


def test_known_delay_slot_and_skew():
    bits = mux_bits()
    time = bench_time(bits)
    # one change 3 ps late: the run before it is 3 ps longer and the run after it 3 ps shorter
    late = next(n for n in range(20, len(bits)) if bits[n] != bits[n - 1])
    q = nrz(bits, 30e-12, 10e-12, {late: 3e-12}, time)
    qb = VDD - nrz(bits, 31e-12, 10e-12, {late: 3e-12}, time)
    first, last = bench_streams.START_SLOTS, len(bits) - 2
    result = mux_timing.analyse_mux(time, q, qb, bits, VDD, first, last)
    assert (result.errors, result.glitches) == (0, 0)
    widths, _, _ = mux_timing.slot_widths(result.transitions, bits, first, last + 1)
    assert max(widths) == pytest.approx(43e-12, abs=0.05e-12)
    assert min(widths) == pytest.approx(37e-12, abs=0.05e-12)
    skews = [t_qb - t_q for _, _, t_q, t_qb in result.transitions]
    assert np.allclose(skews, 1e-12, atol=0.02e-12)
    delays = [t_q - mux_timing.slot_start(n) for n, _, t_q, _ in result.transitions]
    assert min(delays) == pytest.approx(30e-12, abs=0.02e-12)


def test_inverted_output_is_all_errors():
    bits = mux_bits()
    time = bench_time(bits)
    q = nrz(bits, 30e-12, 10e-12, time=time)
    first, last = bench_streams.START_SLOTS, len(bits) - 2
    result = mux_timing.analyse_mux(time, VDD - q, q, bits, VDD, first, last)
    assert result.errors > 0


def test_extra_pulse_is_a_glitch():
    bits = mux_bits()
    time = bench_time(bits)
    q = nrz(bits, 30e-12, 10e-12, time=time)
    # a 6 ps spike at a slot edge inside a long run of zeros, clear of the slot centres
    run = next(n for n in range(20, len(bits) - 4) if bits[n:n + 4] == [0, 0, 0, 0])
    spike = mux_timing.slot_start(run + 1) + 30e-12
    q = q + VDD * ((time > spike - 3e-12) & (time < spike + 3e-12))
    qb = VDD - nrz(bits, 30e-12, 10e-12, time=time)
    result = mux_timing.analyse_mux(time, q, qb, bits, VDD, bench_streams.START_SLOTS, len(bits) - 2)
    assert result.errors == 0
    # the spike's two extra crossings
    assert result.glitches == 2


# bench figures from named waves

def bench_waves(q_offsets=None, qb_delay=30e-12, data_delay=15e-12):
    bits = mux_bits()
    time = bench_time(bits)
    waves = {}
    for tap in mux_timing.TAPS:
        sent = bench_streams.tap_bits(bits, tap)
        waves[tap] = nrz(sent, 30e-12, 10e-12, q_offsets, time)
        waves[tap + "b"] = VDD - nrz(sent, qb_delay, 10e-12, q_offsets, time)
    # a slot pulse high for the first 40 ps of every frame and a data node that changes in slot 2
    frame = 4 * UI
    phase = (time - bench_streams.ORIGIN) % frame
    waves["xmain.slot0"] = VDD * ((phase > 0) & (phase < UI))
    waves["xmain.dtrue0"] = nrz([k % 2 for k in range(len(bits) // 4 + 2) for _ in range(4)][2:len(bits) + 2],
                                data_delay, 10e-12, time=time)
    waves["imux"] = np.full_like(time, 123e-6)
    return time, waves


def test_bench_figures_known():
    time, waves = bench_waves()
    figures = mux_timing.bench_figures(time, waves, VDD, supply="imux")
    assert figures["mux_bit_errors"] == 0
    assert figures["mux_glitches"] == 0
    assert figures["mux_slot_min_ps"] == pytest.approx(40.0, abs=0.05)
    assert figures["mux_slot_max_ps"] == pytest.approx(40.0, abs=0.05)
    assert figures["mux_skew_ps"] == pytest.approx(0.0, abs=0.02)
    assert figures["mux_delay_ps"] == pytest.approx(30.0, abs=0.02)
    assert figures["mux_edge_output_ps"] == pytest.approx(6.0, abs=0.02)
    assert figures["mux_supply_ua"] == pytest.approx(123.0, rel=1e-6)


@pytest.mark.parametrize("qb_delay", [27e-12, 33e-12])
def test_bench_skew_either_sign(qb_delay):
    time, waves = bench_waves(qb_delay=qb_delay)
    figures = mux_timing.bench_figures(time, waves, VDD)
    assert figures["mux_skew_ps"] == pytest.approx(3.0, abs=0.02)
    assert figures["mux_delay_ps"] == pytest.approx(max(30.0, qb_delay * 1e12), abs=0.02)


def test_bench_figures_name_every_stream_setup():
    time, waves = bench_waves()
    setups = {(tap, k): 12e-12 + 1e-12 * k + 2e-12 * index for index, tap in enumerate(mux_timing.TAPS)
              for k in range(4)}
    setups[("post", 2)] = 4e-12
    waves.update(setup_waves(time, setups))
    figures = mux_timing.bench_figures(time, waves, VDD, setup=True)
    assert figures["mux_setup_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["mux_setup_stream"] == "post s2"
    assert figures["mux_setup_pre_s0_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["mux_setup_main_s3_ps"] == pytest.approx(17.0, abs=0.05)
    # the hold is shortest where the setup is longest
    assert figures["mux_hold_ps"] == pytest.approx(hold_of(max(setups.values())) * 1e12, abs=0.05)


def test_missing_output_fails():
    time, waves = bench_waves()
    del waves["postb"]
    with pytest.raises(MeasurementError, match="postb"):
        mux_timing.bench_figures(time, waves, VDD)


def test_missing_internal_node_fails():
    time, waves = bench_waves()
    with pytest.raises(MeasurementError, match="xmain.bus_true"):
        mux_timing.bench_figures(time, waves, VDD, internal=["xmain.bus_true"])


# data setup of every stream at every mux

OPEN_DELAY = 30e-12    # pass gate opening after the start of its slot
OPEN_WIDTH = 36e-12    # mid-rail opening to mid-rail closing
SLOT_EDGE = 4e-12
DATA_EDGE = 10e-12
SHIFT = {"pre": -1, "main": 0, "post": 1}
# a stream changes at most once a frame; zeros mark frames in which it holds
TOGGLES = [1, 1, 0, 1, 1, 1, 0, 1]


def opening(tap, k, frame):
    """Mid-rail opening of the pass gate of stream k in the given mux and frame."""
    return bench_streams.ORIGIN + frame * 4 * UI + ((k + SHIFT[tap]) % 4) * UI + OPEN_DELAY


def hold_of(setup, data_edge=DATA_EDGE):
    """Hold that goes with a setup in these waves: from the closing before to the 20% point of the change."""
    return 4 * UI - OPEN_WIDTH - setup - 0.6 * data_edge


def setup_waves(time, setups, slotb_lead=0.0, dcomp_late=0.0, fall_slower=0.0, frames=None):
    """Slot pulses and stream copies of every mux. Each change of stream k ends (80% of a rise, 20% of a
    fall) setups[(tap, k)] before the opening that uses it. slotb_lead opens the PMOS gate that much
    before the NMOS gate, dcomp_late delays the complement copy, and fall_slower lengthens the falling
    ramps of both copies."""
    frames = frames or int(time[-1] // (4 * UI))
    waves = {}
    for tap in mux_timing.TAPS:
        for k in range(4):
            opens = [opening(tap, k, frame) for frame in range(1, frames)]
            slot = [(at - SLOT_EDGE / 2, level) for at in opens
                    for level, at in ((1.0, at), (0.0, at + OPEN_WIDTH))]
            slotb = [(at - SLOT_EDGE / 2, level) for at in opens
                     for level, at in ((1.0, at - slotb_lead), (0.0, at + OPEN_WIDTH))]
            waves[f"x{tap}.slot{k}"] = ramp_wave(time, slot, SLOT_EDGE)
            waves[f"x{tap}.slotb{k}"] = VDD - ramp_wave(time, slotb, SLOT_EDGE)
            for copy, late, polarity in (("dtrue", 0.0, 0), ("dcomp", dcomp_late, 1)):
                level, wave = polarity, np.full_like(time, polarity * VDD)
                for frame, at in enumerate(opens):
                    if not TOGGLES[frame % len(TOGGLES)]:
                        continue
                    level = 1 - level
                    edge = DATA_EDGE + (fall_slower if not level else 0.0)
                    # a linear ramp reaches its far 20% point 0.8 of the way through
                    begin = at - setups[(tap, k)] + late - 0.8 * edge
                    part = np.clip((time - begin) / edge, 0, 1)
                    wave = np.where(time >= begin, VDD * ((1 - level) + (2 * level - 1) * part), wave)
                waves[f"x{tap}.{copy}{k}"] = wave
    return waves


def uniform(value):
    return {(tap, k): value for tap in mux_timing.TAPS for k in range(4)}


def setup_time():
    return np.arange(0, 12 * 4 * UI, STEP)


def checked(time):
    return mux_timing.slot_start(8), time[-1] - 4 * UI


def test_stream_setup_known():
    time = setup_time()
    setups = {(tap, k): 5e-12 + 1e-12 * k + 4e-12 * index for index, tap in enumerate(mux_timing.TAPS)
              for k in range(4)}
    margins = mux_timing.stream_setup(time, setup_waves(time, setups), VDD, *checked(time))
    assert set(margins) == set(setups)
    for key, (setup, hold) in margins.items():
        assert setup == pytest.approx(setups[key], abs=0.05e-12)
        assert hold == pytest.approx(hold_of(setups[key]), abs=0.05e-12)


def test_stream_setup_takes_the_earlier_gate():
    time = setup_time()
    margins = mux_timing.stream_setup(time, setup_waves(time, uniform(8e-12), slotb_lead=2e-12), VDD,
                                      *checked(time))
    assert margins[("main", 1)][0] == pytest.approx(6e-12, abs=0.05e-12)


@pytest.mark.parametrize("late", [-3e-12, 3e-12])
def test_stream_setup_worst_of_the_two_copies(late):
    time = setup_time()
    waves = setup_waves(time, uniform(8e-12), dcomp_late=late)
    margins = mux_timing.stream_setup(time, waves, VDD, *checked(time))
    # the later copy sets the setup, the earlier one the hold
    assert margins[("pre", 3)][0] == pytest.approx(8e-12 - max(late, 0), abs=0.05e-12)
    assert margins[("pre", 3)][1] == pytest.approx(hold_of(8e-12) + min(late, 0), abs=0.05e-12)


def test_stream_setup_reads_the_settled_end_of_a_fall():
    time = setup_time()
    # falls take 20 ps, so a fall that starts where a rise does ends 8 ps later at its 20% point
    waves = setup_waves(time, uniform(8e-12), fall_slower=10e-12)
    margins = mux_timing.stream_setup(time, waves, VDD, *checked(time))
    assert margins[("post", 0)][0] == pytest.approx(8e-12, abs=0.05e-12)


@pytest.mark.parametrize("worst", [("pre", 0), ("post", 3)])
def test_stream_setup_worst_in_either_order(worst):
    time, waves = bench_waves()
    setups = uniform(9e-12)
    setups[worst] = 6e-12
    other = ("post", 3) if worst == ("pre", 0) else ("pre", 0)
    setups[other] = 7e-12
    waves.update(setup_waves(time, setups))
    figures = mux_timing.bench_figures(time, waves, VDD, setup=True)
    assert figures["mux_setup_ps"] == pytest.approx(6.0, abs=0.05)
    assert figures["mux_setup_stream"] == f"{worst[0]} s{worst[1]}"


# in the second case the change crosses mid-rail just before the gate closes and settles after it
@pytest.mark.parametrize("setup", [-3e-12, -OPEN_WIDTH - 1e-12])
def test_change_while_the_gate_is_open_is_negative(setup):
    time = setup_time()
    setups = uniform(8e-12)
    setups[("main", 2)] = setup
    margins = mux_timing.stream_setup(time, setup_waves(time, setups), VDD, *checked(time))
    assert margins[("main", 2)][0] == pytest.approx(setup, abs=0.05e-12)


@pytest.mark.parametrize("name", ["xpre.slotb1", "xmain.slot0", "xpost.dcomp3", "xpre.dtrue2"])
def test_stream_setup_missing_node_fails(name):
    time = setup_time()
    waves = setup_waves(time, uniform(8e-12))
    del waves[name]
    with pytest.raises(MeasurementError, match=name.replace(".", r"\.")):
        mux_timing.stream_setup(time, waves, VDD, *checked(time))


def test_stream_that_never_changes_fails():
    time = setup_time()
    waves = setup_waves(time, uniform(8e-12))
    for copy in ("dtrue1", "dcomp1"):
        waves[f"xmain.{copy}"] = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="s1"):
        mux_timing.stream_setup(time, waves, VDD, *checked(time))


def test_unsettled_stream_fails():
    time = setup_time()
    waves = setup_waves(time, uniform(8e-12))
    # a runt: the complement copy reaches only 60% of the rail
    waves["xpost.dcomp2"] = np.minimum(waves["xpost.dcomp2"], 0.6 * VDD)
    with pytest.raises(MeasurementError, match="xpost.dcomp2"):
        mux_timing.stream_setup(time, waves, VDD, *checked(time))


# the file reader

def test_read_named(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(main) v(xmain.bus_true)\n0 0 0.7\n1e-12 0.1 0.6\n2e-12 0.2 0.5\n")
    time, waves = mux_timing.read_named(path)
    assert list(waves) == ["main", "xmain.bus_true"]
    assert waves["main"][-1] == pytest.approx(0.2)


@pytest.mark.parametrize("text", [
    "0 0 0.7\n1e-12 0.1 0.6\n2e-12 0.2 0.5\n",                    # no header
    " time v(a) v(b)\n0 0 0.7\n1e-12 0.1\n2e-12 0.2 0.5\n",        # short row
    " time v(a) v(b)\n0 0 0.7\n1e-12 0.1 x\n2e-12 0.2 0.5\n",      # garbled value
    " time v(a) v(b)\n0 0 0.7\n2e-12 0.1 0.6\n1e-12 0.2 0.5\n",    # time goes back
])
def test_read_named_rejects(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        mux_timing.read_named(path)


def test_read_named_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        mux_timing.read_named(tmp_path / "none.txt")


# the bench patterns

def test_isolated_bits_fall_in_every_slot():
    bits, sections = bench_streams.mux_pattern()
    for section, level in (("ones", 1), ("zeros", 0)):
        lo, hi = sections[section]
        singles = [n for n in range(lo + 1, hi - 1)
                   if bits[n] == level and bits[n - 1] != level and bits[n + 1] != level]
        assert sorted(n % 4 for n in singles) == [0, 1, 2, 3]


def test_stream_groups_carry_the_main_bits():
    bits = list(range(40))
    groups = bench_streams.stream_groups(bits)
    assert groups[0] == [4, 5, 6, 7]
    assert groups[3] == [16, 17, 18, 19]


def test_tap_bits_shift():
    bits = [0, 1, 2, 3, 4]
    assert bench_streams.tap_bits(bits, "pre") == [1, 2, 3, 4, 0]
    assert bench_streams.tap_bits(bits, "post") == [0, 0, 1, 2, 3]


@pytest.mark.parametrize("bench, deck", [("mux", "mux_4to1.sp"), ("taps", "taps.sp"), ("driver", "driver_cell.sp")])
def test_decks_hold_the_generated_sources(bench, deck, capsys):
    bench_streams.main([bench])
    generated = capsys.readouterr().out.splitlines()
    lines = (ROOT / "benches" / "blocks" / deck).read_text().splitlines()
    first = lines.index(generated[0])
    assert lines[first:first + len(generated)] == generated


# delay of the trim stages and the slot origin that follows it

def phase_waves(time, delay, first_late=0.0):
    """k0's bench phase from 15 ps, 10 ps edges, and the same wave `delay` later at the clock buffer's
    input, its first period `first_late` later still, as a line that starts from rest."""
    frame = 4 * UI
    bench = ramp_wave(time, [(15e-12 + frame * n + 80e-12 * half, 1.0 - half) for n in range(30)
                             for half in (0, 1)], 10e-12)
    shifted = [(15e-12 + delay + frame * n + 80e-12 * half + (first_late if n == 0 else 0.0), 1.0 - half)
               for n in range(30) for half in (0, 1)]
    return {mux_timing.BENCH_PHASE: bench, mux_timing.BUFFER_INPUT: ramp_wave(time, shifted, 10e-12)}


@pytest.mark.parametrize("delay", [35e-12, 62e-12, 120e-12])
def test_trim_delay_known(delay):
    time = np.arange(0, 30 * 4 * UI, STEP)
    assert mux_timing.trim_delay(time, phase_waves(time, delay, first_late=9e-12), VDD) == \
        pytest.approx(delay, abs=0.05e-12)


@pytest.mark.parametrize("name", [mux_timing.BENCH_PHASE, mux_timing.BUFFER_INPUT])
def test_trim_delay_without_its_waveform_fails(name):
    time = np.arange(0, 10 * 4 * UI, STEP)
    waves = phase_waves(time, 50e-12)
    del waves[name]
    with pytest.raises(MeasurementError, match=name.replace("(", r"\(")):
        mux_timing.trim_delay(time, waves, VDD)


def test_trim_delay_of_a_dead_line_fails():
    time = np.arange(0, 10 * 4 * UI, STEP)
    waves = phase_waves(time, 50e-12)
    waves[mux_timing.BUFFER_INPUT] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        mux_timing.trim_delay(time, waves, VDD)


def test_bench_figures_count_from_the_given_origin():
    bits = mux_bits()
    origin = bench_streams.ORIGIN + 57e-12
    time = np.arange(0, mux_timing.slot_start(len(bits), origin) + 2 * UI, STEP)
    waves = {}
    for tap in mux_timing.TAPS:
        sent = bench_streams.tap_bits(bits, tap)
        waves[tap] = nrz(sent, 57e-12 + 30e-12, 10e-12, time=time)
        waves[tap + "b"] = VDD - nrz(sent, 57e-12 + 30e-12, 10e-12, time=time)
    figures = mux_timing.bench_figures(time, waves, VDD, origin=origin)
    assert figures["mux_bit_errors"] == 0 and figures["mux_glitches"] == 0
    assert figures["mux_delay_ps"] == pytest.approx(30.0, abs=0.02)
    # from the bench's own origin the same outputs are a slot and a half late
    assert mux_timing.bench_figures(time, waves, VDD)["mux_delay_ps"] == pytest.approx(87.0, abs=0.02)
