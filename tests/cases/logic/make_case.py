"""Writes the parameter folder of the logic bench (params.txt, leg_pd.txt, leg_pu.txt,
phase_trim.txt).

The legs are computed, not simulated: r = switch + 300 ohm + 1 / (1 / base + code / finger),
with the switch 15% higher at the calibration point than at the link point and the half finger
as code + 0.5. The values put the 800 ohm link code near 54 (pull-down) and 47 (pull-up) with
a step of about 0.7%, close to the tt figures of the driver leg's block bench.

Each phase trim moves its own edge by 0.1 ps a code, linear, and nothing else, so a phase error
of e ps at mid code is corrected by 10 e codes (the detector gains are 4e8 V/s, with no offset).

    python3 tests/cases/logic/make_case.py tests/cases/logic
"""

import sys
from pathlib import Path

CODES = 128
SERIES = 300.0
CALIBRATION_FACTOR = 1.15

# switch, base and finger resistance (ohm)
LEGS = {
    "leg_pd.txt": (150.0, 2564.0, 21880.0),
    "leg_pu.txt": (160.0, 1266.0, 21880.0),
}

PARAMS = {
    "vdd": 0.70,
    "ui": 40e-12,
    "rref": 822.4,
    "cmp_offset": 0.0,
    "cmp_trim_step": 1e-3,
    "cmp_trim_bits": 7,
    "pd_gain_i": 4e8,
    "pd_gain_q": 4e8,
    "pd_gain_s": 4e8,
    "pd_offset": 0.0,
    "pd_cmp_offset": 0.0,
}

TRIM_STEP = 0.1e-12


def leg(switch, base, finger, code, factor):
    return switch * factor + SERIES + 1.0 / (1.0 / base + code / finger)


def write(folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = "# written by tests/cases/logic/make_case.py, computed from its formula\n"
    for name, (switch, base, finger) in LEGS.items():
        rows = [f"{code} {leg(switch, base, finger, code, CALIBRATION_FACTOR):.6f} "
                f"{leg(switch, base, finger, code + 0.5, CALIBRATION_FACTOR):.6f} "
                f"{leg(switch, base, finger, code, 1.0):.6f}"
                for code in range(CODES)]
        (folder / name).write_text(header + "\n".join(rows) + "\n")
    lines = [f"{name} {value:g}" for name, value in PARAMS.items()]
    (folder / "params.txt").write_text(header + "\n".join(lines) + "\n")
    rows = []
    for code in range(CODES):
        own = (code - CODES // 2) * TRIM_STEP
        rows.append(f"{code} {own:.6e} 0 0 {own:.6e} {own:.6e} {own:.6e}")
    (folder / "phase_trim.txt").write_text(header + "\n".join(rows) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_case.py FOLDER")
    write(Path(sys.argv[1]))
