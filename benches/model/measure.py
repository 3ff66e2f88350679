"""Figures of the model bench, computed from waveforms and tables of the characterisation runs."""

import math

import numpy as np

from tura.wave import MeasurementError

CODES = 128
LEG_TARGET_OHM = 800.0


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if not np.isfinite(values).all():
        raise MeasurementError(f"{name} holds a value that is not finite")
    return values


def leg_resistance(kind, supply, pad, current):
    """Leg resistance from the pad voltage and the current into the pad's source.

    A pull-up leg drives current from the supply into the pad, so the pad
    source takes it in (positive in ngspice). A pull-down leg draws it out.
    """
    supply, pad, current = (_finite(name, values) for name, values in
                            (("supply", supply), ("pad voltage", pad), ("pad current", current)))
    if kind == "pu":
        across, flowing = supply - pad, current
    elif kind == "pd":
        across, flowing = pad, -current
    else:
        raise ValueError(f"leg kind must be pu or pd, got {kind!r}")
    if (across <= 0).any() or (flowing <= 0).any():
        raise MeasurementError(f"{kind} leg: voltage or current has the wrong sign, "
                               "so the leg is not conducting from its rail")
    return across / flowing


def sample_codes(time, values, code_time, offset, codes=CODES):
    """Values at `offset` into each code's hold, one row a vector."""
    time = np.asarray(time, dtype=float)
    at = np.arange(codes) * code_time + offset
    if at[0] < time[0] or at[-1] > time[-1]:
        raise MeasurementError(f"the sweep ends at {time[-1] * 1e9:.3f} ns, before the last code "
                               f"is read at {at[-1] * 1e9:.3f} ns")
    return np.array([np.interp(at, time, row) for row in np.atleast_2d(values)])


def check_table(name, table, codes=CODES):
    table = _finite(name, table)
    if table.shape != (codes,):
        raise MeasurementError(f"{name} holds {table.size} codes, not {codes}")
    if (table <= 0).any():
        raise MeasurementError(f"{name} holds a resistance that is not positive")
    return table


def nearest_code(table, target=LEG_TARGET_OHM):
    table = check_table("leg table", table)
    return int(np.argmin(np.abs(table - target)))


def spare_codes(tables, target=LEG_TARGET_OHM):
    """Codes between the target code and the nearer end, worst over every table.

    Returns (spare, name of the worst table, its target code).
    """
    if not tables:
        raise MeasurementError("no leg table to judge")
    worst = None
    for name, table in tables.items():
        code = nearest_code(table, target)
        spare = min(code, len(table) - 1 - code)
        if worst is None or spare < worst[0]:
            worst = (spare, name, code)
    return worst


def step_pct(table, low, high):
    """Largest change between neighbouring codes from `low` to `high`, in percent of the smaller."""
    table = check_table("leg table", table)
    low, high = max(low, 0), min(high, len(table) - 1)
    if high <= low:
        raise MeasurementError(f"code range {low} to {high} holds no step")
    part = table[low:high + 1]
    steps = np.abs(np.diff(part)) / np.minimum(part[:-1], part[1:]) * 100
    index = int(np.argmax(steps))
    return float(steps[index]), low + index


def trim_step(legs, target=LEG_TARGET_OHM):
    """Largest one-code step of either leg within the range used.

    `legs` maps a leg to its tables over rspread. The range used runs from one
    code below the lowest target code to one above the highest, since the
    search can land on either neighbour. Returns (step, leg, code).
    """
    worst = None
    for leg, tables in legs.items():
        if not tables:
            raise MeasurementError(f"no table for the {leg} leg")
        codes = [nearest_code(table, target) for table in tables]
        low, high = min(codes) - 1, max(codes) + 1
        for table in tables:
            step, code = step_pct(table, low, high)
            if worst is None or step > worst[0]:
                worst = (step, leg, code)
    return worst


def fractional_code(table, target):
    """Code, with a fraction, at which the leg passes `target`, interpolated in conductance."""
    table = check_table("leg table", table)
    conductance = 1.0 / table
    goal = 1.0 / target
    if (np.diff(conductance) <= 0).any():
        raise MeasurementError("leg conductance does not rise with the code")
    if not conductance[0] <= goal <= conductance[-1]:
        raise MeasurementError(f"{target:.1f} ohm lies outside the leg's range "
                               f"({table[-1]:.1f} to {table[0]:.1f} ohm)")
    return float(np.interp(goal, conductance, np.arange(len(table))))


def at_code(table, code):
    """Leg resistance at a fractional code, interpolated in conductance."""
    table = check_table("leg table", table)
    if not 0 <= code <= len(table) - 1:
        raise MeasurementError(f"code {code} lies outside 0 to {len(table) - 1}")
    return float(1.0 / np.interp(code, np.arange(len(table)), 1.0 / table))


def half_finger_estimate(table):
    """Each code with half a code step more conductance, from its neighbours.

    The top code has no upper neighbour, so its step is taken from the one
    below it.
    """
    table = check_table("leg table", table)
    conductance = 1.0 / table
    steps = np.diff(conductance)
    steps = np.append(steps, steps[-1])
    return 1.0 / (conductance + steps / 2)


def error_pct(model, transistors):
    """|model - transistors| / |transistors| in percent."""
    model, transistors = float(model), float(transistors)
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise MeasurementError("a figure to compare is not finite")
    if transistors == 0:
        raise MeasurementError("the transistor figure is zero, so no relative error exists")
    return abs(model - transistors) / abs(transistors) * 100


def uniform(time, value, spacing, stop):
    """The waveform on a uniform grid from 0 to `stop`."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time[0] > 0 or time[-1] < stop:
        raise MeasurementError(f"waveform covers {time[0]:g} to {time[-1]:g} s, not 0 to {stop:g} s")
    grid = np.arange(int(round(stop / spacing)) + 1) * spacing
    return grid, np.interp(grid, time, value)


def settled_error_pct(settled, final, tolerance_pct):
    """Error in percent of a settled level against its DC value, which must be within tolerance."""
    if not (math.isfinite(settled) and math.isfinite(final)) or final == 0:
        raise MeasurementError("the settled or DC level is missing or zero")
    error = (settled - final) / final * 100
    if abs(error) > tolerance_pct:
        raise MeasurementError(f"the step settles {error:+.3f}% away from its DC value "
                               f"(at most {tolerance_pct}% allowed)")
    return error


def crossing(time, value, level, start, stop, rising):
    """First time in [start, stop] at which `value` passes `level` in the given direction."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        raise MeasurementError(f"no samples between {start:g} and {stop:g} s")
    part_t, part_v = time[inside], value[inside]
    above = part_v > level
    found = np.flatnonzero(above[1:] & ~above[:-1]) if rising else \
        np.flatnonzero(~above[1:] & above[:-1])
    if not found.size:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g} "
                               f"between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    k = found[0]
    share = (level - part_v[k]) / (part_v[k + 1] - part_v[k])
    return float(part_t[k] + share * (part_t[k + 1] - part_t[k]))


def edge(time, value, start, stop):
    """One transition between two settled levels at `start` and `stop`.

    Returns (rising, 20-80% time, 50% crossing time).
    """
    before = float(np.interp(start, time, value))
    after = float(np.interp(stop, time, value))
    swing = after - before
    if abs(swing) < 1e-6:
        raise MeasurementError(f"no transition between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    rising = swing > 0
    levels = [before + share * swing for share in (0.2, 0.5, 0.8)]
    low, middle, high = (crossing(time, value, level, start, stop, rising) for level in levels)
    return rising, high - low, middle


def ramp_response(time, step, ramp):
    """Response to a 0 to 1 ramp of length `ramp` from t = 0, given the unit step response.

    time must be uniform.
    """
    time, step = np.asarray(time, dtype=float), np.asarray(step, dtype=float)
    if ramp <= 0:
        return step.copy()
    spacing = time[1] - time[0]
    integral = np.concatenate(([0.0], np.cumsum((step[1:] + step[:-1]) / 2) * spacing))
    delayed = np.interp(time - ramp, time, integral, left=0.0)
    return (integral - delayed) / ramp


def ramp_edge(time, step, ramp, before, after):
    """20-80% time and 50% crossing of the response to a ramp, read as on the transistor pads.

    The levels are taken `before` and `after` the middle crossing, so that the
    reflections and slow tails of the channel enter as they do there.
    """
    response = ramp_response(time, step, ramp)
    first = crossing(time, response, 0.5 * response[-1], time[0], time[-1], True)
    _, rise, middle = edge(time, response, max(first - before, time[0]), first + after)
    return rise, middle


def fit_ramp(time, step, rise_time, before, after, longest=100e-12):
    """Ramp length whose response through the network has the given 20-80% time.

    `step` is the unit step response, uniform in time, cut where its level is
    near the one that the edge settles to. Bisection, since the 20-80% time
    grows with the ramp.
    """
    def rise(ramp):
        return ramp_edge(time, step, ramp, before, after)[0]

    fastest = rise(0.0)
    if rise_time < fastest:
        raise MeasurementError(f"a {rise_time * 1e12:.2f} ps edge is faster than the network's own "
                               f"step ({fastest * 1e12:.2f} ps)")
    if rise_time > rise(longest):
        raise MeasurementError(f"a {rise_time * 1e12:.2f} ps edge needs a ramp over "
                               f"{longest * 1e12:.0f} ps")
    low, high = 0.0, longest
    for _ in range(40):
        middle = (low + high) / 2
        if rise(middle) < rise_time:
            low = middle
        else:
            high = middle
    return (low + high) / 2
