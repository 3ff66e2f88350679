#!/usr/bin/env python3
"""Driver bench: swing, de-emphasis and return loss of the transistor driver on the model's codes."""

import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for folder in ("tools", "benches/model", "benches/lane", "benches/driver"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

from tura import bench_streams  # noqa: E402
from tura.wave import MeasurementError, read_wrdata  # noqa: E402
import charz  # noqa: E402
import driver_figures as figures  # noqa: E402
import lane  # noqa: E402
import model  # noqa: E402

HERE = Path(__file__).resolve().parent
UI = bench_streams.UI

# Presets as the register block takes them
MAX_PRE, MAX_POST, MAX_TAPS = 3, 4, 6
PRESETS = [(pre, post) for pre in range(MAX_PRE + 1) for post in range(MAX_POST + 1)
           if pre + post <= MAX_TAPS]

# Start-up zeros, a run of ones, a run of zeros and a one, by main-mux slot. The falling edge into
# the zeros is searched from the start of their first slot to three slots later, which holds the
# mux and driver delay.
RUN = 7
PATTERN = [0] * RUN + [1] * RUN + [0] * RUN + [1] * 5
FALL_SEARCH = (bench_streams.ORIGIN + 2 * RUN * UI, bench_streams.ORIGIN + (2 * RUN + 3) * UI)

# A 1 ps step limit gave the same levels within 0.02% (5.192 against 5.193 dB at the bit centre with
# four post cells at tt) for 57% more time.
MAX_STEP = 2e-12

# Tap states held with the phases stopped: (pre, main, post) data on the mux outputs
STATES = {"run_high": (1, 1, 1), "run_low": (0, 0, 0),
          "isolated_high": (0, 1, 0), "isolated_low": (1, 0, 1)}
LEVEL_STATES = list(STATES)

# The two cell halves are one circuit on opposite data, so a low state is the mirror of its high
# state and shows the same differential impedance.
AC_STATES = ["run_high", "isolated_high"]

# 32 points from 195 MHz to 6.25 GHz
AC_SWEEP = "ac lin 32 195.3125e6 6.25e9"

ARRAY_MARK = "* driver cells, grouped by mode, with their modes and codes; added here by the driver bench"
STREAMS_MARK = "* streams and run length, added here by the driver bench"
STATES_MARK = "* tap states, added here by the driver bench"


def fail(message):
    print(f"driver: {message}", file=sys.stderr)
    sys.exit(1)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def check_grouping(corner):
    """Each group stands for n cells only if driver_cell scales with cells=n; ngspice drops an
    instance parameter that the subcircuit does not declare."""
    text = corner.netlist.read_text(errors="replace").lower()
    start = text.find(".subckt driver_cell")
    if start < 0:
        raise charz.BenchError(f"no driver_cell subcircuit in {corner.netlist}")
    if not re.search(r"\bcells\s*=", text[start:text.find(".ends", start)]):
        raise charz.BenchError("driver_cell declares no cells parameter, so the grouped cells would "
                               "drive as one cell each")


def model_codes(corner):
    """Characterise the blocks at this corner and take the codes that the logic finds on the model.
    The runs that only the model bench's rows read are left out."""
    result, folder, training = model.model_step(corner, rows=False)
    if training["cal_failed"]:
        raise charz.BenchError(f"calibration failed on the model, so there are no codes; see {folder}")
    setting = lane.Setting(int(training["zpu_code"]), int(training["zpd_code"]),
                           int(training["preset_pre"]), int(training["preset_post"]),
                           f"found by the logic on the model with the parameters in {folder}")
    return result, setting


def driver_lines(setting):
    _, controls = lane.static_controls(setting)
    return lane.grouped_driver_array(setting) + "\n".join(controls)


def run_pattern(corner, zpu, zpd, post):
    """Runs of ones and zeros with `post` post cells: levels of the pad pattern."""
    setting = lane.Setting(zpu, zpd, 0, post, "")
    streams = bench_streams.stream_lines(PATTERN)
    stop = bench_streams.stop_time(PATTERN)
    text = charz.prepare(HERE / "pattern.sp", corner)
    text = charz.insert(text, ARRAY_MARK, f"{ARRAY_MARK}\n{driver_lines(setting)}")
    text = charz.insert(text, STREAMS_MARK, "\n".join(
        streams + [f".tran 1p {stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p uic"]))
    folder, _, _ = charz.run_deck(corner, f"pattern_post{post}", text, "driver_pattern_complete")
    time, (vdiff, vcommon) = read_wrdata(folder / "pattern.txt", 2)
    return figures.pattern_levels(time, vdiff, vcommon, UI, RUN, *FALL_SEARCH, corner.vdd)


def state_control(name, data, vdd, levels, impedance):
    """Control lines that hold one tap state and read its levels and its pad impedance."""
    pre, main, post = data
    streams = {"vs0": post, "vs1": main, "vs2": pre, "vs3": main}
    lines = [f"* {name}"]
    lines += [f"alter {source} dc = {vdd * bit:.6g}" for source, bit in streams.items()]
    if levels:
        lines += ["op",
                  f"let {name}_pad = v(padp) - v(padn)",
                  f"let {name}_common = v(padp) + v(padn) - v(vdrv)",
                  f"let {name}_pre = v(pre) - v(preb)",
                  f"let {name}_main = v(main) - v(mainb)",
                  f"let {name}_post = v(post) - v(postb)",
                  f"print {name}_pad {name}_common {name}_pre {name}_main {name}_post"]
    if impedance:
        lines += [AC_SWEEP,
                  "let zdiff = v(padp) - v(padn)",
                  "let zreal = real(zdiff)",
                  "let zimag = imag(zdiff)",
                  f"wrdata {name}.txt zreal zimag"]
    return lines


def run_held(corner, zpu, zpd, pre, post, levels):
    """Tap states of one preset held as operating points: pad levels (with `levels`) and the
    differential impedance into the pads."""
    setting = lane.Setting(zpu, zpd, pre, post, "")
    lines = [STATES_MARK]
    for name, data in STATES.items():
        wanted = levels and name in LEVEL_STATES
        if wanted or name in AC_STATES:
            lines += state_control(name, data, corner.vdd, wanted, name in AC_STATES)
    lines.append("echo driver_held_complete")
    lines.append("rusage all")
    text = charz.prepare(HERE / "held.sp", corner)
    text = charz.insert(text, ARRAY_MARK, f"{ARRAY_MARK}\n{driver_lines(setting)}")
    text = charz.insert(text, STATES_MARK, "\n".join(lines))
    folder, printed, _ = charz.run_deck(corner, f"held_pre{pre}_post{post}", text,
                                        "driver_held_complete")

    held = {}
    if levels:
        for name in LEVEL_STATES:
            check_state(printed, name, STATES[name], corner.vdd)
            held[name] = printed[f"{name}_pad"]
    impedance = {}
    for name in AC_STATES:
        frequency, (real, imaginary) = read_wrdata(folder / f"{name}.txt", 2)
        impedance[name] = (frequency, real + 1j * imaginary)
    return held, impedance


def check_state(printed, name, data, vdd):
    """Every mux output must sit at the rail of its data, and both pads must be driven."""
    for tap, bit in zip(("pre", "main", "post"), data):
        key = f"{name}_{tap}"
        if key not in printed:
            raise charz.BenchError(f"the held deck printed no {key}")
        if printed[key] * (1 if bit else -1) < 0.9 * vdd:
            raise charz.BenchError(f"{name}: the {tap} mux gives {printed[key]:.3f} V, not the held "
                                   f"{'one' if bit else 'zero'}")
    for key in (f"{name}_pad", f"{name}_common"):
        if key not in printed:
            raise charz.BenchError(f"the held deck printed no {key}")
    if abs(printed[f"{name}_common"]) > 0.1 * vdd:
        raise charz.BenchError(f"{name}: the pad common mode is {printed[f'{name}_common']:.3f} V off "
                               "the middle, so one pad is not driven")


def preset_impedance(impedance):
    """Zout of each held state and the worst return loss over them: (zout by state, dB, Hz, state)."""
    zout = {}
    worst = None
    for name, (frequency, zdiff) in impedance.items():
        zout[name] = figures.zout_ohm(zdiff[0])
        loss, at = figures.return_loss_db(frequency, zdiff)
        if worst is None or loss < worst[0]:
            worst = (loss, at, name)
    return zout, *worst


def main():
    try:
        corner = charz.Corner.from_environment()
        corner.folder.mkdir(parents=True, exist_ok=True)
        check_grouping(corner)
        model_result, setting = model_codes(corner)
        zpu, zpd = setting.zpu, setting.zpd

        patterns = {post: run_pattern(corner, zpu, zpd, post) for post in range(MAX_POST + 1)}
        held = {}
        for pre, post in PRESETS:
            held[pre, post] = run_held(corner, zpu, zpd, pre, post, levels=pre == 0)

        # swing with every cell on main data
        flat = patterns[0]
        swing = figures.peak_to_peak("FFE off", flat["run_one"], flat["run_zero"])

        # de-emphasis of post cells 0 to 4 from the held tap states, and at the bit centre
        settled, centre, swings = [], [], []
        for post in range(MAX_POST + 1):
            levels, _ = held[0, post]
            agree = figures.peak_to_peak(f"post {post}, isolated bit", levels["isolated_high"],
                                         levels["isolated_low"])
            disagree = figures.peak_to_peak(f"post {post}, run", levels["run_high"], levels["run_low"])
            settled.append(figures.deemphasis_db(agree, disagree))
            swings.append((agree, disagree))
            run = patterns[post]
            centre.append(figures.deemphasis_db(
                figures.peak_to_peak(f"post {post}, first bits", run["first_one"], run["first_zero"]),
                figures.peak_to_peak(f"post {post}, run ends", run["run_one"], run["run_zero"])))
        step, step_to = figures.largest_step(settled)

        # Zout and return loss of every preset
        presets = {key: preset_impedance(impedance) for key, (_, impedance) in held.items()}
    except (charz.BenchError, MeasurementError) as error:
        print(f"cpu_s = {cpu_seconds():.1f}")
        fail(str(error))

    worst_key = min(presets, key=lambda key: presets[key][1])
    zouts = [value for zout, *_ in presets.values() for value in zout.values()]

    for text in model_result.standins:
        print(f"stand-in: {text}")
    print(f"Trim codes {setting.source}.")
    print(f"zpu_code = {zpu}")
    print(f"zpd_code = {zpd}")
    print(f"trained_pre_cells = {setting.pre}")
    print(f"trained_post_cells = {setting.post}")
    print(f"Figures below are from the schematic at {corner.name}: 16 driver cells grouped by mode, "
          "behind the three muxes, into 200 fF pads and 100 ohm.")
    print(f"swing_vppd = {swing:.4f}")
    print("De-emphasis is 20 log10(V_agree / V_disagree). V_agree is the settled peak-to-peak pad "
          "level with the post cells driving with the main cells (an isolated bit), V_disagree the "
          "one with them driving against the main cells (a run). Both come from the tap states "
          "held as operating points through the muxes. The bit-centre value divides the first bits "
          f"after runs of {RUN} by the run ends, from a transient with the phases running.")
    print("post_cells  deemphasis_db  bit_centre_db  v_agree_vppd  v_disagree_vppd")
    for post in range(MAX_POST + 1):
        agree, disagree = swings[post]
        print(f"{post:10d}  {settled[post]:13.3f}  {centre[post]:13.3f}  {agree:12.4f}  "
              f"{disagree:15.4f}")
    print(f"deemphasis_max_db = {settled[MAX_POST]:.3f}")
    print(f"deemphasis_step_db = {step:.3f}")
    print(f"note: the largest step leads from {step_to - 1} to {step_to} post cells")
    print(f"bit_centre_deemphasis_max_db = {centre[MAX_POST]:.3f}")
    print("Small-signal Zout from the differential impedance at 195 MHz, and return loss against "
          "100 ohm differential, worst from 195 MHz to 6.25 GHz, over a run and an isolated bit "
          "held with main high:")
    print("pre  post  zout_run_ohm  zout_isolated_ohm  return_loss_db  worst_ghz  state")
    for (pre, post), (zout, loss, at, state) in presets.items():
        print(f"{pre:3d}  {post:4d}  {zout['run_high']:12.2f}  {zout['isolated_high']:17.2f}  "
              f"{loss:14.2f}  {at / 1e9:9.3f}  {state}")
    print(f"zout_min_ohm = {min(zouts):.2f}")
    print(f"zout_max_ohm = {max(zouts):.2f}")
    print(f"return_loss_db = {presets[worst_key][1]:.3f}")
    print(f"note: the worst return loss is pre {worst_key[0]}, post {worst_key[1]}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
