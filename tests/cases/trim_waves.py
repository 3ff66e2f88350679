"""Bench sources, phase nets and source currents of the phase trim deck with known edge delays."""

import numpy as np

from tura import trim_sweep as sweep

VDD = 0.7
EDGE = 10e-12
STEP = 0.25e-12
MID_RISE = 60e-12
MID_FALL = 62e-12
# charge that each source delivers around its rising edge, and where in the window it flows
CHARGE = 2e-15 * VDD


def linear(code, gain):
    return (code - sweep.MID) * gain


def delays(rise=None, fall=None, cross=None):
    """{trim: {edge: function of code -> shift}}; each trim moves its own edges by `gain` a code."""
    rise = rise or (lambda code: linear(code, 0.1e-12))
    fall = fall or (lambda code: linear(code, 0.1e-12))
    cross = cross or (lambda code: linear(code, 0.01e-12))
    return {"rise": {"rise": rise, "fall": cross},
            "fall": {"rise": cross, "fall": fall},
            "skew": {"rise": rise, "fall": fall}}


def edge_shifts(shifts):
    """{line: {(period, edge): shift}} for every edge that a sweep reads; other edges sit at mid code."""
    found = {line: {} for line in range(len(sweep.LINES))}
    for piece in sweep.SWEEPS:
        for index, code in enumerate(piece.codes):
            found[piece.line][(piece.rise_period(index), "rise")] = shifts[piece.trim]["rise"](code)
            found[piece.line][(piece.fall_period(index), "fall")] = shifts[piece.trim]["fall"](code)
    return found


def ramp(time, events):
    """A wave that starts low and moves linearly over EDGE to each (centre, level)."""
    wave = np.zeros_like(time)
    level = 0.0
    for centre, new in events:
        part = np.clip((time - centre + EDGE / 2) / EDGE, 0, 1)
        wave = np.where(time >= centre - EDGE / 2, level + (new - level) * part, wave)
        level = new
    return VDD * wave


def waves(shifts=None, loads=(1.0, 1.0, 1.0, 1.0), stop=None, spacing=0.5e-12):
    """(time, sources, phases, currents) as the deck writes them."""
    shifts = shifts or delays()
    stop = stop or sweep.stop_time()
    time = np.arange(0.0, stop, spacing)
    periods = int(stop / sweep.PERIOD) + 1
    found = edge_shifts(shifts)
    sources, phases, currents = [], [], []
    for line in range(len(sweep.LINES)):
        source_events, phase_events = [], []
        for period in range(periods):
            rise = sweep.rise_time(line, period)
            fall = rise + sweep.HIGH
            source_events += [(rise, 1.0), (fall, 0.0)]
            phase_events += [(rise + MID_RISE + found[line].get((period, "rise"), 0.0), 1.0),
                             (fall + MID_FALL + found[line].get((period, "fall"), 0.0), 0.0)]
        sources.append(ramp(time, source_events))
        phases.append(ramp(time, phase_events))

        # the source charges its line's input in a triangle of current centred on each rising edge
        current = np.zeros_like(time)
        for period in range(periods):
            rise = sweep.rise_time(line, period)
            shape = np.clip(1 - np.abs(time - rise) / (EDGE / 2), 0, None)
            current -= 2 * CHARGE * loads[line] / EDGE * shape
        currents.append(current)
    return time, np.array(sources), np.array(phases), np.array(currents)


def write(path, time, sources, phases, currents):
    """wrdata layout with one time column (wr_singlescale)."""
    columns = np.column_stack([time, *sources, *phases, *currents])
    np.savetxt(path, columns, fmt="%.9e")
