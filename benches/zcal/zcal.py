#!/usr/bin/env python3
"""zcal bench: calibration on transistors over fixed mismatch seeds, then Zout of the driver cells."""

import math
import os
import random
import re
import resource
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
for folder in ("tools", "benches/model", "benches/blocks"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import charz  # noqa: E402
from comparator_mismatch import threshold_shifts  # noqa: E402
from tura import workers  # noqa: E402

DECK = HERE / "zcal.sp"
ZOUT_DECK = HERE / "zout.sp"
LIBRARY = ROOT / "build" / "cosim" / "tura_zcal_cosim.so"
SEEDS = range(1, 9)

# The replica draws use their own stream, so each seed's comparator offsets are those of the
# comparator mismatch bench for the same seed.
REPLICA_SEED_OFFSET = 100

# Instances that carry mismatch, with the pullup parameter each one is built with
MISMATCH = [("xcmp", "comparator_strongarm", None),
            ("xpd", "replica_leg", 0),
            ("xpdc", "replica_leg", 0),
            ("xpu", "replica_leg", 1)]

# The logic runs at twice the word rate, so the comparator fires every 1280 ps with 640 ps high,
# as in the comparator bench. Seed 1 at tt at the true word rate gave the same codes.
WORD = 640e-12
RESET_RELEASE = 115e-12 + WORD / 2 + 2 * WORD
WORDS = 90
STOP = RESET_RELEASE + WORDS * WORD

# A 1 ps step limit gave the same codes on seed 1 at tt.
MAX_STEP = 5e-12

# A seed whose time step collapses under MAX_STEP is run again from the start at this limit. Seed 5
# at ff with the replica's code bits crossed stopped at 11.06 ns under 5 ps and finished at 2 ps.
FINE_STEP = 2e-12
COLLAPSED = "Timestep too small"

# Driver run: the pad currents must have moved less than SETTLED_FRACTION over the last SETTLE_CHECK
ZOUT_OPERATING_POINT = "optran 0 0 0 5p 1n 0"
ZOUT_STOP = 2e-9
SETTLE_CHECK = 500e-12
SETTLED_FRACTION = 1e-3

CODE_TOP = 127
TRIM_TOP = 127
ZOUT_TARGET = 50.0
DONE_MARK = "zcal_seed_finished"
ZOUT_DONE_MARK = "zout_finished"
MISMATCH_MARK = "* mismatch, added here by the zcal bench"
CODES_MARK = "* codes, added here by the zcal bench"
ANALYSIS_MARK = "* analysis, added here by the zcal bench"
LEVEL_NODES = [f"{lines}{bit}" for lines in ("trim", "pd", "pu") for bit in range(7)]
LOGIC_VALUES = ["logic_done", "logic_failed", "logic_timeout", "logic_trim", "logic_zpd", "logic_zpu"]


class ZcalError(RuntimeError):
    """A seed whose run or log cannot give figures."""


class CalibrationFailed(RuntimeError):
    """A seed whose calibration failed or ended a search at an end of its range."""


@dataclass
class SeedResult:
    seed: int
    trim: int
    zpd: int
    zpu: int
    zout_pu: float
    zout_pd: float
    step: float = MAX_STEP


def devices(netlist_text, subckt, pullup=None):
    """(instance, fins) of every transistor of one subcircuit, following its .if on pullup."""
    found = []
    inside = False
    branches = []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
            branches = []
            continue
        if not inside:
            continue
        if keyword == ".ends":
            break
        if keyword == ".if":
            condition = re.fullmatch(r"\.if\s*\(\s*pullup\s*==\s*([01])\s*\)", line.split("$")[0].strip(), re.I)
            if not condition or pullup is None:
                raise ZcalError(f"{subckt}: cannot follow '{line.strip()}'")
            branches.append(int(condition[1]) == pullup)
        elif keyword == ".else":
            if not branches:
                raise ZcalError(f"{subckt}: .else without .if")
            branches[-1] = not branches[-1]
        elif keyword == ".endif":
            if not branches:
                raise ZcalError(f"{subckt}: .endif without .if")
            branches.pop()
        elif keyword.startswith("n") and all(branches):
            fins = re.search(r"\bnfin=(\d+)", line)
            if not fins:
                raise ZcalError(f"no fin count on {words[0]} in {subckt}")
            found.append((keyword, int(fins.group(1))))
    if not found:
        raise ZcalError(f"no {subckt} devices in the netlist")
    return found


def netlist_text(corner):
    return "\n".join(path.read_text(errors="replace") for path in corner._netlist_files())


def mismatch_lines(seed, text, sigma):
    """alter lines that set delvtrand on every device of the replica legs and the comparator."""
    lines = []
    replica_draw = random.Random(seed + REPLICA_SEED_OFFSET)
    for instance, subckt, pullup in MISMATCH:
        device_list = devices(text, subckt, pullup)
        if subckt == "comparator_strongarm":
            shifts = threshold_shifts(seed, device_list, sigma)
        else:
            shifts = [(name, replica_draw.gauss(0.0, sigma / math.sqrt(fins))) for name, fins in device_list]
        lines += [f"alter @n.{instance}.{name}[delvtrand] = {shift:.6e}" for name, shift in shifts]
    return lines


def seed_deck(corner, seed, text, sigma, max_step=MAX_STEP, word=WORD):
    stop = word / WORD * STOP
    deck = charz.prepare(DECK, corner, {"word": word, "reset_release": word / WORD * RESET_RELEASE})
    deck = charz.insert(deck, MISMATCH_MARK, "\n".join(mismatch_lines(seed, text, sigma)))
    return charz.insert(deck, ANALYSIS_MARK, f"tran 1p {stop:.6g} 0 {max_step:g}"), stop


def zout_deck(corner, zpu, zpd):
    deck = charz.prepare(ZOUT_DECK, corner)
    sources = [f"v{leg}{bit} {leg}{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}"
               for leg, code in (("zpu", zpu), ("zpd", zpd)) for bit in range(7)]
    deck = charz.insert(deck, CODES_MARK, "\n".join(sources))
    analysis = [ZOUT_OPERATING_POINT, f"tran 1p {ZOUT_STOP:g} 0 5p",
                f"let early_time = {ZOUT_STOP - SETTLE_CHECK:g}"]
    return charz.insert(deck, ANALYSIS_MARK, "\n".join(analysis))


def logic_level(name, volts, supply):
    """A logic line read at the end of the run: 0 or 1, and never a level between the rails."""
    if volts < 0.1 * supply:
        return 0
    if volts > 0.9 * supply:
        return 1
    raise ZcalError(f"{name} sits at {volts:.3f} V, between the rails")


def code_of(levels, prefix, supply):
    return sum(logic_level(f"{prefix}{bit}", levels[f"{prefix}{bit}"], supply) << bit for bit in range(7))


def leg_ohm(supply, current):
    """Zout of one side at the link point: a quarter of the supply across the legs of all 16 cells."""
    if not (math.isfinite(current) and current > 0):
        raise ZcalError(f"the leg carries {current:g} A, which gives no impedance")
    return 0.25 * supply / current


def log_values(log_text, prefix, wanted, done_mark):
    """prefix_name = number lines of a run's log; every wanted name must be there and finite."""
    if done_mark not in log_text:
        raise ZcalError("the run did not finish")
    values = {}
    for line in log_text.splitlines():
        match = re.match(rf"^{prefix}_(\w+) = (\S+)\s*$", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise ZcalError(f"{prefix}_{match[1]} printed as {match[2]!r}") from None
    missing = [name for name in wanted if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ZcalError(f"no {', '.join(f'{prefix}_{name}' for name in missing)} in the log")
    return values


def check_supply(supply):
    if not 0.5 < supply < 1.0:
        raise ZcalError(f"supply read as {supply:g} V")


def read_codes(log_text, stop=STOP):
    """(trim, zpd, zpu) that the logic stored, read on the replica and trim lines at the end of the
    run and checked against the outcome that the logic printed. A failed calibration, or a search
    that ended at an end of its range, raises CalibrationFailed."""
    values = log_values(log_text, "zcal", ["end_time", "supply", *LOGIC_VALUES]
                        + [f"level_{node}" for node in LEVEL_NODES], DONE_MARK)
    if values["end_time"] < stop * (1 - 1e-6):
        raise ZcalError(f"the transient stopped at {values['end_time']:.4g} s, before {stop:.4g} s")
    supply = values["supply"]
    check_supply(supply)
    levels = {node: values[f"level_{node}"] for node in LEVEL_NODES}
    trim = code_of(levels, "trim", supply)
    zpd = code_of(levels, "pd", supply)
    zpu = code_of(levels, "pu", supply)
    logic = {name: values[f"logic_{name}"] for name in ("done", "failed", "timeout", "trim", "zpd", "zpu")}
    if logic["failed"] or logic["timeout"] or not logic["done"]:
        raise CalibrationFailed(f"the logic reports calibration failed (done {logic['done']:g}, failed "
                                f"{logic['failed']:g}, time-out {logic['timeout']:g})")
    if (logic["trim"], logic["zpd"], logic["zpu"]) != (trim, zpd, zpu):
        raise ZcalError(f"the lines carry trim {trim}, zpd {zpd}, zpu {zpu}, but the logic stored trim "
                        f"{logic['trim']:g}, zpd {logic['zpd']:g}, zpu {logic['zpu']:g}")
    if trim in (0, TRIM_TOP):
        raise CalibrationFailed(f"the trim search ended at code {trim}, an end of its range")
    for name, code in (("zpd", zpd), ("zpu", zpu)):
        if code <= 1 or code >= CODE_TOP - 1:
            raise CalibrationFailed(f"the {name} search ended at code {code}, within one code of an end")
    return trim, zpd, zpu


def read_zout(log_text):
    """(pull-up, pull-down) Zout of the driver run, each read once settled."""
    values = log_values(log_text, "zout", ["end_time", "supply", "current_pu", "current_pd",
                                           "current_pu_early", "current_pd_early"], ZOUT_DONE_MARK)
    if values["end_time"] < ZOUT_STOP * (1 - 1e-6):
        raise ZcalError(f"the driver run stopped at {values['end_time']:.4g} s, before {ZOUT_STOP:.4g} s")
    check_supply(values["supply"])
    for leg in ("pu", "pd"):
        late, early = values[f"current_{leg}"], values[f"current_{leg}_early"]
        if not (late > 0 and abs(early / late - 1) < SETTLED_FRACTION):
            raise ZcalError(f"the {leg} pad current moved from {early:.6g} to {late:.6g} A "
                            f"over the last {SETTLE_CHECK * 1e12:.0f} ps")
    return leg_ohm(values["supply"], values["current_pu"]), leg_ohm(values["supply"], values["current_pd"])


def farthest(values, target=ZOUT_TARGET):
    """The value farthest from the target, the first of equals."""
    if not values:
        raise ZcalError("no impedance to judge")
    return max(values, key=lambda value: abs(value - target))


def summary(results, failures):
    """Figure lines over the seeds. Both legs of every seed are printed under zout_ohm, and a seed
    whose calibration failed prints a zout_ohm of 0, so that the row fails."""
    lines = ["seed  trim  zpd  zpu  zout_pu_ohm  zout_pd_ohm  step_limit_ps"]
    for result in results:
        lines.append(f"{result.seed:4d}  {result.trim:4d}  {result.zpd:3d}  {result.zpu:3d}  "
                     f"{result.zout_pu:11.3f}  {result.zout_pd:11.3f}  {result.step * 1e12:13g}")
    for seed, reason in failures:
        lines.append(f"{seed:4d}  failed: {reason}")
    for result in results:
        lines.append(f"zout_ohm = {result.zout_pu:.3f}")
        lines.append(f"zout_ohm = {result.zout_pd:.3f}")
    for _ in failures:
        lines.append("zout_ohm = 0")
    legs = [value for result in results for value in (result.zout_pu, result.zout_pd)]
    if legs:
        lines.append(f"zout_worst_ohm = {farthest(legs):.3f}")
    lines.append(f"seeds = {len(results)}")
    return lines


class ZoutRuns:
    """Zout of each pair of codes, simulated once however many seeds find it. A run that fails is
    not kept, so the next seed with the same codes tries again."""

    def __init__(self, corner):
        self.corner = corner
        self.measured = {}
        self.locks = {}
        self.guard = threading.Lock()

    def get(self, zpu, zpd):
        with self.guard:
            lock = self.locks.setdefault((zpu, zpd), threading.Lock())
        with lock:
            if (zpu, zpd) not in self.measured:
                _, _, log_text = charz.run_deck(self.corner, f"zout_pu{zpu}_pd{zpd}",
                                                zout_deck(self.corner, zpu, zpd), ZOUT_DONE_MARK)
                self.measured[zpu, zpd] = read_zout(log_text)
            return self.measured[zpu, zpd]


def run_seed(corner, seed, text, sigma, max_step, word, zout_runs):
    """Calibrate one seed in its own folder, then read Zout on the codes it found."""
    name = f"seed{seed}"
    try:
        log_text, stop = calibrate(corner, name, seed, text, sigma, max_step, word)
    except charz.BenchError as error:
        if COLLAPSED not in str(error) or max_step <= FINE_STEP:
            raise
        name, max_step = f"seed{seed}_fine", FINE_STEP
        log_text, stop = calibrate(corner, name, seed, text, sigma, max_step, word)
    trim, zpd, zpu = read_codes(log_text, stop)
    return SeedResult(seed, trim, zpd, zpu, *zout_runs.get(zpu, zpd), max_step)


def calibrate(corner, name, seed, text, sigma, max_step, word):
    deck, stop = seed_deck(corner, seed, text, sigma, max_step, word)
    run = corner.folder / name
    run.mkdir(parents=True, exist_ok=True)
    link = run / LIBRARY.name
    link.unlink(missing_ok=True)
    link.symlink_to(LIBRARY)
    _, _, log_text = charz.run_deck(corner, name, deck, DONE_MARK)
    return log_text, stop


def main():
    try:
        corner = charz.Corner.from_environment()
        sigma = float(os.environ["SIGNOFF_VT_SIGMA"])
    except (charz.BenchError, KeyError, ValueError) as error:
        print(f"zcal: corner setting missing or unreadable: {error}", file=sys.stderr)
        return 1
    if not LIBRARY.is_file():
        print(f"zcal: no cosimulation library at {LIBRARY} (make cosim)", file=sys.stderr)
        return 1
    only = os.environ.get("TURA_ZCAL_SEEDS")
    seeds = [int(seed) for seed in only.split(",")] if only else list(SEEDS)
    max_step = float(os.environ.get("TURA_ZCAL_MAX_STEP", MAX_STEP))
    word = float(os.environ.get("TURA_ZCAL_WORD", WORD))
    try:
        workers.count()
    except workers.WorkerError as error:
        print(f"zcal: {error}", file=sys.stderr)
        return 1

    print(f"zcal at {corner.name}: vt_sigma {sigma * 1e3:.1f} mV, drawn per device as vt_sigma/sqrt(fins); "
          "Zout is a quarter of the supply over the pad current of 16 cells (schematic)")
    print(f"vt_sigma_mv = {sigma * 1e3:.2f}")
    text = netlist_text(corner)
    zout_runs = ZoutRuns(corner)
    with workers.Pool() as pool:
        futures = [pool.submit(run_seed, corner, seed, text, sigma, max_step, word, zout_runs)
                   for seed in seeds]
    results, failures, broken = [], [], False
    for seed, future in zip(seeds, futures):
        try:
            results.append(future.result())
        except CalibrationFailed as error:
            failures.append((seed, str(error)))
        except (charz.BenchError, ZcalError) as error:
            failures.append((seed, str(error)))
            broken = True
            print(f"zcal: seed {seed}: {error}", file=sys.stderr)

    for line in summary(results, failures):
        print(line)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
