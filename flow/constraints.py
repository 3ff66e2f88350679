"""Synthesis of tura_digital and OpenSTA's check of its SDC for endpoints left without a constraint."""

import gzip
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from flow import SOURCES  # noqa: E402
from reports import ReportError, check_setup  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FAMILIES = ["AO", "INVBUF", "OA", "SIMPLE", "SEQ"]

SYNTHESIS = """\
read_slang -D SYNTHESIS --top tura_digital {sources}
synth -top tura_digital -flatten
dfflibmap -liberty {sequential}
abc {liberty} -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7*
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
opt_clean -purge
write_verilog -noattr tura_digital.v
"""

CHECK = """\
foreach lib {{{libraries}}} {{ read_liberty $lib }}
read_verilog tura_digital.v
link_design tura_digital
read_sdc tura_digital.sdc
puts "==== check"
check_setup -verbose
puts "==== end"
"""


def fail(message):
    print(f"constraints: {message}", file=sys.stderr)
    sys.exit(1)


def libraries(run):
    """Run-time copies of the kit's slow RVT Liberty, unpacked for abc."""
    folder = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "lib" / "NLDM"
    copies = []
    for family in FAMILIES:
        found = sorted(folder.glob(f"asap7sc7p5t_{family}_RVT_SS_nldm_*.lib*"))
        if len(found) != 1:
            fail(f"{len(found)} slow RVT Liberty files of {family} in {folder}")
        copy = run / f"{family}.lib"
        opener = gzip.open if found[0].suffix == ".gz" else open
        with opener(found[0], "rb") as source, open(copy, "wb") as target:
            shutil.copyfileobj(source, target)
        copies.append(copy.name)
    return copies


def run_tool(command, run, log):
    with open(run / log, "w") as out:
        code = subprocess.run(command, cwd=run, stdout=out, stderr=subprocess.STDOUT,
                              env=dict(os.environ, TMPDIR="/tmp", TERM="xterm")).returncode
    if code != 0:
        lines = (run / log).read_text(errors="replace").splitlines()
        fail(f"{command[0]} failed; the end of {run / log}:\n" + "\n".join(lines[-30:]))
    return (run / log).read_text(errors="replace")


def main():
    started = time.monotonic()
    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")

    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "constraints")).resolve() / "check"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    shutil.copy(ROOT / "flow" / "tura_digital.sdc", run / "tura_digital.sdc")
    liberty = libraries(run)

    # Synthesis at the slow corner
    script = SYNTHESIS.format(sources=" ".join(str(ROOT / "rtl" / name) for name in SOURCES),
                              sequential="SEQ.lib",
                              liberty=" ".join(f"-liberty {name}" for name in liberty))
    (run / "synth.ys").write_text(script)
    run_tool(["yosys", "-q", "-l", "synth.log", "synth.ys"], run, "yosys.out")

    # The SDC on the netlist
    (run / "check.tcl").write_text(CHECK.format(libraries=" ".join(liberty)))
    text = run_tool(["sta", "-no_init", "-exit", "check.tcl"], run, "sta.log")
    sdc_messages = [line for line in text.partition("==== check")[0].splitlines()
                    if line.startswith(("Warning", "Error")) and "tura_digital.sdc" in line]
    try:
        counts = check_setup(text)
    except ReportError as error:
        fail(f"{run / 'sta.log'}: {error}")

    missing = counts["no_input_delay"] + counts["no_output_delay"]
    unconstrained = counts["unconstrained"] + counts["unclocked"] + missing
    print(f"sdc_messages = {len(sdc_messages)}")
    print(f"unclocked_register_pins = {counts['unclocked']}")
    print(f"ports_without_delay = {missing}")
    print(f"combinational_loops = {counts['loops']}")
    print(f"other_warnings = {counts['other']}")
    print(f"unconstrained_endpoints = {unconstrained}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    for line in sdc_messages:
        print(line, file=sys.stderr)

    # A count above zero fails the row by itself; warnings that leave it at zero stop the bench
    # instead, so they cannot pass unseen
    if unconstrained == 0 and (sdc_messages or counts["loops"] or counts["other"]):
        fail("the SDC or the netlist drew warnings; see sta.log")

if __name__ == "__main__":
    main()
