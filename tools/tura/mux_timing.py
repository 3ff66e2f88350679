"""Slot widths, skew, edges, delay and data margins of the quarter-rate muxes in the mux block bench."""

import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from tura import bench_streams
from tura.wave import MeasurementError

TAPS = ("pre", "main", "post")


def read_named(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale: a header of names, then rows
    of time and one value for each name. Returns time and a dict of name to values."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path} is not a text file") from None
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise MeasurementError(f"{path}: the first line is not a header of time and vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number}: {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(item) for item in fields])
        except ValueError:
            raise MeasurementError(f"{path} line {number}: non-numeric field") from None
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise MeasurementError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time goes backwards")

    # wrdata's nine digits repeat a time late in a run; keep the last sample of each
    keep = np.append(np.diff(time) > 0, True)
    values = {plain(name): data[keep, column] for column, name in enumerate(names) if column}
    return time[keep], values


def plain(name):
    """v(xmain.bus_true) and xmain.bus_true name the same vector."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def crossings(time, values, level):
    """Times at which values crosses level, and whether each crossing rises."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    low, high = values[index], values[index + 1]
    at = time[index] + (level - low) * (time[index + 1] - time[index]) / (high - low)
    return at, above[index + 1]


@dataclass
class Edge:
    time: float      # mid-rail crossing
    rising: bool
    begin: float     # 20% crossing of a rise, 80% of a fall; nan if the node had not settled
    end: float       # the far threshold on the new side; nan if the node never reached it

    @property
    def width(self):
        return self.end - self.begin


def edges(time, values, vdd, start=0.0, stop=None):
    """Every mid-rail crossing in [start, stop] with its 20-80% times. A transition counts only if the
    node was beyond the far threshold on its old side after the previous mid-rail crossing and reaches
    the far threshold on its new side before the next one; otherwise begin or end is nan."""
    low, high = 0.2 * vdd, 0.8 * vdd
    mids, rising = crossings(time, values, 0.5 * vdd)
    found = []
    for index, (at, up) in enumerate(zip(mids, rising)):
        if at < start or (stop is not None and at > stop):
            continue
        before = mids[index - 1] if index else time[0]
        after = mids[index + 1] if index + 1 < mids.size else time[-1]
        window = (time >= before) & (time <= after)
        old_level, new_level = (low, high) if up else (high, low)
        begins, _ = crossings(time[window], values[window], old_level)
        ends, _ = crossings(time[window], values[window], new_level)
        begins, ends = begins[begins <= at], ends[ends >= at]
        found.append(Edge(float(at), bool(up), float(begins[-1]) if begins.size else float("nan"),
                          float(ends[0]) if ends.size else float("nan")))
    return found


def slot_start(slot, origin=bench_streams.ORIGIN):
    return origin + slot * bench_streams.UI


# vectors of k0's line at the bench source and at its clock buffer's input
BENCH_PHASE, BUFFER_INPUT = "sck0", "xbuf0.skew_fall_out"


def trim_delay(time, waves, vdd, bench=BENCH_PHASE, buffered=BUFFER_INPUT):
    """Delay of the trim stages on k0's line: the median over the run of each rising crossing at the
    clock buffer's input less the bench phase's rising crossing before it. The first period is left
    out, because the stages start from rest."""
    for name in (bench, buffered):
        if name not in waves:
            raise MeasurementError(f"no waveform of {name}")
    period = 4 * bench_streams.UI
    at, rising = crossings(time, waves[bench], 0.5 * vdd)
    sources = at[rising & (at > period / 2)]
    at, rising = crossings(time, waves[buffered], 0.5 * vdd)
    arrivals = at[rising]
    delays = []
    for source in sources:
        later = arrivals[(arrivals > source) & (arrivals < source + period)]
        if later.size:
            delays.append(later[0] - source)
    if len(delays) < 2:
        raise MeasurementError(f"{buffered} does not follow {bench} over the run")
    return float(np.median(delays))


@dataclass
class MuxResult:
    tap: str
    errors: int = 0
    glitches: int = 0
    # one entry per matched change of the bits: slot, rising, q crossing, qb crossing
    transitions: list = field(default_factory=list)


def analyse_mux(time, q, qb, bits, vdd, first, last, tap="main", origin=bench_streams.ORIGIN):
    """Check one mux against the bits it must send in slots first to last.

    The delay comes from the first change after three equal bits, so any delay under three slots is
    found without ambiguity. Bits are read at the slot centres shifted by that delay. Where every bit is
    right, each change must be matched by exactly one q and one qb crossing within half a slot of its
    place; a missing or doubled crossing, or one anywhere else, is a glitch."""
    ui = bench_streams.UI
    mid = 0.5 * vdd
    result = MuxResult(tap)
    changes = [n for n in range(first + 1, last + 1) if bits[n] != bits[n - 1]]
    anchor = next((n for n in changes if n >= first + 3 and bits[n - 1] == bits[n - 2] == bits[n - 3]), None)
    if anchor is None:
        raise MeasurementError("the pattern has no change after three equal bits")
    q_times, q_rising = crossings(time, q, mid)
    after = ((q_times > slot_start(anchor, origin)) & (q_times < slot_start(anchor + 3, origin))
             & (q_rising == bool(bits[anchor])))
    if not after.any():
        result.errors = 2 * (last - first + 1)
        return result
    delay = q_times[after][0] - slot_start(anchor, origin)

    # bits at the slot centres
    centres = np.array([slot_start(n, origin) + delay + ui / 2 for n in range(first, last + 1)])
    sent = np.array(bits[first:last + 1], dtype=bool)
    result.errors = int(np.sum((np.interp(centres, time, q) > mid) != sent) +
                        np.sum((np.interp(centres, time, qb) > mid) == sent))
    if result.errors:
        return result

    # one crossing of each output at every change and none elsewhere
    qb_times, _ = crossings(time, qb, mid)
    opens, closes = slot_start(first, origin) + delay + ui / 2, slot_start(last, origin) + delay + ui / 2
    counted = int(np.sum((q_times > opens) & (q_times < closes)) + np.sum((qb_times > opens) & (qb_times < closes)))
    unmatched = 0
    for n in changes:
        expected = slot_start(n, origin) + delay
        near_q = np.abs(q_times - expected) < ui / 2
        near_qb = np.abs(qb_times - expected) < ui / 2
        if near_q.sum() != 1 or near_qb.sum() != 1 or q_rising[near_q][0] != bool(bits[n]):
            unmatched += 1
            continue
        result.transitions.append((n, bool(bits[n]), float(q_times[near_q][0]), float(qb_times[near_qb][0])))
    result.glitches = unmatched + max(0, counted - 2 * len(changes))
    return result


def slot_widths(transitions, bits, lo, hi):
    """Width of every run between two matched changes in slots [lo, hi): the time between their q
    crossings less the whole slots between them. Returns all widths, isolated ones and isolated zeros."""
    ui = bench_streams.UI
    widths, ones, zeros = [], [], []
    for (n1, _, t1, _), (n2, _, t2, _) in zip(transitions[:-1], transitions[1:]):
        if not (lo <= n1 and n2 < hi):
            continue
        width = t2 - t1 - (n2 - n1 - 1) * ui
        widths.append(width)
        if n2 - n1 == 1:
            (ones if bits[n1] else zeros).append(width)
    return widths, ones, zeros


def gate_on(waves, tap, slot, vdd):
    """How far the slot pass gate of one mux is on: the larger of its NMOS gate (slot) and its PMOS gate
    (slotb) seen from vss. It crosses mid-rail rising when the first of the two turns on, and falling
    when the last one turns off."""
    names = [f"x{tap}.slot{slot}", f"x{tap}.slotb{slot}"]
    for name in names:
        if name not in waves:
            raise MeasurementError(f"no waveform of {name}")
    return np.maximum(waves[names[0]], vdd - waves[names[1]])


def stream_setup(time, waves, vdd, start, stop, taps=TAPS):
    """Data setup and hold of every stream at every mux, worst over the changes in [start, stop].

    The data setup of stream k at a mux is the margin by which the stream has settled at that mux's
    slot-k pass gates before they open. The stream has settled once both of its copies there (dtrue and
    dcomp) have reached 80% of the rail on a rise or 20% on a fall, and the pass gate opens when the
    first of its two gates crosses mid-rail (slot rising or slotb falling) and closes when the last one
    crosses back. Each change is charged to the first opening after the last closing before the
    change crosses mid-rail, so a change that arrives while the gate is open gives a negative setup.
    The hold is the time from that closing to the start of the change (20% on a rise, 80% on a fall).

    Returns {(tap, k): (setup, hold)} in seconds."""
    margins = {}
    for tap in taps:
        for slot in range(4):
            at, rising = crossings(time, gate_on(waves, tap, slot, vdd), 0.5 * vdd)
            opens, closes = at[rising], at[~rising]
            setup = hold = float("inf")
            for copy in ("dtrue", "dcomp"):
                name = f"x{tap}.{copy}{slot}"
                if name not in waves:
                    raise MeasurementError(f"no waveform of {name}")
                for edge in edges(time, waves[name], vdd, start, stop):
                    if not (np.isfinite(edge.begin) and np.isfinite(edge.end)):
                        raise MeasurementError(f"{name} does not settle at {edge.time * 1e12:.1f} ps")
                    closed = closes[closes < edge.time]
                    if not closed.size:
                        raise MeasurementError(f"{name} changes at {edge.time * 1e12:.1f} ps before its "
                                               "pass gate first closes")
                    # a change after the last closing of the run is never used
                    used = opens[opens > closed[-1]]
                    if not used.size:
                        continue
                    setup = min(setup, used[0] - edge.end)
                    hold = min(hold, edge.begin - closed[-1])
            if not np.isfinite(setup):
                raise MeasurementError(f"stream s{slot} never reaches an opening of the {tap} mux's pass "
                                       "gate in the checked slots")
            margins[(tap, slot)] = (setup, hold)
    return margins


def bench_figures(time, waves, vdd, internal=(), setup=False, supply=None, origin=bench_streams.ORIGIN):
    """Figures of the mux bench: the three muxes against the pattern of tura.bench_streams, edges of
    their outputs and of the internal nodes named in internal, the data setup of every stream at every
    mux if setup is set, and the mean of the supply vector over whole frames. Slot n starts at
    `origin` + n UI at the clock buffers' inputs, and the mux delay counts from there."""
    bits, sections = bench_streams.mux_pattern()
    first = bench_streams.START_SLOTS
    last = len(bits) - 2
    check_from, check_to = slot_start(first, origin), slot_start(last + 1, origin)
    figures = {}

    # bits and crossings of every mux
    results = []
    for tap in TAPS:
        for name in (tap, tap + "b"):
            if name not in waves:
                raise MeasurementError(f"no waveform of {name}")
        sent = bench_streams.tap_bits(bits, tap)
        results.append((analyse_mux(time, waves[tap], waves[tap + "b"], sent, vdd, first, last, tap, origin),
                        sent))
    figures["mux_bit_errors"] = sum(result.errors for result, _ in results)
    if figures["mux_bit_errors"]:
        return figures
    figures["mux_glitches"] = sum(result.glitches for result, _ in results)

    # slot widths by pattern section, skew and delay
    spread = {"prbs": [], "ones": [], "zeros": []}
    skews, delays = [], []
    for result, sent in results:
        for section, (lo, hi) in sections.items():
            widths, ones, zeros = slot_widths(result.transitions, sent, lo, hi)
            spread[section] += {"prbs": widths, "ones": ones, "zeros": zeros}[section]
        for n, _, t_q, t_qb in result.transitions:
            skews.append(abs(t_q - t_qb))
            delays += [t_q - slot_start(n, origin), t_qb - slot_start(n, origin)]
    if not all(spread.values()):
        raise MeasurementError("a pattern section gave no slot width")
    every = sum(spread.values(), [])
    figures["mux_slot_min_ps"] = min(every) * 1e12
    figures["mux_slot_max_ps"] = max(every) * 1e12
    for section, label in (("prbs", "prbs"), ("ones", "isolated_one"), ("zeros", "isolated_zero")):
        figures[f"mux_{label}_min_ps"] = min(spread[section]) * 1e12
        figures[f"mux_{label}_max_ps"] = max(spread[section]) * 1e12
    figures["mux_skew_ps"] = max(skews) * 1e12
    figures["mux_delay_ps"] = max(delays) * 1e12

    # 20-80% edges; a transition that does not settle voids the edge figures
    unsettled = 0
    worst = {"output": (0.0, ""), "internal": (0.0, "")}
    outputs = [name for tap in TAPS for name in (tap, tap + "b")]
    for kind, names in (("output", outputs), ("internal", internal)):
        for name in names:
            if name not in waves:
                raise MeasurementError(f"no waveform of {name}")
            found = edges(time, waves[name], vdd, check_from, check_to)
            if not found:
                raise MeasurementError(f"{name} never crosses mid-rail in the checked slots")
            widths = np.array([edge.width for edge in found])
            unsettled += int(np.isnan(widths).sum())
            if np.isfinite(widths).any() and np.nanmax(widths) > worst[kind][0]:
                worst[kind] = (float(np.nanmax(widths)), name)
    figures["mux_unsettled"] = unsettled
    if not unsettled:
        figures["mux_edge_output_ps"] = worst["output"][0] * 1e12
        if internal:
            figures["mux_edge_internal_ps"] = worst["internal"][0] * 1e12
        figures["mux_edge_ps"] = max(worst["output"][0], worst["internal"][0]) * 1e12
    figures["slowest_internal_node"] = worst["internal"][1]

    if setup:
        margins = stream_setup(time, waves, vdd, check_from, check_to)
        tightest = min(margins, key=lambda key: margins[key][0])
        figures["mux_setup_ps"] = margins[tightest][0] * 1e12
        figures["mux_setup_stream"] = f"{tightest[0]} s{tightest[1]}"
        figures["mux_hold_ps"] = min(hold for _, hold in margins.values()) * 1e12
        for (tap, slot), (value, _) in margins.items():
            figures[f"mux_setup_{tap}_s{slot}_ps"] = value * 1e12

    if supply is not None:
        if supply not in waves:
            raise MeasurementError(f"no waveform of {supply}")
        frames = (last + 1 - first) // 4
        window = (time >= check_from) & (time <= slot_start(first + 4 * frames, origin))
        figures["mux_supply_ua"] = float(np.mean(waves[supply][window])) * 1e6
    return figures


def print_figures(figures, out=sys.stdout):
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"* {name}: {value or 'none'}", file=out)
        elif isinstance(value, int):
            print(f"{name} = {value}", file=out)
        else:
            print(f"{name} = {value:.3f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata file with vector names and one time column")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--internal", default="", help="comma-separated internal vectors for the edge check")
    parser.add_argument("--setup", action="store_true", help="data setup of every stream at every mux")
    parser.add_argument("--supply", default=None, help="vector of the muxes' supply current")
    args = parser.parse_args(argv)
    internal = [plain(name) for name in args.internal.split(",") if name.strip()]
    try:
        time, waves = read_named(args.waves)
        delay = trim_delay(time, waves, args.vdd)
        supply = args.supply and plain(args.supply)
        origin = bench_streams.ORIGIN + delay
        figures = bench_figures(time, waves, args.vdd, internal, args.setup, supply, origin)
    except MeasurementError as error:
        print(f"mux_timing: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
