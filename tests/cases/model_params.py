"""Synthetic parameter folders for the lane model, computed from the formulas below.

Nothing here comes from a transistor run. The leg resistances use the resistor values of
spice/driver_cell.sp with an assumed switch resistance, the timing figures are round values of
the size the plan budgets, the channel is a delay and a chain of first-order poles, and the phase
trims and detector are the formulas of PhaseTrims and round gains.

    python tests/cases/model_params.py tests/cases/model_tt    # writes the committed folder
"""

import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

CODES = 128
TERMINATION = 100.0


@dataclass(frozen=True)
class Leg:
    """r = switch + series + 1 / (1 / base + code / finger), with the switch 15% higher at the
    calibration point (half the supply across the leg) than at the link point (a quarter)."""

    switch: float
    base: float
    finger: float
    series: float = 300.0
    calibration_factor: float = 1.15

    def bank(self, code):
        return 1.0 / (1.0 / self.base + code / self.finger)

    def rows(self):
        rows = []
        for code in range(CODES):
            link = self.switch + self.series + self.bank(code)
            cal = self.switch * self.calibration_factor + self.series + self.bank(code)
            cal_half = self.switch * self.calibration_factor + self.series + self.bank(code + 0.5)
            rows.append((code, cal, cal_half, link))
        return rows


@dataclass(frozen=True)
class PhaseTrims:
    """Each trim moves its own edge by span * x * (1 + bow * x^2), x = (code - 64) / 64, and the
    other edge of a rise or fall trim by `coupling` times that. The skew trim moves the falling
    edge by `skew_fall` times the rising one. With the defaults the range is about plus and minus
    8 ps and the step 0.1 ps at mid code and 0.17 ps at the ends."""

    span: float = 6.4e-12
    bow: float = 0.25
    coupling: float = 0.04
    skew_fall: float = 0.97

    def shift(self, code):
        x = (code - CODES // 2) / (CODES // 2)
        return self.span * x * (1 + self.bow * x * x)

    def rows(self):
        """(code, rise_r, rise_f, fall_r, fall_f, skew_r, skew_f) for every code, in s."""
        rows = []
        for code in range(CODES):
            own = self.shift(code)
            rows.append((code, own, self.coupling * own, self.coupling * own, own, own,
                         self.skew_fall * own))
        return rows


def write_phase_trims(path, trims, header):
    rows = [header] + [" ".join([str(row[0])] + [f"{value:.6e}" for value in row[1:]])
                       for row in trims.rows()]
    (Path(path) / "phase_trim.txt").write_text("\n".join(rows) + "\n")


@dataclass(frozen=True)
class Channel:
    """Far-end step behind `rsource` on each pad: dc_gain * (1 - response of the poles), after
    `delay`. The pads are two of the poles: (rsource || 50) * near_cap and 25 ohm * far_cap."""

    delay: float = 100e-12
    loss_db: float = 0.5
    line_poles: tuple = (11.2e-12, 11.2e-12, 11.2e-12)
    near_cap: float = 267e-15
    far_cap: float = 200e-15
    length: float = 1e-9
    dt: float = 0.25e-12

    def poles(self, rsource):
        near = rsource * 50.0 / (rsource + 50.0) * self.near_cap
        far = 25.0 * self.far_cap
        return [tau for tau in (*self.line_poles, near, far) if tau > 0]

    def step(self, rsource):
        dc_gain = TERMINATION / (TERMINATION + 2 * rsource) * 10 ** (-self.loss_db / 20)
        time = np.arange(int(round(self.length / self.dt)) + 1) * self.dt

        # each pole by the trapezoid rule on a grid 25 times finer than the file
        fine = self.dt / 25
        count = int(round(self.length / fine)) + 1
        signal = (np.arange(count) * fine >= self.delay).astype(float)
        for tau in self.poles(rsource):
            a = (2 * tau - fine) / (2 * tau + fine)
            b = fine / (2 * tau + fine)
            out = np.empty(count)
            previous_in = previous_out = 0.0
            for i, value in enumerate(signal):
                previous_out = a * previous_out + b * (value + previous_in)
                previous_in = value
                out[i] = previous_out
            signal = out
        return time, dc_gain * signal[::25][:time.size]


@dataclass(frozen=True)
class Folder:
    vdd: float = 0.7
    ui: float = 40e-12
    cmp_offset: float = 4e-3
    cmp_trim_step: float = 1e-3
    cmp_trim_bits: int = 7
    cell_cap: float = 4.2e-15
    edge_time: float = 12e-12
    delay_pre: float = 45e-12
    delay_main: float = 45e-12
    delay_post: float = 45e-12
    slot_edge: tuple = (1e-12, -1e-12, 0.5e-12, -0.5e-12)
    rise_skew: float = 1e-12
    latency_word: float = 600e-12
    channel_rsource: float = 50.0
    pd_gain: float = 4e8
    pd_offset: float = 0.3e-3
    pd_cmp_offset: float = 5e-3
    trims: PhaseTrims = field(default_factory=PhaseTrims)
    pullup: Leg = field(default_factory=lambda: Leg(switch=200.0, base=1150.0, finger=19000.0))
    pulldown: Leg = field(default_factory=lambda: Leg(switch=180.0, base=1800.0, finger=21000.0))
    channel: Channel = field(default_factory=Channel)
    rref: float = None

    def reference(self):
        """Rref: r_cal of the pull-down at the fractional code where r_link is 800 ohm."""
        if self.rref is not None:
            return self.rref
        leg = self.pulldown
        target = 800.0 - leg.switch - leg.series
        code = leg.finger * (1.0 / target - 1.0 / leg.base)
        return leg.switch * leg.calibration_factor + leg.series + leg.bank(code)

    def params(self):
        values = {
            "vdd": self.vdd, "ui": self.ui, "rref": self.reference(),
            "cmp_offset": self.cmp_offset, "cmp_trim_step": self.cmp_trim_step,
            "cmp_trim_bits": self.cmp_trim_bits, "cell_cap": self.cell_cap,
            "edge_time": self.edge_time, "delay_pre": self.delay_pre,
            "delay_main": self.delay_main, "delay_post": self.delay_post,
            "rise_skew": self.rise_skew, "latency_word": self.latency_word,
            "channel_rsource": self.channel_rsource, "channel_dt": self.channel.dt,
            "pd_gain_i": self.pd_gain, "pd_gain_q": self.pd_gain, "pd_gain_s": self.pd_gain,
            "pd_offset": self.pd_offset, "pd_cmp_offset": self.pd_cmp_offset,
        }
        for slot, error in enumerate(self.slot_edge):
            values[f"slot_edge_{slot}"] = error
        return values

    def write(self, path, drop=(), garble=None):
        """Write the folder; `drop` leaves names out and `garble` is (name, text) to write instead
        of a value, for the tests of a broken folder."""
        path = Path(path)
        path.mkdir(parents=True, exist_ok=True)
        lines = ["# synthetic parameter folder, written by tests/cases/model_params.py"]
        for name, value in self.params().items():
            if name in drop:
                continue
            text = garble[1] if garble and garble[0] == name else f"{value:.6g}"
            lines.append(f"{name} {text}")
        (path / "params.txt").write_text("\n".join(lines) + "\n")
        for name, leg in (("leg_pu.txt", self.pullup), ("leg_pd.txt", self.pulldown)):
            rows = [lines[0]]
            rows += [f"{code} {cal:.3f} {half:.3f} {link:.3f}" for code, cal, half, link in leg.rows()]
            (path / name).write_text("\n".join(rows) + "\n")
        time, value = self.channel.step(self.channel_rsource)
        rows = [lines[0]] + [f"{t:.6e} {v:.6e}" for t, v in zip(time, value)]
        (path / "channel_step.txt").write_text("\n".join(rows) + "\n")
        write_phase_trims(path, self.trims, lines[0])
        return path


def ideal(**changes):
    """A lossless, nearly instant channel and equal 800 ohm legs at every code, for known answers."""
    flat = Leg(switch=0.0, base=500.0, finger=1e12, series=300.0, calibration_factor=1.0)
    channel = Channel(loss_db=0.0, line_poles=(), near_cap=0.0, far_cap=0.0, length=0.5e-9)
    base = Folder(pullup=flat, pulldown=flat, channel=channel, edge_time=0.0,
                  slot_edge=(0.0, 0.0, 0.0, 0.0), rise_skew=0.0)
    return replace(base, **changes)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: model_params.py FOLDER")
    Folder().write(sys.argv[1])
