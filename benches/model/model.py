#!/usr/bin/env python3
"""Model bench: characterise the blocks at the corner, then run the logic on the model."""

import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import charz  # noqa: E402
import measure  # noqa: E402

MODEL_BINARY = charz.ROOT / "build/model/tura_model"

# Rref sweep at the extreme corners: two pull-down code steps either side of the typed-in value
SWEEP_CORNERS = ("ss", "ff")
SWEEP_STEPS = 2
SWEEP_POINTS_PER_STEP = 8


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def run_model(folder, arguments, name):
    """Run the model binary on a parameter folder and return its name = value figures."""
    if not MODEL_BINARY.is_file():
        raise charz.BenchError(f"no model binary at {MODEL_BINARY}; run make model")
    log = Path(folder).parent / f"{name}.log"
    command = [str(MODEL_BINARY), f"+params={folder}", *arguments]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "%Error" in text or "$fatal" in text.lower():
        raise charz.BenchError(f"the model failed ({name}, exit {result.returncode}); see {log}")
    return charz.figures_of(text)


def need(figures, names, where):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise charz.BenchError(f"{where} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def train(folder):
    """Cold bring-up, training and wake on the model: codes, preset, impedances and times."""
    figures = run_model(folder, ["+mode=train"], "model_train")
    need(figures, ["cal_failed", "zpu_code", "zpd_code", "trim_code", "zout_pu_ohm", "zout_pd_ohm",
                   "preset_pre", "preset_post", "wake_ns", "bringup_ns"], "the model's training")
    return figures


def eye(folder, zpu, zpd, pre, post, bits):
    """The model's far-end PRBS7 eye on given codes and preset."""
    figures = run_model(folder, ["+mode=eye", f"+zpu={zpu}", f"+zpd={zpd}", f"+pre={pre}",
                                 f"+post={post}", f"+bits={bits}"], "model_eye")
    need(figures, ["eye_height_mv", "eye_width_ui"], "the model's eye run")
    return figures


def rref_points(result):
    """Rref values over two pull-down code steps either side of the bench's own Rref."""
    cal = result.legs["pd"][0]
    centre = measure.fractional_code(cal, charz.RREF_OHM)
    count = 2 * SWEEP_STEPS * SWEEP_POINTS_PER_STEP + 1
    low = max(centre - SWEEP_STEPS, 0.0)
    high = min(centre + SWEEP_STEPS, measure.CODES - 1.0)
    return [measure.at_code(cal, low + (high - low) * index / (count - 1)) for index in range(count)]


def sweep_rref(folder, result):
    """Calibrate on the model at each Rref of the sweep: list of (rref, zout_pu, zout_pd, failed)."""
    points = []
    for index, rref in enumerate(rref_points(result)):
        variant = folder.parent / f"params_rref{index}"
        if variant.exists():
            shutil.rmtree(variant)
        shutil.copytree(folder, variant)
        text = (variant / "params.txt").read_text().splitlines()
        text = [f"rref {rref:.8g}" if line.split()[:1] == ["rref"] else line for line in text]
        (variant / "params.txt").write_text("\n".join(text) + "\n")
        figures = run_model(variant, ["+mode=calibrate"], f"model_rref{index}")
        failed, zout_pu, zout_pd = need(figures, ["cal_failed", "zout_pu_ohm", "zout_pd_ohm"],
                                        "the model's calibration")
        points.append((rref, zout_pu, zout_pd, failed))
    return points


def model_step(corner, timing=True):
    """Characterise, write the folder and train on the model. Returns (result, folder, training)."""
    result = charz.characterise(corner, timing)
    folder = charz.write_folder(corner.folder / "params", result, corner.name)
    return result, folder, train(folder)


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
        print_training(training)
        if corner.name in SWEEP_CORNERS:
            print("Rref sweep over two pull-down code steps each side (model, calibration only):")
            for rref, zout_pu, zout_pd, failed in sweep_rref(folder, result):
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
