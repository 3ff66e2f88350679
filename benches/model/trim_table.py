"""Edge shifts of the phase buffer at every trim code, characterised on transistors for the model."""

import math
import re
from pathlib import Path

import charz
from tura import trim_sweep
from tura.wave import MeasurementError

DECK = charz.ROOT / "benches/blocks/phase_trim.sp"
COLUMNS = ("rise_r", "rise_f", "fall_r", "fall_f", "skew_r", "skew_f")
# a shift beyond a period means the deck matched the wrong edge
LARGEST_SHIFT = trim_sweep.PERIOD

# The model's table takes a 2 ps step limit, against 1 ps in blk_phase_trim, whose rows judge the step.
# On the same deck at ss the table moved by at most 0.076 ps (0.034 ps rms) in every column and the
# run took 312 instead of 583 CPU-s.
MODEL_STEP = 2e-12
TRAN = re.compile(r"(?m)^\.tran (\S+) (\S+) 0 (\S+) uic$")


def characterise(corner):
    """Rows `(code, rise_r, rise_f, fall_r, fall_f, skew_r, skew_f)` in s at one corner.

    The phase trim block deck runs in its own folder with the corner's header and netlist, so the
    table comes from the same sweep and loads as blk_phase_trim.
    """
    if not corner.has_cell("phase_trim"):
        raise charz.BenchError("phase_trim is not among this bench's cells")
    folder, _, _ = charz.run_deck(corner, "phase_trim", coarser(charz.prepare(DECK, corner)))
    try:
        time, sources, phases, _ = trim_sweep.read_waves(folder / trim_sweep.WAVES)
        shifts = trim_sweep.trim_shifts(time, sources, phases, corner.vdd)
    except MeasurementError as error:
        raise charz.BenchError(f"phase_trim: {error}") from None
    return trim_sweep.trim_table(shifts)


def coarser(text, step=MODEL_STEP):
    """The deck with its one transient at the given step limit; a deck without exactly one fails."""
    found = TRAN.findall(text)
    if len(found) != 1:
        raise charz.BenchError(f"the phase trim deck holds {len(found)} transient lines, not one")
    return TRAN.sub(lambda match: f".tran {match[1]} {match[2]} 0 {step * 1e12:g}p uic", text)


def check(table):
    if len(table) != trim_sweep.CODES:
        raise charz.BenchError(f"the trim table has {len(table)} rows, not {trim_sweep.CODES}")
    for expected, row in enumerate(table):
        if len(row) != len(COLUMNS) + 1 or row[0] != expected:
            raise charz.BenchError(f"trim table row {expected} is {row!r}")
        if not all(math.isfinite(value) and abs(value) < LARGEST_SHIFT for value in row[1:]):
            raise charz.BenchError(f"trim table row {expected} holds a shift that is no edge shift")


def write_table(path, table):
    """phase_trim.txt for the model: one line a code, shifts in s."""
    check(table)
    lines = [f"{row[0]} " + " ".join(f"{value:.6e}" for value in row[1:]) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """The rows of a phase_trim.txt; a missing, short or garbled file fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise charz.BenchError(f"cannot read {path}: {error.strerror or error}") from None
    table = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != len(COLUMNS) + 1:
            raise charz.BenchError(f"{path} line {number}: {len(fields)} fields, not {len(COLUMNS) + 1}")
        try:
            table.append((int(fields[0]), *(float(field) for field in fields[1:])))
        except ValueError:
            raise charz.BenchError(f"{path} line {number}: {line.strip()!r} is not a code and six shifts") from None
    check(table)
    return table
