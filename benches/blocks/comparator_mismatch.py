"""Fixed-seed mismatch run of comparator_strongarm: raw offset and offset-search code of each seed."""
import math
import os
import random
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "blocks" / "comparator_strongarm.sp"
SEEDS = range(1, 9)
TRIM_TOP = 127
DONE_MARK = "comparator seed run finished"
PERIOD = 1280e-12
FIRST_STOP = 800e-12


def fail(message):
    print(f"comparator mismatch: {message}", file=sys.stderr)
    sys.exit(1)


def bench_circuit(bench_text):
    """The block bench's circuit, without its title line and its control section."""
    lines = bench_text.splitlines()[1:]
    circuit = []
    for line in lines:
        if line.strip().lower().startswith(".control"):
            break
        circuit.append(line)
    else:
        fail(f"{BENCH} has no control section")
    return "\n".join(circuit)


def devices(netlist_text):
    """(instance, fins) of every transistor in the comparator_strongarm subcircuit."""
    found = []
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "comparator_strongarm"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("n"):
            fins = re.search(r"\bnfin=(\d+)", line)
            if not fins:
                fail(f"no fin count on {words[0]}")
            found.append((keyword, int(fins.group(1))))
    if not found:
        fail("no comparator_strongarm devices in the netlist")
    return found


def threshold_shifts(seed, device_list, sigma):
    """Threshold offset of each device for one seed, drawn from vt_sigma/sqrt(fins)."""
    draw = random.Random(seed)
    return [(name, draw.gauss(0.0, sigma / math.sqrt(fins))) for name, fins in device_list]


def compare(indent):
    """One comparison: run to the next stop and read the held decision into `decision`."""
    block = [
        "let stop_time = stop_time + period",
        "delete all",
        "stop when time > $&stop_time",
        "resume",
        "let last = length(time) - 1",
        "if time[last] lt stop_time",
        "  echo comparator mismatch: the transient stopped early",
        "  quit 1",
        "end",
        "let decision = v(outp)[last] gt vref",
        "if not (((v(outp)[last] gt high_level) and (v(outn)[last] lt low_level))"
        " or ((v(outp)[last] lt low_level) and (v(outn)[last] gt high_level)))",
        "  let held_errors = held_errors + 1",
        "end",
    ]
    return [indent + line for line in block]


def offset_search(indent, window, steps, result, outside):
    """Bisection of the differential input over +-window in `steps` comparisons, kept in `result` in mV.
    The deck quits with `outside` when the search ends at an edge of the window."""
    block = [f"let window_low = -{window}",
             f"let window_high = {window}",
             "let low = window_low",
             "let high = window_high",
             "let index = 0",
             f"while index lt {steps}",
             "  let v = (low + high)/2",
             "  let vp = vref + v/2",
             "  let vn = vref - v/2",
             "  alter vinp dc = $&vp",
             "  alter vinn dc = $&vn"]
    block += compare("  ")
    block += ["  if decision",
              "    let high = v",
              "  else",
              "    let low = v",
              "  end",
              "  let index = index + 1",
              "end",
              "if (low eq window_low) or (high eq window_high)",
              f"  echo comparator mismatch: {outside}",
              "  quit 1",
              "end",
              f"let {result} = (low + high)/2*1000"]
    return [indent + line for line in block]


def control(vdd, shifts):
    """Raw offset at code 64 by a 12-step search over 80 mV, the offset search with short high, and the
    offset left at the code it found, unless that code is an end."""
    lines = [".control",
             f"let period = {PERIOD}",
             f"let stop_time = {FIRST_STOP}",
             f"let vref = {vdd / 2}",
             f"let vsupply = {vdd}",
             f"let high_level = {0.9 * vdd}",
             f"let low_level = {0.1 * vdd}",
             "let held_errors = 0"]
    lines += [f"alter @n.xdut.{name}[delvtrand] = {shift:.6e}" for name, shift in shifts]
    lines += ["stop when time > $&stop_time",
              "tran 1p 2u 0 5p",
              ""]
    lines += offset_search("", "80m", 12, "offset_mv", "the raw offset lies outside 80 mV")
    lines += ["",
              "alter vshort dc = $&vsupply",
              "alter vinp dc = $&vref",
              "alter vinn dc = $&vref",
              "compose weights values 64 32 16 8 4 2 1",
              "let code_found = 0",
              "let bit = 0",
              "while bit lt 7",
              "  let trial = code_found + weights[bit]",
              "  alter vcode dc = $&trial"]
    lines += compare("  ")
    lines += ["  if decision eq 0",
              "    let code_found = trial",
              "  end",
              "  let bit = bit + 1",
              "end",
              "echo seed_offset_mv = $&offset_mv",
              "echo seed_trim_code = $&code_found",
              "",
              "alter vshort dc = 0",
              "alter vcode dc = $&code_found",
              "if (code_found gt 0) and (code_found lt 127)"]
    lines += offset_search("  ", "3m", 10, "residual_mv",
                           "the residual offset at the found code lies outside 3 mV")
    lines += ["  echo seed_residual_mv = $&residual_mv",
              "end",
              "echo seed_hold_errors = $&held_errors",
              f"echo {DONE_MARK}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines)


def run_seed(run, header, netlist, circuit, vdd, seed, shifts):
    deck = run / f"seed{seed}.sp"
    deck.write_text("\n".join([f"* comparator_strongarm mismatch, seed {seed}",
                               f".include {header}",
                               f".include {netlist}",
                               circuit,
                               control(vdd, shifts)]) + "\n")
    log = run / f"seed{seed}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or DONE_MARK not in text:
        fail(f"seed {seed}: ngspice did not finish (exit {result.returncode}); see {log}")
    figures = {}
    for name in ("seed_offset_mv", "seed_trim_code", "seed_residual_mv", "seed_hold_errors"):
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.M)
        if match:
            figures[name] = float(match.group(1))
        elif name != "seed_residual_mv":
            fail(f"seed {seed}: no {name} in {log}")
    at_end = figures["seed_trim_code"] in (0, TRIM_TOP)
    if at_end == ("seed_residual_mv" in figures):
        fail(f"seed {seed}: a residual offset must be measured at every code but the ends; see {log}")
    return figures


def summary(results):
    """Figure lines: each seed's raw offset, trim code and residual offset, then the worst over the seeds."""
    lines = []
    for seed, figures in results:
        lines.append(f"cmp_seed{seed}_offset_mv = {figures['seed_offset_mv']:.3f}")
        lines.append(f"cmp_seed{seed}_trim_code = {int(figures['seed_trim_code'])}")
        if "seed_residual_mv" in figures:
            lines.append(f"cmp_seed{seed}_residual_mv = {figures['seed_residual_mv']:.3f}")
    offsets = [abs(figures["seed_offset_mv"]) for _, figures in results]
    residuals = [abs(figures["seed_residual_mv"]) for _, figures in results if "seed_residual_mv" in figures]
    codes = [int(figures["seed_trim_code"]) for _, figures in results]
    lines.append(f"cmp_mismatch_offset_max_mv = {max(offsets):.3f}")
    lines.append(f"cmp_mismatch_offset_rms_mv = {math.sqrt(sum(x * x for x in offsets) / len(offsets)):.3f}")
    if residuals:
        lines.append(f"cmp_mismatch_residual_max_mv = {max(residuals):.3f}")
    lines.append(f"cmp_mismatch_code_margin = {min(min(codes), TRIM_TOP - max(codes))}")
    lines.append(f"cmp_mismatch_end_codes = {sum(code in (0, TRIM_TOP) for code in codes)}")
    lines.append(f"cmp_mismatch_hold_errors = {int(sum(figures['seed_hold_errors'] for _, figures in results))}")
    return lines


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cells")
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        sigma = float(os.environ["SIGNOFF_VT_SIGMA"])
    except (KeyError, ValueError) as error:
        fail(f"corner setting missing or unreadable: {error}")

    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                    "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
    circuit = bench_circuit(BENCH.read_text())
    device_list = devices(Path(netlist).read_text())

    results = []
    for seed in SEEDS:
        shifts = threshold_shifts(seed, device_list, sigma)
        results.append((seed, run_seed(run, header, netlist, circuit, vdd, seed, shifts)))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    for line in summary(results):
        print(line)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    main()
