"""Reader for waveforms written by ngspice's wrdata command."""

import numpy as np


class MeasurementError(ValueError):
    """A waveform or measurement window that cannot be used."""


def read_wrdata(path, vectors):
    """Read `wrdata` output of `vectors` vectors and return (time, values).

    Both layouts are taken: a time column before every vector (the default)
    or one time column (wr_singlescale). values has one row per vector.
    """
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path} is not a text file") from None

    # parse
    rows = []
    numbers = []
    width = None
    layouts = {2 * vectors, vectors + 1}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = list(map(float, fields))
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasurementError(f"{path} line {number}: non-numeric field {bad!r}") from None
        if width is None:
            if len(row) not in layouts:
                expected = " or ".join(str(item) for item in sorted(layouts))
                raise MeasurementError(
                    f"{path} line {number}: {len(row)} columns, expected {expected} "
                    f"for {vectors} vector(s)")
            width = len(row)
        elif len(row) != width:
            raise MeasurementError(
                f"{path} line {number}: {len(row)} columns, expected {width} (truncated line)")
        rows.append(row)
        numbers.append(number)
    if not rows:
        raise MeasurementError(f"{path} is empty")
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds a single sample")

    # split time and vectors
    data = np.array(rows)
    numbers = np.array(numbers)
    infinite = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if infinite.size:
        raise MeasurementError(f"{path} line {numbers[infinite[0]]}: value is not finite")
    if width == 2 * vectors:
        times = data[:, 0::2]
        values = data[:, 1::2].T
        differ = np.flatnonzero((times != times[:, :1]).any(axis=1))
        if differ.size:
            raise MeasurementError(f"{path} line {numbers[differ[0]]}: time columns differ")
    else:
        values = data[:, 1:].T
    time = data[:, 0]

    # time must advance
    steps = np.diff(time)
    backwards = np.flatnonzero(steps < 0)
    if backwards.size:
        raise MeasurementError(
            f"{path} line {numbers[backwards[0] + 1]}: time goes backwards")

    # wrdata prints nine significant digits, so steps below that late in a long
    # run show as repeated times. Keep the last sample of each repeat.
    keep = np.append(steps > 0, True)
    if keep.sum() < 2:
        raise MeasurementError(f"{path}: time does not advance")
    return time[keep], values[:, keep]


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
