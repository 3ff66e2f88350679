"""Transistor and model eyes of the lane on the trained FFE preset and its neighbours."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SCRIPT = "tools/tura/presets.py"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")

# Figures of the lane bench's log that the table reads; the counts must be whole numbers
COUNTS = ("zpu_code", "zpd_code", "pre_cells", "post_cells", "trained_pre_cells", "trained_post_cells",
          "bits", "errors", "model_eye_bits", "model_eye_errors")
VALUES = ("eye_height_mv", "eye_width_ui", "model_eye_height_mv", "model_eye_width_ui")


class PresetsError(Exception):
    pass


@dataclass
class Run:
    path: Path
    figures: dict

    @property
    def preset(self):
        return int(self.figures["pre_cells"]), int(self.figures["post_cells"])

    @property
    def trained_preset(self):
        return int(self.figures["trained_pre_cells"]), int(self.figures["trained_post_cells"])

    @property
    def codes(self):
        return int(self.figures["zpu_code"]), int(self.figures["zpd_code"])


def read_run(path):
    """The figures of one lane log. A missing log, or a figure that is missing or no number, fails."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise PresetsError(f"{path}: {error.strerror or error}") from None
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            printed[match[1]] = match[2]
    figures = {}
    for name in COUNTS + VALUES:
        if name not in printed:
            raise PresetsError(f"{path}: no {name}; did the lane run finish?")
        try:
            value = float(printed[name])
        except ValueError:
            raise PresetsError(f"{path}: {name} = {printed[name]!r} is no number") from None
        if not math.isfinite(value) or (name in COUNTS and value != int(value)):
            raise PresetsError(f"{path}: {name} = {printed[name]} is not a "
                               f"{'whole number' if name in COUNTS else 'finite number'}")
        figures[name] = value
    return Run(path, figures)


def check_runs(runs):
    """The runs must share their codes and trained preset, hold each preset once and hold the
    trained one."""
    if not runs:
        raise PresetsError("no lane runs")
    first = runs[0]
    for run in runs[1:]:
        if run.codes != first.codes or run.trained_preset != first.trained_preset:
            raise PresetsError(f"{run.path} has codes {run.codes} and trained preset {run.trained_preset}, "
                               f"{first.path} {first.codes} and {first.trained_preset}; the runs are not "
                               "from one characterisation")
    presets = [run.preset for run in runs]
    twice = sorted({preset for preset in presets if presets.count(preset) > 1})
    if twice:
        raise PresetsError(f"preset {twice[0]} is run more than once")
    if first.trained_preset not in presets:
        raise PresetsError(f"no run on the trained preset {first.trained_preset}")


def ranks(values):
    """Rank of each key by its value, 1 for the largest. Equal values share a rank."""
    ordered = sorted(values.values(), reverse=True)
    return {key: ordered.index(value) + 1 for key, value in values.items()}


def name_of(preset):
    return f"{preset[0]}/{preset[1]}"


def order_of(rank):
    return ", ".join(name_of(preset) for preset in sorted(rank, key=lambda preset: (rank[preset], preset)))


@dataclass
class Line:
    run: Run
    trained: bool
    height_rank: int
    model_height_rank: int
    width_rank: int
    model_width_rank: int


def table_lines(runs):
    check_runs(runs)
    runs = sorted(runs, key=lambda run: run.preset)
    ranked = {}
    for name in VALUES:
        ranked[name] = ranks({run.preset: run.figures[name] for run in runs})
    return [Line(run, run.preset == run.trained_preset,
                 ranked["eye_height_mv"][run.preset], ranked["model_eye_height_mv"][run.preset],
                 ranked["eye_width_ui"][run.preset], ranked["model_eye_width_ui"][run.preset])
            for run in runs]


def agreement(lines, what, transistor, model):
    transistors = {line.run.preset: getattr(line, transistor) for line in lines}
    modelled = {line.run.preset: getattr(line, model) for line in lines}
    if transistors == modelled:
        return f"By {what} the model ranks the presets as the transistors do ({order_of(transistors)})."
    return (f"By {what} the model ranks the presets differently: {order_of(transistors)} on transistors, "
            f"{order_of(modelled)} on the model.")


def write_table(out, lines, corner, commit, sources):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    first = lines[0].run
    trained = first.trained_preset
    zpu, zpd = first.codes
    origin = f"from the lane runs at {corner} of commit {commit} ({', '.join(sources)})"

    text = [f"Generated by {SCRIPT} (make presets) {origin}; do not edit.",
            "",
            "# FFE presets beside the trained one",
            "",
            f"The logic trains the preset pre {trained[0]}, post {trained[1]} at {corner}. Each row is one "
            f"lane run on transistors (schematic) at {corner} with the trim codes that the logic found on "
            f"the model (zpu {zpu}, zpd {zpd}) and the preset of that row, and the model's eye on the same "
            "codes and preset beside it. The transistor eye folds the bits that the lane compared. The "
            f"model's eye folds {int(first.figures['model_eye_bits'])} PRBS7 bits and carries no noise or "
            "jitter. Ranks count from the largest eye.",
            "",
            "| Preset (pre/post) | Trained | Bits | Errors | Eye height, transistors | Eye height, model "
            "| Eye width, transistors | Eye width, model | Model bits | Model errors | Height rank, "
            "transistors and model | Width rank, transistors and model |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        figures = line.run.figures
        text.append(f"| {name_of(line.run.preset)} | {'yes' if line.trained else 'no'} | "
                    f"{int(figures['bits'])} | {int(figures['errors'])} | "
                    f"{figures['eye_height_mv']:.2f} mV | {figures['model_eye_height_mv']:.2f} mV | "
                    f"{figures['eye_width_ui']:.3f} UI | {figures['model_eye_width_ui']:.3f} UI | "
                    f"{int(figures['model_eye_bits'])} | {int(figures['model_eye_errors'])} | "
                    f"{line.height_rank}, {line.model_height_rank} | {line.width_rank}, {line.model_width_rank} |")
    text += ["",
             agreement(lines, "eye height", "height_rank", "model_height_rank") + " "
             + agreement(lines, "eye width", "width_rank", "model_width_rank")]
    out.with_suffix(".md").write_text("\n".join(text) + "\n")

    with open(out.with_suffix(".csv"), "w", newline="") as stream:
        stream.write(f"# Generated by {SCRIPT} (make presets) {origin}; do not edit\n")
        table = csv.writer(stream)
        table.writerow(["pre", "post", "trained", "zpu_code", "zpd_code", "bits", "errors", "eye_height_mv",
                        "model_eye_height_mv", "eye_width_ui", "model_eye_width_ui", "model_eye_bits",
                        "model_eye_errors", "height_rank", "model_height_rank", "width_rank",
                        "model_width_rank"])
        for line in lines:
            figures = line.run.figures
            table.writerow([*line.run.preset, int(line.trained), *line.run.codes, int(figures["bits"]),
                            int(figures["errors"]), f"{figures['eye_height_mv']:.2f}",
                            f"{figures['model_eye_height_mv']:.2f}", f"{figures['eye_width_ui']:.3f}",
                            f"{figures['model_eye_width_ui']:.3f}", int(figures["model_eye_bits"]),
                            int(figures["model_eye_errors"]), line.height_rank, line.model_height_rank,
                            line.width_rank, line.model_width_rank])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="presets", description=__doc__)
    parser.add_argument("logs", nargs="+", help="command.log of each lane run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--commit", required=True, help="commit that the runs were made on")
    parser.add_argument("--out", default="doc/presets", help="table path without suffix; .md and .csv are written")
    args = parser.parse_args(argv)
    try:
        lines = table_lines([read_run(path) for path in args.logs])
        folders = sorted({str(Path(path).parent) for path in args.logs})
        write_table(args.out, lines, args.corner, args.commit, folders)
    except PresetsError as error:
        print(f"presets: {error}", file=sys.stderr)
        return 1
    print(f"presets: {len(lines)} presets in {args.out}.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
