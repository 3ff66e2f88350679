"""Code schedule of the phase trim bench and the figures read from its phase nets.

The deck holds the code sources that `python -m tura.trim_sweep` prints, and the measurement reads the
same schedule from here. Each phase line sweeps one trim while its other two codes stay at mid code.
"""

import argparse
import sys

import numpy as np

from tura.wave import MeasurementError, read_wrdata

PERIOD = 160e-12
# ck0 crosses mid-rail at the bench source at ORIGIN, and each line is a quarter period later
ORIGIN = 20e-12
HIGH = PERIOD / 2
LINES = ("k0", "k90", "k180", "k270")
OFFSETS = tuple(index * PERIOD / 4 for index in range(len(LINES)))
TRIMS = ("rise", "fall", "skew")
# edges that each trim moves; skew moves both
MOVES = {"rise": ("rise",), "fall": ("fall",), "skew": ("rise", "fall")}
CODES = 128
MID = 64
BITS = 7
CODE_EDGE = 10e-12
WARM = 8
# the warm-up period whose edges give the mid-code delays and the load of each line; the period after
# it already carries the first code change of the skew lines
LOAD_PERIOD = WARM - 2
WAVES = "phase_trim_waves.txt"
# Time step of the deck, which is also its largest step. At 5 ps the phase nets' 8 ps edges at ff were
# drawn from points 4 ps apart and single codes read up to 0.45 ps off, and at 2 ps the largest step
# at ff still read 0.21 ps against 0.14 ps at 1 ps.
STEP = 1e-12
VECTORS = 3 * len(LINES)


class Sweep:
    """One trim swept over a run of codes on one line.

    A code changes `change` after the line's bench phase crosses mid-rail rising, while the stages
    that the trim drives sit at a settled level, and is held `hold` periods. The falling edge is read
    in the period of the change and the rising edge `rise_after` periods later.
    """

    def __init__(self, trim, line, codes, hold, change, rise_after):
        self.trim, self.line, self.codes = trim, line, list(codes)
        self.hold, self.change, self.rise_after = hold, change, rise_after

    def period(self, index):
        return WARM + self.hold * index

    def switch_time(self, index):
        return rise_time(self.line, self.period(index)) + self.change

    def rise_period(self, index):
        return self.period(index) + self.rise_after

    def fall_period(self, index):
        return self.period(index) if self.change < HIGH else self.period(index) + 1


# The rise code drives stage one, which is high and settled before its bench phase rises, and the fall
# code stage two, which is low and settled just after the phase rises, so each holds one period. The
# skew code drives stages three and four, which never settle together, so it holds two periods and its
# codes are split over k0 and k270 with 63 and 64 on both. k0 also clocks the divider, whose input
# alternates its load from one period to the next, so k0 must read every code in the same state.
SWEEPS = (Sweep("rise", 1, range(CODES), 1, -40e-12, 0),
          Sweep("fall", 2, range(CODES), 1, 15e-12, 0),
          Sweep("skew", 0, range(MID + 1), 2, -40e-12, 1),
          Sweep("skew", 3, range(MID - 1, CODES), 2, -40e-12, 1))


def rise_time(line, period):
    """Mid-rail crossing of a bench phase's rising edge."""
    return ORIGIN + OFFSETS[line] + period * PERIOD


def stop_time():
    """A period past the last edge that the bench phases start, which is read."""
    last = max(max(sweep.rise_period(len(sweep.codes) - 1), sweep.fall_period(len(sweep.codes) - 1))
               for sweep in SWEEPS)
    return rise_time(len(LINES) - 1, last + 1) + PERIOD


def pwl_points(sweep, bit):
    """(time, level) points of one code bit of a sweep, starting at mid code."""
    points = [(0.0, (MID >> bit) & 1)]
    level = points[0][1]
    for index, code in enumerate(sweep.codes):
        wanted = (code >> bit) & 1
        if wanted == level:
            continue
        at = sweep.switch_time(index)
        points += [(at - CODE_EDGE / 2, level), (at + CODE_EDGE / 2, wanted)]
        level = wanted
    return points


def pin_name(sweep, bit):
    return f"{sweep.trim}{bit}_{LINES[sweep.line]}"


def code_sources():
    """Deck lines: a PWL source through 1 kohm on every bit of each swept code, as the logic drives them."""
    lines = []
    for sweep in SWEEPS:
        for bit in range(BITS):
            name = pin_name(sweep, bit)
            words = [f"{at * 1e12:.6g}p {'{vdd}' if level else '0'}" for at, level in pwl_points(sweep, bit)]
            lines.append(f"v{name} {name}_source 0 pwl(")
            lines += ["+ " + " ".join(words[start:start + 8]) for start in range(0, len(words), 8)]
            lines.append("+ )")
            lines.append(f"r{name} {name}_source {name} 1k")
    return lines


# measurement

def crossings(time, wave, level, rising):
    """Every time that wave crosses level in one direction, interpolated between samples."""
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    before, after = wave[index], wave[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def edge_delay(time, source, phase, vdd, line, period, rising):
    """Delay from a bench phase edge to the phase net's crossing that follows it in the same direction."""
    middle = vdd / 2
    start = rise_time(line, period) + (0 if rising else HIGH)
    found = crossings(time, source, middle, rising)
    near = found[np.abs(found - start) < PERIOD / 8]
    if near.size != 1:
        raise MeasurementError(f"{LINES[line]}: the bench phase has no {'rising' if rising else 'falling'} "
                               f"edge near {start * 1e12:.1f} ps")
    out = crossings(time, phase, middle, rising)
    after = out[out > near[0]]
    if not after.size:
        raise MeasurementError(f"{LINES[line]}: no {'rising' if rising else 'falling'} edge after "
                               f"{near[0] * 1e12:.1f} ps")
    delay = after[0] - near[0]
    if delay >= PERIOD:
        raise MeasurementError(f"{LINES[line]}: edge {delay * 1e12:.1f} ps after its bench phase, a period or more")
    return delay


def sweep_delays(time, sources, phases, vdd, sweep):
    """Rising and falling edge delays of a sweep's line at each of its codes."""
    line = sweep.line
    delays = {"rise": np.empty(len(sweep.codes)), "fall": np.empty(len(sweep.codes))}
    for index in range(len(sweep.codes)):
        delays["rise"][index] = edge_delay(time, sources[line], phases[line], vdd, line,
                                           sweep.rise_period(index), True)
        delays["fall"][index] = edge_delay(time, sources[line], phases[line], vdd, line,
                                           sweep.fall_period(index), False)
    return delays


def trim_shifts(time, sources, phases, vdd):
    """{trim: {edge: (shift at every code against mid code, every code step)}} in s.

    A trim swept in pieces takes each code's shift against mid code from the first piece that read it,
    and the steps of every piece. Codes run upwards in every piece.
    """
    shifts = {trim: {edge: (np.full(CODES, np.nan), []) for edge in ("rise", "fall")} for trim in TRIMS}
    for sweep in SWEEPS:
        delays = sweep_delays(time, sources, phases, vdd, sweep)
        if MID not in sweep.codes:
            raise MeasurementError(f"the {sweep.trim} sweep on {LINES[sweep.line]} does not pass mid code")
        mid = sweep.codes.index(MID)
        for edge in ("rise", "fall"):
            shift, steps = shifts[sweep.trim][edge]
            own = delays[edge] - delays[edge][mid]
            for index, code in enumerate(sweep.codes):
                if np.isnan(shift[code]):
                    shift[code] = own[index]
            steps.extend(np.diff(delays[edge]))
    for trim in TRIMS:
        for edge in ("rise", "fall"):
            if np.isnan(shifts[trim][edge][0]).any():
                raise MeasurementError(f"the {trim} sweeps leave codes unread")
    return shifts


def source_charge(time, current, line, period):
    """Charge in C that a bench source delivers around its rising edge, from an eighth of a period before
    it to an eighth before its falling edge. ngspice gives a source's current into its positive node, so
    the charge delivered is the negative integral."""
    start = rise_time(line, period) - PERIOD / 8
    stop = rise_time(line, period) + HIGH - PERIOD / 8
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise MeasurementError(f"{LINES[line]}: no samples in the load window")
    return -float(np.trapezoid(current[keep], time[keep]))


def figures(time, sources, phases, currents, vdd):
    """Every bench figure, in ps, fF, percent and counts, from the four bench sources, phase nets and
    source currents of the phase trim deck."""
    if not vdd > 0:
        raise MeasurementError("the supply is not positive")
    if sources.shape[0] != len(LINES) or phases.shape[0] != len(LINES) or currents.shape[0] != len(LINES):
        raise MeasurementError("the waves hold the wrong number of lines")
    if time[-1] < stop_time() - PERIOD:
        raise MeasurementError(f"the waves stop at {time[-1] * 1e9:.3f} ns, before the sweep ends")
    result = {}
    shifts = trim_shifts(time, sources, phases, vdd)

    # edges that each trim moves
    ranges, worst_step, backward = [], 0.0, 0
    for trim in TRIMS:
        for edge in MOVES[trim]:
            shift, steps = shifts[trim][edge]
            steps = np.array(steps)
            name = trim if len(MOVES[trim]) == 1 else f"{trim}_{edge}"
            result[f"{name}_early_ps"] = float(shift[0]) * 1e12
            result[f"{name}_late_ps"] = float(shift[-1]) * 1e12
            result[f"{name}_step_ps"] = float(np.max(np.abs(steps))) * 1e12
            result[f"{name}_backward"] = int(np.count_nonzero(steps < 0))
            ranges.append(min(-shift[0], shift[-1]))
            worst_step = max(worst_step, float(np.max(np.abs(steps))))
            backward += int(np.count_nonzero(steps < 0))
    result["trim_range_ps"] = float(min(ranges)) * 1e12
    result["trim_step_ps"] = worst_step * 1e12
    result["trim_backward_steps"] = backward

    # the edge that the rise and fall trims leave alone
    for trim, other in (("rise", "fall"), ("fall", "rise")):
        shift = shifts[trim][other][0]
        result[f"{trim}_cross_ps"] = float(np.max(np.abs(shift))) * 1e12

    # mid code on every line: insertion from the bench phase and load on the bench source
    loads = []
    for line in range(len(LINES)):
        for edge, rising in (("rise", True), ("fall", False)):
            delay = edge_delay(time, sources[line], phases[line], vdd, line, LOAD_PERIOD, rising)
            result[f"insertion_{LINES[line]}_{edge}_ps"] = delay * 1e12
        loads.append(source_charge(time, currents[line], line, LOAD_PERIOD) / vdd)
        result[f"load_{LINES[line]}_ff"] = loads[-1] * 1e15
    mean = float(np.mean(loads))
    if not mean > 0:
        raise MeasurementError("the bench sources deliver no charge")
    result["load_spread_pct"] = (max(loads) - min(loads)) / mean * 100
    return result


def read_waves(path):
    """time, then the four bench sources, the four phase nets and the four source currents."""
    time, values = read_wrdata(path, VECTORS)
    count = len(LINES)
    return time, values[:count], values[count:2 * count], values[2 * count:]


def trim_table(shifts):
    """Rows `code rise_r rise_f fall_r fall_f skew_r skew_f`, each shift in s against mid code."""
    rows = []
    for code in range(CODES):
        row = [code]
        for trim in TRIMS:
            row += [float(shifts[trim]["rise"][0][code]), float(shifts[trim]["fall"][0][code])]
        rows.append(tuple(row))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    print("* generated by python -m tura.trim_sweep")
    print("\n".join(code_sources()))
    print(f".tran {STEP * 1e12:g}p {stop_time() * 1e12:.0f}p 0 {STEP * 1e12:g}p uic")
    return 0


if __name__ == "__main__":
    sys.exit(main())
