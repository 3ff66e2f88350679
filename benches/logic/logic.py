#!/usr/bin/env python3
"""Logic bench: tura_digital around the calibration models in Verilator, and the Icarus reset test."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()

RTL = ["rtl/tura_pkg.sv", "rtl/tura_prbs_gen.sv", "rtl/tura_prbs_check.sv",
       "rtl/tura_ser32to16.sv", "rtl/tura_clock_check.sv", "rtl/tura_zcal.sv",
       "rtl/tura_phasecal.sv", "rtl/tura_regs.sv", "rtl/tura_sequencer.sv", "rtl/tura_digital.sv"]
MODELS = ["model/tura_model_params_pkg.sv", "model/tura_model_replica.sv",
          "model/tura_model_comparator.sv", "model/tura_model_monitor.sv",
          "model/tura_model_phases.sv", "model/tura_model_phase_detector.sv"]
HOST = ["model/tura_model_pkg.sv", "model/tura_model_host.sv"]
BENCH = ["benches/logic/tb_logic.sv"]
INCLUDES = ["rtl/tura_replica_drive.svh", "model/tura_model_logic.svh"]
RESET_TEST = "benches/logic/reset_test.sv"

# The data loop closes through the lane model, with its own parameter folder, where the tree
# holds it, and through a serial loopback with the case below where it does not.
LANE_MODEL = "model/tura_model_lane.sv"
LANE_PARAMS = "tests/cases/model_tt"
STANDIN = "benches/logic/logic_bench_loopback.sv"
STANDIN_PARAMS = "tests/cases/logic"

# Verilator's C++ at -O1 builds in about 40 s and runs the bench in about 1 s, on one job
VERILATOR_MAKE = "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1"
RUN_LIMIT_S = 600

BENCH_FIGURES = ("failures", "cases")
RESET_FIGURES = ("unknown_outputs",)


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd=ROOT):
    """Run a tool, keep its output in log, and stop the bench if it fails or hangs."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} ran past {RUN_LIMIT_S} s; see {log}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-20:]
        fail(f"{command[0]} exited with {result.returncode}; see {log}\n" + "\n".join(tail))
    return result.stdout


def figures(text, names, source):
    """The figure lines a simulation printed, each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
        if len(values) != 1:
            fail(f"{source} printed {len(values)} lines '{name} = N', expected one")
        found[name] = int(values[0])
    return found


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    if (ROOT / LANE_MODEL).is_file():
        others = sorted(str(path.relative_to(ROOT))
                        for path in (ROOT / "model").glob("tura_model_*.sv"))
        link = [path for path in others if path not in MODELS + HOST]
        defines = ["-DTURA_MODEL_LANE"]
        params = LANE_PARAMS
    else:
        link = [STANDIN]
        defines = []
        params = STANDIN_PARAMS
    sources = RTL + MODELS + HOST + link + BENCH
    include_dirs = sorted({f"-I{Path(path).parent}" for path in INCLUDES})
    for source in sources + INCLUDES + [RESET_TEST, f"{params}/params.txt"]:
        if not (ROOT / source).is_file():
            fail(f"missing {source}")

    # Bench under Verilator
    build = work / "verilator"
    if build.exists():
        shutil.rmtree(build)
    run(["verilator", "--binary", "--timing", "--assert", "--build-jobs", "1",
         "-MAKEFLAGS", VERILATOR_MAKE, "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--timescale", "1ps/1fs", *defines, *include_dirs,
         "--top-module", "tb_logic", "--Mdir", str(build), "-o", "tb", *sources],
        work / "verilator.log")
    bench = run([str(build / "tb"), f"+params={ROOT / params}", "+verilator+quiet"],
                work / "bench.log")
    figures(bench, BENCH_FIGURES, "the bench")
    for line in bench.splitlines():
        if not line.startswith("- "):
            print(line)

    # Reset test under Icarus
    image = work / "reset_test.vvp"
    run(["iverilog", "-g2012", *include_dirs, "-o", str(image), "-s", "tura_reset_test", *RTL,
         RESET_TEST],
        work / "iverilog.log")
    reset = run(["vvp", "-n", str(image)], work / "reset_test.log")
    figures(reset, RESET_FIGURES, "the reset test")
    for line in reset.splitlines():
        if not re.search(r"\$finish called", line):
            print(line)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu_s = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    main()
