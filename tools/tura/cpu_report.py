"""CPU seconds of every bench run that a sign-off run left under its spec folder."""

import argparse
import re
import sys
from pathlib import Path

PRINTED = re.compile(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
LOGS = ("command.log", "post.log", "run.log")


class ReportError(Exception):
    pass


def analysis_seconds(text):
    """ngspice's analysis time over a deck's log.

    Every deck prints `rusage all` once after each analysis, and a deck that resets between runs
    starts the count again, so the lines add up.
    """
    found = ANALYSIS.findall(text)
    if not found:
        raise ReportError("the deck's log gives no analysis time")
    return sum(float(value) for value in found)


def run_seconds(folder):
    """The CPU seconds one bench run printed: its own cpu_s, else ngspice's analysis time."""
    texts = [(folder / name).read_text(errors="replace") for name in LOGS if (folder / name).is_file()]
    if not texts:
        raise ReportError(f"{folder} holds no log")
    for text in texts:
        found = PRINTED.findall(text)
        if found:
            return float(found[-1])
    for text in texts:
        if ANALYSIS.search(text):
            return analysis_seconds(text)
    raise ReportError(f"{folder} printed no CPU time")


def report(spec):
    """Rows of (bench, corner, seconds) for every bench folder, and the folders that gave none."""
    spec = Path(spec)
    if not spec.is_dir():
        raise ReportError(f"{spec} is not a folder")
    rows, missing = [], []
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        try:
            rows.append((folder.parent.name, folder.name, run_seconds(folder)))
        except ReportError as error:
            missing.append(str(error))
    if not rows and not missing:
        raise ReportError(f"{spec} holds no bench runs")
    return rows, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a sign-off run, e.g. build/signoff/tura/spec")
    args = parser.parse_args(argv)
    try:
        rows, missing = report(args.spec)
    except ReportError as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':28} {'corner':8} {'cpu_s':>8}")
    for bench, corner, seconds in rows:
        print(f"{bench:28} {corner:8} {seconds:8.1f}")
    print(f"{'total':28} {'':8} {sum(row[2] for row in rows):8.1f}")
    for text in missing:
        print(f"cpu_report: {text}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
