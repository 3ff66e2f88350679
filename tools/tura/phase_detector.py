"""Phase measures, port voltages, decisions, gains and offsets of the phase detector from waveforms."""

import numpy as np

from tura.mux_timing import crossings
from tura.wave import MeasurementError

LINES = ("k0", "k90", "k180", "k270")
WINDOW_PERIODS = 8
PERIOD = 160e-12
# ps of window measure for each ps of the error that a select trims (d_I, d_Q and q)
MEASURE_PER_ERROR = {0: 2.0 * WINDOW_PERIODS, 1: 2.0 * WINDOW_PERIODS, 2: 8.0 * WINDOW_PERIODS}
SETTLE_BEFORE_CLOCK = 5e-12


def _states(time, waves, vdd, start, stop):
    """Segments of [start, stop) between line crossings, as (durations, states by line)."""
    events = {}
    for line in LINES:
        if line not in waves:
            raise MeasurementError(f"no waveform of {line}")
        at, rising = crossings(time, waves[line], vdd / 2)
        before = at < start
        if not before.any():
            raise MeasurementError(f"{line} does not cross mid-rail before {start * 1e9:.3f} ns")
        if at[-1] < stop:
            raise MeasurementError(f"{line} stops crossing mid-rail before {stop * 1e9:.3f} ns")
        events[line] = (at, rising)
    cuts = np.unique(np.concatenate(
        [[start, stop]] + [at[(at > start) & (at < stop)] for at, _ in events.values()]))
    middles = (cuts[:-1] + cuts[1:]) / 2
    states = {}
    for line, (at, rising) in events.items():
        last = np.searchsorted(at, middles) - 1
        states[line] = rising[last]
    return np.diff(cuts), states


def window_measures(time, waves, vdd, start, stop):
    """m_I, m_Q and m_S in seconds over one window of WINDOW_PERIODS periods, from the whole k0 periods
    whose rising crossings lie in [start, stop]: the mean period's measures times WINDOW_PERIODS."""
    at, rising = crossings(time, waves["k0"], vdd / 2)
    rises = at[rising & (at >= start) & (at <= stop)]
    if rises.size < 2:
        raise MeasurementError(f"fewer than two k0 rising edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    durations, states = _states(time, waves, vdd, rises[0], rises[-1])

    def high(state):
        return float(np.sum(durations[state]))

    k0, k90, k180, k270 = (states[line] for line in LINES)
    m_i = high(k0) - high(k180)
    m_q = high(k90) - high(k270)
    m_s = high(k0 ^ k90) + high(k180 ^ k270) - high(k0 ^ k270) - high(k180 ^ k90)
    scale = WINDOW_PERIODS / (rises.size - 1)
    return {"i": m_i * scale, "q": m_q * scale, "s": m_s * scale}


def port_before_clock(time, outp, outn, clock, vdd, start, stop):
    """outp - outn and their mean SETTLE_BEFORE_CLOCK ahead of the first rising mid-rail crossing of
    clock in [start, stop], and the time of that crossing."""
    at, rising = crossings(time, clock, vdd / 2)
    found = at[rising & (at >= start) & (at <= stop)]
    if not found.size:
        raise MeasurementError(f"the comparator clock does not rise between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    sample = found[0] - SETTLE_BEFORE_CLOCK
    if sample < time[0]:
        raise MeasurementError("the comparator clock rises before the waveform starts")
    p, n = np.interp(sample, time, outp), np.interp(sample, time, outn)
    return float(p - n), float((p + n) / 2), float(found[0])


def decision(time, outp, outn, at, vdd):
    """The held decision at `at`: 1 or 0, or None when the outputs are not within 10% of the rails."""
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"no comparator output at {at * 1e9:.3f} ns")
    p, n = np.interp(at, time, outp), np.interp(at, time, outn)
    if p > 0.9 * vdd and n < 0.1 * vdd:
        return 1
    if p < 0.1 * vdd and n > 0.9 * vdd:
        return 0
    return None


def select_fit(port_plus, port_minus, measure_plus, measure_minus, port_rest):
    """Gain (V per s of window measure) and the window measure at which the port meets its rest level,
    from the runs at a positive and a negative error of one select."""
    span = measure_plus - measure_minus
    if not span > 0:
        raise MeasurementError("the positive case does not have the larger measure")
    gain = (port_plus - port_minus) / span
    if not gain > 0:
        raise MeasurementError(f"the port falls as the measure rises (gain {gain:.4g} V/s)")
    return gain, measure_plus - (port_plus - port_rest) / gain


def worst(offsets):
    """The entry of largest magnitude from (label, value) pairs."""
    if not offsets:
        raise MeasurementError("no offsets to compare")
    return max(offsets, key=lambda item: abs(item[1]))


def centred_steps(own, step):
    """Bench errors for the plus and minus case of each select, set about the nets' own error.

    own holds the window measures at the phase nets with no bench error. The nets' own error in a
    select's units is own / MEASURE_PER_ERROR, so the cases sit at minus that plus and minus step.
    Returns {select: (plus, minus)} in seconds of d_I, d_Q and q.
    """
    steps = {}
    for select, name in ((0, "i"), (1, "q"), (2, "s")):
        value = own.get(name) if hasattr(own, "get") else None
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"no own measure {name!r} of the phase nets")
        centre = -float(value) / MEASURE_PER_ERROR[select]
        steps[select] = (centre + step, centre - step)
    return steps


def rising_charge(time, current, wave, vdd, start, stop, half_width=PERIOD / 4):
    """Median charge into a phase input within half_width of each of its rising crossings in [start, stop].

    The span covers the whole edge, slow tail of the input stages included, and ends where the quadrature
    lines cross, so every line sees the same coupling from the others. The median leaves out the few
    edges where the chop moves a stage input from one line to another.
    """
    at, rising = crossings(time, wave, vdd / 2)
    charges = []
    for edge in at[rising & (at >= start) & (at <= stop)]:
        begin, end = edge - half_width, edge + half_width
        if begin < time[0] or end > time[-1]:
            continue
        inside = (time > begin) & (time < end)
        points = np.concatenate(([begin], time[inside], [end]))
        values = np.interp(points, time, current)
        charges.append(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))))
    if not charges:
        raise MeasurementError(f"no rising edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.median(charges))


def spread_percent(loads):
    """(largest - smallest) / mean of the loads, in percent."""
    values = [float(value) for value in loads]
    if len(values) < 2 or not all(np.isfinite(values)):
        raise MeasurementError("a load spread needs two or more finite loads")
    mean = sum(values) / len(values)
    if not mean > 0:
        raise MeasurementError(f"mean load {mean:.4g} is not positive")
    return (max(values) - min(values)) / mean * 100
