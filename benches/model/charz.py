"""Transistor characterisation at one corner, written out as the model's parameter folder."""

import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
if str(ROOT / "tools") not in sys.path:
    sys.path.insert(0, str(ROOT / "tools"))
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import measure  # noqa: E402
from tura import workers  # noqa: E402
from tura.wave import MeasurementError, read_wrdata  # noqa: E402

UI = 40e-12
CELLS = 16
RSPREAD_ENDS = (0.85, 1.15)

# Bench reference resistor on the zq pad. It is r_cal at the fractional code where r_link is 800 ohm
# at tt (rref_fit_ohm of the model bench at tt on the schematic, 816.4 ohm), and it stays at that value
# at every corner, as a resistor on the board would.
RREF_OHM = 816.4

# leg sweep: each code is read 5 ps before the pads move to the other bias
LEG_CODE_TIME = 500e-12
LEG_LINK_TIME = 400e-12
LEG_READ_BEFORE = 5e-12

# channel step: sample spacing and length of channel_step.txt
CHANNEL_DT = 0.5e-12
CHANNEL_STOP = 4e-9
CHANNEL_SETTLE_PCT = 0.2

# Edge deck: every stream carries one bit a frame, so the pad holds each level for 8 UI. Bench phase
# ck0 crosses mid-rail at 20 ps, and slot k of frame f opens a phase buffer delay after
# 20 ps + (4f + k) UI. Each stream changes in the middle of its change slot, and the deck starts every
# stream source by the phase buffer delay that its first run measures.
EDGE_FRAMES = (0, 0, 1, 1, 0, 0, 1, 1, 0)
EDGE_FIRST_FRAME = 2
EDGE_PHASE_ORIGIN = 20e-12
EDGE_DELAY_PARAMETER = "phase_delay"
EDGE_WINDOW_BEFORE = 60e-12
EDGE_WINDOW_AFTER = 100e-12

# Printed as a stand-in where a bench leaves out the latch-tree deck
STANDIN_LATENCY_WORD = 1.0e-9

# phase trim table and detector figures
PHASE_CODES = 128
PHASE_COLUMNS = ("rise_r", "rise_f", "fall_r", "fall_f", "skew_r", "skew_f")
DETECTOR_PARAMS = ("pd_gain_i", "pd_gain_q", "pd_gain_s", "pd_offset", "pd_cmp_offset")

CORNER_PARAMETERS = ("vdd", "rspread", "cspread", "wire_c", "vt_sigma")
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"interrupted due to error|Timestep too small|no such command|"
                        r"is not a valid .* line, ignored|^Undefined parameter|"
                        r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)",
                            re.I | re.M)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s.*)?$")
DONE_LINE = re.compile(r"^ngspice-\d+ done", re.M)


class BenchError(RuntimeError):
    """A simulation that failed or a deck that cannot serve."""


@dataclass
class Corner:
    name: str
    vdd: float
    rspread: float
    cspread: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                     "SIGNOFF_RSPREAD", "SIGNOFF_CSPREAD") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; run this through signoff")
        return cls(os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_RSPREAD"]), float(os.environ["SIGNOFF_CSPREAD"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ.get("SIGNOFF_DIR", ".")).resolve())

    def has_cell(self, cell):
        """Whether the netlist, or a file that it includes, defines the cell."""
        for path in self._netlist_files():
            text = path.read_text(errors="replace")
            if re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", text):
                return True
        return False

    def _netlist_files(self):
        files = [self.netlist]
        text = self.netlist.read_text(errors="replace")
        for name in re.findall(r"""(?im)^\s*\.include\s+['"]?([^'"\s]+)""", text):
            path = Path(name) if os.path.isabs(name) else self.netlist.parent / name
            if not path.is_file():
                raise BenchError(f"{self.netlist} includes {name}, which does not exist")
            files.append(path)
        return files


@dataclass
class Result:
    """What the characterisation found, and where each part came from."""
    legs: dict = field(default_factory=dict)
    params: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    standins: list = field(default_factory=list)
    channel: tuple = None
    phase_trim: list = None


# decks

def _resolve_includes(text, deck):
    lines = []
    for line in text.splitlines():
        match = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)['"]?\s*$""", line)
        if match and not os.path.isabs(match[1]):
            name = match[1]
            near = deck.parent / name
            line = f".include {near if near.exists() else ROOT / name}"
        lines.append(line)
    return "\n".join(lines)


def prepare(deck, corner, params=None, variables=None):
    """A deck with the corner header, the cells and our parameters after its title line.

    A deck that sets a corner parameter itself would override the corner, so it is refused.
    """
    deck = Path(deck)
    text = deck.read_text(errors="replace").replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    for name in CORNER_PARAMETERS:
        if re.search(rf"(?im)^\s*\.param\b.*\b{name}\s*=", body):
            raise BenchError(f"{deck} sets the corner parameter {name} itself")
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    if params:
        lines.append(".param " + " ".join(f"{name}={value:.10g}" for name, value in params.items()))
    if variables:
        lines += [".control", *(f"set {name} = {value}" for name, value in variables.items()), ".endc"]
    return "\n".join(lines) + "\n" + _resolve_includes(body, deck) + "\n"


def insert(text, mark, lines):
    """Put lines in place of a marker comment of the deck, which must be there."""
    if mark not in text:
        raise BenchError(f"the deck has no line '{mark}'")
    return text.replace(mark, lines)


def run_deck(corner, name, text, done_mark=None, may_fail=()):
    """Run one deck in the bench's own folder and return (folder, figures, log text).

    As in signoff, a measure that finds nothing voids the run when other lines of the deck use
    its name, unless the deck's bench lists it in may_fail.
    """
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    # A deck that a deck includes may include a project file by its path from the root, so ngspice
    # looks there too.
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\n"
                                       f"set sourcepath = ( {ROOT} )\nosdi {osdi}\n")
    returncode = _simulate(folder)
    log_text = (folder / "deck.log").read_text(errors="replace")
    lines = [line for line in log_text.splitlines() if not FAILED_MEASURE.match(line)]
    errors = [match.group(0).strip() for match in ERROR_LINE.finditer("\n".join(lines))]
    if returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {returncode}"
        raise BenchError(f"ngspice failed on {name}: {detail}; see {folder / 'deck.log'}")
    failed = {(match[1] or match[2]).lower() for match in FAILED_MEASURE.finditer(log_text)}
    reused = sorted(measure_name for measure_name in failed - {item.lower() for item in may_fail}
                    if len(re.findall(rf"(?i)(?<![\w.]){re.escape(measure_name)}\b", text)) > 1)
    if reused:
        raise BenchError(f"{name}: the measure {', '.join(reused)} found nothing, and other lines use it; "
                         f"see {folder / 'deck.log'}")
    if not DONE_LINE.search(log_text) or (done_mark and done_mark not in log_text):
        raise BenchError(f"ngspice did not finish {name}; see {folder / 'deck.log'}")
    return folder, figures_of(log_text), log_text


def _simulate(folder):
    with open(folder / "deck.log", "w") as log:
        return subprocess.run(workers.command(["ngspice", "-b", "deck.sp"]), cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode


def figures_of(text):
    """name = value lines, the last value of each name; lines whose value is no number are left out."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return figures


def values_of(text, name):
    """Every value printed under one name, in order. A value that is not a number fails."""
    values = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1].lower() == name:
            try:
                values.append(float(match[2]))
            except ValueError:
                raise BenchError(f"{name} printed as {match[2]!r}") from None
    return values


def bench_may_fail(deck):
    """The measures that the block bench of this deck may leave empty, from signoff/tura.toml."""
    with open(ROOT / "signoff/tura.toml", "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    for bench in benches:
        if bench.get("deck") == deck:
            return bench.get("may_fail", [])
    return []


def run_block_deck(corner, deck, wanted, name, edit=None):
    """Run a block bench deck at this corner and return the wanted figures.

    A deck listed in BLOCK_DECK_ENDS quits at its end line, which must be there. `edit` may change
    the prepared text. A missing deck, or one that does not print every wanted figure as a number,
    fails.
    """
    path = ROOT / deck
    if not path.is_file():
        raise BenchError(f"{deck} is missing")
    text = prepare(path, corner)
    if edit:
        text = edit(text)
    end = BLOCK_DECK_ENDS.get(deck)
    if end:
        text = insert(text, end, f"{end}\nrusage all\nquit")
    _, figures, _ = run_deck(corner, name, text, may_fail=bench_may_fail(deck))
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise BenchError(f"{deck} ran but printed no {', '.join(missing)}")
    bad = [figure for figure in wanted if not math.isfinite(figures[figure])]
    if bad:
        raise BenchError(f"{deck} printed {', '.join(bad)} without a number")
    return figures


# driver legs

REPLICA_MARK = "* replica legs, added here by the model bench when the netlist holds them"
REPLICA_CURRENTS_MARK = "* replica currents, added here by the model bench with the replicas"
REPLICA_CURRENTS = "i(vnode_pu) i(vnode_pd)"


def sweep_legs(corner, rspread, replicas=False):
    """Both legs of the cell over every code at one rspread: {leg: (r_cal, r_link)}, and with
    `replicas` the replica legs at the calibration point: {leg: (half off, half on)}."""
    text = prepare(HERE / "legs.sp", corner, {"code_time": LEG_CODE_TIME, "link_time": LEG_LINK_TIME},
                   {"rspread_value": f"{rspread:g}"})
    if replicas:
        text = insert(text, REPLICA_MARK, (HERE / "replicas.inc").read_text())
        text = insert(text, REPLICA_CURRENTS_MARK, f"wrdata replicas.txt v(vsup) {REPLICA_CURRENTS}")
    folder, _, _ = run_deck(corner, f"legs_{rspread:g}", text, "legs_run_complete")
    legs = read_legs(folder / "legs.txt")
    return (legs, read_replicas(folder / "replicas.txt")) if replicas else (legs, None)


def read_legs(path):
    time, (supply, padp, padn, ip, in_) = read_wrdata(path, 5)
    legs = {}
    for leg, pad, current in (("pu", padp, ip), ("pd", padn, in_)):
        tables = []
        for offset in (LEG_CODE_TIME - LEG_READ_BEFORE, LEG_LINK_TIME - LEG_READ_BEFORE):
            supply_at, pad_at, current_at = measure.sample_codes(
                time, [supply, pad, current], LEG_CODE_TIME, offset)
            tables.append(measure.leg_resistance(leg, supply_at, pad_at, current_at))
        legs[leg] = tuple(tables)
    return legs


def read_replicas(path):
    """Replica legs at the calibration point, their node held at half the supply; the half finger
    is off at the link reading time and on at the calibration reading time."""
    time, (supply, pu, pd) = read_wrdata(path, 3)
    legs = {"pu": [], "pd": []}
    for offset in (LEG_LINK_TIME - LEG_READ_BEFORE, LEG_CODE_TIME - LEG_READ_BEFORE):
        supply_at, pu_at, pd_at = measure.sample_codes(time, [supply, pu, pd], LEG_CODE_TIME, offset)
        legs["pu"].append(measure.leg_resistance("pu", supply_at, supply_at / 2, pu_at))
        legs["pd"].append(measure.leg_resistance("pd", supply_at, supply_at / 2, pd_at))
    return {leg: tuple(tables) for leg, tables in legs.items()}


# pad capacitance, edge and channel

def code_params(zpu, zpd):
    return {"zpu_code": zpu, "zpd_code": zpd}


def pad_capacitance(corner, zpu, zpd):
    """Capacitance of one cell on each pad at 6.25 GHz, the larger pad, in F."""
    _, figures, _ = run_deck(corner, "pad_cap", prepare(HERE / "pad_cap.sp", corner, code_params(zpu, zpd)),
                             "pad_cap_run_complete")
    for name in ("pad_cap_p", "pad_cap_n", "pad_conductance"):
        if name not in figures:
            raise BenchError(f"pad_cap printed no {name}")
    if figures["pad_conductance"] < 1 / (4 * measure.LEG_TARGET_OHM / CELLS):
        raise BenchError(f"pad_cap: pad conductance {figures['pad_conductance']:.4g} S is too low, so a "
                         "pad is not connected to its legs")
    return max(figures["pad_cap_p"], figures["pad_cap_n"]) / CELLS


def channel_step(corner, rsource, cdriver):
    """Far- and near-end differential response to a 1 V differential step, uniform in time.

    Returns (time, far, near, far DC level, settling error in percent).
    """
    text = prepare(HERE / "channel_step.sp", corner,
                   {"rsource": rsource, "cdriver": cdriver, "step_stop": CHANNEL_STOP})
    folder, figures, _ = run_deck(corner, "channel_step", text, "channel_run_complete")
    for name in ("far_dc", "near_dc", "far_settled"):
        if name not in figures or not math.isfinite(figures[name]):
            raise BenchError(f"channel_step printed no {name}")
    time, (far, near) = read_wrdata(folder / "step.txt", 2)
    grid, far = measure.uniform(time, far, CHANNEL_DT, CHANNEL_STOP)
    _, near = measure.uniform(time, near, CHANNEL_DT, CHANNEL_STOP)
    error = measure.settled_error_pct(figures["far_settled"], figures["far_dc"], CHANNEL_SETTLE_PCT)
    return grid, far, near, figures["far_dc"], error


STREAMS_MARK = "* streams, added here by the model bench"


def edge_deck_stimulus():
    """PWL sources for the four streams, each carrying EDGE_FRAMES.

    The main mux sends s[k] in slot k, and s[k] may change only in slot k+2, so
    frame f's bit reaches s[k] in slot 4f + k - 2.
    """
    lines = []
    for stream in range(4):
        points = ["0 0"]
        level = 0
        for frame, bit in enumerate(EDGE_FRAMES):
            if bit == level:
                continue
            at = EDGE_PHASE_ORIGIN + (4 * frame + stream - 2 + 0.5) * UI
            before, after = ("{vdd}", "0") if level else ("0", "{vdd}")
            points += [f"{at - 5e-12:.4g} {before}", f"{at + 5e-12:.4g} {after}"]
            level = bit
        lines.append(f"vs{stream} src{stream} 0 pwl({' '.join(points)}) td={{{EDGE_DELAY_PARAMETER}}}")
    return lines


def edge_transitions():
    """(frame, rising) for every frame whose bit differs from the one before."""
    return [(frame, EDGE_FRAMES[frame] == 1) for frame in range(EDGE_FIRST_FRAME, len(EDGE_FRAMES))
            if EDGE_FRAMES[frame] != EDGE_FRAMES[frame - 1]]


def driver_edge(corner, zpu, zpd):
    """Near-end differential edges of 16 cells behind the main mux: list of (rising, 20-80, delay from
    the k0 edge that opens the slot)."""
    text = prepare(HERE / "edge.sp", corner, code_params(zpu, zpd))
    text = insert(text, STREAMS_MARK, "* streams\n" + "\n".join(edge_deck_stimulus()))
    folder, printed, _ = run_deck(corner, "edge", text, "edge_run_complete")
    if not 0 < printed.get("phase_delay_ps", -1) < 4 * UI * 1e12:
        raise BenchError(f"the edge deck found no phase buffer delay; see {folder / 'deck.log'}")
    delay = printed["phase_delay_ps"] * 1e-12
    time, (near, phase) = read_wrdata(folder / "edge.txt", 2)
    middle = corner.vdd / 2
    edges = []
    for frame, rising in edge_transitions():
        boundary_guess = EDGE_PHASE_ORIGIN + 4 * frame * UI + delay
        boundary = measure.crossing(time, phase, middle, boundary_guess - UI, boundary_guess + UI, True)
        centre = measure.crossing(time, near, 0.0, boundary, boundary + 3 * UI, rising)
        found_rising, rise, cross = measure.edge(time, near, centre - EDGE_WINDOW_BEFORE,
                                                 centre + EDGE_WINDOW_AFTER)
        if found_rising != rising:
            raise BenchError(f"edge deck: frame {frame} moved the wrong way")
        edges.append((rising, rise, cross - boundary))
    return edges


def thevenin_edge(edges, time, near_step):
    """Ramp length and pad-to-ramp-middle offset from the measured pad edges.

    The near-end step response is cut before the far end's reflection returns,
    and the ramp's response is read over the same window as the pads.
    """
    mean_rise = float(np.mean([rise for _, rise, _ in edges]))
    keep = time <= EDGE_WINDOW_BEFORE + EDGE_WINDOW_AFTER + 40e-12
    ramp = measure.fit_ramp(time[keep], near_step[keep], mean_rise,
                            EDGE_WINDOW_BEFORE, EDGE_WINDOW_AFTER)
    _, middle = measure.ramp_edge(time[keep], near_step[keep], ramp,
                                  EDGE_WINDOW_BEFORE, EDGE_WINDOW_AFTER)
    return ramp, middle - ramp / 2, mean_rise


# block benches of other blocks, run here at the same corner
TAPS_DECK = "benches/blocks/taps.sp"
TAPS_FIGURES = ["delay_pre_ps", "delay_main_ps", "delay_post_ps", "slot_edge_0_ps", "slot_edge_1_ps",
                "slot_edge_2_ps", "slot_edge_3_ps", "rise_skew_ps"]
LATCH_TREE_DECK = "benches/blocks/latch_tree.sp"
LATCH_TREE_FIGURES = ["timing_margin_ps", "tree_latency_ps"]
# The latch-tree deck's line of bench phase errors and phase codes, which the model bench sets for
# each run. It runs the bench phases at E1 (d_I, d_Q, q in s), once at mid code, the lane's codes when
# its phase calibration fails, and once at the codes that the logic finds on the model.
LATCH_TREE_PHASE_LINE = ".param phase_d_i=0 phase_d_q=0 phase_q=0 duty_i=64 duty_q=64 skew_q=64"
LATCH_TREE_ERRORS = (4e-12, -4e-12, 4e-12)
MID_CODES = (64, 64, 64)
# A half word leaves the 16:8 stage a c1 period after its launch and reaches s0 within the next one, so a
# tree latency beyond two c1 periods means that the deck matched the wrong launch.
MAX_TREE_LATENCY_PS = 1280.0
COMPARATOR_DECK = "benches/blocks/comparator_strongarm.sp"
COMPARATOR_FIGURES = ["cmp_trim_step_mv", "cmp_trim_range_mv", "cmp_trim_bits"]

# Block decks whose later runs no bench here reads. The comparator's offset search, resolution and
# decision time take a quarter of its deck.
BLOCK_DECK_ENDS = {COMPARATOR_DECK: "* The model bench reads only the trim figures, so it ends its copy "
                                    "of this deck here."}


def latch_tree_phases(errors, codes):
    """An edit of the latch-tree deck that sets its bench phase errors (d_I, d_Q, q in s) and its phase
    codes (duty_i, duty_q, skew_q)."""
    if len(errors) != 3 or len(codes) != 3:
        raise BenchError(f"the latch-tree deck takes three phase errors and three codes, not {errors!r} "
                         f"and {codes!r}")
    if not all(isinstance(code, int) and 0 <= code <= 127 for code in codes):
        raise BenchError(f"phase codes {codes!r} are not whole numbers from 0 to 127")
    d_i, d_q, q = errors
    duty_i, duty_q, skew_q = codes
    line = (f".param phase_d_i={d_i:.6g} phase_d_q={d_q:.6g} phase_q={q:.6g} duty_i={duty_i} "
            f"duty_q={duty_q} skew_q={skew_q}")
    return lambda text: insert(text, LATCH_TREE_PHASE_LINE, line)


def run_latch_tree(corner, codes, name):
    """The latch-tree deck with the bench phases at E1 and the phase buffers at `codes`: its figures."""
    return run_block_deck(corner, LATCH_TREE_DECK, LATCH_TREE_FIGURES, name,
                          latch_tree_phases(LATCH_TREE_ERRORS, codes))


def comparator_params(figures):
    """Trim step, width and offset of the comparator for the model.

    The block bench prints the trip point at mid-scale trim (cmp_offset_mv, the
    inp - inn at which outp goes high). The model decides on inp - inn +
    cmp_offset, so its offset is the trip point with the sign turned. A bench
    without mismatch that prints no trip point has an offset of 0.
    """
    bits = figures["cmp_trim_bits"]
    if bits != int(bits) or not 1 <= bits <= 16:
        raise BenchError(f"the comparator's trim width {bits} is not a whole number of bits")
    if not figures["cmp_trim_step_mv"] > 0:
        raise BenchError("the comparator's trim step is not positive")
    trip = figures.get("cmp_offset_mv", 0.0)
    if not math.isfinite(trip):
        raise BenchError("the comparator's trip point is not a number")
    return {"cmp_trim_step": figures["cmp_trim_step_mv"] * 1e-3, "cmp_trim_bits": int(bits),
            "cmp_offset": -trip * 1e-3}


def tap_params(taps, pad_offset):
    """Tap delays, slot edges and skew for the model from the tap bench's figures.

    The tap bench times the middle of each edge at the pad, and the model wants
    the middle of the Thevenin ramp behind it, `pad_offset` earlier.
    """
    params = {f"delay_{tap}": taps[f"delay_{tap}_ps"] * 1e-12 - pad_offset
              for tap in ("pre", "main", "post")}
    mean = np.mean([taps[f"slot_edge_{slot}_ps"] for slot in range(4)])
    params.update({f"slot_edge_{slot}": (taps[f"slot_edge_{slot}_ps"] - mean) * 1e-12
                   for slot in range(4)})
    params["rise_skew"] = taps["rise_skew_ps"] * 1e-12
    return params


def word_latency(tree_latency_ps, delay_main):
    """From the c1 edge that launches a word to its first bit at the pad.

    The latch tree's latency runs to the stream change that carries the first
    bit, and a stream changes two UI before its main slot opens.
    """
    return tree_latency_ps * 1e-12 + 2 * UI + delay_main


def check_trim_table(rows):
    """The phase_trim.txt rows (code and six shifts in s), checked as the model will read them."""
    try:
        rows = [tuple(float(value) for value in row) for row in rows]
    except (TypeError, ValueError):
        raise BenchError("the trim table holds a value that is not a number") from None
    if len(rows) != PHASE_CODES:
        raise BenchError(f"the trim table has {len(rows)} rows, not {PHASE_CODES}")
    for code, row in enumerate(rows):
        if len(row) != 1 + len(PHASE_COLUMNS) or row[0] != code:
            raise BenchError(f"trim table row {code} is not 'code {' '.join(PHASE_COLUMNS)}'")
        if not all(math.isfinite(value) and abs(value) < 40e-12 for value in row[1:]):
            raise BenchError(f"trim table row {code} has a shift that is not a number of ps")
    if any(abs(value) > 1e-14 for value in rows[PHASE_CODES // 2][1:]):
        raise BenchError("the trim table does not give its shifts against mid code")
    for column in ("rise_r", "fall_f", "skew_r", "skew_f"):
        index = 1 + PHASE_COLUMNS.index(column)
        if any(later[index] <= earlier[index] for earlier, later in zip(rows, rows[1:])):
            raise BenchError(f"the trim table's {column} does not rise with the code")
    return rows


def check_detector(values):
    """pd_gain_i, pd_gain_q, pd_gain_s (V/s), pd_offset and pd_cmp_offset (V)."""
    missing = [name for name in DETECTOR_PARAMS if name not in values]
    if missing:
        raise BenchError(f"the detector gives no {', '.join(missing)}")
    found = {name: float(values[name]) for name in DETECTOR_PARAMS}
    if not all(math.isfinite(value) for value in found.values()):
        raise BenchError("a detector figure is not a number")
    if not all(found[name] > 0 for name in DETECTOR_PARAMS[:3]):
        raise BenchError("a detector gain is not positive, so its decisions would turn over")
    return found


def rspread_points(corner):
    """The corner's own rspread first, then each end of the range that differs from it."""
    points = [corner.rspread]
    points += [end for end in RSPREAD_ENDS if abs(end - corner.rspread) > 1e-9]
    return points


def characterise(corner, rows=True):
    """Every block figure that the model reads, at one corner.

    With `rows` off, the runs that only the model bench's rows read are left out: the legs at the
    ends of the rspread range and the latch-tree deck.
    """
    if not corner.has_cell("replica_leg"):
        raise BenchError("replica_leg is not among this bench's cells")
    try:
        pool = workers.Pool()
    except workers.WorkerError as error:
        raise BenchError(str(error)) from None
    with pool:
        return _characterise(corner, rows, pool)


def _characterise(corner, rows, pool):
    # Both modules import this one, so they are imported here rather than at the top.
    import detector_gain
    import trim_table

    result = Result()
    figures, params = result.figures, result.params

    # Decks that need no other deck's answer start at once, the longest first. The figures are
    # gathered below in a fixed order, so the printout does not depend on the worker count.
    tree_run = pool.submit(run_latch_tree, corner, MID_CODES, "latch_tree_mid") if rows else None
    trim_run = pool.submit(trim_table.characterise, corner)
    detector_run = pool.submit(detector_gain.characterise, corner)
    comparator_run = pool.submit(run_block_deck, corner, COMPARATOR_DECK, COMPARATOR_FIGURES, "comparator")
    taps_run = pool.submit(run_block_deck, corner, TAPS_DECK, TAPS_FIGURES, "taps")
    leg_runs = {rspread: pool.submit(sweep_legs, corner, rspread, rspread == corner.rspread)
                for rspread in (rspread_points(corner) if rows else [corner.rspread])}

    # legs at every rspread, and the replicas at the corner's own
    sweeps, replica = {}, None
    for rspread, run in leg_runs.items():
        own_point = rspread == corner.rspread
        sweeps[rspread], found = run.result()
        replica = found if own_point else replica
    own = sweeps[corner.rspread]
    for leg in ("pu", "pd"):
        off, half = replica[leg]
        result.legs[leg] = (off, half, own[leg][1])
        figures[f"replica_{leg}_cell_difference_pct"] = float(np.max(np.abs(off / own[leg][0] - 1)) * 100)
        code = measure.nearest_code(own[leg][1])
        figures[f"half_finger_{leg}_codes"] = ((1 / half[code] - 1 / off[code])
                                               / (1 / off[code + 1] - 1 / off[code]))

    if rows:
        link_tables = {f"{leg} at rspread {rspread:g}": sweeps[rspread][leg][1]
                       for rspread in sweeps for leg in ("pu", "pd")}
        spare, where, code = measure.spare_codes(link_tables)
        step, step_leg, step_code = measure.trim_step(
            {leg: [sweeps[rspread][leg][1] for rspread in sweeps] for leg in ("pu", "pd")})
        figures["trim_spare_codes"] = spare
        figures["trim_step_pct"] = step
        result.notes.append(f"fewest spare codes: {where}, 800 ohm code {code}")
        result.notes.append(f"largest step: {step_leg} leg, codes {step_code} to {step_code + 1}")
        for rspread in sweeps:
            for leg in ("pu", "pd"):
                result.notes.append(f"{leg} leg at rspread {rspread:g}: 800 ohm code "
                                    f"{measure.nearest_code(sweeps[rspread][leg][1])}")

    zpu = measure.nearest_code(own["pu"][1])
    zpd = measure.nearest_code(own["pd"][1])
    figures["zpu_code_800"] = zpu
    figures["zpd_code_800"] = zpd
    pd_cal, _, pd_link = result.legs["pd"]
    figures["rref_fit_ohm"] = measure.at_code(pd_cal, measure.fractional_code(pd_link, 800.0))
    # the pull-down leg at the link point once calibration has matched r_cal to Rref, against 800 ohm
    figures["operating_point_error_pct"] = (RREF_OHM / figures["rref_fit_ohm"] - 1) * 100
    params["rref"] = RREF_OHM

    # driver capacitance, channel and edge at the 800 ohm codes
    cap_run = pool.submit(pad_capacitance, corner, zpu, zpd)
    edge_run = pool.submit(driver_edge, corner, zpu, zpd)
    cell_cap = cap_run.result()
    rsource = (own["pu"][1][zpu] + own["pd"][1][zpd]) / 2 / CELLS
    time, far, near, far_dc, settle_error = pool.submit(channel_step, corner, rsource,
                                                        CELLS * cell_cap).result()
    result.channel = (time, far)
    figures["cell_cap_ff"] = cell_cap * 1e15
    figures["channel_rsource_ohm"] = rsource
    figures["channel_far_dc_v"] = far_dc
    figures["channel_settle_error_pct"] = settle_error
    params.update(cell_cap=cell_cap, channel_rsource=rsource, channel_dt=CHANNEL_DT)

    edges = edge_run.result()
    ramp, pad_offset, pad_rise = thevenin_edge(edges, time, near)
    rising = [delay for is_rising, _, delay in edges if is_rising]
    falling = [delay for is_rising, _, delay in edges if not is_rising]
    edge_delay = float(np.mean(rising + falling)) - pad_offset
    edge_skew = float(np.mean(rising) - np.mean(falling))
    figures["pad_edge_ps"] = pad_rise * 1e12
    figures["edge_time_ps"] = ramp * 1e12
    figures["edge_deck_delay_main_ps"] = edge_delay * 1e12
    figures["edge_deck_rise_skew_ps"] = edge_skew * 1e12
    params["edge_time"] = ramp

    # tap delays and slot edges
    taps = taps_run.result()
    params.update(tap_params(taps, pad_offset))
    figures.update({name: taps[name] for name in TAPS_FIGURES})

    # Retiming margins and latch-tree latency, on E1 at mid code. The margin at the found codes
    # needs the training, so the model bench runs it afterwards. The latency on E1 differs from the
    # ideal phases' by a few ps, which the model's word timing does not notice.
    if rows:
        tree = tree_run.result()
        figures.update({name: value for name, value in tree.items()
                        if name.startswith(("margin_", "tc_")) and math.isfinite(value)})
        figures["timing_margin_mid_code_ps"] = tree["timing_margin_ps"]
        if not 0 < tree["tree_latency_ps"] < MAX_TREE_LATENCY_PS:
            raise BenchError(f"{LATCH_TREE_DECK} found no tree latency "
                             f"({tree['tree_latency_ps']:g} ps)")
        params["latency_word"] = word_latency(tree["tree_latency_ps"], params["delay_main"])
    else:
        params["latency_word"] = STANDIN_LATENCY_WORD
        result.standins.append(f"latency_word is {STANDIN_LATENCY_WORD * 1e9:g} ns, because this bench "
                               "leaves out the latch-tree deck; the lane reads only the codes, the "
                               "preset and the eye from the model")

    # comparator
    comparator = comparator_run.result()
    params.update(comparator_params(comparator))
    figures["cmp_trim_range_mv"] = comparator["cmp_trim_range_mv"]
    figures["cmp_trim_step_mv"] = params["cmp_trim_step"] * 1e3
    figures["model_cmp_offset_mv"] = params["cmp_offset"] * 1e3

    # phase trims and detector
    result.phase_trim = check_trim_table(trim_run.result())
    params.update(check_detector(detector_run.result()))
    params.update(vdd=corner.vdd, ui=UI)
    return result


PARAM_ORDER = ["vdd", "ui", "rref", "cmp_offset", "cmp_trim_step", "cmp_trim_bits", "cell_cap",
               "edge_time", "delay_pre", "delay_main", "delay_post", "slot_edge_0", "slot_edge_1",
               "slot_edge_2", "slot_edge_3", "rise_skew", "latency_word", "channel_rsource",
               "channel_dt", "pd_gain_i", "pd_gain_q", "pd_gain_s", "pd_offset", "pd_cmp_offset"]


def write_folder(folder, result, corner_name):
    """The parameter folder that the model reads with +params=FOLDER."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [name for name in PARAM_ORDER if name not in result.params]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    lines = [f"# written by benches/model/model.py at {corner_name} from transistor runs"]
    lines += [f"# stand-in: {text}" for text in result.standins]
    for name in PARAM_ORDER:
        value = result.params[name]
        lines.append(f"{name} {value:d}" if isinstance(value, int) else f"{name} {value:.8g}")
    (folder / "params.txt").write_text("\n".join(lines) + "\n")
    for leg in ("pu", "pd"):
        cal, half, link = result.legs[leg]
        rows = [f"{code} {cal[code]:.6g} {half[code]:.6g} {link[code]:.6g}"
                for code in range(measure.CODES)]
        (folder / f"leg_{leg}.txt").write_text("\n".join(rows) + "\n")
    time, far = result.channel
    (folder / "channel_step.txt").write_text(
        "\n".join(f"{t:.6e} {v:.8e}" for t, v in zip(time, far)) + "\n")
    trims = check_trim_table(result.phase_trim if result.phase_trim is not None else [])
    rows = [lines[0]] + [f"# stand-in: {text}" for text in result.standins]
    rows += [f"{int(row[0])} " + " ".join(f"{value:.6e}" for value in row[1:]) for row in trims]
    (folder / "phase_trim.txt").write_text("\n".join(rows) + "\n")
    return folder


def read_params(folder):
    """params.txt as a dict, with every name the model needs. Garbled or missing names fail."""
    path = Path(folder) / "params.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror or error}") from None
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split()
        if len(parts) != 2:
            raise BenchError(f"{path} line {number}: expected 'name value'")
        try:
            params[parts[0]] = float(parts[1])
        except ValueError:
            raise BenchError(f"{path} line {number}: {parts[1]!r} is not a number") from None
        if not math.isfinite(params[parts[0]]):
            raise BenchError(f"{path} line {number}: {parts[0]} is not finite")
    missing = [name for name in PARAM_ORDER if name not in params]
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)}")
    return params
