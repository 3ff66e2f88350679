#!/usr/bin/env python3
"""Lane bench: PRBS7 from the logic through the transistor lane, pads and channel."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches/model"))

from tura import energy, lock, prbs  # noqa: E402
from tura.plot_eye import plot_eye  # noqa: E402
import charz  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

UI = 40e-12
PHASE_PERIOD = 4 * UI
PHASE_EDGE = 10e-12
RESET_RELEASE = 1.5e-9

# At tt the far end idles until 4.62 ns or a word earlier, depending on the start states of the
# dividers and the 32:16 stage (schematic). The stop counts from the later, so those start states
# are already covered, and adds the 7 bits that the lock can lag the first PRBS bit, the margin
# and 32 UI for the word clock's phase against reset release.
NOMINAL_IDLE_END = 4.62e-9
STARTUP_UI = 32
COMPARED_BITS = 260

# A 2 ps step limit gave the same eye as 1 ps (182.8 mV, 0.808 UI at tt) for 16% less CPU time.
MAX_STEP = 2e-12

CELLS = 16

# The model's eye is folded over this many PRBS7 bits, eight periods of the pattern.
MODEL_EYE_BITS = 1016

MODE_HIGH_Z, MODE_PRE, MODE_MAIN, MODE_POST = 0, 1, 2, 3

# Presets as the register block takes them
MAX_PRE, MAX_POST, MAX_TAPS = 3, 4, 6

# A preset other than the trained one, as "pre,post" (make presets). The sign-off leaves it unset.
PRESET_VARIABLE = "TURA_LANE_PRESET"

# Bench phase error set, e1 or ideal (make lane PHASES=ideal). The sign-off leaves it unset, which
# runs E1. Each set is (d_I, d_Q, q) in s.
PHASES_VARIABLE = "TURA_LANE_PHASES"
PHASE_ERRORS = {"e1": (4e-12, -4e-12, 4e-12), "ideal": (0.0, 0.0, 0.0)}
PHASE_CODES_VARIABLE = "TURA_LANE_PHASE_CODES"
MID_CODE = 64

PARENTS = ["spice/clock_divider.sp", "spice/latch_tree.sp", "spice/phase_buffer.sp", "spice/tx_lane.sp",
           "spice/channel.sp", "benches/lane/logic_cosim.inc"]
DRIVER_ARRAY = "spice/driver_array.sp"
COSIM_LIBRARY = ROOT / "build/cosim/tura_lane_cosim.so"
DONE_MARK = "lane_run_complete"

# The phase detector rests at select 3 with its window and comparator clock low and its comparator
# trim at mid code. The phasecal bench runs the calibration, this bench does not.
DETECTOR_REST = {"pd_sel0": 1, "pd_sel1": 1, "pd_window": 0, "pd_cmp_clk": 0,
                 **{f"pd_trim{bit}": int(bit == 6) for bit in range(7)}}


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


@dataclass
class Setting:
    """Trim codes and FFE preset of the run, and where they came from."""
    zpu: int
    zpd: int
    pre: int
    post: int
    source: str


@dataclass
class Phases:
    """Bench phase error set and the phase codes (duty_i, duty_q, skew_q) of the run, and where the
    codes came from."""
    name: str
    codes: tuple
    source: str
    failed: bool = False

    @property
    def errors(self):
        return PHASE_ERRORS[self.name]


def phase_set(environment=None):
    """The bench phase error set that TURA_LANE_PHASES names, E1 when it is unset. Any other name
    fails."""
    text = (os.environ if environment is None else environment).get(PHASES_VARIABLE, "").strip()
    if not text:
        return "e1"
    if text not in PHASE_ERRORS:
        raise ValueError(f"{PHASES_VARIABLE}={text!r} is no bench phase error set; the sets are "
                         f"{', '.join(PHASE_ERRORS)}")
    return text


def given_preset(environment=None):
    """(pre, post) from TURA_LANE_PRESET, or None when it is unset. A preset that the register
    block would refuse fails."""
    text = (os.environ if environment is None else environment).get(PRESET_VARIABLE, "").strip()
    if not text:
        return None
    match = re.fullmatch(r"(\d+)\s*,\s*(\d+)", text)
    if not match:
        raise ValueError(f"{PRESET_VARIABLE}={text!r} is not 'pre,post'")
    pre, post = int(match[1]), int(match[2])
    if pre > MAX_PRE or post > MAX_POST or pre + post > MAX_TAPS:
        raise ValueError(f"{PRESET_VARIABLE}={text!r} is no preset: pre 0 to {MAX_PRE}, post 0 to "
                         f"{MAX_POST}, at most {MAX_TAPS} tap cells")
    return pre, post


def given_phase_codes(environment=None):
    """"found" when TURA_LANE_PHASE_CODES is unset, or "mid" for the phase codes that the lane keeps
    when its phase calibration fails. Anything else fails."""
    text = (os.environ if environment is None else environment).get(PHASE_CODES_VARIABLE, "").strip()
    if text in ("", "found"):
        return "found"
    if text != "mid":
        raise ValueError(f"{PHASE_CODES_VARIABLE}={text!r} is neither 'found' nor 'mid'")
    return text


def with_phase_codes(found, given):
    """The phase codes that the logic found, or every phase code at mid code."""
    if given == "found":
        return found
    return Phases(found.name, (MID_CODE,) * len(found.codes),
                  f"at mid code, which {PHASE_CODES_VARIABLE} gives (the logic found "
                  f"{', '.join(str(code) for code in found.codes)})", found.failed)


def cell_modes(setting):
    modes = [MODE_PRE] * setting.pre + [MODE_POST] * setting.post
    modes += [MODE_MAIN] * (CELLS - len(modes))
    return modes


def grouped_driver_array(setting):
    """driver_array with the cells of each mode merged into one scaled instance.

    Cells in one mode share every input and carry no mismatch in the lane, so
    one instance with cells=n behaves as n of them. The lane then simulates
    three driver instances instead of the 16 in spice/driver_array.sp.
    """
    zpu = " ".join(f"zpu{i}" for i in range(7))
    zpd = " ".join(f"zpd{i}" for i in range(7))
    mode = " ".join(f"mode{i}" for i in range(32))
    lines = ["* driver_array for this run, one instance per mode",
             f".subckt driver_array pre preb main mainb post postb {mode} {zpu} {zpd} "
             "padp padn vdd vss"]
    modes = cell_modes(setting)
    for group in sorted(set(modes)):
        first = modes.index(group)
        count = modes.count(group)
        lines.append(f"xgroup{group} pre preb main mainb post postb mode{2 * first} "
                     f"mode{2 * first + 1} {zpu} {zpd} padp padn vdd vss driver_cell cells={count}")
    lines.append(".ends driver_array")
    return "\n".join(lines) + "\n"


def check_grouping(netlist):
    """The grouped array needs a driver_cell that scales with cells=n.

    ngspice drops an instance parameter that the subcircuit does not declare,
    so a cell without it would quietly give one cell's drive per group.
    """
    text = Path(netlist).read_text(errors="replace").lower()
    start = text.find(".subckt driver_cell")
    if start < 0:
        fail(f"no driver_cell subcircuit in {netlist}")
    body = text[start:text.find(".ends", start)]
    if not re.search(r"\bcells\s*=", body):
        fail("driver_cell declares no cells parameter, so the grouped driver array would be wrong; "
             "set TURA_LANE_CELLS=explicit or give the cell a cells parameter")


def static_controls(setting, phases=None):
    """Mode, trim, phase code and phase detector pins, each tied high or low through 1 kohm."""
    levels = {}
    for cell, mode in enumerate(cell_modes(setting)):
        levels[f"mode{2 * cell}"] = mode & 1
        levels[f"mode{2 * cell + 1}"] = mode >> 1
    codes = {"zpu": setting.zpu, "zpd": setting.zpd}
    if phases is not None:
        codes.update(zip(model.PHASE_CODES, phases.codes))
    for name, code in codes.items():
        if not 0 <= code <= 127:
            raise ValueError(f"{name} code {code} is not 0 to 127")
        for bit in range(7):
            levels[f"{name}{bit}"] = (code >> bit) & 1
    levels.update(DETECTOR_REST)
    lines = ["vctl_high ctl_high 0 {vdd}"]
    for name, level in levels.items():
        lines.append(f"rctl_{name} {name} {'ctl_high' if level else '0'} 1k")
    return levels, lines


def phase_sources(errors):
    """Bench phase pulses behind 50 ohm with the errors (d_I, d_Q, q) in s. ck0 is high for 80 + d_I
    ps, ck180 is its complement, and the Q pair does the same with d_Q, q later."""
    d_i, d_q, q = errors
    width = PHASE_PERIOD / 2 - PHASE_EDGE
    timing = {0: (0.0, d_i), 90: (q, d_q), 180: (d_i, -d_i), 270: (q + d_q, -d_q)}
    lines = []
    for index, phase in enumerate((0, 90, 180, 270)):
        shift, longer = timing[phase]
        delay = 20e-12 + index * UI + shift
        lines.append(f"vck{phase} ck{phase}_source 0 pulse(0 {{vdd}} {delay:.6g} "
                     f"{PHASE_EDGE:.4g} {PHASE_EDGE:.4g} {width + longer:.6g} {PHASE_PERIOD:.4g})")
        lines.append(f"rck{phase} ck{phase}_source ck{phase} 50")
    return lines


def write_deck(run, header, netlist, stop, setting, phases):
    data = " ".join(f"d{i}" for i in range(16))
    mode = " ".join(f"mode{i}" for i in range(32))
    zpu = " ".join(f"zpu{i}" for i in range(7))
    zpd = " ".join(f"zpd{i}" for i in range(7))
    codes = " ".join(f"{name}{i}" for name in model.PHASE_CODES for i in range(7))
    detector = " ".join(["pd_sel0 pd_sel1 pd_window pd_cmp_clk"] + [f"pd_trim{i}" for i in range(7)] + ["pd_cmp"])
    _, control_lines = static_controls(setting, phases)
    deck = [f"* TURA lane, PRBS7 through pads and channel, {os.environ.get('SIGNOFF_CORNER', '?')}, "
            f"bench phases {phases.name}",
            f".include {header}",
            f".include {netlist}"]
    deck += [f".include {ROOT / part}" for part in PARENTS]
    if os.environ.get("TURA_LANE_CELLS", "grouped") == "explicit":
        deck.append(f".include {ROOT / DRIVER_ARRAY}")
    else:
        check_grouping(netlist)
        (run / "driver_array.sp").write_text(grouped_driver_array(setting))
        deck.append(".include driver_array.sp")
    deck += ["",
             "* supplies",
             "vtx vdd_tx 0 {vdd}",
             "vbench vdd_bench 0 {vdd}",
             "",
             "* bench phases, 6.25 GHz, 50 ohm source"]
    deck += phase_sources(phases.errors)
    deck += ["",
             "* reset, then the logic",
             f"vreset reset_source 0 pwl(0 {{vdd}} {RESET_RELEASE:.4g} {{vdd}} "
             f"{RESET_RELEASE + 20e-12:.4g} 0)",
             "rreset reset_source reset 1k",
             f"xlogic reset c1 cw {data} vdd_bench 0 logic_cosim",
             "",
             "* lane",
             f"xlane {data} ck0 ck90 ck180 ck270 {mode} {zpu} {zpd} {codes} {detector} c1 cw padp padn vdd_tx 0 "
             "tx_lane",
             "",
             "* trim codes, phase codes, phase detector at rest, and preset"]
    deck += control_lines
    deck += ["",
             "* channel and bench receiver",
             "xchannel padp padn farp farn 0 channel",
             "rterm farp farn 100",
             "",
             ".save v(farp) v(farn) v(xlane.pre) v(xlane.preb) v(xlane.main) v(xlane.mainb)"
             " v(xlane.post) v(xlane.postb) i(vtx)",
             "* KLU sets no .ic on a node without a matrix element, and the lane has no .ic",
             ".option klu",
             f".tran 1p {stop:.6g} 0 {MAX_STEP:.3g} uic",
             "",
             ".control",
             "set num_threads=1",
             "run",
             "rusage all",
             "let far = v(farp) - v(farn)",
             "let tap_pre = v(xlane.pre) - v(xlane.preb)",
             "let tap_main = v(xlane.main) - v(xlane.mainb)",
             "let tap_post = v(xlane.post) - v(xlane.postb)",
             "let supply = -i(vtx)",
             "wrdata far.txt far",
             "wrdata taps.txt tap_pre tap_main tap_post",
             "wrdata supply.txt supply",
             f"echo {DONE_MARK}",
             "quit",
             ".endc",
             ".end"]
    (run / "lane.sp").write_text("\n".join(deck) + "\n")


def cpu_seconds():
    """CPU time of this bench and every tool it has waited for so far."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def stop_time():
    nominal = NOMINAL_IDLE_END + (prbs.order("prbs7") + lock.MARGIN) * UI
    return nominal + (STARTUP_UI + COMPARED_BITS + 2) * UI


def run_tool(module, args):
    """Run one measurement module and return its name = value figures."""
    env = dict(os.environ, PYTHONPATH=str(ROOT / "tools"))
    result = subprocess.run([sys.executable, "-m", module, *args], capture_output=True,
                            text=True, env=env)
    if result.returncode != 0:
        fail(f"{module} failed: {result.stderr.strip() or result.stdout.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition("=")
        if not sep:
            fail(f"{module} printed an unreadable line: {line!r}")
        figures[name.strip()] = float(value)
    return figures


def find_window(far, stop):
    """Lock on the far-end bits from reset release on and return the lock figures.

    The logic repeats its reset word until then, so nothing earlier can lock, and a uic run
    writes no sample at 0.
    """
    figures = run_tool("tura.lock", [str(far), "--ui", f"{UI}", "--start", f"{RESET_RELEASE}",
                                     "--stop", f"{stop - UI}", "--pattern", "prbs7"])
    for name in ("lock_ns", "window_start_ns"):
        if name not in figures:
            fail(f"tura.lock printed no {name}")
    return figures


def model_setting(phase_name):
    """Characterise the blocks at this corner, then take the codes, phase codes and preset that the
    logic finds on the model with the bench phases at `phase_name`. The runs that only the model
    bench's rows read are left out."""
    try:
        corner = charz.Corner.from_environment()
        corner.folder.mkdir(parents=True, exist_ok=True)
        result, folder, training = model.model_step(corner, rows=False, phases=phase_name)
    except (charz.BenchError, charz.MeasurementError) as error:
        fail(f"model step: {error}")
    if training["cal_failed"]:
        fail(f"calibration failed on the model, so the lane has no codes; see {folder}")
    source = f"found by the logic on the model with the parameters in {folder}"
    trained = Setting(int(training["zpu_code"]), int(training["zpd_code"]),
                      int(training["preset_pre"]), int(training["preset_post"]), source)
    phases = Phases(phase_name, tuple(int(training[f"{name}_code"]) for name in model.PHASE_CODES),
                    f"{source}, with the bench phases at {phase_name}", bool(training["phase_cal_failed"]))
    return result, folder, trained, phases


def with_preset(trained, preset):
    """The trained setting, or its codes with a given (pre, post)."""
    if preset is None:
        return trained
    return Setting(trained.zpu, trained.zpd, *preset,
                   f"{trained.source}, except the preset, which {PRESET_VARIABLE} gives")


def model_comparison(folder, setting, phases, eye):
    """The model's PRBS7 eye on the same codes, preset, bench phases and phase codes, against the
    transistor eye."""
    try:
        figures = model.eye(folder, setting.zpu, setting.zpd, setting.pre, setting.post,
                            MODEL_EYE_BITS, phases.codes, phases.name)
    except (charz.BenchError, charz.MeasurementError) as error:
        fail(f"model eye: {error}")
    for name in ("eye_bits", "eye_errors"):
        if name not in figures:
            fail(f"the model's eye run printed no {name}")
    lines = [f"model_eye_height_mv = {figures['eye_height_mv']:.2f}",
             f"model_eye_width_ui = {figures['eye_width_ui']:.3f}",
             f"model_eye_bits = {int(figures['eye_bits'])}",
             f"model_eye_errors = {int(figures['eye_errors'])}"]
    for name, model_name, transistor_name in (("height", "eye_height_mv", "eye_height_mv"),
                                              ("width", "eye_width_ui", "eye_width_ui")):
        try:
            error = measure.error_pct(figures[model_name], eye[transistor_name])
        except charz.MeasurementError as problem:
            print(f"lane: no model {name} error: {problem}", file=sys.stderr)
            continue
        lines.append(f"model_{name}_error_pct = {error:.2f}")
    return lines


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cells")
    if not COSIM_LIBRARY.is_file():
        fail(f"no cosimulation library at {COSIM_LIBRARY}; run make cosim")
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        preset = given_preset()
        phase_name = phase_set()
        phase_codes = given_phase_codes()
    except ValueError as error:
        fail(str(error))

    run.mkdir(parents=True, exist_ok=True)
    model_result, folder, trained, found_phases = model_setting(phase_name)
    setting = with_preset(trained, preset)
    phases = with_phase_codes(found_phases, phase_codes)
    model_cpu = cpu_seconds()
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                    "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
    link = run / COSIM_LIBRARY.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(COSIM_LIBRARY)

    stop = stop_time()
    write_deck(run, header, netlist, stop, setting, phases)
    with open(run / "lane.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = (run / "lane.log").read_text(errors="replace")
    if result.returncode != 0 or DONE_MARK not in log_text:
        fail(f"ngspice did not finish (exit {result.returncode}); see {run / 'lane.log'}")
    transient_cpu = cpu_seconds() - model_cpu

    found = find_window(run / "far.txt", stop)
    start = found["window_start_ns"] * 1e-9
    window = ["--ui", f"{UI}", "--start", f"{start}", "--stop", f"{stop - UI}"]
    eye = run_tool("tura.eye", [str(run / "far.txt"), *window, "--pattern", "prbs7"])
    taps = run_tool("tura.taps", [str(run / "taps.txt"), *window])
    try:
        energy_pj = energy.energy_per_bit_pj(run / "supply.txt", vdd, start, stop - UI, UI)
    except energy.MeasurementError as error:
        fail(f"energy: {error}")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    plot_eye(run / "far.txt", UI, start, stop - UI,
             f"TURA far-end eye, lane on transistors at {corner}", run / "eye.png")
    comparison = model_comparison(folder, setting, phases, eye)

    cpu_s = cpu_seconds()

    tap_errors = int(taps["pre_mismatches"] + taps["post_mismatches"])
    for text in model_result.standins:
        print(f"stand-in: {text}")
    if setting is not trained:
        print(f"stand-in: the preset is pre {setting.pre}, post {setting.post} from {PRESET_VARIABLE}, "
              f"not the trained pre {trained.pre}, post {trained.post}")
    if phases is not found_phases:
        print(f"stand-in: the phase codes are at mid code from {PHASE_CODES_VARIABLE}, not the "
              f"found {', '.join(str(code) for code in found_phases.codes)}")
    d_i, d_q, q = (error * 1e12 for error in phases.errors)
    print(f"Bench phases {phases.name}: d_I {d_i:+g} ps, d_Q {d_q:+g} ps, q {q:+g} ps.")
    print(f"phase_d_i_ps = {d_i:g}")
    print(f"phase_d_q_ps = {d_q:g}")
    print(f"phase_q_ps = {q:g}")
    print(f"Phase codes {phases.source}.")
    for name, code in zip(model.PHASE_CODES, phases.codes):
        print(f"{name}_code = {code}")
    print(f"phase_cal_failed = {int(phases.failed)}")
    print(f"Trim codes and preset {setting.source}.")
    print(f"zpu_code = {setting.zpu}")
    print(f"zpd_code = {setting.zpd}")
    print(f"pre_cells = {setting.pre}")
    print(f"post_cells = {setting.post}")
    print(f"trained_pre_cells = {trained.pre}")
    print(f"trained_post_cells = {trained.post}")
    print(lock.rule())
    print(f"bits_simulated = {int(stop / UI)}")
    print(f"lock_ns = {found['lock_ns']:.4f}")
    print(f"window_start_ns = {found['window_start_ns']:.4f}")
    print(f"bits = {int(eye['bits'])}")
    print(f"errors = {int(eye['errors']) + tap_errors}")
    print(f"far_end_errors = {int(eye['errors'])}")
    print(f"tap_bits = {int(taps['tap_bits'])}")
    print(f"tap_pre_mismatches = {int(taps['pre_mismatches'])}")
    print(f"tap_post_mismatches = {int(taps['post_mismatches'])}")
    print(f"eye_height_mv = {eye['eye_height_mv']:.2f}")
    print(f"eye_width_ui = {eye['eye_width_ui']:.3f}")
    print(f"eye_centre_ps = {eye['centre_ps']:.2f}")
    print(f"Model eye on the same codes, preset and bench phases, {MODEL_EYE_BITS} PRBS7 bits (model "
          "estimate, no noise or jitter):")
    print("\n".join(comparison))
    print(f"energy_pj = {energy_pj:.4f}")
    print(f"cpu_model_s = {model_cpu:.1f}")
    print(f"cpu_transient_s = {transient_cpu:.1f}")
    print(f"cpu_post_s = {cpu_s - model_cpu - transient_cpu:.1f}")
    print(f"cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    main()
