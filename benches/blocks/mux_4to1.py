#!/usr/bin/env python3
"""blk_mux figures from the waveforms that benches/blocks/mux_4to1.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

from tura import bench_streams, mux_timing  # noqa: E402
from tura.cpu_report import ReportError, analysis_seconds  # noqa: E402
from tura.wave import MeasurementError  # noqa: E402

TAPS = ("pre", "main", "post")
WAVES = "mux_waves.txt"
SLOT_NODES = ("slot", "slotb", "sb", "dtrue", "dcomp")
MUX_NODES = ("bus_true", "bus_comp", "mid_true", "mid_comp")


def internal_nodes():
    names = []
    for tap in TAPS:
        names += [f"x{tap}.{node}{k}" for k in range(4) for node in SLOT_NODES]
        names += [f"x{tap}.{node}" for node in MUX_NODES]
    return names


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, waves = mux_timing.read_named(folder / WAVES)
        delay = mux_timing.trim_delay(time, waves, vdd)
        figures = mux_timing.bench_figures(time, waves, vdd, internal_nodes(), setup=True, supply="imux",
                                           origin=bench_streams.ORIGIN + delay)
        figures["trim_delay_ps"] = delay * 1e12
        log = folder / "run.log"
        if log.is_file():
            figures["cpu_s"] = analysis_seconds(log.read_text(errors="replace"))
    except (KeyError, ValueError, MeasurementError, ReportError) as error:
        print(f"blk_mux: {error}", file=sys.stderr)
        return 1
    mux_timing.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
