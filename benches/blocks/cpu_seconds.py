#!/usr/bin/env python3
"""Prints cpu_s, ngspice's own analysis time from the `rusage all` lines of a block deck's log."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

from tura.cpu_report import ReportError, analysis_seconds  # noqa: E402


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        seconds = analysis_seconds(log.read_text(errors="replace"))
    except (OSError, ReportError) as error:
        print(f"cpu_seconds: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
