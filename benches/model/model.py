#!/usr/bin/env python3
"""Model bench: characterise the blocks at the corner, then run the logic on the model."""

import math
import re
import resource
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import charz  # noqa: E402

MODEL_BINARY = charz.ROOT / "build/model/tb_tura_model"

# Rref sweep at the extreme corners, over one pull-down code step either side of the bench's Rref
SWEEP_CORNERS = ("ss", "ff")
SWEEP_POINTS = 33

# Bench phase error sets of the model (+phases=), and the phase codes in the logic's order
PHASE_SETS = ("e1", "ideal")
PHASE_CODES = ("duty_i", "duty_q", "skew_q")

PHASE_CASE_LINE = re.compile(r"^phase case (\w+): duty_i (\d+), duty_q (\d+), skew_q (\d+), trim (\d+), "
                             r"failed ([01]), slot residuals( -?\d+\.\d+){4} ps$")


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def run_model(folder, arguments, name):
    """Run the model binary on a parameter folder and return its log text."""
    if not MODEL_BINARY.is_file():
        raise charz.BenchError(f"no model binary at {MODEL_BINARY}; run make model")
    log = Path(folder).parent / f"{name}.log"
    command = [str(MODEL_BINARY), f"+params={folder}", *arguments, "+verilator+quiet"]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "%Error" in text or "$fatal" in text.lower():
        raise charz.BenchError(f"the model failed ({name}, exit {result.returncode}); see {log}")
    return text


def need(figures, names, where):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise charz.BenchError(f"{where} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def phase_arguments(phases):
    """Model arguments for a bench phase error set: E1, which the model takes unless told, or ideal."""
    if phases not in PHASE_SETS:
        raise charz.BenchError(f"no bench phase error set {phases!r}; the sets are {', '.join(PHASE_SETS)}")
    return [] if phases == "e1" else [f"+phases={phases}"]


def train(folder, phases="e1"):
    """Cold bring-up, training and wake on the model with the bench phases at `phases`: codes, phase
    codes, preset, impedances and times."""
    arguments = ["+mode=wake", *phase_arguments(phases)]
    name = "model_train" if phases == "e1" else f"model_train_{phases}"
    figures = charz.figures_of(run_model(folder, arguments, name))
    need(figures, ["cal_failed", "zpu_code", "zpd_code", "trim_code", "zout_pu_ohm", "zout_pd_ohm",
                   "preset_pre", "preset_post", "wake_ns", "bringup_ns", "duty_i_code", "duty_q_code",
                   "skew_q_code", "pd_trim_code", "phase_cal_failed"], "the model's training")
    return figures


def eye(folder, zpu, zpd, pre, post, bits, codes, phases="e1"):
    """The model's far-end PRBS7 eye on given trim codes, preset and phase codes (duty_i, duty_q,
    skew_q), with the bench phases at the error set `phases`."""
    if len(codes) != len(PHASE_CODES):
        raise charz.BenchError(f"phase codes {codes!r} are not {', '.join(PHASE_CODES)}")
    arguments = ["+mode=lane", f"+zpu={zpu}", f"+zpd={zpd}", f"+pre={pre}", f"+post={post}",
                 f"+lane_bits={bits}", *phase_arguments(phases)]
    arguments += [f"+{name}={int(code)}" for name, code in zip(PHASE_CODES, codes)]
    figures = charz.figures_of(run_model(folder, arguments, "model_eye"))
    need(figures, ["eye_height_mv", "eye_width_ui"], "the model's eye run")
    return figures


def sweep_rref(folder):
    """Cold calibrations on the model over a fine sweep of Rref: list of (rref, zout_pu, zout_pd, failed)."""
    text = run_model(folder, ["+mode=rref_sweep", f"+sweep_points={SWEEP_POINTS}"], "model_rref_sweep")
    columns = [charz.values_of(text, name) for name in ("rref_ohm", "zout_pu_ohm", "zout_pd_ohm",
                                                         "cal_failed")]
    if any(len(column) != SWEEP_POINTS for column in columns):
        raise charz.BenchError(f"the Rref sweep printed {[len(column) for column in columns]} values, "
                               f"not {SWEEP_POINTS} of each")
    return list(zip(*columns))


def phase_cases(folder):
    """The logic's phase calibration on the model over its cases: (case lines, worst slot error in
    ps, case count). Every case line must read in full, and there must be one for each case."""
    text = run_model(folder, ["+mode=phase_cases"], "model_phase_cases")
    lines = [line for line in text.splitlines() if line.startswith("phase case ")]
    garbled = [line for line in lines if not PHASE_CASE_LINE.match(line)]
    if garbled:
        raise charz.BenchError(f"the phase cases printed an unreadable line: {garbled[0]!r}")
    figures = charz.figures_of(text)
    worst, count = need(figures, ["phase_slot_error_ps", "phase_cases"], "the model's phase cases")
    if count != len(lines) or count < 1:
        raise charz.BenchError(f"the phase cases counted {count:g} cases and printed {len(lines)}")
    return lines, worst, int(count)


def model_step(corner, rows=True, phases="e1"):
    """Characterise, write the folder and train on the model with the bench phases at `phases`.
    Returns (result, folder, training)."""
    phase_arguments(phases)
    result = charz.characterise(corner, rows)
    folder = charz.write_folder(corner.folder / "params", result, corner.name)
    return result, folder, train(folder, phases)


def found_code_margin(corner, training, mid_code_margin):
    """timing_margin at the phase codes that the logic found on E1, and the worse of it and the margin
    at mid code: (found codes, margin there, margin figures there, worse margin). At mid code the run
    would repeat the one that gave `mid_code_margin`, so it is not made again."""
    codes = tuple(int(training[f"{name}_code"]) for name in PHASE_CODES)
    if codes == charz.MID_CODES:
        return codes, mid_code_margin, {}, mid_code_margin
    tree = charz.run_latch_tree(corner, codes, "latch_tree_codes")
    margins = {f"codes_{name}": value for name, value in tree.items()
               if name.startswith("margin_") and math.isfinite(value)}
    return codes, tree["timing_margin_ps"], margins, min(tree["timing_margin_ps"], mid_code_margin)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def print_characterisation(result):
    for text in result.standins:
        print(f"stand-in: {text}")
    for text in result.notes:
        print(f"note: {text}")
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")


def print_training(training):
    print("Codes and preset found by the logic on the model, with the parameters above.")
    print(f"cal_failed = {int(training['cal_failed'])}")
    print(f"zpu_code = {int(training['zpu_code'])}")
    print(f"zpd_code = {int(training['zpd_code'])}")
    print(f"trim_code = {int(training['trim_code'])}")
    print(f"preset_pre_cells = {int(training['preset_pre'])}")
    print(f"preset_post_cells = {int(training['preset_post'])}")
    print(f"zout_pu_ohm = {training['zout_pu_ohm']:.3f}")
    print(f"zout_pd_ohm = {training['zout_pd_ohm']:.3f}")
    print(f"zout_ohm = {training['zout_pu_ohm']:.3f}")
    print(f"zout_ohm = {training['zout_pd_ohm']:.3f}")
    print(f"duty_i_code = {int(training['duty_i_code'])}")
    print(f"duty_q_code = {int(training['duty_q_code'])}")
    print(f"skew_q_code = {int(training['skew_q_code'])}")
    print(f"pd_trim_code = {int(training['pd_trim_code'])}")
    print(f"phase_cal_failed = {int(training['phase_cal_failed'])}")
    print(f"wake_ns = {training['wake_ns']:.2f}")
    print(f"bringup_ns = {training['bringup_ns']:.2f}")


def main():
    try:
        corner = charz.Corner.from_environment()
        corner.folder.mkdir(parents=True, exist_ok=True)
        result = charz.characterise(corner)
        print_characterisation(result)
        folder = charz.write_folder(corner.folder / "params", result, corner.name)
        print(f"Parameter folder: {folder}")
        training = train(folder)
        print("Bench phases at E1 (d_I +4 ps, d_Q -4 ps, q +4 ps).")
        print_training(training)
        mid_code_margin = result.figures["timing_margin_mid_code_ps"]
        codes, found_margin, margins, worse = found_code_margin(corner, training, mid_code_margin)
        print(f"Latch-tree deck on E1 at the phase codes {', '.join(map(str, codes))} (schematic), "
              "against timing_margin_mid_code_ps above:")
        for name, value in margins.items():
            print(f"{name} = {value:.6g}")
        print(f"timing_margin_found_codes_ps = {found_margin:.6g}")
        print(f"timing_margin_ps = {worse:.6g}")
        lines, worst, count = phase_cases(folder)
        print("Phase calibration of the logic on the model, one case a line (model):")
        for line in lines:
            print(f"note: {line}")
        print(f"phase_slot_error_ps = {worst:.3f}")
        print(f"phase_cases = {count}")
        if corner.name in SWEEP_CORNERS:
            print("Rref swept over one pull-down code step each side, a cold calibration at each (model):")
            for rref, zout_pu, zout_pd, failed in sweep_rref(folder):
                print(f"note: Rref {rref:.2f} ohm gives pull-up {zout_pu:.3f} ohm, pull-down "
                      f"{zout_pd:.3f} ohm{', calibration failed' if failed else ''}")
                print(f"zout_ohm = {zout_pu:.3f}")
                print(f"zout_ohm = {zout_pd:.3f}")
    except (charz.BenchError, charz.MeasurementError) as error:
        print(f"cpu_s = {cpu_seconds():.1f}")
        fail(str(error))
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
