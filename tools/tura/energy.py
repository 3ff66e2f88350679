"""Energy per bit from a supply current waveform."""

import numpy as np

from tura.wave import MeasurementError, read_wrdata


def energy_per_bit_pj(path, vdd, start, stop, ui):
    """Mean supply power over [start, stop] times one UI, in pJ.

    The file holds the current drawn from the supply (positive when the
    circuit takes power), as ngspice wrdata writes one vector.
    """
    time, (current,) = read_wrdata(path, vectors=1)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"{path}: window {start:g} to {stop:g} s lies outside the data "
                         f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    charge = np.trapezoid(i, t)
    return vdd * charge / (stop - start) * ui * 1e12
