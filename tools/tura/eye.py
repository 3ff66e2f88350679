"""Far-end eye and PRBS bit check on an ngspice waveform."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from tura import prbs
from tura.wave import MeasurementError, read_wrdata

POINTS_PER_UI = 64
MAX_STEP_UI = 0.25


@dataclass
class EyeResult:
    bits: int
    errors: int
    eye_height_mv: float
    eye_width_ui: float
    centre_ps: float
    offset: int

    def lines(self):
        return [
            f"bits = {self.bits}",
            f"errors = {self.errors}",
            f"eye_height_mv = {self.eye_height_mv:.2f}",
            f"eye_width_ui = {self.eye_width_ui:.4f}",
            f"centre_ps = {self.centre_ps:.2f}",
            f"offset = {self.offset}",
        ]


def check_window(time, ui, start, stop=None):
    """Check the UI and the window against the data and return the stop time."""
    if not (math.isfinite(ui) and ui > 0):
        raise MeasurementError(f"UI must be a positive time, got {ui}")
    if not math.isfinite(start):
        raise MeasurementError(f"start must be a finite time, got {start}")
    if start >= time[-1]:
        raise MeasurementError(
            f"start {start * 1e12:.1f} ps is not before the last sample at {time[-1] * 1e12:.1f} ps")
    if stop is None:
        stop = float(time[-1])
    if not math.isfinite(stop):
        raise MeasurementError(f"stop must be a finite time, got {stop}")
    if stop <= start:
        raise MeasurementError(f"stop {stop * 1e12:.1f} ps is not after start {start * 1e12:.1f} ps")
    if start < time[0]:
        raise MeasurementError(
            f"start {start * 1e12:.1f} ps is before the first sample at {time[0] * 1e12:.1f} ps")
    if stop > time[-1]:
        raise MeasurementError(
            f"waveform ends at {time[-1] * 1e12:.1f} ps, before stop {stop * 1e12:.1f} ps (truncated)")

    # a gap means lost lines, and interpolation across it would invent an edge
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), time.size - 1)
    steps = np.diff(time[first:last + 1])
    if steps.size and steps.max() > MAX_STEP_UI * ui:
        at = first + int(np.argmax(steps))
        raise MeasurementError(
            f"time step of {steps.max() * 1e12:.2f} ps at {time[at] * 1e12:.1f} ps "
            f"is over {MAX_STEP_UI} UI")
    return stop


def crossing_centre(time, value, ui, start, stop, points=POINTS_PER_UI):
    """First guess of the eye centre, as a phase in UI after `start`.

    The circular mean of the zero-crossing phases on a uniform grid, plus
    half a UI.
    """
    count = int(math.floor((stop - start) / ui * points + 1e-9)) + 1
    grid = start + np.arange(count) * (ui / points)
    samples = np.interp(grid, time, value)

    above = samples > 0
    edges = np.flatnonzero(above[1:] != above[:-1])
    if edges.size == 0:
        raise MeasurementError("no zero crossing between start and stop")
    fraction = samples[edges] / (samples[edges] - samples[edges + 1])
    phase = 2 * np.pi * (edges + fraction) / points
    mean = np.angle(np.exp(1j * phase).mean()) / (2 * np.pi)
    return float((mean + 0.5) % 1.0)


def bit_times(ui, start, stop, centre, points=POINTS_PER_UI):
    """Sample times from one UI before to one UI after every bit centre.

    A bit is kept when that whole span lies between start and stop. Returns
    the times (one row per bit, the centre in the middle column) and the
    offsets from the centre in UI.
    """
    span = (stop - start) / ui
    first = math.ceil(1.0 - centre - 1e-9)
    last = math.floor(span - centre - 1.0 + 1e-9)
    bits = np.arange(first, last + 1)
    offsets = np.arange(-points, points + 1) / points
    times = start + (centre + bits[:, None] + offsets[None, :]) * ui
    return times, offsets


def height_profile(samples, sent):
    """Lowest sent one minus highest sent zero, for every column."""
    ones = samples[sent == 1]
    zeros = samples[sent == 0]
    if not len(ones) or not len(zeros):
        raise MeasurementError("sent bits are all ones or all zeros")
    return ones.min(axis=0) - zeros.max(axis=0)


def opening(offsets, height, index=None):
    """Edges in UI of the open run of `height` that holds column `index`
    (default: the middle), or None when that column is closed."""
    if index is None:
        index = offsets.size // 2
    if height[index] <= 0:
        return None
    closed = np.flatnonzero(height <= 0)
    below = closed[closed < index]
    above = closed[closed > index]
    left = offsets[0] if not below.size else _edge(offsets, height, below[-1], below[-1] + 1)
    right = offsets[-1] if not above.size else _edge(offsets, height, above[0] - 1, above[0])
    return float(left), float(right)


def _edge(offsets, height, before, after):
    share = height[before] / (height[before] - height[after])
    return offsets[before] + share * (offsets[after] - offsets[before])


def refine_centre(centre, offsets, height):
    """Move the centre to the middle of the open region.

    When the first guess sits on a closed phase, the run around the highest
    column within half a UI is used instead. A closed eye keeps the guess.
    """
    index = offsets.size // 2
    if height[index] <= 0:
        near = np.flatnonzero(np.abs(offsets) <= 0.5)
        index = near[np.argmax(height[near])]
        if height[index] <= 0:
            return centre
    left, right = opening(offsets, height, index)
    return float((centre + (left + right) / 2) % 1.0)


def align(decisions, reference):
    """Return (offset, mismatches) of the best cyclic offset.

    Bit i of `decisions` is compared with reference[(i + offset) % period].
    The inverted pattern is never tried.
    """
    period = reference.size
    tiled = np.resize(reference, decisions.size + period)
    mismatches = np.array([np.count_nonzero(tiled[k:k + decisions.size] != decisions)
                           for k in range(period)])
    offset = int(np.argmin(mismatches))
    return offset, int(mismatches[offset])


def measure_eye(time, value, ui, start, stop=None, pattern="prbs7"):
    """Fold the waveform on `ui`, decide every bit at the eye centre and
    compare the bits with `pattern`.

    A bit is counted when the waveform from one UI before its centre to one
    UI after lies between start and stop. Sent bits, not decisions, sort the
    samples into ones and zeros for the height and width. The centre is
    given as a phase after `start`, and the offset is the reference index of
    the first counted bit.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = check_window(time, ui, start, stop)
    reference = prbs.reference(pattern)

    centre = crossing_centre(time, value, ui, start, stop)
    *_, offsets, height = _fold(time, value, ui, start, stop, centre, reference)
    centre = refine_centre(centre, offsets, height)
    bits, offset, errors, offsets, height = _fold(time, value, ui, start, stop, centre, reference)

    edges = opening(offsets, height)
    return EyeResult(
        bits=bits,
        errors=errors,
        eye_height_mv=float(height[offsets.size // 2]) * 1e3,
        eye_width_ui=0.0 if edges is None else edges[1] - edges[0],
        centre_ps=centre * ui * 1e12,
        offset=offset,
    )


def _fold(time, value, ui, start, stop, centre, reference):
    times, offsets = bit_times(ui, start, stop, centre)
    if times.shape[0] < reference.size:
        raise MeasurementError(
            f"only {times.shape[0]} bits between start and stop, need at least {reference.size}")
    samples = np.interp(times, time, value)
    decisions = (samples[:, offsets.size // 2] > 0).astype(np.uint8)
    offset, errors = align(decisions, reference)
    sent = reference[(np.arange(decisions.size) + offset) % reference.size]
    return decisions.size, offset, errors, offsets, height_profile(samples, sent)


def measure_file(path, ui, start, stop=None, pattern="prbs7"):
    time, values = read_wrdata(path, 1)
    try:
        return measure_eye(time, values[0], ui, start, stop, pattern)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m tura.eye",
        description="Eye and PRBS bit check on the far-end differential waveform (ngspice wrdata).",
        epilog="Prints bits, errors, eye_height_mv, eye_width_ui, centre_ps (after --start) "
               "and offset (reference index of the first bit) as 'name = value' lines.")
    parser.add_argument("wave", help="wrdata file of one vector, time and volts")
    parser.add_argument("--ui", type=float, required=True, help="unit interval in seconds")
    parser.add_argument("--start", type=float, required=True, help="window start in seconds")
    parser.add_argument("--stop", type=float, help="window end in seconds (default: end of data)")
    parser.add_argument("--pattern", default="prbs7", choices=sorted(prbs.TAPS))
    args = parser.parse_args(argv)

    try:
        result = measure_file(args.wave, args.ui, args.start, args.stop, args.pattern)
    except MeasurementError as error:
        print(f"tura.eye: {error}", file=sys.stderr)
        return 1
    print("\n".join(result.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
