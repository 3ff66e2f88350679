"""tura_digital through the kit's stock OpenROAD flow for asap7, judged at its slow and fast corners."""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from reports import ReportError, corner_timing, route_violations  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tura_pkg.sv", "tura_prbs_gen.sv", "tura_prbs_check.sv", "tura_ser32to16.sv",
           "tura_clock_check.sv", "tura_zcal.sv", "tura_phasecal.sv", "tura_regs.sv",
           "tura_sequencer.sv", "tura_digital.sv"]
INCLUDES = ["tura_replica_drive.svh"]
FLOW_FILES = ["config.mk", "fastroute.tcl", "post_cts.tcl", "tura_digital.sdc"]
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
THREADS = 3


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def tail(path, lines=30):
    text = path.read_text(errors="replace").splitlines() if path.exists() else []
    return "\n".join(text[-lines:])


def prepare(run):
    if run.exists():
        shutil.rmtree(run)
    (run / "rtl").mkdir(parents=True)
    for name in SOURCES + INCLUDES:
        shutil.copy(ROOT / "rtl" / name, run / "rtl" / name)
    for name in FLOW_FILES + ["report.tcl"]:
        shutil.copy(ROOT / "flow" / name, run / name)


def orfs(run, environment, *targets, log):
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={run / 'config.mk'}", f"WORK_HOME={run}", f"NUM_CORES={THREADS}",
               *targets]
    with open(log, "w") as out:
        return subprocess.run(command, cwd=run, env=environment, stdout=out,
                              stderr=subprocess.STDOUT).returncode


def corner_libraries(text):
    """Liberty files of each corner, from the output of the flow's print targets."""
    lines = text.splitlines()
    found = {}
    for corner, variable in CORNERS.items():
        for line in lines:
            if line.startswith(f"{variable}: "):
                files = line.split(": ", 1)[1].split()
                if files and all(Path(name).is_file() for name in files):
                    found[corner] = files
        if corner not in found:
            raise ReportError(f"{variable} names no Liberty files that exist")
    return found


def library_files(run, environment):
    log = run / "print-libraries.log"
    if orfs(run, environment, *(f"print-{variable}" for variable in CORNERS.values()), log=log) != 0:
        fail(f"the flow could not list its Liberty files:\n{tail(log)}")
    try:
        return corner_libraries(log.read_text())
    except ReportError as error:
        fail(f"{log}: {error}")


def figures(timing):
    """Each corner's slacks, derates and handoff margins, then the worst of all corners."""
    margins = {result["handoff_margin_ps"] for result in timing}
    if len(margins) != 1:
        raise ReportError(f"the corners read different handoff margins {sorted(margins)}")
    margin = margins.pop()
    found = []
    for result in timing:
        corner = result["corner"]
        for name in ("setup_slack", "hold_slack"):
            found.append((f"{name}_{corner}_ps", result[f"{name}_ps"]))
        for side in ("late", "early"):
            found.append((f"{side}_derate_{corner}_pct", result[f"{side}_derate_pct"]))
        for kind in ("setup", "hold"):
            slack = result[f"handoff_{kind}_slack_ps"]
            found.append((f"handoff_{kind}_slack_{corner}_ps", slack))
            found.append((f"handoff_{kind}_margin_{corner}_ps", slack + margin))
    found.append(("setup_slack_ps", min(result["setup_slack_ps"] for result in timing)))
    found.append(("hold_slack_ps", min(result["hold_slack_ps"] for result in timing)))
    found.append(("derate_pct", min(min(result["late_derate_pct"], result["early_derate_pct"])
                                    for result in timing)))
    for kind in ("setup", "hold"):
        worst = min(result[f"handoff_{kind}_slack_ps"] for result in timing)
        found.append((f"handoff_{kind}_margin_ps", worst + margin))
    found.append(("core_area_um2", timing[0]["core_area_um2"]))
    return found


def main():
    started = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")

    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    prepare(run)
    # abc hangs with a long TMPDIR or a dumb terminal
    environment = dict(os.environ, TURA_RUN=str(run), TMPDIR="/tmp", TERM="xterm")

    # Stock flow, synthesis to the final report
    log = run / "flow.log"
    if orfs(run, environment, "finish", log=log) != 0:
        fail(f"the flow stopped; the end of {log}:\n{tail(log)}")
    results = run / "results" / "asap7" / "tura_digital" / "base"
    logs = run / "logs" / "asap7" / "tura_digital" / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {name}")

    # Each corner on its own, as sign-off times it, both sessions at once
    libraries = library_files(run, environment)
    sessions = {}
    for corner in CORNERS:
        report = run / f"timing_{corner}.rpt"
        session = dict(environment, TURA_CORNER=corner, TURA_LIBS=" ".join(libraries[corner]),
                       TURA_ODB=str(results / "6_final.odb"), TURA_SPEF=str(results / "6_final.spef"),
                       TURA_SDC=str(run / "tura_digital.sdc"))
        out = open(report, "w")
        process = subprocess.Popen(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                                    str(run / "report.tcl")], cwd=run, env=session, stdout=out,
                                   stderr=subprocess.STDOUT)
        sessions[corner] = (process, out, report)

    codes = {}
    for corner, (process, out, report) in sessions.items():
        codes[corner] = process.wait()
        out.close()

    timing = []
    for corner, (process, out, report) in sessions.items():
        if codes[corner] != 0:
            fail(f"the {corner} timing session failed:\n{tail(report)}")
        try:
            result = corner_timing(report.read_text())
        except ReportError as error:
            fail(f"{report}: {error}")
        if result["corner"] != corner:
            fail(f"{report} is for corner {result['corner']}, not {corner}")
        timing.append(result)

    metrics = logs / "5_2_route.json"
    try:
        violations = route_violations(metrics.read_text() if metrics.is_file() else "")
    except ReportError as error:
        fail(f"{metrics}: {error}")

    try:
        found = figures(timing)
    except ReportError as error:
        fail(str(error))
    for name, value in found:
        print(f"{name} = {value:.2f}")
    print(f"route_violations = {violations}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
