"""Figures of the driver bench, from pad levels, pad waveforms and pad impedance."""

import math

import numpy as np

from tura.wave import MeasurementError

REFERENCE_OHM = 100.0
RETURN_LOSS_STOP = 6.25e9

# a run counts as settled when its last two bit centres but one differ by less than this share
SETTLED_SHARE = 0.005

# Post 0 has no post cell, so both tap states must give the same level; more than this is a bench fault.
ZERO_SETTING_DB = 0.05


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number ({value!r})") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def peak_to_peak(name, high, low):
    """Differential swing between a high and a low level, which must be positive."""
    swing = _number(f"{name} high level", high) - _number(f"{name} low level", low)
    if swing <= 0:
        raise MeasurementError(f"{name}: the high level ({high:.4g} V) is not above the low level "
                               f"({low:.4g} V), so the data does not reach the pads")
    return swing


def deemphasis_db(agree, disagree):
    """20 log10(V_agree / V_disagree) of two peak-to-peak levels.

    V_agree is the swing with the post cells driving the pad the same way as the main cells, and
    V_disagree the swing with them driving against the main cells. A post tap of the wrong sign
    therefore gives a negative value.
    """
    agree = _number("V_agree", agree)
    disagree = _number("V_disagree", disagree)
    if agree <= 0 or disagree <= 0:
        raise MeasurementError(f"de-emphasis needs two positive swings, got {agree:.4g} and "
                               f"{disagree:.4g} V")
    return 20 * math.log10(agree / disagree)


def largest_step(settings):
    """Largest change between adjacent de-emphasis settings, in either direction.

    `settings` runs from 0 post cells upwards, and its first value must be 0 dB. Returns (step,
    index of the setting the step leads to).
    """
    values = [_number(f"setting {index}", value) for index, value in enumerate(settings)]
    if len(values) < 2:
        raise MeasurementError("a step needs at least two de-emphasis settings")
    if abs(values[0]) > ZERO_SETTING_DB:
        raise MeasurementError(f"the setting without post cells gives {values[0]:.3f} dB, not 0 dB")
    steps = np.abs(np.diff(values))
    index = int(np.argmax(steps))
    return float(steps[index]), index + 1


def pattern_levels(time, vdiff, vcommon, ui, run, start, stop, supply):
    """Levels of the pad pattern: a run of ones, `run` zeros, then a one.

    The falling crossing into the zeros is searched between `start` and `stop`, and every level is
    read at a bit centre timed from it. Both runs must have settled, the next rising crossing must
    fall one run later, and both pads must be driven (common mode within 10% of the supply).
    Returns first_one, run_one, first_zero and run_zero in volts.
    """
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    vcommon = np.asarray(vcommon, dtype=float)
    if time.size < 2 or vdiff.shape != time.shape or vcommon.shape != time.shape:
        raise MeasurementError("the pad waveform is empty or its vectors differ in length")
    if not (np.isfinite(time).all() and np.isfinite(vdiff).all() and np.isfinite(vcommon).all()):
        raise MeasurementError("the pad waveform holds a value that is not finite")

    fall = crossing(time, vdiff, start, stop, rising=False)
    rise = crossing(time, vdiff, fall + (run - 0.5) * ui, fall + (run + 0.5) * ui, rising=True)
    if abs(rise - fall - run * ui) > ui / 4:
        raise MeasurementError(f"the run of zeros lasts {(rise - fall) / ui:.2f} UI, not {run}")

    centres = {"run_one": fall - 0.5 * ui, "run_one_before": fall - 2.5 * ui,
               "first_zero": fall + 0.5 * ui, "run_zero_before": fall + (run - 2.5) * ui,
               "run_zero": fall + (run - 0.5) * ui, "first_one": fall + (run + 0.5) * ui}
    if min(centres.values()) < time[0] or max(centres.values()) > time[-1]:
        raise MeasurementError("the pattern's bit centres fall outside the waveform")
    levels = {name: float(np.interp(at, time, vdiff)) for name, at in centres.items()}
    worst_common = max(abs(float(np.interp(at, time, vcommon))) for at in centres.values())
    if worst_common > 0.1 * supply:
        raise MeasurementError(f"the pad common mode moves {worst_common * 1e3:.1f} mV off the middle, "
                               "so one pad is not driven")

    for name in ("run_one", "run_zero"):
        early, last = levels[f"{name}_before"], levels[name]
        if abs(last - early) > SETTLED_SHARE * abs(last):
            raise MeasurementError(f"{name.replace('_', ' ')} has not settled: {early:.4f} V two bits "
                                   f"before its end, {last:.4f} V at its end")
    return {name: levels[name] for name in ("first_one", "run_one", "first_zero", "run_zero")}


def held_levels(time, vectors, readings, settle, tolerance, settled=None):
    """Each vector at each reading time: {reading: {vector: value}}.

    A vector named in `settled` (every vector if None) that moved by more than `tolerance` over the
    `settle` before a reading has not settled, which fails, as does a reading outside the waveform.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not np.isfinite(time).all():
        raise MeasurementError("the held waveform is empty or its time is not finite")
    settled = set(vectors) if settled is None else set(settled)
    if not settled <= set(vectors):
        raise MeasurementError(f"no vector {', '.join(sorted(settled - set(vectors)))} to check")
    found = {}
    for name, at in readings.items():
        if at - settle < time[0] or at > time[-1]:
            raise MeasurementError(f"{name} is read at {at * 1e12:.0f} ps, outside the waveform")
        found[name] = {}
        for vector, values in vectors.items():
            values = np.asarray(values, dtype=float)
            if values.shape != time.shape or not np.isfinite(values).all():
                raise MeasurementError(f"{vector} is not a finite vector as long as the time")
            last, before = np.interp([at, at - settle], time, values)
            if vector in settled and abs(last - before) > tolerance:
                raise MeasurementError(f"{vector} has not settled in {name}: {before:.5f} V "
                                       f"{settle * 1e12:.0f} ps before the reading, {last:.5f} V at it")
            found[name][vector] = float(last)
    return found


def crossing(time, value, start, stop, rising):
    """First time in [start, stop] at which `value` passes 0 in the given direction."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        raise MeasurementError(f"no samples between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    part_time, part = time[inside], value[inside]
    above = part > 0
    found = np.flatnonzero(above[1:] & ~above[:-1]) if rising else \
        np.flatnonzero(~above[1:] & above[:-1])
    if not found.size:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} zero crossing between "
                               f"{start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    k = found[0]
    share = -part[k] / (part[k + 1] - part[k])
    return float(part_time[k] + share * (part_time[k + 1] - part_time[k]))


def return_loss_db(frequency, zdiff, reference=REFERENCE_OHM, stop=RETURN_LOSS_STOP):
    """Worst differential return loss up to `stop` against `reference`: (dB, frequency).

    zdiff is the differential impedance into the pads, complex, one value a frequency. The sweep
    must reach `stop`, and a passive port has a real part of at least 0.
    """
    frequency = np.asarray(frequency, dtype=float)
    zdiff = np.asarray(zdiff, dtype=complex)
    if frequency.size == 0 or frequency.shape != zdiff.shape:
        raise MeasurementError("the impedance sweep is empty or its vectors differ in length")
    if not (np.isfinite(frequency).all() and np.isfinite(zdiff).all()):
        raise MeasurementError("the impedance sweep holds a value that is not finite")
    if (frequency <= 0).any() or (np.diff(frequency) <= 0).any():
        raise MeasurementError("the sweep's frequencies must be positive and rising")
    if frequency[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the sweep stops at {frequency[-1] / 1e9:.3f} GHz, below "
                               f"{stop / 1e9:.3f} GHz")
    if (zdiff.real < 0).any():
        raise MeasurementError("the pad impedance has a negative real part, so it is no passive port")
    keep = frequency <= stop * (1 + 1e-9)
    reflection = np.abs((zdiff[keep] - reference) / (zdiff[keep] + reference))
    loss = -20 * np.log10(np.maximum(reflection, 1e-12))
    index = int(np.argmin(loss))
    return float(loss[index]), float(frequency[keep][index])


def without_termination(zmeasured, termination=REFERENCE_OHM):
    """Impedance into the pads with the receiver's termination taken out of the parallel reading."""
    zmeasured = np.asarray(zmeasured, dtype=complex)
    if zmeasured.size == 0 or not np.isfinite(zmeasured).all():
        raise MeasurementError("the impedance reading is empty or holds a value that is not finite")
    admittance = 1 / zmeasured - 1 / termination
    if (np.abs(admittance) < 1e-12).any():
        raise MeasurementError("the reading equals the termination alone, so the pads show no driver")
    return 1 / admittance


def zout_ohm(zdiff):
    """Single-ended output impedance from the differential one at low frequency."""
    value = complex(zdiff)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value.real <= 0:
        raise MeasurementError(f"the differential impedance {value:.4g} ohm gives no output impedance")
    return value.real / 2
