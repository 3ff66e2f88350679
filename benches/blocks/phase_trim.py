#!/usr/bin/env python3
"""blk_phase_trim figures from the waveforms that benches/blocks/phase_trim.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

from tura import trim_sweep  # noqa: E402
from tura.cpu_report import ReportError, analysis_seconds  # noqa: E402
from tura.wave import MeasurementError  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, sources, phases, currents = trim_sweep.read_waves(folder / trim_sweep.WAVES)
        figures = trim_sweep.figures(time, sources, phases, currents, vdd)
        figures["cpu_s"] = analysis_seconds((folder / "run.log").read_text(errors="replace"))
    except KeyError as error:
        print(f"blk_phase_trim: {error} is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError, ReportError) as error:
        print(f"blk_phase_trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
