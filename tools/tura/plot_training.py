"""Calibration trace, phase searches, preset search and margin scan of the lane model at each corner of a run."""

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

# Phase calibration: the detector select of each search, in the order the searches run
PHASE_SEARCHES = {3: ("detector trim", 0), 0: ("duty_i", 1), 1: ("duty_q", 2), 2: ("skew_q", 3)}
PHASE_COLOURS = {3: "tab:blue", 0: "tab:red", 1: "tab:orange", 2: "tab:green"}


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
            if name == "phase_trace":
                continue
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
    for name in ("bringup_ns", "zpu_code", "zpd_code", "trim_code", "duty_i_code", "duty_q_code",
                 "skew_q_code", "pd_trim_code", "preset_pre", "preset_post",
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


def parse_phase(text):
    """Rows (time_ns, select, window, comparator clock, trim, duty_i, duty_q, skew_q, decision) of the
    phase calibration, one a word clock."""
    rows = []
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if name != "phase_trace":
            continue
        fields = value.split()
        try:
            if len(fields) != 9:
                raise ValueError
            row = (float(fields[0]), *(int(field) for field in fields[1:]))
        except ValueError as error:
            raise TrainingError(f"unparsed line {line!r}") from error
        if row[1] not in PHASE_SEARCHES or any(not 0 <= code <= 127 for code in row[4:8]):
            raise TrainingError(f"phase trace row out of range: {line!r}")
        rows.append(row)
    if not rows:
        raise TrainingError("the model printed no phase calibration trace")
    return rows


def phase_decisions(rows):
    """(time_ns, select, trial code, decision) of every decision: the word clocks whose comparator
    clock is high, with the trial code of that select's search."""
    return [(row[0], row[1], row[4 + PHASE_SEARCHES[row[1]][1]], row[8]) for row in rows if row[3]]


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


def summary(corner, figures, trace, scan, presets, seconds, phase_rows=()):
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
        "duty_i_code": int(figures["duty_i_code"]),
        "duty_q_code": int(figures["duty_q_code"]),
        "skew_q_code": int(figures["skew_q_code"]),
        "pd_trim_code": int(figures["pd_trim_code"]),
        "phase_word_clocks": len(phase_rows),
        "phase_decisions": len(phase_decisions(phase_rows)),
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


def plot_phase_searches(corner, figures, rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.2, 3.6), dpi=90)
    # one line for each unbroken run of word clocks on a select; the rest select also follows the
    # last search
    runs = []
    for row in rows:
        if runs and runs[-1][0] == row[1]:
            runs[-1][1].append(row)
        else:
            runs.append((row[1], [row]))
    labelled = set()
    for select, run in runs:
        label, column = PHASE_SEARCHES[select]
        axes.step([row[0] for row in run], [row[4 + column] for row in run], where="post",
                  color=PHASE_COLOURS[select], label=None if select in labelled else label)
        labelled.add(select)
    for time_ns, select, code, decision in phase_decisions(rows):
        axes.plot(time_ns, code, "v" if decision else "^", color=PHASE_COLOURS[select], markersize=4)
    axes.set_xlabel("model time (ns)")
    axes.set_ylabel("trial code")
    axes.set_title(f"Phase calibration at {corner}, bench phases at E1: duty_i {figures['duty_i_code']:.0f}, "
                   f"duty_q {figures['duty_q_code']:.0f}, skew_q {figures['skew_q_code']:.0f} "
                   "(down: decision 1, code too high)", fontsize=8)
    axes.legend(fontsize=7, loc="center right")
    axes.grid(True, linewidth=0.3)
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
    parser.add_argument("--phase-corner", default="ss")
    parser.add_argument("--model", default=str(MODEL))
    parser.add_argument("--images", required=True, help="folder for training.png and margin_scan.png")
    parser.add_argument("--output", required=True, help="summary JSON")
    args = parser.parse_args(argv)

    results, scans = [], {}
    try:
        for corner in args.corners.split(","):
            text, seconds = run_model(args.model, Path(args.spec) / "model" / corner / "params")
            figures, trace, scan, presets = parse(text)
            phase_rows = parse_phase(text)
            results.append(summary(corner, figures, trace, scan, presets, seconds, phase_rows))
            scans[corner] = scan
            if corner == args.trace_corner:
                Path(args.images).mkdir(parents=True, exist_ok=True)
                plot_training(corner, figures, trace, presets, Path(args.images) / "training.png")
            if corner == args.phase_corner:
                Path(args.images).mkdir(parents=True, exist_ok=True)
                plot_phase_searches(corner, figures, phase_rows, Path(args.images) / "phase_searches.png")
        if args.trace_corner not in scans:
            raise TrainingError(f"no run at {args.trace_corner} to trace")
        if args.phase_corner not in scans:
            raise TrainingError(f"no run at {args.phase_corner} for the phase searches")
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
