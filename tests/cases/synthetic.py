"""Piecewise-linear NRZ waveforms in ngspice wrdata layout, for the measurement tests."""

import numpy as np

UI = 40e-12
SEED = 7


def nrz(levels, shifts, rise, ui=UI):
    """Corners of an NRZ waveform as (time, value).

    Bit n holds levels[n] from the end of its leading ramp to the start of the
    next. The ramp into bit n lasts `rise` and is centred at n * ui + shifts[n].
    """
    levels = np.asarray(levels, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    centres = np.arange(1, levels.size) * ui + shifts[1:]
    time = np.concatenate([[0.0], np.ravel(np.column_stack([centres - rise / 2, centres + rise / 2])),
                           [levels.size * ui]])
    value = np.concatenate([[levels[0]], np.ravel(np.column_stack([levels[:-1], levels[1:]])),
                            [levels[-1]]])
    return time, value


def droop(mask, depth, begin, settle, shifts, rise, ui=UI):
    """Corners of a step of `depth` inside every bit n with mask[n].

    The step runs from `begin` to `settle` after the bit boundary and is
    taken back during the next bit's ramp, so added to nrz() it stays
    piecewise linear.
    """
    corners = [(0.0, 0.0)]
    for n in np.flatnonzero(mask[:-1]):
        edge = (n + 1) * ui + shifts[n + 1]
        corners += [(n * ui + begin, 0.0), (n * ui + settle, depth),
                    (edge - rise / 2, depth), (edge + rise / 2, 0.0)]
    corners.append((mask.size * ui, 0.0))
    time, value = np.array(corners).T
    return time, value


def simulator_steps(corners, seed=SEED):
    """Non-uniform time points like a transient run: every corner plus
    seeded steps of 0.2 to 1 ps in between."""
    rng = np.random.default_rng(seed)
    end = corners.max()
    steps = rng.uniform(0.2e-12, 1.0e-12, size=int(end / 0.2e-12) + 2)
    filler = np.cumsum(steps)
    return np.union1d(corners, filler[filler < end])


def write_wrdata(path, time, *vectors, single_scale=False):
    columns = [time] + list(vectors) if single_scale else [c for v in vectors for c in (time, v)]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")
    return path


def wave(levels, shifts, rise, *extras, seed=SEED):
    """Sampled NRZ waveform (time, value) on simulator-like steps, with
    further piecewise-linear parts (time, value) added."""
    parts = [nrz(levels, shifts, rise), *extras]
    time = simulator_steps(np.concatenate([corners for corners, _ in parts]), seed)
    return time, sum(np.interp(time, corners, values) for corners, values in parts)
