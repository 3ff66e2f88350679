#!/usr/bin/env python3
"""phase_detector bench: fixed mismatch seeds, each with the comparator trimmed at select 3 and then
decided at plus and minus one trim step about the phase nets' own error on every select."""

import math
import os
import random
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
for folder in ("tools", "benches/model", "benches/blocks"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import charz  # noqa: E402
from comparator_mismatch import threshold_shifts  # noqa: E402
from tura import phase_detector as measure  # noqa: E402
from tura.mux_timing import read_named  # noqa: E402
from tura import workers  # noqa: E402
from tura.wave import MeasurementError  # noqa: E402

DECK = HERE / "phase_detector.sp"
MISMATCH_MARK = "* mismatch, added here by the phase detector bench"
ANALYSIS_MARK = "* analysis, added here by the phase detector bench"
DONE_MARK = "phase_detector_run_finished"
WAVES = "waves.txt"
SEEDS = (1, 2)

# The phase-error cases after the steps run only by hand, with PD_EXTRA_CASES=1.
EXTRA_VARIABLE = "PD_EXTRA_CASES"

# The detector's draws use their own stream, so each seed's comparator offsets are those of the
# comparator mismatch bench for the same seed.
DETECTOR_SEED_OFFSET = 200
INPUTS_INSTANCE = "xinputs"

PERIOD = 160e-12
WORD = 8 * PERIOD
SLOT = 2 * WORD
MAX_STEP = 2e-12
TRIM_WEIGHTS = (64, 32, 16, 8, 4, 2, 1)
STEP = 0.3e-12
RANGE = 20e-12

# Each slot is read, and the next one set up, 125 ps before its nominal end. The comparator has
# decided by then and the next window has not started, and no bench phase is inside an edge, so an
# altered pulse moves later edges without a step in the one under way.
READ_BEFORE_END = 125e-12

# Measures are taken from the k0 periods that start in the 13 periods after window rises, which hold
# both halves of the integration.
MEASURE_PERIODS = 13

EDGE = 10e-12
TOP = 70e-12
SOURCES = {"k0": ("vck0", 15e-12), "k90": ("vck90", 55e-12), "k180": ("vck180", 95e-12),
           "k270": ("vck270", 135e-12)}
WAVE_NAMES = ["k0", "k90", "k180", "k270", "window", "cmpck", "outp", "outn", "decp", "decn"]
PROBES = {"k0": "vprobe0", "k90": "vprobe90", "k180": "vprobe180", "k270": "vprobe270"}
SELECT_MEASURE = {0: "i", 1: "q", 2: "s"}


class BenchError(RuntimeError):
    """A run whose deck, log or waveforms cannot give figures."""


@dataclass(frozen=True)
class Errors:
    d_i: float = 0.0
    d_q: float = 0.0
    q: float = 0.0
    rise: float = 0.0
    k180: float = 0.0


@dataclass(frozen=True)
class Slot:
    label: str
    select: int
    errors: Errors = Errors()
    trim: bool = False


E1 = Errors(d_i=4e-12, d_q=-4e-12, q=4e-12)
TRIM_SLOTS = [Slot(f"trim{bit}", 3, trim=True) for bit in range(len(TRIM_WEIGHTS))]
STEP_LABELS = ("sel0_plus", "sel0_minus", "sel1_plus", "sel1_minus", "sel2_plus", "sel2_minus")
# The first window leaves the initial conditions and is not read. The extra cases follow the step
# cases, two on each seed. E1 reads zero on select 2 (w0 + w2 = w1 + w3), so it runs on select 0.
WARM = Slot("warm", 3)
EXTRA_SLOTS = {1: [Slot("e1_sel0", 0, E1), Slot("rise2_sel0", 0, Errors(rise=2e-12))],
               2: [Slot("range_sel1", 1, Errors(d_q=-RANGE)), Slot("k180_late3_sel2", 2, Errors(k180=3e-12))]}

# The nets' own error at mid code is read from a short run of the same deck and seed, over the k0
# periods that start between OWN_FROM and OWN_TO. By then the phase buffers have left their initial
# conditions.
OWN_FROM = 3 * PERIOD
OWN_TO = 9 * PERIOD
OWN_STOP = OWN_TO + PERIOD


def fail(message):
    print(f"phase detector bench: {message}", file=sys.stderr)
    sys.exit(1)


# bench phases

def pulses(errors):
    """Delay and flat top of each bench phase for the error model: k0 high 80 + d_I ps with k180 its
    complement, the Q pair late by q with duty error d_Q, every rising edge `rise` later, and k180
    alone `k180` later."""
    e = errors
    return {"k0": (15e-12 + e.rise, TOP + e.d_i - e.rise),
            "k90": (55e-12 + e.q + e.rise, TOP + e.d_q - e.rise),
            "k180": (95e-12 + e.d_i + e.rise + e.k180, TOP - e.d_i - e.rise),
            "k270": (135e-12 + e.q + e.d_q + e.rise, TOP - e.d_q - e.rise)}


def pulse_value(vdd, delay, top, at):
    """ngspice's pulse(0 vdd delay EDGE EDGE top PERIOD) at time `at`."""
    if at < delay:
        return 0.0
    phase = math.fmod(at - delay, PERIOD)
    if phase < EDGE:
        return vdd * phase / EDGE
    if phase < EDGE + top:
        return vdd
    if phase < 2 * EDGE + top:
        return vdd * (1 - (phase - EDGE - top) / EDGE)
    return 0.0


def pulse_changes(vdd, old, new, at):
    """alter lines that move the bench phases from errors `old` to `new` at time `at`. A phase whose
    level at `at` would jump fails the bench."""
    lines = []
    before, after = pulses(old), pulses(new)
    for line, (source, _) in SOURCES.items():
        if before[line] == after[line]:
            continue
        if abs(pulse_value(vdd, *before[line], at) - pulse_value(vdd, *after[line], at)) > 1e-9:
            raise BenchError(f"{line} would step at {at * 1e9:.3f} ns when its pulse is altered")
        delay, top = after[line]
        lines.append(f"alter @{source}[pulse] = [ 0 {vdd:.6g} {delay:.6e} {EDGE:.6e} {EDGE:.6e} "
                     f"{top:.6e} {PERIOD:.6e} ]")
    return lines


def step_slots(own):
    """The plus and minus case of each select, about the nets' own error at mid code."""
    steps = measure.centred_steps(own, STEP)
    kinds = {0: "d_i", 1: "d_q", 2: "q"}
    slots = []
    for select in (0, 1, 2):
        for label, error in zip(("plus", "minus"), steps[select]):
            slots.append(Slot(f"sel{select}_{label}", select, Errors(**{kinds[select]: error})))
    return slots


# Fixed steps at the bench sources, for the model's characterisation deck
STEP_SLOTS = step_slots({"i": 0.0, "q": 0.0, "s": 0.0})


def extra_cases():
    text = os.environ.get(EXTRA_VARIABLE, "").strip()
    if text not in ("", "0", "1"):
        raise BenchError(f"{EXTRA_VARIABLE}={text!r} is neither 0 nor 1")
    return text == "1"


# mismatch

def devices(netlist_text, subckt):
    """(instance, fins) of every transistor of one subcircuit, in netlist order."""
    found = []
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
            continue
        if inside and keyword == ".ends":
            break
        if inside and keyword.startswith("n"):
            fins = re.search(r"\bnfin=(\d+)", line)
            if not fins:
                raise BenchError(f"no fin count on {words[0]} in {subckt}")
            found.append((keyword, int(fins.group(1))))
    if not found:
        raise BenchError(f"no {subckt} devices in the netlist")
    return found


def mismatch_lines(seed, text, sigma):
    """alter lines that set delvtrand on every device of the detector and of its comparator."""
    draw = random.Random(seed + DETECTOR_SEED_OFFSET)
    # The detector's own devices, then those of its input stages, as a flat walk of the netlist lists them
    found = devices(text, "phase_detector") + [(f"{INPUTS_INSTANCE}.{name}", fins)
                                               for name, fins in devices(text, "phase_detector_inputs")]
    detector = [(name, draw.gauss(0.0, sigma / math.sqrt(fins))) for name, fins in found]
    comparator = threshold_shifts(seed, devices(text, "comparator_strongarm"), sigma)
    return ([f"alter @n.xdut.{name}[delvtrand] = {shift:.6e}" for name, shift in detector]
            + [f"alter @n.xcmp.{name}[delvtrand] = {shift:.6e}" for name, shift in comparator])


# deck

def read_time(index):
    return (index + 1) * SLOT - READ_BEFORE_END


def analysis(slots, vdd):
    """The run: slot after slot, each read near its end, where the trim search keeps or drops its
    trial bit and the next slot's select, code and phase errors are set."""
    trims = [index for index, slot in enumerate(slots) if slot.trim]
    if trims and (len(trims) != len(TRIM_WEIGHTS) or trims != list(range(trims[0], trims[0] + len(trims)))):
        raise BenchError(f"a trim search takes {len(TRIM_WEIGHTS)} slots in a row")
    lines = [f"let half = {vdd / 2:.6g}",
             "let code = 0",
             "let trial = 0",
             "let decision = 0",
             "let stop_time = 0",
             "alter vcode dc = 64"]
    previous = Slot("start", slots[0].select)
    for index, slot in enumerate(slots):
        at = read_time(index - 1) if index else 0.0
        if slot.trim:
            lines += [f"let trial = code + {TRIM_WEIGHTS[trims.index(index)]}", "alter vcode dc = $&trial"]
        elif previous.trim:
            lines.append("alter vcode dc = $&code")
        if slot.select != previous.select:
            lines.append(f"alter vselect dc = {slot.select}")
        elif not index:
            lines.append(f"alter vselect dc = {slot.select}")
        lines += pulse_changes(vdd, previous.errors, slot.errors, at)
        lines += [f"let stop_time = {read_time(index):.6e}",
                  "stop when time > $&stop_time"]
        if index:
            lines.append("resume")
        else:
            lines.append(f"tran 1p {read_time(len(slots) - 1) + WORD:.6e} 0 {MAX_STEP:.6e} uic")
        lines += ["let last = length(time) - 1",
                  "if time[last] lt stop_time",
                  "  echo phase detector bench: the transient stopped early",
                  "  quit 1",
                  "end",
                  "let decision = v(decp)[last] gt half",
                  "delete all"]
        if slot.trim:
            lines += ["if decision eq 0", "  let code = trial", "end"]
        previous = slot
    if not trims:
        lines.append("let code = 64")
    saved = [f"v({name})" for name in WAVE_NAMES] + [f"i({probe})" for probe in PROBES.values()]
    lines += ["echo pd_trim_code = $&code",
              "set wr_vecnames",
              "set wr_singlescale",
              f"wrdata {WAVES} {' '.join(saved)}",
              f"echo {DONE_MARK}",
              "quit"]
    return lines


def own_analysis(vdd):
    """A short run at mid code, select 3 and no bench error, for the nets' own error."""
    return ["alter vcode dc = 64",
            "alter vselect dc = 3",
            f"tran 1p {OWN_STOP:.6e} 0 {MAX_STEP:.6e} uic",
            "set wr_vecnames",
            "set wr_singlescale",
            f"wrdata {WAVES} {' '.join(f'v({name})' for name in measure.LINES)}",
            f"echo {DONE_MARK}",
            "quit"]


def deck_text(corner, slots, mismatch=(), analysis_lines=None):
    deck = charz.prepare(DECK, corner)
    deck = charz.insert(deck, MISMATCH_MARK, "\n".join(mismatch) or "* no mismatch")
    lines = analysis(slots, corner.vdd) if analysis_lines is None else analysis_lines
    return charz.insert(deck, ANALYSIS_MARK, "\n".join(lines))


# reading

@dataclass
class SlotResult:
    slot: Slot
    port: float
    common: float
    decision: object
    measures: dict


def read_run(folder, slots, vdd):
    """Port voltage before each decision, the decision, and the measures at the phase nets, by slot."""
    time, waves = read_named(folder / WAVES)
    missing = [name for name in WAVE_NAMES if name not in waves]
    if missing:
        raise BenchError(f"{folder / WAVES} lacks {', '.join(missing)}")
    starts, rising = measure.crossings(time, waves["window"], vdd / 2)
    starts = starts[rising]
    if starts.size < len(slots):
        raise BenchError(f"window rose {starts.size} times for {len(slots)} slots")
    results = []
    for index, (slot, start) in enumerate(zip(slots, starts)):
        port, common, _ = measure.port_before_clock(time, waves["outp"], waves["outn"], waves["cmpck"], vdd,
                                            start + WORD, start + SLOT)
        found = measure.decision(time, waves["decp"], waves["decn"], read_time(index), vdd)
        measures = measure.window_measures(time, waves, vdd, start, start + MEASURE_PERIODS * PERIOD)
        results.append(SlotResult(slot, port, common, found, measures))
    return time, waves, starts, results


def probe_charges(time, waves, vdd, start, stop):
    """Charge into each phase input on its rising edges in [start, stop], by line."""
    charges = {}
    for line, probe in PROBES.items():
        current = waves.get(f"{probe}#branch", waves.get(f"i({probe})"))
        if current is None:
            raise BenchError(f"no current of {probe} in the waveforms")
        charges[line] = measure.rising_charge(time, current, waves[line], vdd, start, stop)
    return charges


def expected(result):
    """The right decision: 1 when the select's measure at the phase nets is positive."""
    return int(result.measures[SELECT_MEASURE[result.slot.select]] > 0)


def select_figures(results, rest):
    """Gain in mV per ps of the select's own error and offset in ps of that error, by select."""
    by_label = {result.slot.label: result for result in results}
    figures = {}
    for select, name in SELECT_MEASURE.items():
        plus, minus = by_label[f"sel{select}_plus"], by_label[f"sel{select}_minus"]
        gain, offset = measure.select_fit(plus.port, minus.port, plus.measures[name],
                                          minus.measures[name], rest)
        per_error = measure.MEASURE_PER_ERROR[select]
        figures[select] = (gain * per_error * 1e-12 * 1e3, offset / per_error * 1e12, gain)
    return figures


def own_measures(corner, name, mismatch):
    """Window measures at the phase nets at mid code with no bench error."""
    deck = deck_text(corner, [], mismatch, own_analysis(corner.vdd))
    folder, _, _ = charz.run_deck(corner, name, deck, DONE_MARK)
    time, waves = read_named(folder / WAVES)
    missing = [line for line in measure.LINES if line not in waves]
    if missing:
        raise BenchError(f"{folder / WAVES} lacks {', '.join(missing)}")
    return measure.window_measures(time, waves, corner.vdd, OWN_FROM, OWN_TO)


def run_seed(corner, seed, text, sigma, extra):
    """The seed's own-error run, then its trim search and steps."""
    mismatch = mismatch_lines(seed, text, sigma)
    own = own_measures(corner, f"seed{seed}_own", mismatch)
    steps = step_slots(own)
    slots = [WARM] + TRIM_SLOTS + steps + (EXTRA_SLOTS[seed] if extra else [])
    name = f"seed{seed}"
    folder, _, log_text = charz.run_deck(corner, name, deck_text(corner, slots, mismatch), DONE_MARK)
    match = re.search(r"^pd_trim_code = (\S+)\s*$", log_text, re.M)
    if not match:
        raise BenchError(f"{name}: no trim code in the log")
    time, waves, starts, results = read_run(folder, slots, corner.vdd)
    return own, steps, int(float(match[1])), time, waves, starts, results


def seed_lines(seed, own, steps, code, time, waves, starts, results, vdd):
    """Figure lines of one seed, with its offsets, gains, wrong decisions and load spread."""
    trims = [result for result in results if result.slot.trim]
    rest = sum(result.port for result in trims) / len(trims)
    fits = select_figures(results, rest)
    first_trim = next(index for index, result in enumerate(results) if result.slot.trim)
    first_step = next(index for index, result in enumerate(results) if result.slot.label == STEP_LABELS[0])
    rest_charges = probe_charges(time, waves, vdd, starts[first_trim],
                                 starts[first_trim] + len(TRIM_SLOTS) * SLOT)
    step_charges = probe_charges(time, waves, vdd, starts[first_step],
                                 starts[first_step] + len(STEP_LABELS) * SLOT)

    lines = [f"pd_seed{seed}_own_m{name}_ps = {value * 1e12:.4f}" for name, value in own.items()]
    for select, slot in zip((0, 0, 1, 1, 2, 2), steps):
        error = {0: slot.errors.d_i, 1: slot.errors.d_q, 2: slot.errors.q}[select]
        lines.append(f"pd_seed{seed}_{slot.label}_bench_error_ps = {error * 1e12:.4f}")
    lines += [f"pd_seed{seed}_trim_code = {code}", f"pd_seed{seed}_rest_mv = {rest * 1e3:.4f}"]
    wrong = extra_wrong = 0
    for result in results:
        if result.slot.trim or result.slot == WARM:
            continue
        label = f"pd_seed{seed}_{result.slot.label}"
        lines.append(f"{label}_port_mv = {result.port * 1e3:.4f}")
        for name in ("i", "q", "s"):
            lines.append(f"{label}_m{name}_ps = {result.measures[name] * 1e12:.4f}")
        lines.append(f"{label}_decision = {-1 if result.decision is None else result.decision}")
        right = result.decision == expected(result)
        if result.slot.label in STEP_LABELS:
            wrong += not right
        elif result.slot.label != "rise2_sel0":
            extra_wrong += not right
        if result.slot.label == "rise2_sel0":
            lines.append(f"{label}_input_ps = {(result.port - rest) / fits[0][0] * 1e3:.4f}")
    offsets, gains = [], {}
    for select, (gain_mv, offset_ps, _) in fits.items():
        lines.append(f"pd_seed{seed}_sel{select}_gain_mv_per_ps = {gain_mv:.4f}")
        lines.append(f"pd_seed{seed}_sel{select}_offset_ps = {offset_ps:.4f}")
        gains[select] = gain_mv
        offsets.append((f"seed {seed} select {select}", offset_ps))
    spreads = {}
    for phase, charges in (("rest", rest_charges), ("integrating", step_charges)):
        for line, charge in charges.items():
            lines.append(f"pd_seed{seed}_load_{phase}_{line}_ff = {charge / vdd * 1e15:.4f}")
        spreads[phase] = measure.spread_percent(charges.values())
        lines.append(f"pd_seed{seed}_load_{phase}_spread_pct = {spreads[phase]:.4f}")
    return lines, offsets, gains, max(spreads.values()), wrong, extra_wrong


def main():
    try:
        corner = charz.Corner.from_environment()
        sigma = float(os.environ["SIGNOFF_VT_SIGMA"])
        extra = extra_cases()
        pool = workers.Pool(min(workers.count(), len(SEEDS)))
    except (charz.BenchError, BenchError, KeyError, ValueError, workers.WorkerError) as error:
        fail(f"setting missing or unreadable: {error}")
    text = "\n".join(path.read_text(errors="replace") for path in corner._netlist_files())
    vdd = corner.vdd
    print(f"phase detector at {corner.name}: vt_sigma {sigma * 1e3:.1f} mV per device as vt_sigma/sqrt(fins), "
          "phase buffers at mid code, lane loads (schematic)")

    with pool:
        futures = {seed: pool.submit(run_seed, corner, seed, text, sigma, extra) for seed in SEEDS}
        runs = {}
        for seed, future in futures.items():
            try:
                runs[seed] = future.result()
            except (charz.BenchError, BenchError, MeasurementError) as error:
                fail(f"seed {seed}: {error}")

    lines, offsets, spreads, wrong, extra_wrong = [], [], [], 0, 0
    gains = {select: [] for select in SELECT_MEASURE}
    for seed in SEEDS:
        try:
            seed_figures = seed_lines(seed, *runs[seed], vdd)
        except (BenchError, MeasurementError) as error:
            fail(f"seed {seed}: {error}")
        more, seed_offsets, seed_gains, spread, seed_wrong, seed_extra = seed_figures
        lines += more
        offsets += seed_offsets
        for select, value in seed_gains.items():
            gains[select].append(value)
        spreads.append(spread)
        wrong += seed_wrong
        extra_wrong += seed_extra

    worst_label, worst_offset = measure.worst(offsets)
    for select, values in gains.items():
        lines.append(f"pd_gain_sel{select}_mv_per_ps = {min(values):.4f}")
    lines.append(f"pd_offset_max_ps = {abs(worst_offset):.4f}")
    lines.append(f"pd_load_spread_pct = {max(spreads):.4f}")
    lines.append(f"pd_wrong_decisions = {wrong}")
    if extra:
        lines.append(f"pd_extra_wrong_decisions = {extra_wrong}")
    print(f"largest offset: {worst_label}")
    for line in lines:
        print(line)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
