"""Slot widths of the quarter-rate mux from the four phase nets."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from tura.wave import MeasurementError, read_wrdata

PERIOD = 160e-12
SLOT = PERIOD / 4
# A pair crossing more than this far from its place in an ideal frame is not one of the
# four phase boundaries, so the phases are not the quarter-rate set.
PLACE_TOLERANCE = 15e-12
MIN_PERIODS = 2


@dataclass
class SlotResult:
    periods: int
    widths: np.ndarray

    @property
    def errors(self):
        return self.widths - SLOT

    @property
    def worst_error(self):
        return float(np.max(np.abs(self.errors)))

    def lines(self):
        lines = [f"slot_periods = {self.periods}"]
        lines += [f"slot_{k}_ps = {width * 1e12:.3f}" for k, width in enumerate(self.widths)]
        lines.append(f"slot_error_ps = {self.worst_error * 1e12:.3f}")
        return lines


def crossings(time, difference, rising):
    """Times where a pair's difference crosses zero in one direction, by linear interpolation."""
    before, after = difference[:-1], difference[1:]
    found = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    index = np.flatnonzero(found)
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def boundaries(time, k0, k90, k180, k270, start, stop):
    """The four slot boundaries of every whole period between start and stop.

    Boundary 3->0 is where k0 rises through k180, 0->1 where k90 rises through k270, 1->2 where
    k0 falls through k180 and 2->3 where k90 falls through k270. Returns an array of shape
    (periods, 5): the four boundaries of a period and the next period's 3->0 boundary.
    """
    time = np.asarray(time, dtype=float)
    if stop <= start:
        raise MeasurementError(f"window ends at {stop:g} s, before its start at {start:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the waveform "
                               f"({time[0]:g} to {time[-1]:g} s)")
    keep = (time >= start) & (time <= stop)
    time = time[keep]
    in_phase = np.asarray(k0, dtype=float)[keep] - np.asarray(k180, dtype=float)[keep]
    quadrature = np.asarray(k90, dtype=float)[keep] - np.asarray(k270, dtype=float)[keep]
    edges = [crossings(time, in_phase, True), crossings(time, quadrature, True),
             crossings(time, in_phase, False), crossings(time, quadrature, False)]

    # every period from one 3->0 boundary to the next
    starts = edges[0]
    if starts.size < MIN_PERIODS + 1:
        raise MeasurementError(f"the window holds {max(starts.size - 1, 0)} whole periods of k0 "
                               f"against k180, need at least {MIN_PERIODS}")
    rows = []
    for first, last in zip(starts[:-1], starts[1:]):
        if abs(last - first - PERIOD) > PLACE_TOLERANCE:
            raise MeasurementError(f"k0 period of {(last - first) * 1e12:.1f} ps at {first:g} s, "
                                   f"expected {PERIOD * 1e12:.0f} ps")
        row = [first]
        for slot in (1, 2, 3):
            inside = edges[slot][(edges[slot] > first) & (edges[slot] < last)]
            if inside.size != 1:
                raise MeasurementError(f"{inside.size} crossings for boundary {slot - 1}->{slot} in "
                                       f"the period from {first:g} s, expected one")
            if abs(inside[0] - first - slot * SLOT) > PLACE_TOLERANCE:
                raise MeasurementError(f"boundary {slot - 1}->{slot} sits "
                                       f"{(inside[0] - first) * 1e12:.1f} ps into the period from "
                                       f"{first:g} s, expected {slot * SLOT * 1e12:.0f} ps")
            row.append(inside[0])
        row.append(last)
        rows.append(row)
    return np.array(rows)


def measure_slots(time, k0, k90, k180, k270, start, stop):
    """Mean width of each of the four slots over the whole periods in the window."""
    table = boundaries(time, k0, k90, k180, k270, start, stop)
    widths = np.diff(table, axis=1).mean(axis=0)
    return SlotResult(periods=table.shape[0], widths=widths)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="wrdata file of k0, k90, k180 and k270, in that order")
    parser.add_argument("--start", type=float, required=True, help="window start in s")
    parser.add_argument("--stop", type=float, required=True, help="window end in s")
    arguments = parser.parse_args(argv)
    try:
        time, (k0, k90, k180, k270) = read_wrdata(arguments.waveform, 4)
        result = measure_slots(time, k0, k90, k180, k270, arguments.start, arguments.stop)
    except MeasurementError as error:
        print(f"phase_slots: {error}", file=sys.stderr)
        return 1
    print("\n".join(result.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
