#!/usr/bin/env python3
"""Prints cpu_s, ngspice's own analysis time from the `rusage all` lines of a block deck's log."""

import os
import re
import sys
from pathlib import Path


def analysis_seconds(log):
    found = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M)
    if not found:
        raise ValueError("the deck's log gives no analysis time")
    return float(found[-1])


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        seconds = analysis_seconds(log.read_text(errors="replace"))
    except (OSError, ValueError) as error:
        print(f"cpu_seconds: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
