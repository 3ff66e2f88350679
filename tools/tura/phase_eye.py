"""Far-end eye width against bench phase error, on mid phase codes and on the codes the logic finds."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from tura.plot_training import save

REPOSITORY = Path(__file__).resolve().parents[2]
MODEL = REPOSITORY / "build" / "model" / "tb_tura_model"
GENERATOR = "tools/tura/phase_eye.py"
MID_CODE = 64
EYE_BITS = 1016

# Error families, each a direction in (d_I, d_Q, q) in ps per unit of its scale
FAMILIES = {
    "E1 scaled": (4.0, -4.0, 4.0),
    "q alone": (0.0, 0.0, 1.0),
    "d_I alone": (1.0, 0.0, 0.0),
}
SCALES = {
    "E1 scaled": [0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0],
    "q alone": [-8.0, -6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0, 8.0],
    "d_I alone": [-8.0, -6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0, 8.0],
}
COLOURS = {"E1 scaled": "tab:blue", "q alone": "tab:green", "d_I alone": "tab:red"}


class PhaseEyeError(Exception):
    pass


def slot_widths(d_i, d_q, q):
    """The four slot widths in ps for bench phase errors in ps, 40 ps each on ideal phases."""
    return [40 + q, 40 + d_i - q, 40 + q + d_q - d_i, 40 - q - d_q]


def slot_error(d_i, d_q, q):
    """The worst slot's distance from 40 ps, in ps."""
    return max(abs(width - 40) for width in slot_widths(d_i, d_q, q))


def figures_of(text, names):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*", line)
        if match and match[1] in names:
            try:
                figures[match[1]] = float(match[2])
            except ValueError as error:
                raise PhaseEyeError(f"unparsed line {line!r}") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise PhaseEyeError(f"no {', '.join(missing)} in the output")
    return figures


def run_model(binary, params, arguments):
    if not Path(binary).is_file():
        raise PhaseEyeError(f"no model binary at {binary}; run make model")
    if not (Path(params) / "params.txt").is_file():
        raise PhaseEyeError(f"{params} holds no params.txt")
    result = subprocess.run([str(binary), f"+params={params}", "+verilator+quiet", *arguments],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise PhaseEyeError(f"the model stopped (exit {result.returncode}) with {' '.join(arguments)}:\n"
                            f"{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return result.stdout


def model_point(binary, params, errors):
    """Codes that the logic finds on the model with these bench phase errors, and the eye width on
    mid phase codes and on the found ones."""
    d_i, d_q, q = errors
    phases = ["+phases=ideal", f"+d_i_ps={d_i}", f"+d_q_ps={d_q}", f"+q_ps={q}"]
    found = figures_of(run_model(binary, params, ["+mode=bist", *phases]),
                       ("zpu_code", "zpd_code", "preset_pre", "preset_post", "duty_i_code", "duty_q_code",
                        "skew_q_code", "phase_cal_failed"))
    setting = [f"+zpu={found['zpu_code']:.0f}", f"+zpd={found['zpd_code']:.0f}",
               f"+pre={found['preset_pre']:.0f}", f"+post={found['preset_post']:.0f}",
               f"+lane_bits={EYE_BITS}"]
    point = {"d_i_ps": d_i, "d_q_ps": d_q, "q_ps": q, "slot_error_ps": slot_error(d_i, d_q, q),
             "codes": [int(found[f"{name}_code"]) for name in ("duty_i", "duty_q", "skew_q")],
             "phase_cal_failed": int(found["phase_cal_failed"])}
    for label, codes in (("mid", [MID_CODE] * 3), ("found", point["codes"])):
        eye = figures_of(run_model(binary, params, ["+mode=lane", *phases, *setting,
                                                   *(f"+{name}={code}" for name, code in
                                                     zip(("duty_i", "duty_q", "skew_q"), codes))]),
                         ("eye_width_ui", "eye_height_mv", "eye_errors"))
        point[f"width_{label}_ui"] = eye["eye_width_ui"]
        point[f"height_{label}_mv"] = eye["eye_height_mv"]
        point[f"errors_{label}"] = int(eye["eye_errors"])
    return point


def lane_point(label, path):
    """A transistor lane run's bench phase errors, phase codes and eye, read from its log."""
    names = ("phase_d_i_ps", "phase_d_q_ps", "phase_q_ps", "duty_i_code", "duty_q_code", "skew_q_code",
             "bits", "errors", "eye_width_ui", "eye_height_mv")
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise PhaseEyeError(f"lane log {path}: {error}") from error
    figures = figures_of(text, names)
    errors = (figures["phase_d_i_ps"], figures["phase_d_q_ps"], figures["phase_q_ps"])
    codes = [int(figures[f"{name}_code"]) for name in ("duty_i", "duty_q", "skew_q")]
    return {"label": label, "d_i_ps": errors[0], "d_q_ps": errors[1], "q_ps": errors[2],
            "slot_error_ps": slot_error(*errors), "codes": codes, "mid": codes == [MID_CODE] * 3,
            "bits": int(figures["bits"]), "errors": int(figures["errors"]),
            "eye_width_ui": figures["eye_width_ui"], "eye_height_mv": figures["eye_height_mv"]}


def plot(corner, curves, lanes, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    for family, points in curves.items():
        ordered = sorted(points, key=lambda point: point["slot_error_ps"])
        for label, style, name in (("mid", "--", "mid codes"), ("found", "-", "calibrated")):
            # both signs of a single error share one axis, so each sign is its own line
            for sign in (1, -1):
                side = [point for point in ordered
                        if sign * sum(point[key] for key in ("d_i_ps", "d_q_ps", "q_ps")) >= 0]
                if len(side) < 2:
                    continue
                axes.plot([point["slot_error_ps"] for point in side],
                          [point[f"width_{label}_ui"] for point in side], style, color=COLOURS[family],
                          linewidth=1.2, label=f"model, {family}, {name}" if sign == 1 else None)
    for lane in lanes:
        marker = "x" if lane["mid"] else "o"
        axes.plot(lane["slot_error_ps"], lane["eye_width_ui"], marker, color="black", markersize=7,
                  label=f"transistors, {lane['label']}")
    axes.set_xlabel("worst slot error of the bench phases (ps)")
    axes.set_ylabel("far-end eye width (UI)")
    axes.set_title(f"Eye width against phase error at {corner}: dashed mid codes, solid calibrated",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.text(0.99, 0.01, f"model ({EYE_BITS} PRBS7 bits, no noise or jitter) and schematic lane runs, "
                f"generated by {GENERATOR}", ha="right", fontsize=6, color="gray")
    figure.tight_layout()
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tura.phase_eye", description=__doc__)
    parser.add_argument("params", help="the model bench's parameter folder at the corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lane", action="append", default=[], metavar="LABEL=LOG",
                        help="a transistor lane run's command log, with the label it is shown by")
    parser.add_argument("--model", default=str(MODEL))
    parser.add_argument("--image", required=True)
    parser.add_argument("--output", required=True, help="JSON of every point")
    args = parser.parse_args(argv)

    try:
        lanes = []
        for given in args.lane:
            label, sep, path = given.partition("=")
            if not sep or not label or not path:
                raise PhaseEyeError(f"--lane {given!r} is not LABEL=LOG")
            lanes.append(lane_point(label.replace("_", " "), path))
        curves = {family: [model_point(args.model, args.params,
                                       tuple(scale * part for part in FAMILIES[family]))
                           for scale in SCALES[family]]
                  for family in FAMILIES}
    except PhaseEyeError as error:
        print(f"tura.phase_eye: {error}", file=sys.stderr)
        return 1
    plot(args.corner, curves, lanes, Path(args.image))
    Path(args.output).write_text(json.dumps({
        "generated": f"by {GENERATOR} from the model's parameter folder {args.params} and the lane logs "
                     "named in lanes; rebuild it with make phase-eye",
        "corner": args.corner, "eye_bits": EYE_BITS, "model": curves, "lanes": lanes}, indent=1) + "\n")
    for family, points in curves.items():
        worst_mid = min(point["width_mid_ui"] for point in points)
        worst_found = min(point["width_found_ui"] for point in points)
        print(f"{family}: narrowest eye {worst_mid:.3f} UI on mid codes, {worst_found:.3f} UI calibrated")
    for lane in lanes:
        print(f"{lane['label']}: slot error {lane['slot_error_ps']:.1f} ps, codes {lane['codes']}, "
              f"{lane['eye_width_ui']:.3f} UI, {lane['bits']} bits, {lane['errors']} errors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
