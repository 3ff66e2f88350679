"""Calibration trace, preset search and margin scan of the lane model at each corner of a run."""

import argparse
import json
import resource
import subprocess
import sys
from io import BytesIO
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[2]
MODEL = REPOSITORY / "build" / "model" / "tb_tura_model"
GENERATOR = "tools/tura/plot_training.py"
SCAN_BITS = 1016

# Sequencer states of tura_pkg that run a SAR search, and the code each one searches
SEARCHES = {2: ("offset trim", 0), 3: ("pull-down", 1), 4: ("pull-up", 2)}
COLOURS = {2: "tab:blue", 3: "tab:red", 4: "tab:green"}
STATE_ACTIVE = 6


class TrainingError(Exception):
    pass


def parse(text):
    """Figures, trace rows and scan points from the model's scan mode."""
    figures, trace, scan = {}, [], []
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if not sep:
            continue
        try:
            if name == "trace":
                time_ns, state, trim, pull_down, pull_up, compare = value.split()
                trace.append((float(time_ns), int(state), int(trim), int(pull_down), int(pull_up),
                              int(compare)))
            elif name == "scan":
                phase, height = value.split()
                scan.append((float(phase), float(height)))
            else:
                figures[name] = float(value)
        except ValueError as error:
            raise TrainingError(f"unparsed line {line!r}") from error
    for name in ("bringup_ns", "zpu_code", "zpd_code", "trim_code", "preset_pre", "preset_post",
                 "eye_height_mv", "eye_width_ui", "eye_bits", "failures", "noise_mv_rms",
                 "jitter_ps_rms"):
        if name not in figures:
            raise TrainingError(f"the model printed no {name}")
    if figures["failures"] != 0:
        raise TrainingError(f"the model reports {figures['failures']:.0f} failed checks")
    if not trace or not any(row[1] == STATE_ACTIVE for row in trace):
        raise TrainingError("the calibration trace never reaches the active state")
    if len(scan) < 3:
        raise TrainingError("the model printed no margin scan")
    presets = {}
    for name, value in figures.items():
        if name.startswith("eye_height_mv_pre"):
            pre, post = name[len("eye_height_mv_pre"):].split("_post")
            presets[(int(pre), int(post))] = value
    if not presets:
        raise TrainingError("the model printed no preset search")
    return figures, trace, scan, presets


def opening(scan, level):
    """Width in UI of the run of phases around the centre whose inner height exceeds level."""
    centre = min(range(len(scan)), key=lambda index: abs(scan[index][0]))
    if scan[centre][1] <= level:
        return 0.0
    left, right = centre, centre
    while left > 0 and scan[left - 1][1] > level:
        left -= 1
    while right < len(scan) - 1 and scan[right + 1][1] > level:
        right += 1

    def crossing(inside, outside):
        (phase_in, height_in), (phase_out, height_out) = scan[inside], scan[outside]
        return phase_in + (height_in - level) / (height_in - height_out) * (phase_out - phase_in)

    low = crossing(left, left - 1) if left > 0 else scan[0][0]
    high = crossing(right, right + 1) if right < len(scan) - 1 else scan[-1][0]
    return high - low


def run_model(binary, params):
    if not Path(binary).is_file():
        raise TrainingError(f"no model binary at {binary}; run make model")
    if not (Path(params) / "params.txt").is_file():
        raise TrainingError(f"{params} holds no params.txt")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([str(binary), f"+params={params}", "+mode=scan", f"+lane_bits={SCAN_BITS}",
                             "+verilator+quiet"], capture_output=True, text=True, timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise TrainingError(f"the model stopped (exit {result.returncode}):\n{result.stdout[-2000:]}"
                            f"{result.stderr[-2000:]}")
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result.stdout, seconds


def summary(corner, figures, trace, scan, presets, seconds):
    return {
        "corner": corner,
        "bringup_ns": figures["bringup_ns"],
        "zpu_code": int(figures["zpu_code"]),
        "zpd_code": int(figures["zpd_code"]),
        "trim_code": int(figures["trim_code"]),
        "preset_pre": int(figures["preset_pre"]),
        "preset_post": int(figures["preset_post"]),
        "presets_searched": len(presets),
        "eye_height_mv": figures["eye_height_mv"],
        "eye_width_ui": figures["eye_width_ui"],
        "eye_bits": int(figures["eye_bits"]),
        "width_at_50mv_ui": round(opening(scan, 50.0), 4),
        "noise_mv_rms": figures["noise_mv_rms"],
        "jitter_ps_rms": figures["jitter_ps_rms"],
        "word_clocks_traced": len(trace),
        "cpu_s": round(seconds, 2),
    }


def save(figure, path):
    # a 64-colour palette keeps the committed plot small
    from PIL import Image
    import matplotlib.pyplot as plt
    buffer = BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def plot_training(corner, figures, trace, presets, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.patches
    import matplotlib.pyplot as plt

    figure, (codes, search) = plt.subplots(1, 2, figsize=(9.0, 3.6), dpi=90,
                                           gridspec_kw={"width_ratios": [1.6, 1]})
    for state, (label, column) in SEARCHES.items():
        points = [(row[0], row[2 + column]) for row in trace if row[1] == state]
        if points:
            codes.step([point[0] for point in points], [point[1] for point in points], where="post",
                       label=label, color=COLOURS[state])
    codes.set_xlabel("model time (ns)")
    codes.set_ylabel("trial code")
    codes.set_title(f"SAR searches at {corner}: trim {figures['trim_code']:.0f}, "
                    f"zpd {figures['zpd_code']:.0f}, zpu {figures['zpu_code']:.0f}", fontsize=9)
    codes.legend(fontsize=7, loc="lower right")
    codes.grid(True, linewidth=0.3)

    pres = sorted({key[0] for key in presets})
    posts = sorted({key[1] for key in presets})
    grid = [[presets.get((pre, post), float("nan")) for post in posts] for pre in pres]
    image = search.imshow(grid, origin="lower", cmap="viridis", aspect="auto")
    middle = (min(presets.values()) + max(presets.values())) / 2
    for (pre, post), height in presets.items():
        chosen = pre == figures["preset_pre"] and post == figures["preset_post"]
        search.text(posts.index(post), pres.index(pre), f"{height:.0f}", ha="center", va="center",
                    fontsize=7, color="black" if height > middle else "white",
                    fontweight="bold" if chosen else "normal")
        if chosen:
            search.add_patch(matplotlib.patches.Rectangle((posts.index(post) - 0.5, pres.index(pre) - 0.5),
                                                          1, 1, fill=False, edgecolor="red", linewidth=2))
    search.set_xticks(range(len(posts)), [str(post) for post in posts])
    search.set_yticks(range(len(pres)), [str(pre) for pre in pres])
    search.set_xlabel("post-cursor cells")
    search.set_ylabel("pre-cursor cells")
    search.set_title("Preset search, far-end eye height (mV)", fontsize=9)
    figure.colorbar(image, ax=search, fraction=0.05)
    figure.text(0.99, 0.01, f"real-number model, generated by {GENERATOR}", ha="right", fontsize=6,
                color="gray")
    figure.tight_layout()
    save(figure, path)


def plot_scan(scans, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    for corner, scan in scans.items():
        axes.plot([point[0] for point in scan], [point[1] for point in scan], label=corner)
    axes.axhline(0, color="black", linewidth=0.8)
    axes.axhline(50, color="tab:red", linewidth=0.8, linestyle="--", label="50 mV")
    axes.set_ylim(bottom=-50)
    axes.set_xlim(-0.75, 0.75)
    axes.set_xlabel("sampling phase from eye centre (UI)")
    axes.set_ylabel("inner eye height (mV)")
    axes.set_title(f"Margin scan on the trained preset, {SCAN_BITS} PRBS7 bits, "
                   "model estimate without noise or jitter", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.text(0.99, 0.01, f"real-number model, generated by {GENERATOR}", ha="right", fontsize=6,
                color="gray")
    figure.tight_layout()
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tura.plot_training", description=__doc__)
    parser.add_argument("spec", help="spec folder of a whole run, e.g. build/signoff/tura/spec")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--trace-corner", default="tt")
    parser.add_argument("--model", default=str(MODEL))
    parser.add_argument("--images", required=True, help="folder for training.png and margin_scan.png")
    parser.add_argument("--output", required=True, help="summary JSON")
    args = parser.parse_args(argv)

    results, scans = [], {}
    try:
        for corner in args.corners.split(","):
            text, seconds = run_model(args.model, Path(args.spec) / "model" / corner / "params")
            figures, trace, scan, presets = parse(text)
            results.append(summary(corner, figures, trace, scan, presets, seconds))
            scans[corner] = scan
            if corner == args.trace_corner:
                Path(args.images).mkdir(parents=True, exist_ok=True)
                plot_training(corner, figures, trace, presets, Path(args.images) / "training.png")
        if args.trace_corner not in scans:
            raise TrainingError(f"no run at {args.trace_corner} to trace")
    except TrainingError as error:
        print(f"tura.plot_training: {error}", file=sys.stderr)
        return 1
    plot_scan(scans, Path(args.images) / "margin_scan.png")
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps({
        "generated": f"by {GENERATOR} from the model bench's parameter folders of a whole run; "
                     "rebuild it with make record",
        "scan_bits": SCAN_BITS,
        "corners": results,
    }, indent=1) + "\n")
    for result in results:
        print(f"{result['corner']}: preset {result['preset_pre']}/{result['preset_post']}, "
              f"{result['eye_height_mv']:.1f} mV, {result['width_at_50mv_ui']:.3f} UI above 50 mV, "
              f"cpu_s = {result['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
