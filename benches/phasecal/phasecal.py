#!/usr/bin/env python3
"""phasecal bench: the logic's phase calibration around the transistor phase path, then the slots."""

import math
import os
import random
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
for folder in ("tools", "benches/model", "benches/blocks"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import charz  # noqa: E402
from comparator_mismatch import threshold_shifts  # noqa: E402
from tura import phase_slots, workers  # noqa: E402
from tura.mux_timing import read_named  # noqa: E402
from tura.wave import MeasurementError, read_wrdata  # noqa: E402

DECK = HERE / "phasecal.sp"
LIBRARY = ROOT / "build" / "cosim" / "tura_phasecal_cosim.so"
MODEL_BENCH = ROOT / "model" / "tb_tura_model.sv"
PARENTS = [ROOT / "spice" / "phase_buffer.sp"]

PHASES_MARK = "* bench phases, added here by the phasecal bench"
LOGIC_MARK = "* logic, added here by the phasecal bench"
RETIMING_MARK = "* retiming, added here by the phasecal bench"
MISMATCH_MARK = "* mismatch, added here by the phasecal bench"
ANALYSIS_MARK = "* analysis, added here by the phasecal bench"
LOOP_DONE = "phasecal_loop_finished"
SLOTS_DONE = "phasecal_slots_finished"
LOOP_WAVES = "loop_waves.txt"
SLOT_WAVES = "slot_waves.txt"

PERIOD = 160e-12
UI = PERIOD / 4
EDGE = 10e-12
PHASE_ORIGIN = 20e-12
WORD = 8 * PERIOD

# The logic's reset is released between a rising and a falling edge of cw. The phase calibration
# starts two word clocks later and takes 70 to 86 word clocks, and the logic prints its outcome one
# word clock after it ends. The loop run is checked once a word clock from FIRST_CHECK on and stops
# when the detector window has stayed low for IDLE_WORDS, which never happens inside a search (at
# most two word clocks between windows). HARD_STOP covers the phase time-out of 128 word clocks.
RESET_RELEASE = 1.8e-9
FIRST_CHECK = RESET_RELEASE + 8 * WORD
IDLE_WORDS = 4
HARD_STOP = RESET_RELEASE + 136 * WORD

# Loop run. ngspice cuts trtol to 1 wherever XSPICE devices are present, and the loop run puts it
# back to the default of 7 that every analog deck runs at, with a 2 ps step limit and KLU. The
# reference mode (TURA_PHASECAL_REFERENCE=1) runs the loop at trtol 1 and a 1 ps step with the whole
# latch tree on c1 and c3. At ss it made the same decisions as the loop run, and a 10 ps limit moved
# the I duty code by four (doc/phasecal.md).
LOOP_STEP = 2e-12
LOOP_OPTIONS = ["option klu", "option xtrtol=7"]

# A loop run whose time step collapses is run again from the start at the next limit, in its own
# folder. At tt a 10 ps run stopped at 5.2 ns ("Timestep too small") and a 5 ps run went on.
FINER_STEPS = (1e-12,)
COLLAPSED = "Timestep too small"
REFERENCE_STEP = 1e-12
REFERENCE_OPTIONS = ["option klu"]

# Slot run: the final codes held from the start, read at a 1 ps step over eight whole periods (one
# word clock) once the phase buffers, divider and detector have settled.
SLOT_STEP = 1e-12
SLOT_SETTLE = 1.0e-9
SLOT_PERIODS = 8
SLOT_STOP = SLOT_SETTLE + (SLOT_PERIODS + 1) * PERIOD
SLOT_OPTIONS = ["option klu"]
SETTLED_PS = 0.1
PS = 1e-12

# The run's seed draws the detector as blk_phase_detector's seed and the comparator as
# blk_comparator_mismatch's seed, and the phase buffers from a stream of their own.
SEED = 1
DETECTOR_SEED_OFFSET = 200
BUFFER_SEED_OFFSET = 300
BUFFERS = ("xbuf0", "xbuf90", "xbuf180", "xbuf270")

CODE_NAMES = ("duty_i", "duty_q", "skew_q", "trim")
LOGIC_VALUES = ("done", "failed", "timeout", "trim", "duty_i", "duty_q", "skew_q", "words")
CODE_TOP = 127
LINES = ("k0", "k90", "k180", "k270")

# d_cosim hands the output vector over MSB first
COSIM_OUTPUTS = ([f"skew_q{bit}" for bit in range(6, -1, -1)] + [f"duty_q{bit}" for bit in range(6, -1, -1)]
                 + [f"duty_i{bit}" for bit in range(6, -1, -1)] + [f"trim{bit}" for bit in range(6, -1, -1)]
                 + ["sel1", "sel0", "window", "cmpck"])
LOOP_VECTORS = ["cw", "l_cmpck", "decp", "decn", "outp", "outn", "sel0", "sel1", "window"]

CASES_VARIABLE = "TURA_PHASECAL_CASES"
REFERENCE_VARIABLE = "TURA_PHASECAL_REFERENCE"


class PhasecalError(RuntimeError):
    """A run whose deck, log or waveforms cannot give figures."""


@dataclass(frozen=True)
class Case:
    """Bench phase errors in s, as the model takes them: d_i and d_q lengthen k0 and k90 against
    their complements, q delays the Q pair, rise_fall lengthens every line's high time (half on each
    edge), and late_line (0 to 3, or -1 for none) is delayed alone by late."""
    name: str
    d_i: float = 0.0
    d_q: float = 0.0
    q: float = 0.0
    rise_fall: float = 0.0
    late_line: int = -1
    late: float = 0.0
    mismatch: bool = False


E1 = Case("e1_mismatch_seed", 4e-12, -4e-12, 4e-12, mismatch=True)


MODEL_CASE = re.compile(r"""^\s*cases\.push_back\('\{"(\w+)",\s*([^,]+),\s*([^,]+),\s*([^,]+),\s*([^,]+),"""
                        r"""\s*(-?\d+),\s*([^,]+),\s*([01])\}\);\s*$""")


def model_cases(path=MODEL_BENCH):
    """The model bench's phase cases, read from its testbench so that both benches run one list."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PhasecalError(f"cannot read {path}: {error.strerror or error}") from None
    cases = []
    for line in text.splitlines():
        if "cases.push_back(" not in line:
            continue
        match = MODEL_CASE.match(line)
        if not match:
            raise PhasecalError(f"{path}: cannot read the phase case '{line.strip()}'")
        try:
            d_i, d_q, q, rise_fall, late = (float(match[index]) for index in (2, 3, 4, 5, 7))
        except ValueError:
            raise PhasecalError(f"{path}: a value of the phase case '{line.strip()}' is no number") from None
        late_line = int(match[6])
        if not -1 <= late_line <= 3:
            raise PhasecalError(f"{path}: phase case {match[1]} delays line {late_line}")
        cases.append(Case(match[1], d_i, d_q, q, rise_fall, late_line, late, match[8] == "1"))
    if not cases:
        raise PhasecalError(f"{path} holds no phase cases")
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise PhasecalError(f"{path} names a phase case twice")
    return cases


@dataclass
class LoopResult:
    codes: dict
    failed: bool
    timeout: bool
    words: int
    decisions: list
    cpu: float = float("nan")
    step: float = LOOP_STEP


@dataclass
class SlotRun:
    result: phase_slots.SlotResult
    drift: float
    cpu: float = float("nan")


# bench phases

def edge_times(case):
    """(rise, fall) mid-rail crossing of each line in its first period, before the phase origin."""
    rise = [k * UI for k in range(4)]
    fall = [value + PERIOD / 2 for value in rise]
    fall[0] += case.d_i
    rise[2] += case.d_i
    rise[1] += case.q
    fall[1] += case.q + case.d_q
    rise[3] += case.q + case.d_q
    fall[3] += case.q
    for line in range(4):
        rise[line] -= case.rise_fall / 2
        fall[line] += case.rise_fall / 2
        if line == case.late_line:
            rise[line] += case.late
            fall[line] += case.late
    return rise, fall


def phase_sources(case):
    """Bench phase pulses behind 50 ohm, 10 ps edges, each crossing mid-rail at its edge times."""
    rise, fall = edge_times(case)
    lines = []
    for line, name in enumerate(LINES):
        high = fall[line] - rise[line]
        if not EDGE < high < PERIOD - EDGE:
            raise PhasecalError(f"{name} would be high for {high * 1e12:.1f} ps of the period")
        delay = PHASE_ORIGIN + rise[line] - EDGE / 2
        phase = name[1:]
        lines.append(f"vck{phase} ck{phase}_source 0 pulse(0 {{vdd}} {delay:.6g} {EDGE:.4g} {EDGE:.4g} "
                     f"{high - EDGE:.6g} {PERIOD:.4g})")
        lines.append(f"rck{phase} ck{phase}_source ck{phase} 50")
    return lines


# mismatch

def subcircuits(text):
    """Every subcircuit of a netlist: its default parameters, its transistors as (name, fins text)
    and its instances as (name, subcircuit, parameters)."""
    found = {}
    current = None
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[2:])))
            current = found.setdefault(words[1].lower(), {"params": params, "devices": [], "instances": []})
            continue
        if current is None:
            continue
        if keyword == ".ends":
            current = None
        elif keyword.startswith("n"):
            fins = re.search(r"\bnfin\s*=\s*(\{[^}]*\}|\d+)", line)
            if not fins:
                raise PhasecalError(f"no fin count on {words[0]}")
            current["devices"].append((keyword, fins.group(1)))
        elif keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[1:])))
            current["instances"].append((keyword, positional[-1].lower(), params))
    return found


def fin_count(text, params, where):
    if text.isdigit():
        return int(text)
    name = text.strip("{} ")
    if name in params and str(params[name]).isdigit():
        return int(params[name])
    raise PhasecalError(f"cannot read the fin count {text} of {where}")


def flat_devices(netlist, subckt, path, params=None):
    """(instance path, fins) of every transistor below one instance, in netlist order."""
    if subckt not in netlist:
        raise PhasecalError(f"no subcircuit {subckt} in the netlist")
    block = netlist[subckt]
    params = {**block["params"], **(params or {})}
    found = [(f"{path}.{name}", fin_count(fins, params, f"{path}.{name}")) for name, fins in block["devices"]]
    for name, child, given in block["instances"]:
        found += flat_devices(netlist, child, f"{path}.{name}", given)
    return found


def mismatch_lines(netlist_text, sigma, seed=SEED):
    """alter lines that set delvtrand on every transistor of the four phase buffers, the detector
    and its comparator, each drawn as vt_sigma/sqrt(fins)."""
    netlist = subcircuits(netlist_text)
    shifts = []
    buffer_draw = random.Random(seed + BUFFER_SEED_OFFSET)
    for buffer in BUFFERS:
        shifts += [(name, buffer_draw.gauss(0.0, sigma / math.sqrt(fins)))
                   for name, fins in flat_devices(netlist, "phase_buffer", buffer)]
    detector_draw = random.Random(seed + DETECTOR_SEED_OFFSET)
    shifts += [(name, detector_draw.gauss(0.0, sigma / math.sqrt(fins)))
               for name, fins in flat_devices(netlist, "phase_detector", "xdetector")]
    comparator = [(name.split(".", 1)[1], fins) for name, fins in flat_devices(netlist, "comparator_strongarm", "xcmp")]
    shifts += [(f"xcmp.{name}", shift) for name, shift in threshold_shifts(seed, comparator, sigma)]
    lines = []
    for name, shift in shifts:
        instance, device = name.rsplit(".", 1)
        lines.append(f"alter @{device[0]}.{instance}.{device}[delvtrand] = {shift:.6e}")
    return lines


def netlist_text(corner):
    return "\n".join(path.read_text(errors="replace") for path in [*corner._netlist_files(), *PARENTS])


# decks

def logic_lines():
    """The cosimulated logic: reset, the comparator decision and cw in, codes and controls out."""
    digital = " ".join(f"d_{name}" for name in COSIM_OUTPUTS)
    analog = " ".join(f"l_{name}" for name in COSIM_OUTPUTS)
    return [f"vreset reset_source 0 pwl(0 {{vdd}} {RESET_RELEASE - 10e-12:.6g} {{vdd}} "
            f"{RESET_RELEASE + 10e-12:.6g} 0)",
            "rreset reset_source reset 1k",
            "* d_cosim hands a vector's bits over MSB first, so in[2:0] is pd_cmp, cw, reset.",
            "abridge_in [decp cw reset] [d_cmp d_cw d_reset] phasecal_adc",
            ".model phasecal_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p",
            f"acosim [d_cmp d_cw d_reset] [{digital}] null phasecal_logic",
            '.model phasecal_logic d_cosim simulation="./tura_phasecal_cosim.so" delay=5p',
            f"abridge_out [{digital}] [{analog}] phasecal_dac",
            ".model phasecal_dac dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p"]


def held_lines(codes):
    """The logic's outputs held where the calibration left them: the codes, select 3, window and
    comparator clock low."""
    levels = {f"{name}{bit}": codes[name] >> bit & 1 for name in CODE_NAMES for bit in range(7)}
    levels.update(sel0=1, sel1=1, window=0, cmpck=0)
    return [f"vl_{name} l_{name} 0 {{{'vdd' if level else 0}}}" for name, level in levels.items()]


def retiming_lines(whole_tree=False):
    """The retiming loads on the phase nets, with the streams held at 0, 1, 0, 1. The bench takes
    the four flops, the s3 latch and the s0 flop's held-on pass gate as latch_tree wires them. The
    reference mode takes the whole latch_tree on held data (odd inputs high), whose serializers load
    only c1 and c3."""
    if whole_tree:
        data = " ".join("vbench" if bit % 2 else "0" for bit in range(16))
        return ["* latch tree on held data, odd inputs high",
                f"xtree {data} c1 c1b c3 c3b k0 k90 k180 k270 s0 s1 s2 s3 vtree 0 latch_tree"]
    return ["* retiming as in latch_tree on held streams",
            "xlate k180 k180_late vtree 0 held_pass_gate",
            "xret0 0 k180_late s0 vtree 0 retime_flop",
            "xret1 vbench k270 s1 vtree 0 retime_flop",
            "xret2 0 k0 s2 vtree 0 retime_flop",
            "xhold3 vbench k180 held3 vtree 0 retime_latch",
            "xret3 held3 k90 s3 vtree 0 retime_flop"]


def level_lines():
    levels = [f"{name}{bit}" for name in CODE_NAMES for bit in range(7)]
    return ["let last = length(time) - 1",
            "let end_time = time[last]",
            "echo phasecal_end_time = $&end_time",
            "let supply = v(vpb)[last]",
            "echo phasecal_supply = $&supply",
            f"foreach node {' '.join(levels)}",
            "  let level = v($node)[last]",
            "  echo phasecal_level_$node = $&level",
            "end"]


def loop_analysis(step, options, supply):
    """The loop run, checked once a word clock, stopped once the window has gone idle."""
    return [*options,
            f"let half = {supply / 2:.6g}",
            f"let word = {WORD:.6g}",
            f"let hard_stop = {HARD_STOP:.6g}",
            f"let stop_time = {FIRST_CHECK:.6g}",
            "let started = 0",
            "let ended = 0",
            "stop when time > $&stop_time",
            f"tran 1p {HARD_STOP:.6g} 0 {step:.3g} uic",
            "while ended eq 0",
            "  let last = length(time) - 1",
            "  if time[last] ge hard_stop*(1 - 1e-9)",
            "    break",
            "  end",
            "  if time[last] lt stop_time",
            "    echo phasecal: the transient stopped early",
            "    quit 1",
            "  end",
            f"  let recent = time gt (time[last] - {IDLE_WORDS}*word)",
            "  let level = vecmax(v(window)*recent)",
            "  if level gt half",
            "    let started = 1",
            "  end",
            "  if (started eq 1) and (level lt half)",
            "    let ended = 1",
            "    break",
            "  end",
            "  let stop_time = stop_time + word",
            "  delete all",
            "  stop when time > $&stop_time",
            "  resume",
            "end",
            "echo phasecal_loop_ended = $&ended",
            *level_lines(),
            "set wr_vecnames",
            "set wr_singlescale",
            f"wrdata {LOOP_WAVES} {' '.join(f'v({name})' for name in LOOP_VECTORS)}",
            "rusage time",
            f"echo {LOOP_DONE}",
            "quit"]


def slot_analysis():
    return [*SLOT_OPTIONS,
            f"tran 1p {SLOT_STOP:.6g} 0 {SLOT_STEP:.3g} uic",
            *level_lines(),
            "set wr_singlescale",
            f"wrdata {SLOT_WAVES} {' '.join(f'v({name})' for name in LINES)}",
            "rusage time",
            f"echo {SLOTS_DONE}",
            "quit"]


def deck(corner, case, mismatch, logic, analysis, whole_tree=False):
    text = charz.prepare(DECK, corner)
    text = charz.insert(text, PHASES_MARK, "* bench phases, 6.25 GHz, 50 ohm source\n"
                        + "\n".join(phase_sources(case)))
    text = charz.insert(text, LOGIC_MARK, "\n".join(logic))
    text = charz.insert(text, RETIMING_MARK, "\n".join(retiming_lines(whole_tree)))
    text = charz.insert(text, MISMATCH_MARK, "\n".join(mismatch) if mismatch else "* no mismatch")
    return charz.insert(text, ANALYSIS_MARK, "\n".join(analysis))


def loop_deck(corner, case, mismatch, reference=False, step=None):
    options = REFERENCE_OPTIONS if reference else LOOP_OPTIONS
    step = step or (REFERENCE_STEP if reference else LOOP_STEP)
    return deck(corner, case, mismatch, logic_lines(), loop_analysis(step, options, corner.vdd), reference)


def slot_deck(corner, case, mismatch, codes, reference=False):
    return deck(corner, case, mismatch, held_lines(codes), slot_analysis(), reference)


# reading

def log_values(log_text, prefix, wanted):
    """prefix_name = number lines; every wanted name must be there, finite, and printed once."""
    values = {}
    for line in log_text.splitlines():
        match = re.match(rf"^{prefix}_(\w+) = (\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise PhasecalError(f"{prefix}_{match[1]} printed as {match[2]!r}") from None
        if match[1] in values and values[match[1]] != value:
            raise PhasecalError(f"{prefix}_{match[1]} printed twice, as {values[match[1]]:g} and {value:g}")
        values[match[1]] = value
    missing = [name for name in wanted if name not in values or not math.isfinite(values[name])]
    if missing:
        raise PhasecalError(f"no {', '.join(f'{prefix}_{name}' for name in missing)} in the log")
    return values


def whole(name, value):
    if value != int(value):
        raise PhasecalError(f"{name} printed as {value:g}, not a whole number")
    return int(value)


def logic_level(name, volts, supply):
    """A code pin at the end of the run: 0 or 1, never a level between the rails."""
    if volts < 0.1 * supply:
        return 0
    if volts > 0.9 * supply:
        return 1
    raise PhasecalError(f"{name} sits at {volts:.3f} V, between the rails")


def read_codes(values, supply):
    """The code on each group of pins at the end of a run."""
    return {name: sum(logic_level(f"{name}{bit}", values[f"level_{name}{bit}"], supply) << bit
                      for bit in range(7))
            for name in CODE_NAMES}


def run_values(log_text, extra=()):
    values = log_values(log_text, "phasecal", ["end_time", "supply", *extra]
                        + [f"level_{name}{bit}" for name in CODE_NAMES for bit in range(7)])
    if not 0.5 < values["supply"] < 1.0:
        raise PhasecalError(f"supply read as {values['supply']:g} V")
    return values


def read_loop(log_text):
    """Codes, flags and word clocks that the logic printed, checked against the code pins at the end
    of the run."""
    if LOOP_DONE not in log_text:
        raise PhasecalError("the loop run did not finish")
    run = run_values(log_text, ["loop_ended"])
    if run["loop_ended"] != 1:
        raise PhasecalError(f"the detector window was still in use at {run['end_time'] * 1e9:.2f} ns, "
                            "where the loop run stops")
    logic = log_values(log_text, "phase_logic", LOGIC_VALUES)
    flags = {name: whole(f"phase_logic_{name}", logic[name]) for name in ("done", "failed", "timeout")}
    if any(value not in (0, 1) for value in flags.values()):
        raise PhasecalError(f"the logic printed flags {flags}")
    if flags["done"] != 1 - flags["timeout"]:
        raise PhasecalError(f"the logic printed done {flags['done']} with time-out {flags['timeout']}")
    pins = read_codes(run, run["supply"])
    codes = {}
    for name in CODE_NAMES:
        printed = whole(f"phase_logic_{name}", logic[name])
        if not 0 <= printed <= CODE_TOP:
            raise PhasecalError(f"the logic printed {name} {printed}, outside 0 to {CODE_TOP}")
        if pins[name] != printed:
            raise PhasecalError(f"the {name} pins carry {pins[name]}, but the logic printed {printed}")
        codes[name] = printed
    words = whole("phase_logic_words", logic["words"])
    return LoopResult(codes, bool(flags["failed"]), bool(flags["timeout"]), words, [])


def read_slot_run(log_text, codes):
    """The slot run must reach its stop with the pins on the codes it was given."""
    if SLOTS_DONE not in log_text:
        raise PhasecalError("the slot run did not finish")
    run = run_values(log_text)
    if run["end_time"] < SLOT_STOP * (1 - 1e-6):
        raise PhasecalError(f"the slot run stopped at {run['end_time']:.4g} s, before {SLOT_STOP:.4g} s")
    pins = read_codes(run, run["supply"])
    if pins != codes:
        raise PhasecalError(f"the slot run's pins carry {pins}, not {codes}")


def decisions(time, waves, supply):
    """(select, decision) of every comparison: the comparator's outp read where the logic's
    comparator clock falls, which is where the logic takes it."""
    half = supply / 2
    clock = waves["l_cmpck"]
    falls = np.flatnonzero((clock[:-1] > half) & (clock[1:] <= half))
    found = []
    for index in falls:
        select = int(waves["sel1"][index] > half) * 2 + int(waves["sel0"][index] > half)
        outp, outn = waves["decp"][index], waves["decn"][index]
        if not ((outp > 0.9 * supply and outn < 0.1 * supply) or (outn > 0.9 * supply and outp < 0.1 * supply)):
            raise PhasecalError(f"the comparator outputs sit at {outp:.3f} and {outn:.3f} V at "
                                f"{time[index] * 1e9:.3f} ns, where the logic reads them")
        found.append((select, int(outp > half)))
    return found


def decision_text(found):
    """Decisions grouped by search in the order of the run, for example 3:0110101 0:1001100."""
    groups = []
    for select, decision in found:
        if not groups or groups[-1][0] != select:
            groups.append([select, ""])
        groups[-1][1] += str(decision)
    return " ".join(f"{select}:{bits}" for select, bits in groups)


def read_slots(path):
    """Slot widths over the whole periods after SLOT_SETTLE. The two halves of the window must agree
    within SETTLED_PS, so that no start-up drift enters the widths."""
    time, lines = read_wrdata(path, 4)
    slots = phase_slots.measure_slots(time, *lines, SLOT_SETTLE, SLOT_STOP)
    middle = SLOT_SETTLE + SLOT_PERIODS / 2 * PERIOD
    first = phase_slots.measure_slots(time, *lines, SLOT_SETTLE, middle + PERIOD / 8)
    second = phase_slots.measure_slots(time, *lines, middle - PERIOD / 8, SLOT_STOP)
    drift = float(np.max(np.abs(first.widths - second.widths)))
    if drift > SETTLED_PS * PS:
        raise PhasecalError(f"the slots moved by {drift / PS:.3f} ps between the two halves of the slot run")
    return SlotRun(slots, drift)


# runs

def link_library(folder):
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / LIBRARY.name
    link.unlink(missing_ok=True)
    link.symlink_to(LIBRARY)


def run_loop(corner, case, mismatch, reference=False):
    """The loop run in its own folder: (folder, log, step limit). A run whose time step collapses
    runs again at the next finer limit."""
    steps = [REFERENCE_STEP] if reference else [LOOP_STEP, *FINER_STEPS]
    for step in steps:
        name = f"{case.name}/loop" if step == steps[0] else f"{case.name}/loop_{step * 1e12:g}ps"
        link_library(corner.folder / name)
        try:
            folder, _, log_text = charz.run_deck(corner, name, loop_deck(corner, case, mismatch, reference, step),
                                                 LOOP_DONE)
        except charz.BenchError as error:
            if COLLAPSED not in str(error) or step == steps[-1]:
                raise
            print(f"{case.name}: the loop run's time step collapsed at a {step * 1e12:g} ps limit; "
                  "running it again at a finer one")
            continue
        return folder, log_text, step


def run_case(corner, case, text, sigma, reference=False):
    """The loop run and then the slot run of one case, each in its own folder."""
    mismatch = mismatch_lines(text, sigma) if case.mismatch else []
    folder, log_text, step = run_loop(corner, case, mismatch, reference)
    loop = read_loop(log_text)
    loop.cpu = analysis_seconds(log_text)
    loop.step = step
    try:
        time, waves = read_named(folder / LOOP_WAVES)
        loop.decisions = decisions(time, waves, corner.vdd)
    except MeasurementError as error:
        raise PhasecalError(f"loop run: {error}") from None
    folder, _, log_text = charz.run_deck(corner, f"{case.name}/slots",
                                         slot_deck(corner, case, mismatch, loop.codes, reference), SLOTS_DONE)
    read_slot_run(log_text, loop.codes)
    try:
        slots = read_slots(folder / SLOT_WAVES)
    except MeasurementError as error:
        raise PhasecalError(f"slot run: {error}") from None
    slots.cpu = analysis_seconds(log_text)
    return loop, slots


def analysis_seconds(log_text):
    """CPU time of a run's transient as ngspice reports it."""
    match = re.search(r"^Total analysis time \(seconds\) = (\S+)", log_text, re.M)
    return float(match[1]) if match else float("nan")


def case_lines(case, loop, slots, prefix=""):
    lines = [f"{prefix}phase_d_i_ps = {case.d_i * 1e12:g}",
             f"{prefix}phase_d_q_ps = {case.d_q * 1e12:g}",
             f"{prefix}phase_q_ps = {case.q * 1e12:g}",
             f"{prefix}phase_rise_fall_ps = {case.rise_fall * 1e12:g}",
             f"{prefix}phase_late_line = {case.late_line}",
             f"{prefix}phase_late_ps = {case.late * 1e12:g}",
             f"{prefix}mismatch = {int(case.mismatch)}",
             f"{prefix}duty_i_code = {loop.codes['duty_i']}",
             f"{prefix}duty_q_code = {loop.codes['duty_q']}",
             f"{prefix}skew_q_code = {loop.codes['skew_q']}",
             f"{prefix}pd_trim_code = {loop.codes['trim']}",
             f"{prefix}phase_cal_failed = {int(loop.failed)}",
             f"{prefix}phase_cal_timeout = {int(loop.timeout)}",
             f"{prefix}phase_words = {loop.words}",
             f"{prefix}decisions = {len(loop.decisions)}",
             f"{prefix}loop_step_ps = {loop.step * 1e12:g}"]
    lines += [f"{prefix}{line}" for line in slots.result.lines()]
    lines.append(f"{prefix}slot_drift_ps = {slots.drift / PS:.3f}")
    lines += [f"{prefix}loop_cpu_s = {loop.cpu:.1f}", f"{prefix}slot_cpu_s = {slots.cpu:.1f}"]
    return lines


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def sweep(corner, text, sigma):
    """Every phase case of the model bench, each in its own folder, through the worker pool. A case
    that cannot give figures is printed as failed and makes the bench fail."""
    cases = model_cases()
    print(f"phasecal sweep at {corner.name}: {len(cases)} phase cases of {MODEL_BENCH.relative_to(ROOT)}, "
          f"mismatch seed {SEED} where a case asks for mismatch (schematic, logic in Verilator)")
    with workers.Pool() as pool:
        futures = [pool.submit(run_case, corner, case, text, sigma) for case in cases]
    broken = False
    for case, future in zip(cases, futures):
        try:
            loop, slots = future.result()
        except (charz.BenchError, PhasecalError) as error:
            broken = True
            print(f"case {case.name} failed: {error}")
            continue
        print(f"case {case.name}: decisions by select {decision_text(loop.decisions)}")
        for line in case_lines(case, loop, slots, f"case_{case.name}_"):
            print(line)
    print(f"cases = {len(cases)}")
    return broken


def main():
    try:
        corner = charz.Corner.from_environment()
        sigma = float(os.environ["SIGNOFF_VT_SIGMA"])
    except (charz.BenchError, KeyError, ValueError) as error:
        print(f"phasecal: corner setting missing or unreadable: {error}", file=sys.stderr)
        return 1
    if not LIBRARY.is_file():
        print(f"phasecal: no cosimulation library at {LIBRARY} (make cosim)", file=sys.stderr)
        return 1
    reference = os.environ.get(REFERENCE_VARIABLE, "").strip()
    cases = os.environ.get(CASES_VARIABLE, "").strip()
    if reference not in ("", "0", "1") or cases not in ("", "sweep"):
        print(f"phasecal: {REFERENCE_VARIABLE} may be 0 or 1 and {CASES_VARIABLE} only sweep, not "
              f"{reference!r} and {cases!r}", file=sys.stderr)
        return 1
    reference = reference == "1"
    try:
        text = netlist_text(corner)
        workers.count()
    except (charz.BenchError, workers.WorkerError) as error:
        print(f"phasecal: {error}", file=sys.stderr)
        return 1

    if cases == "sweep":
        try:
            broken = sweep(corner, text, sigma)
        except PhasecalError as error:
            print(f"phasecal: {error}", file=sys.stderr)
            broken = True
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1 if broken else 0

    step = REFERENCE_STEP if reference else LOOP_STEP
    print(f"phasecal at {corner.name}: E1 with mismatch seed {SEED}, vt_sigma {sigma * 1e3:.1f} mV drawn per "
          f"device as vt_sigma/sqrt(fins); loop run at a {step * 1e12:g} ps step"
          f"{', trtol 1 and the whole latch tree (reference mode)' if reference else ''}, slots at "
          f"{SLOT_STEP * 1e12:g} ps (schematic, logic in Verilator)")
    print(f"vt_sigma_mv = {sigma * 1e3:.2f}")
    print(f"mismatch_seed = {SEED}")
    try:
        loop, slots = run_case(corner, E1, text, sigma, reference)
    except (charz.BenchError, PhasecalError) as error:
        print(f"phasecal: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1
    print(f"decisions by select: {decision_text(loop.decisions)}")
    for line in case_lines(E1, loop, slots):
        print(line)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
