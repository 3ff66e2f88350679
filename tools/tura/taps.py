"""Pre-cursor and post-cursor tap order check on the three mux outputs."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from tura.eye import (MeasurementError, bit_times, check_window, crossing_centre,
                      height_profile, read_wrdata, refine_centre)

# one frame, so that every slot of the muxes is compared
MIN_SLOTS = 4


@dataclass
class TapResult:
    tap_bits: int
    pre_mismatches: int
    post_mismatches: int

    def lines(self):
        return [
            f"tap_bits = {self.tap_bits}",
            f"pre_mismatches = {self.pre_mismatches}",
            f"post_mismatches = {self.post_mismatches}",
        ]


def measure_taps(time, pre, main, post, ui, start, stop=None):
    """Decide the three streams at the main eye centre and count slots where
    pre[n] differs from main[n + 1] or post[n] from main[n - 1]."""
    time = np.asarray(time, dtype=float)
    stop = check_window(time, ui, start, stop)

    # centre from the main stream, its own decisions as sent bits
    centre = crossing_centre(time, main, ui, start, stop)
    times, offsets = bit_times(ui, start, stop, centre)
    slots = times.shape[0] - 2
    if slots < MIN_SLOTS:
        raise MeasurementError(
            f"only {max(slots, 0)} slots between start and stop, need at least {MIN_SLOTS}")
    middle = offsets.size // 2
    samples = np.interp(times, time, main)
    centre = refine_centre(centre, offsets, height_profile(samples, samples[:, middle] > 0))

    # decide every stream at the slot centres
    times, _ = bit_times(ui, start, stop, centre)
    pre_bits, main_bits, post_bits = (np.interp(times[:, middle], time, stream) > 0
                                      for stream in (pre, main, post))
    slots = main_bits.size - 2

    # pre and post look alike where main[n + 1] == main[n - 1]
    if not np.any(main_bits[2:] != main_bits[:-2]):
        raise MeasurementError(
            "main stream never differs between slots n - 1 and n + 1, so the taps cannot be told apart")

    inner = slice(1, -1)
    return TapResult(
        tap_bits=int(slots),
        pre_mismatches=int(np.sum(pre_bits[inner] != main_bits[2:])),
        post_mismatches=int(np.sum(post_bits[inner] != main_bits[:-2])),
    )


def measure_file(path, ui, start, stop=None):
    time, values = read_wrdata(path, 3)
    try:
        return measure_taps(time, values[0], values[1], values[2], ui, start, stop)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m tura.taps",
        description="Tap order check on the pre, main and post mux outputs (ngspice wrdata).")
    parser.add_argument("waves", help="wrdata file of three vectors: pre, main, post (q - qb)")
    parser.add_argument("--ui", type=float, required=True, help="unit interval in seconds")
    parser.add_argument("--start", type=float, required=True, help="window start in seconds")
    parser.add_argument("--stop", type=float, help="window end in seconds (default: end of data)")
    args = parser.parse_args(argv)

    try:
        result = measure_file(args.waves, args.ui, args.start, args.stop)
    except MeasurementError as error:
        print(f"tura.taps: {error}", file=sys.stderr)
        return 1
    print("\n".join(result.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
