"""Where the far-end data becomes PRBS, and the compared window that follows."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from tura import prbs
from tura.eye import bit_times, check_window, crossing_centre, height_profile, refine_centre
from tura.wave import MeasurementError, read_wrdata

# The logic repeats its reset word while reset is asserted. A 32-bit word sent over and over
# obeys the PRBS7 recurrence on at most 31 bits in a row, because 32 would make it a PRBS7 of
# period 32, and the reset word 0x4f143040 obeys it on 27. 48 clears both, and random
# decisions obey it 48 times in a row with odds of 2^-48.
RUN = 48

# The channel's step settles to 1% within 2.5 UI, so 16 bits leave every compared bit and the
# bits still settling behind it inside the sequence.
MARGIN = 16


@dataclass
class LockResult:
    lock_bit: int
    lock_s: float
    window_start_s: float
    decided: int
    centre_ps: float

    def lines(self):
        return [
            f"lock_ns = {self.lock_s * 1e9:.4f}",
            f"window_start_ns = {self.window_start_s * 1e9:.4f}",
            f"lock_bit = {self.lock_bit}",
            f"decided_bits = {self.decided}",
            f"centre_ps = {self.centre_ps:.2f}",
        ]


def rule(run=RUN, margin=MARGIN, pattern="prbs7"):
    length, tap = prbs.TAPS[pattern]
    return (f"Bits are decided at the eye centre. The lock is the first bit from which {run} "
            f"consecutive bits obey x[n] = x[n-{tap}] xor x[n-{length}] and are not all equal, "
            f"and the compared window starts {margin} bits after the lock.")


def find_lock(bits, pattern="prbs7", run=RUN):
    """Index of the first bit from which `run` consecutive bits obey the recurrence of
    `pattern` and are not all equal."""
    if run < 1:
        raise MeasurementError(f"the lock run must be at least one bit, got {run}")
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.size < run:
        raise MeasurementError(f"only {bits.size} decided bits, fewer than the lock run of {run}")

    good = prbs.obeys(bits, pattern)
    obeying = np.concatenate(([0], np.cumsum(good)))
    ones = np.concatenate(([0], np.cumsum(bits, dtype=np.int64)))
    obeying = obeying[run:] - obeying[:-run]
    ones = ones[run:] - ones[:-run]
    hits = np.flatnonzero((obeying == run) & (ones > 0) & (ones < run))
    if hits.size == 0:
        raise MeasurementError(
            f"no lock: no {run} consecutive bits of {bits.size} obey the {pattern} recurrence "
            f"without being all equal (longest obeying run {longest_run(good)})")
    return int(hits[0])


def longest_run(flags):
    best = count = 0
    for flag in flags:
        count = count + 1 if flag else 0
        best = max(best, count)
    return best


def decide(time, value, ui, start, stop=None):
    """Decide every bit at the eye centre and return (centre times, bits, centre phase in UI
    after `start`). The centre comes from the crossings and is then moved to the middle of the
    eye that the decisions themselves open."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = check_window(time, ui, start, stop)

    centre = crossing_centre(time, value, ui, start, stop)
    times, offsets = bit_times(ui, start, stop, centre)
    middle = offsets.size // 2
    samples = np.interp(times, time, value)
    if np.all(samples[:, middle] > 0) or not np.any(samples[:, middle] > 0):
        raise MeasurementError("every bit decides the same way")
    centre = refine_centre(centre, offsets, height_profile(samples, samples[:, middle] > 0))

    times, _ = bit_times(ui, start, stop, centre)
    centres = times[:, middle]
    return centres, (np.interp(centres, time, value) > 0).astype(np.uint8), centre


def measure_lock(time, value, ui, start, stop=None, pattern="prbs7", run=RUN, margin=MARGIN):
    """Lock on the decided bits. The window starts at the leading edge of bit lock + margin."""
    if margin < 0:
        raise MeasurementError(f"the margin must not be negative, got {margin}")
    centres, bits, centre = decide(time, value, ui, start, stop)
    lock = find_lock(bits, pattern, run)
    first = lock + margin
    if first >= bits.size:
        raise MeasurementError(
            f"lock at bit {lock} of {bits.size} leaves no bit after the margin of {margin}")
    return LockResult(
        lock_bit=lock,
        lock_s=float(centres[lock]),
        window_start_s=float(centres[first] - ui / 2),
        decided=int(bits.size),
        centre_ps=centre * ui * 1e12,
    )


def measure_file(path, ui, start, stop=None, pattern="prbs7", run=RUN, margin=MARGIN):
    time, values = read_wrdata(path, 1)
    try:
        return measure_lock(time, values[0], ui, start, stop, pattern, run, margin)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m tura.lock",
        description="Find where the far-end data becomes PRBS (ngspice wrdata).",
        epilog="Prints lock_ns, window_start_ns, lock_bit, decided_bits and centre_ps as "
               "'name = value' lines. " + rule())
    parser.add_argument("wave", help="wrdata file of one vector, time and volts")
    parser.add_argument("--ui", type=float, required=True, help="unit interval in seconds")
    parser.add_argument("--start", type=float, required=True, help="search start in seconds")
    parser.add_argument("--stop", type=float, help="search end in seconds (default: end of data)")
    parser.add_argument("--pattern", default="prbs7", choices=sorted(prbs.TAPS))
    parser.add_argument("--run", type=int, default=RUN, help="bits that must obey in a row")
    parser.add_argument("--margin", type=int, default=MARGIN, help="bits from lock to window")
    args = parser.parse_args(argv)

    try:
        result = measure_file(args.wave, args.ui, args.start, args.stop, args.pattern, args.run,
                              args.margin)
    except MeasurementError as error:
        print(f"tura.lock: {error}", file=sys.stderr)
        return 1
    print("\n".join(result.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
