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

from tura import bench_streams, workers  # noqa: E402
from tura.wave import MeasurementError, read_wrdata  # noqa: E402
import charz  # noqa: E402
import driver_figures as figures  # noqa: E402
import lane  # noqa: E402
import model  # noqa: E402

HERE = Path(__file__).resolve().parent
UI = bench_streams.UI

# Presets as the register block takes them
MAX_PRE, MAX_POST, MAX_TAPS = lane.MAX_PRE, lane.MAX_POST, lane.MAX_TAPS
PRESETS = [(pre, post) for pre in range(MAX_PRE + 1) for post in range(MAX_POST + 1)
           if pre + post <= MAX_TAPS]

# Start-up zeros, a run of ones, a run of zeros and a one, by main-mux slot. The falling edge into
# the zeros is searched from the start of their first slot at the clock buffers' inputs to three
# slots later, which holds the clock buffer, mux and driver delay.
RUN = 7
PATTERN = [0] * RUN + [1] * RUN + [0] * RUN + [1] * 5
FALL_SEARCH = (bench_streams.ORIGIN + 2 * RUN * UI, bench_streams.ORIGIN + (2 * RUN + 3) * UI)

# A 2 ps step limit gave the same levels within 0.1% for 40% more time. The
# bit-centre figures near 0 dB moved by up to 0.008 dB (-0.632 against -0.639 dB with no post cell at
# tt), and a 4 ps step moved them by 0.02 dB at ss.
MAX_STEP = 3e-12

# Tap states held with the phases stopped: (pre, main, post) data on the mux outputs, in the order
# that the level run holds them
STATES = {"run_high": (1, 1, 1), "run_low": (0, 0, 0),
          "isolated_high": (0, 1, 0), "isolated_low": (1, 0, 1)}

# The level run starts from zero, so the first state is held long enough for the code inverters to
# settle the 64-fin finger gates. The pad level must have moved less than SETTLED_VOLTS over the
# SETTLE_CHECK before it is read. The common mode still creeps by about 0.1 mV in 100 ps at ff, so it
# is only held to its 10% bound.
FIRST_HOLD = 1.2e-9
STATE_HOLD = 300e-12
STREAM_EDGE = 10e-12
SETTLE_CHECK = 100e-12
SETTLED_VOLTS = 1e-4

# At 10 ps the pad of a held state at ss still moved 0.11 mV in the last 100 ps after the mux
# rework, and at 20 ps 0.27 mV, which fails the settling check; 5 ps settles.
LEVEL_STEP = 5e-12

# An isolated bit gave 50.71 to 50.72 ohm in every preset at tt, the figure with FFE off, because
# every cell then drives the same way. The pad impedance of each preset is therefore read in a run,
# where its tap cells drive against the main cells. The low run mirrors the high one, because the two
# cell halves are one circuit on opposite data.
IMPEDANCE_STATE = "run_high"

# A pre cell and a post cell are one circuit on the same held data, and in a run both drive against
# the main cells, so a preset's impedance depends only on its number of tap cells. All 19 presets gave
# equal Zout within 0.01 ohm for equal totals at tt and ss. Each total is therefore simulated once,
# with as many post cells as the presets allow, and three pre cells are checked against three post
# cells in every run. If they differ, every preset is simulated.
TAP_CELLS = sorted({pre + post for pre, post in PRESETS})
SIMULATED = {total: max((preset for preset in PRESETS if sum(preset) == total),
                        key=lambda preset: preset[1])
             for total in TAP_CELLS}
PRE_CHECK, POST_CHECK = (3, 0), (0, 3)
ALIKE_OHM = 0.05
ALIKE_DB = 0.02

# 32 points from 195 MHz to 6.25 GHz
AC_SWEEP = "ac lin 32 195.3125e6 6.25e9"

# Each operating point for the ac comes from a 1 ns transient from zero with a 5 ps step (ngspice's
# transient op), one state a deck. Newton alone fails on this circuit, dynamic gmin stepping takes
# about 2,500 iterations and source stepping fails at ff. A transient op that starts from an earlier
# analysis of the same deck ran to NaN at ff, so no deck runs two.
OPERATING_POINT = "optran 0 0 0 5p 1n 0"

ARRAY_MARK = "* driver cells, grouped by mode, with their modes and codes; added here by the driver bench"
PATTERN_MARK = "* streams and run length, added here by the driver bench"
STREAMS_MARK = "* streams, added here by the driver bench"
ANALYSIS_MARK = "* analysis, added here by the driver bench"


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
    text = charz.insert(text, PATTERN_MARK, "\n".join(
        streams + [f".tran 1p {{{stop * 1e12:.0f}p+{bench_streams.DELAY_PARAMETER}}} 0 "
                   f"{MAX_STEP * 1e12:.0f}p uic"]))
    folder, printed, _ = charz.run_deck(corner, f"pattern_post{post}", text, "driver_pattern_complete")
    if not 0 < printed.get("trim_delay_ps", -1) < 4 * UI * 1e12:
        raise charz.BenchError(f"the pattern deck found no trim delay; see {folder / 'deck.log'}")
    delay = printed["trim_delay_ps"] * 1e-12
    time, (vdiff, vcommon) = read_wrdata(folder / "pattern.txt", 2)
    return figures.pattern_levels(time, vdiff, vcommon, UI, RUN, *(edge + delay for edge in FALL_SEARCH),
                                  corner.vdd)


def held_streams(vdd, states):
    """PWL stream sources that hold each state in turn; a state may also be one (pre, main, post)."""
    times, points = [0.0], [states[0]]
    for index in range(1, len(states)):
        times.append(FIRST_HOLD + (index - 1) * STATE_HOLD)
        points.append(states[index])
    lines = []
    for stream, tap in (("s0", 2), ("s1", 1), ("s2", 0), ("s3", 1)):
        values = [f"0 {vdd * points[0][tap]:.6g}"]
        for at, previous, state in zip(times[1:], points, points[1:]):
            if state[tap] != previous[tap]:
                values += [f"{at * 1e12:.0f}p {vdd * previous[tap]:.6g}",
                           f"{(at + STREAM_EDGE) * 1e12:.0f}p {vdd * state[tap]:.6g}"]
        lines.append(f"v{stream} {stream}_source 0 pwl({' '.join(values)})")
    return lines


def held_deck(corner, setting, streams, analysis):
    text = charz.prepare(HERE / "held.sp", corner)
    text = charz.insert(text, ARRAY_MARK, f"{ARRAY_MARK}\n{driver_lines(setting)}")
    text = charz.insert(text, STREAMS_MARK, "\n".join(streams))
    return charz.insert(text, ANALYSIS_MARK, "\n".join(analysis))


def run_levels(corner, zpu, zpd, post):
    """Settled pad level of each tap state with `post` post cells, the states held in one run."""
    names = list(STATES)
    stop = FIRST_HOLD + (len(names) - 1) * STATE_HOLD
    analysis = [f".tran 1p {stop * 1e12:.0f}p 0 {LEVEL_STEP * 1e12:.0f}p uic",
                ".save v(padp) v(padn) v(vdrv) v(pre) v(preb) v(main) v(mainb) v(post) v(postb)",
                ".control",
                "run",
                "let pad = v(padp) - v(padn)",
                "let common = v(padp) + v(padn) - v(vdrv)",
                "let pre_tap = v(pre) - v(preb)",
                "let main_tap = v(main) - v(mainb)",
                "let post_tap = v(post) - v(postb)",
                "wrdata levels.txt pad common pre_tap main_tap post_tap",
                "echo driver_levels_complete",
                "rusage all",
                "quit",
                ".endc"]
    setting = lane.Setting(zpu, zpd, 0, post, "")
    text = held_deck(corner, setting, held_streams(corner.vdd, [STATES[name] for name in names]),
                     analysis)
    folder, _, _ = charz.run_deck(corner, f"levels_post{post}", text, "driver_levels_complete")
    time, rows = read_wrdata(folder / "levels.txt", 5)
    readings = {name: FIRST_HOLD + index * STATE_HOLD - STREAM_EDGE
                for index, name in enumerate(names)}
    vectors = dict(zip(("pad", "common", "pre", "main", "post"), rows))
    found = figures.held_levels(time, vectors, readings, SETTLE_CHECK, SETTLED_VOLTS, ["pad"])
    levels = {}
    for name in names:
        read = {f"{name}_{vector}": value for vector, value in found[name].items()}
        check_state(read, name, STATES[name], corner.vdd)
        levels[name] = read[f"{name}_pad"]
    return levels


def run_impedance(corner, zpu, zpd, pre, post):
    """Differential impedance into the pads of one preset, its tap state held: (Hz, ohm)."""
    analysis = [".control",
                OPERATING_POINT,
                AC_SWEEP,
                "let zdiff = v(padp) - v(padn)",
                "let zreal = real(zdiff)",
                "let zimag = imag(zdiff)",
                "wrdata impedance.txt zreal zimag",
                "echo driver_impedance_complete",
                "rusage all",
                "quit",
                ".endc"]
    setting = lane.Setting(zpu, zpd, pre, post, "")
    streams = held_streams(corner.vdd, [STATES[IMPEDANCE_STATE]])
    text = held_deck(corner, setting, streams, analysis)
    folder, _, _ = charz.run_deck(corner, f"impedance_pre{pre}_post{post}", text,
                                  "driver_impedance_complete")
    frequency, (real, imaginary) = read_wrdata(folder / "impedance.txt", 2)
    return frequency, figures.without_termination(real + 1j * imaginary)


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


def preset_impedance(frequency, zdiff):
    """Zout and worst return loss of one preset: (ohm, dB, Hz)."""
    loss, at = figures.return_loss_db(frequency, zdiff)
    return figures.zout_ohm(zdiff[0]), loss, at


def alike(first, second):
    """Whether two presets' (Zout, return loss, frequency) agree within ALIKE_OHM and ALIKE_DB."""
    return abs(first[0] - second[0]) <= ALIKE_OHM and abs(first[1] - second[1]) <= ALIKE_DB


def main():
    try:
        workers.count()
        corner = charz.Corner.from_environment()
        corner.folder.mkdir(parents=True, exist_ok=True)
        check_grouping(corner)
        model_result, setting = model_codes(corner)
        zpu, zpd = setting.zpu, setting.zpd

        with workers.Pool() as pool:
            pattern_runs = {post: pool.submit(run_pattern, corner, zpu, zpd, post)
                            for post in range(MAX_POST + 1)}
            level_runs = {post: pool.submit(run_levels, corner, zpu, zpd, post)
                          for post in range(MAX_POST + 1)}
            impedance_runs = {preset: pool.submit(run_impedance, corner, zpu, zpd, *preset)
                              for preset in [*SIMULATED.values(), PRE_CHECK]}
            patterns = {post: run.result() for post, run in pattern_runs.items()}
            held = {post: run.result() for post, run in level_runs.items()}
            simulated = {preset: preset_impedance(*run.result()) for preset, run in impedance_runs.items()}
            shared = alike(simulated[PRE_CHECK], simulated[POST_CHECK])
            if shared:
                presets = {preset: simulated[SIMULATED[sum(preset)]] for preset in PRESETS}
            else:
                extra = {preset: pool.submit(run_impedance, corner, zpu, zpd, *preset)
                         for preset in PRESETS if preset not in simulated}
                presets = {preset: simulated.get(preset) or preset_impedance(*extra[preset].result())
                           for preset in PRESETS}

        # swing with every cell on main data
        flat = patterns[0]
        swing = figures.peak_to_peak("FFE off", flat["run_one"], flat["run_zero"])

        # de-emphasis of post cells 0 to 4 from the held tap states, and at the bit centre
        settled, centre, swings = [], [], []
        for post in range(MAX_POST + 1):
            levels = held[post]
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
    except (charz.BenchError, MeasurementError, workers.WorkerError) as error:
        print(f"cpu_s = {cpu_seconds():.1f}")
        fail(str(error))

    worst = min(presets, key=lambda key: presets[key][1])
    zouts = [zout for zout, _, _ in presets.values()]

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
          "one with them driving against the main cells (a run). Both are held through the muxes "
          "with the phases stopped. The bit-centre value divides the first bits after runs of "
          f"{RUN} by the run ends, from a transient with the phases running.")
    print("post_cells  deemphasis_db  bit_centre_db  v_agree_vppd  v_disagree_vppd")
    for post in range(MAX_POST + 1):
        agree, disagree = swings[post]
        print(f"{post:10d}  {round(settled[post], 3) + 0.0:13.3f}  {centre[post]:13.3f}  "
              f"{agree:12.4f}  {disagree:15.4f}")
    print(f"deemphasis_max_db = {settled[MAX_POST]:.3f}")
    print(f"deemphasis_step_db = {step:.3f}")
    print(f"note: the largest step leads from {step_to - 1} to {step_to} post cells")
    print(f"bit_centre_deemphasis_max_db = {centre[MAX_POST]:.3f}")
    print("Small-signal Zout from the differential impedance at 195 MHz, and return loss against "
          "100 ohm differential, worst from 195 MHz to 6.25 GHz, with a run held (main high):")
    difference = round(simulated[PRE_CHECK][0] - simulated[POST_CHECK][0], 3) + 0.0
    checked = (f"Zout of pre {PRE_CHECK[0]}, post {PRE_CHECK[1]} less that of pre {POST_CHECK[0]}, "
               f"post {POST_CHECK[1]} is {difference:+.3f} ohm")
    if shared:
        print(f"{checked}, so each preset takes the impedance of the simulated one with as many tap "
              "cells: " + ", ".join(f"pre {pre} post {post}" for pre, post in SIMULATED.values()) + ".")
    else:
        print(f"note: {checked}, so every preset was simulated")
    print("pre  post  zout_ohm  return_loss_db  worst_ghz")
    for (pre, post), (zout, loss, at) in presets.items():
        print(f"{pre:3d}  {post:4d}  {zout:8.2f}  {loss:14.2f}  {at / 1e9:9.3f}")
    print(f"zout_min_ohm = {min(zouts):.2f}")
    print(f"zout_max_ohm = {max(zouts):.2f}")
    print(f"return_loss_db = {presets[worst][1]:.3f}")
    print(f"note: the worst return loss is pre {worst[0]}, post {worst[1]}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
