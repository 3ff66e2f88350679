"""Package channel model of the TURA lane: loss formula, ladder fit, netlist and ngspice runs."""

import argparse
import math
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parents[2]
NETLIST = REPOSITORY / "spice" / "channel.sp"

# One leg is the 50 ohm odd mode of the 100 ohm route, so its S21 is the differential S21.
IMPEDANCE = 50.0
REFERENCE_FREQUENCY = 12.5e9

# Loss terms in dB at 12.5 GHz. Narrow build-up traces make conductor loss dominant. The
# dielectric term is 8.686*pi*f*tan(delta)*delay, 0.68 dB for tan(delta) 0.02 and 100 ps,
# and the DC term is about 6 ohm of trace resistance a leg.
LOSS_DC = 0.5
LOSS_SKIN = 6.8
LOSS_DIELECTRIC = 0.7

# About 15 mm of route in a build-up film of relative permittivity near 4. The ladder keeps
# 30 ps because a shorter one puts R above wL over more of the band and mismatches the leg.
TOTAL_DELAY = 100e-12
LADDER_DELAY = 30e-12
SECTIONS = 12
PAD_CAPACITANCE = 200e-15

SKIN_POLES = np.logspace(math.log10(2e7), math.log10(2e11), 7)
DIELECTRIC_POLES = np.logspace(9, 12, 4)

FIT_FREQUENCIES = np.logspace(7, math.log10(40e9), 120)
FIT_SMOOTHING = 1.0
FIT_PENALTY = 0.01

NEPER = 20.0 / math.log(10.0)


def insertion_loss(frequency):
    """Differential insertion loss in dB that the ladder is fitted to."""
    ratio = np.asarray(frequency, dtype=float) / REFERENCE_FREQUENCY
    return LOSS_DC + LOSS_SKIN * np.sqrt(ratio) + LOSS_DIELECTRIC * ratio


@dataclass(frozen=True)
class Ladder:
    """Whole-ladder totals: skin residues (1/H), skin high-frequency conductance, DC resistance and dielectric capacitances."""

    skin_residues: np.ndarray
    skin_conductance: float
    resistance: float
    dielectric_capacitances: np.ndarray

    @classmethod
    def from_vector(cls, vector):
        values = np.exp(vector)
        count = len(SKIN_POLES)
        return cls(values[:count], values[count], values[count + 1], values[count + 2:])

    def vector(self):
        return np.log(np.concatenate([self.skin_residues, [self.skin_conductance, self.resistance], self.dielectric_capacitances]))

    def series_impedance(self, s):
        admittance = self.skin_conductance + sum(g / (s + 2 * math.pi * p) for g, p in zip(self.skin_residues, SKIN_POLES))
        return self.resistance + 1.0 / admittance + s * IMPEDANCE * LADDER_DELAY

    def shunt_admittance(self, s):
        dielectric = sum(c * s / (1 + s / (2 * math.pi * q)) for c, q in zip(self.dielectric_capacitances, DIELECTRIC_POLES))
        return s * LADDER_DELAY / IMPEDANCE + dielectric

    def abcd(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        series = self.series_impedance(s) / SECTIONS
        shunt = self.shunt_admittance(s) / SECTIONS
        a, b, c, d = np.ones_like(s), np.zeros_like(s), np.zeros_like(s), np.ones_like(s)
        for _ in range(SECTIONS):
            a, b, c, d = a, a * series + b, c, c * series + d
            a, b, c, d = a + b * shunt, b, c + d * shunt, d
        return a, b, c, d

    def s_parameters(self, frequency):
        """S21 and S11 of the ladder alone between 50 ohm ports."""
        return s_parameters(*self.abcd(frequency))

    def group_delay(self, frequency, offset=1e6):
        below, _ = self.s_parameters(frequency - offset)
        above, _ = self.s_parameters(frequency + offset)
        return float(-np.angle(above / below) / (4 * math.pi * offset))


def s_parameters(a, b, c, d):
    denominator = a + b / IMPEDANCE + c * IMPEDANCE + d
    return 2 / denominator, (a + b / IMPEDANCE - c * IMPEDANCE - d) / denominator


def cascade(first, second):
    a1, b1, c1, d1 = first
    a2, b2, c2, d2 = second
    return a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2


def bulk_delay(ladder):
    """T line delay that brings the leg's group delay at 12.5 GHz to TOTAL_DELAY, rounded to 0.1 ps."""
    return round(TOTAL_DELAY - ladder.group_delay(REFERENCE_FREQUENCY), 13)


def channel_s21(ladder, frequency, cspread=1.0):
    """Differential S21 of the channel with its pads from the generator's ABCD model, for checking the netlist."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    one, zero = np.ones_like(omega, dtype=complex), np.zeros_like(omega, dtype=complex)
    pad = (one, zero, 1j * omega * PAD_CAPACITANCE * cspread, one)
    angle = omega * bulk_delay(ladder)
    line = (np.cos(angle) + zero, 1j * IMPEDANCE * np.sin(angle), 1j * np.sin(angle) / IMPEDANCE, np.cos(angle) + zero)
    s21, _ = s_parameters(*cascade(cascade(cascade(pad, ladder.abcd(frequency)), line), pad))
    return s21


def starting_ladder():
    """Skin network for Z = K sqrt(s) and dielectric network for a constant loss tangent."""
    skin_resistance = 2 * IMPEDANCE * LOSS_SKIN / NEPER
    k = math.sqrt(2) * skin_resistance / math.sqrt(2 * math.pi * REFERENCE_FREQUENCY)
    poles = 2 * math.pi * SKIN_POLES
    spacing = math.log(SKIN_POLES[1] / SKIN_POLES[0])
    residues = np.sqrt(poles) * spacing / (math.pi * k)
    top = poles[-1] * math.exp(spacing / 2)
    conductance = 2 / (math.pi * k * math.sqrt(top))

    resistance = 2 * IMPEDANCE * (10 ** (LOSS_DC / 20) - 1)

    conductance_slope = 2 * LOSS_DIELECTRIC / NEPER / (IMPEDANCE * 2 * math.pi * REFERENCE_FREQUENCY)
    dielectric_spacing = math.log(DIELECTRIC_POLES[1] / DIELECTRIC_POLES[0])
    capacitances = np.full(len(DIELECTRIC_POLES), conductance_slope * 2 * dielectric_spacing / math.pi)
    return Ladder(residues, conductance, resistance, capacitances)


def fit_ladder():
    """Levenberg-Marquardt on log branch values, held smooth across each group of poles.

    The formula is the low-loss limit R/2Z0 + G*Z0/2. With the bulk delay out, R reaches wL at a
    few GHz, so the starting network scaled as a whole misses the formula by over 1 dB. Fitting
    every branch on log values keeps each element positive. Penalising the second difference of
    the change from the starting network leaves the fit free to tilt each group but not to trade
    neighbouring poles, which keeps the minimum sharp and the netlist repeatable to 4 digits.

    Note that the fit raises the lowest dielectric branch about eightfold. Below a few GHz the
    ladder then has about twice its line capacitance, which holds it near 50 ohm where R exceeds
    wL, so this is a fitted network rather than a physical dielectric.
    """
    target = insertion_loss(FIT_FREQUENCIES)
    start = starting_ladder().vector()
    skin = len(SKIN_POLES) + 1

    def residual(vector):
        s21, _ = Ladder.from_vector(vector).s_parameters(FIT_FREQUENCIES)
        change = vector - start
        curvature = np.concatenate([np.diff(change[:skin], 2), np.diff(change[skin + 1:], 2)])
        return np.concatenate([-20 * np.log10(np.abs(s21)) - target, FIT_SMOOTHING * curvature, FIT_PENALTY * change])

    vector = start.copy()
    error = residual(vector)
    cost = error @ error
    damping = 1e-2
    offsets = 1e-5 * np.eye(len(vector))
    for _ in range(500):
        jacobian = np.column_stack([(residual(vector + offset) - residual(vector - offset)) / 2e-5 for offset in offsets])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while damping < 1e8:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = residual(vector + step)
            if trial @ trial < cost:
                break
            damping *= 4
        else:
            break
        vector, error, cost = vector + step, trial, trial @ trial
        damping /= 10
        if np.max(np.abs(step)) < 1e-10:
            break
    return Ladder.from_vector(vector)


def fit_residual(ladder):
    """Largest loss error in dB of the ladder's ABCD model over the fit band."""
    s21, _ = ladder.s_parameters(FIT_FREQUENCIES)
    return float(np.max(np.abs(-20 * np.log10(np.abs(s21)) - insertion_loss(FIT_FREQUENCIES))))


def number(value):
    return f"{value:.4g}"


def netlist(ladder):
    residual = fit_residual(ladder)
    _, s11 = ladder.s_parameters(FIT_FREQUENCIES[FIT_FREQUENCIES <= 25e9])
    return_loss = -20 * math.log10(np.max(np.abs(s11)))
    delay = bulk_delay(ladder)
    lines = [
        "* TURA package channel, generated by tools/tura/channel.py. Do not edit by hand.",
        "* Regenerate with: PYTHONPATH=tools python -m tura.channel",
        "*",
        "* Each leg is the 50 ohm odd mode of a 100 ohm differential route. The ladder is fitted to",
        f"* IL(f) = {LOSS_DC} + {LOSS_SKIN}*sqrt(f/12.5G) + {LOSS_DIELECTRIC}*(f/12.5G) dB with the bulk delay taken out.",
        f"* {SECTIONS} RLGC sections carry all of the loss and {(TOTAL_DELAY - delay) * 1e12:.1f} ps of group delay at 12.5 GHz,",
        f"* and a lossless line adds {delay * 1e12:.1f} ps.",
        f"* Generator ABCD model of the ladder (not a simulation): largest loss error {residual:.3f} dB",
        f"* from 10 MHz to 40 GHz, return loss at least {return_loss:.1f} dB to 25 GHz.",
        "",
        ".subckt channel_leg in out vss",
    ]

    count = SECTIONS
    inductance = IMPEDANCE * LADDER_DELAY / count
    capacitance = LADDER_DELAY / IMPEDANCE / count
    for section in range(1, count + 1):
        source = "in" if section == 1 else f"n{section - 1}"
        sink = "mid" if section == count else f"n{section}"
        lines.append(f"* section {section}")
        lines.append(f"Rdc{section} {source} a{section} {number(ladder.resistance / count)}")
        lines.append(f"Rskin{section} a{section} b{section} {number(1 / (count * ladder.skin_conductance))}")
        for branch, (residue, pole) in enumerate(zip(ladder.skin_residues, SKIN_POLES), start=1):
            branch_inductance = 1 / (count * residue)
            lines.append(f"Rs{section}_{branch} a{section} s{section}_{branch} {number(2 * math.pi * pole * branch_inductance)}")
            lines.append(f"Ls{section}_{branch} s{section}_{branch} b{section} {number(branch_inductance)}")
        lines.append(f"L{section} b{section} {sink} {number(inductance)}")
        lines.append(f"C{section} {sink} vss {number(capacitance)}")
        for branch, (total, pole) in enumerate(zip(ladder.dielectric_capacitances, DIELECTRIC_POLES), start=1):
            branch_capacitance = total / count
            lines.append(f"Rd{section}_{branch} {sink} d{section}_{branch} {number(1 / (2 * math.pi * pole * branch_capacitance))}")
            lines.append(f"Cd{section}_{branch} d{section}_{branch} vss {number(branch_capacitance)}")

    pad = f"{{{PAD_CAPACITANCE * 1e15:g}f*cspread}}"
    lines += [
        "",
        "* bulk delay",
        f"Tbulk mid vss out vss z0={number(IMPEDANCE)} td={number(delay)} rel=10",
        ".ends channel_leg",
        "",
        ".subckt channel nearp nearn farp farn vss",
        "Xlegp nearp farp vss channel_leg",
        "Xlegn nearn farn vss channel_leg",
        f"Cpad_nearp nearp vss {pad}",
        f"Cpad_nearn nearn vss {pad}",
        f"Cpad_farp farp vss {pad}",
        f"Cpad_farn farn vss {pad}",
        ".ends channel",
        "",
    ]
    return "\n".join(lines)


def generate():
    return netlist(fit_ladder())


# ngspice runs

class SimulationError(RuntimeError):
    pass


def run_ngspice(deck, folder, outputs):
    """Run one batch deck with one thread in folder and return each wrdata table it must write."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    result = subprocess.run([executable, "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    tail = "\n".join(log.strip().splitlines()[-8:])
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with code {result.returncode} in {folder}:\n{tail}")

    tables = {}
    for name in outputs:
        path = folder / name
        if not path.exists() or path.stat().st_size == 0:
            raise SimulationError(f"ngspice wrote no data to {path}:\n{tail}")
        try:
            table = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as problem:
            raise SimulationError(f"unreadable ngspice data in {path}: {problem}") from problem
        if table.shape[0] < 2:
            raise SimulationError(f"ngspice wrote fewer than two rows to {path}")
        tables[name] = table
    return tables


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, "quit 0", ".endc", ".end", ""])


def ac_grid(points, stop):
    """Uniform grid from DC used by every .ac run here."""
    return np.linspace(0.0, stop, points)


def leg_ac(folder, points, stop, netlist_path=NETLIST):
    """S21 of one leg between 50 ohm source and load, pads excluded, from ngspice .ac."""
    deck = "\n".join([
        "TURA channel leg S21",
        f".include {Path(netlist_path).resolve()}",
        "Vsource source 0 dc 0 ac 1",
        "Rsource source in 50",
        "Xleg in out 0 channel_leg",
        "Rload out 0 50",
        control([f"ac lin {points} 0 {stop:.6g}", "let s21 = 2*v(out)", "wrdata leg_ac.txt s21"]),
    ])
    table = run_ngspice(deck, folder, ["leg_ac.txt"])["leg_ac.txt"]
    return check_ac(table, points, stop)


def channel_ac(folder, points, stop, netlist_path=NETLIST, cspread=1.0):
    """Differential S21 (100 ohm) of the channel with its pads, from ngspice .ac."""
    deck = "\n".join([
        "TURA channel differential S21",
        f".param cspread={cspread:g}",
        f".include {Path(netlist_path).resolve()}",
        "Vsourcep sourcep 0 dc 0 ac 1",
        "Vsourcen sourcen 0 dc 0 ac -1",
        "Rsourcep sourcep nearp 50",
        "Rsourcen sourcen nearn 50",
        "Xchannel nearp nearn farp farn 0 channel",
        "Rloadp farp 0 50",
        "Rloadn farn 0 50",
        control([f"ac lin {points} 0 {stop:.6g}", "let sdd21 = v(farp)-v(farn)", "wrdata channel_ac.txt sdd21"]),
    ])
    table = run_ngspice(deck, folder, ["channel_ac.txt"])["channel_ac.txt"]
    return check_ac(table, points, stop)


def check_ac(table, points, stop):
    if table.shape[1] != 3 or table.shape[0] != points:
        raise SimulationError(f"expected {points} rows of frequency, real, imaginary, got shape {table.shape}")
    frequency = table[:, 0]
    if not np.allclose(frequency, ac_grid(points, stop), rtol=1e-9, atol=1.0):
        raise SimulationError("ngspice .ac frequencies do not match the requested grid")
    return frequency, table[:, 1] + 1j * table[:, 2]


# pulse response

PULSE_DELAY = 20e-12
PULSE_EDGE = 5e-12
PULSE_WIDTH = 40e-12


def pulse_spectrum(frequency):
    """Spectrum of the 1 V trapezoid of PULSE_WIDTH at 50 %, linear PULSE_EDGE ramps, starting at PULSE_DELAY."""
    frequency = np.asarray(frequency, dtype=float)
    centre = PULSE_DELAY + (PULSE_WIDTH + PULSE_EDGE) / 2
    return PULSE_WIDTH * np.sinc(frequency * PULSE_WIDTH) * np.sinc(frequency * PULSE_EDGE) * np.exp(-2j * math.pi * frequency * centre)


def pulse_source():
    flat = PULSE_WIDTH - PULSE_EDGE
    return f"pulse(0 1 {PULSE_DELAY:.6g} {PULSE_EDGE:.6g} {PULSE_EDGE:.6g} {flat:.6g} 1)"


def leg_pulse(folder, stop, step, netlist_path=NETLIST):
    """Load voltage of one leg for the 1 V source pulse behind 50 ohm, from ngspice .tran."""
    deck = "\n".join([
        "TURA channel leg pulse response",
        f".include {Path(netlist_path).resolve()}",
        f"Vsource source 0 {pulse_source()}",
        "Rsource source in 50",
        "Xleg in out 0 channel_leg",
        "Rload out 0 50",
        control([f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "wrdata leg_pulse.txt v(out)"]),
    ])
    table = run_ngspice(deck, folder, ["leg_pulse.txt"])["leg_pulse.txt"]
    if table.shape[1] != 2:
        raise SimulationError(f"expected time and voltage columns, got shape {table.shape}")
    time, voltage = table[:, 0], table[:, 1]
    if abs(time[-1] - stop) > 1e-3 * stop or np.any(np.diff(time) <= 0):
        raise SimulationError(f"ngspice .tran stopped at {time[-1]:.4g} s instead of {stop:.4g} s")
    return time, voltage


def pulse_from_s21(frequency, s21, time):
    """Load voltage for the same pulse from S21 on a uniform grid from DC, by inverse FFT."""
    frequency = np.asarray(frequency, dtype=float)
    s21 = np.asarray(s21)
    if frequency.size < 2 or s21.shape != frequency.shape or not np.all(np.isfinite(s21)):
        raise ValueError("S21 must be finite and match its frequencies")
    spacing = frequency[1] - frequency[0]
    if frequency[0] != 0 or spacing <= 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-6):
        raise ValueError("S21 must be on a uniform grid starting at DC")
    spectrum = s21 * pulse_spectrum(frequency) / 2

    # Zero-padding sets a fine time step. The response is periodic in 1/spacing, which must exceed the tail.
    fine_step = 0.1e-12
    count = int(2 ** math.ceil(math.log2(max(1 / (spacing * fine_step), 2 * frequency.size))))
    padded = np.zeros(count // 2 + 1, dtype=complex)
    padded[:len(spectrum)] = spectrum
    waveform = np.fft.irfft(padded, n=count) * count * spacing
    grid = np.arange(count) / (count * spacing)
    return np.interp(time, grid, waveform)


def pulse_error(reference, voltage):
    """Largest difference as a share of the reference peak."""
    reference = np.asarray(reference, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if reference.shape != voltage.shape or reference.size == 0:
        raise ValueError("pulse responses must be non-empty and of equal length")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(voltage))):
        raise ValueError("pulse responses must be finite")
    peak = np.max(np.abs(reference))
    if not np.isfinite(peak) or peak <= 0:
        raise ValueError("reference pulse has no peak")
    return float(np.max(np.abs(voltage - reference)) / peak)


def loss_error(frequency, s21, low=100e6, high=25e9):
    """Largest difference in dB between -20 log|S21| and the formula over [low, high]."""
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= low) & (frequency <= high)
    if frequency.size == 0 or frequency[band].size == 0 or frequency.max() < high or frequency[frequency > 0].min() > low:
        raise ValueError(f"S21 does not span {low:.3g} Hz to {high:.3g} Hz")
    magnitude = np.abs(np.asarray(s21)[band])
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise ValueError("S21 has zero or non-finite points")
    return float(np.max(np.abs(-20 * np.log10(magnitude) - insertion_loss(frequency[band]))))


# figure

def plot(path, netlist_path=NETLIST):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as folder:
        frequency, leg = leg_ac(Path(folder) / "leg", 251, 25e9, netlist_path)
        _, channel = channel_ac(Path(folder) / "channel", 251, 25e9, netlist_path)

    gigahertz = frequency / 1e9
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    axes.plot(gigahertz, -insertion_loss(frequency), color="black", linestyle="--", label="formula the ladder is fitted to")
    axes.plot(gigahertz[1:], 20 * np.log10(np.abs(leg[1:])), color="tab:blue", label="one leg, ladder and T line (ngspice .ac)")
    axes.plot(gigahertz[1:], 20 * np.log10(np.abs(channel[1:])), color="tab:red", label="channel with 200 fF pads, Sdd21 (ngspice .ac)")
    axes.axvline(REFERENCE_FREQUENCY / 1e9, color="grey", linewidth=0.8)
    axes.annotate(f"12.5 GHz: {insertion_loss(REFERENCE_FREQUENCY):.1f} dB formula", (REFERENCE_FREQUENCY / 1e9, -insertion_loss(REFERENCE_FREQUENCY)),
                  xytext=(13.2, -3.5), fontsize=8, arrowprops={"arrowstyle": "->", "color": "grey"})
    axes.set_xlim(0, 25)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_title("TURA package channel, the project's own model (typical, cspread 1.0)", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower left")
    figure.text(0.99, 0.01, "PYTHONPATH=tools python -m tura.channel --plot", fontsize=6, ha="right", color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the TURA channel ladder and write its netlist.")
    parser.add_argument("--output", type=Path, default=NETLIST)
    parser.add_argument("--plot", type=Path, help="also simulate the written netlist and save the loss figure here")
    options = parser.parse_args(arguments)

    options.output.write_text(generate())
    if options.plot:
        plot(options.plot, options.output)


if __name__ == "__main__":
    main()
