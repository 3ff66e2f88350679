"""Phase calibration cosimulation top in ngspice: vector order, decision protocol and the outcome
lines, against a digital stand-in detector whose decision is bit 6 of the code under search."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import cosim_library
from tura.wave import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build/cosim/tura_phasecal_cosim.so"

WORD = 1280e-12
CW_RISE = 115e-12
RESET_RELEASE = 3.0e-9
STOP = 110e-9
VDD = 0.7

# Output vector, MSB first as d_cosim hands it over
CODES = ("skew", "dq", "di", "trim")
OUTPUTS = [f"{code}{bit}" for code in CODES for bit in range(6, -1, -1)] + ["sel1", "sel0", "window", "clk"]

# Each search keeps its trial bit while bit 6 of the code reads 0, so every code ends at 63 after
# the trials 64, 32, 48, 56, 60, 62 and two votes on 63
TRIALS = [64, 32, 48, 56, 60, 62, 63, 63]

DECK = """phasecal cosimulation against a stand-in detector
vcw cw 0 pulse(0 {vdd} {cw_rise} 10p 10p 630p 1280p)
vreset reset 0 pwl(0 {vdd} {release} {vdd} {release_end} 0)
aadc [cw reset] [d_cw d_reset] adc
.model adc adc_bridge in_low={half} in_high={half} rise_delay=2p fall_delay=2p

* d_cosim hands a vector's bits over MSB first, so in[2:0] is cmp, cw, reset
acosim [d_cmp d_cw d_reset] [{outputs}] null logic
.model logic d_cosim simulation="{library}" delay=5p

* stand-in detector: bit 6 of the code that the select measures (3 is the comparator trim)
ansel1 d_sel1 d_nsel1 inv
ansel0 d_sel0 d_nsel0 inv
atrim [d_sel1 d_sel0 d_trim6] d_t and3
adi [d_nsel1 d_nsel0 d_di6] d_i and3
adq [d_nsel1 d_sel0 d_dq6] d_q and3
askew [d_sel1 d_nsel0 d_skew6] d_s and3
aor [d_t d_i d_q d_s] d_cmp or4
.model inv d_inverter rise_delay=2p fall_delay=2p
.model and3 d_and rise_delay=2p fall_delay=2p
.model or4 d_or rise_delay=2p fall_delay=2p

adac [{outputs}] [{analog}] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p

.control
set num_threads=1
tran 10p {stop}
wrdata vector.txt v(cw) {probes}
echo phasecal_cosim_complete
.endc
.end
"""


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    cosim_library.build(LIBRARY)
    folder = tmp_path_factory.mktemp("phasecal_cosim")
    deck = DECK.format(vdd=VDD, half=VDD / 2, cw_rise=f"{CW_RISE:g}", release=f"{RESET_RELEASE:g}",
                       release_end=f"{RESET_RELEASE + 20e-12:g}", library=LIBRARY,
                       outputs=" ".join(f"d_{name}" for name in OUTPUTS),
                       analog=" ".join(f"a_{name}" for name in OUTPUTS), stop=f"{STOP:g}",
                       probes=" ".join(f"v(a_{name})" for name in OUTPUTS))
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "phasecal_cosim_complete" in log, log[-3000:]
    time, columns = read_wrdata(folder / "vector.txt", 1 + len(OUTPUTS))
    bits = {name: columns[1 + index] > VDD / 2 for index, name in enumerate(OUTPUTS)}
    return log, time, columns[0], bits


def code(bits, name, index):
    return sum(int(bits[f"{name}{bit}"][index]) << bit for bit in range(7))


def select(bits, index):
    return int(bits["sel1"][index]) * 2 + int(bits["sel0"][index])


def outcome(log):
    found = dict(re.findall(r"^phase_logic_(\w+) = (\d+)$", log, flags=re.M))
    return {name: int(value) for name, value in found.items()}


def test_outcome_lines(run):
    # each search takes a word clock for its select and two for each of eight decisions, and the
    # start and the end each take one more to pass between the sequencer and the searches
    log, _, _, _ = run
    assert outcome(log) == {"done": 1, "failed": 0, "timeout": 0, "trim": 63, "duty_i": 63,
                            "duty_q": 63, "skew_q": 63, "words": 4 * (1 + 2 * 8) + 2}


def test_vector_order_and_trials(run):
    _, time, _, bits = run
    window = bits["window"].astype(int)
    rises = np.flatnonzero(np.diff(window) == 1) + 1
    assert len(rises) == 4 * len(TRIALS)
    measured = {0: "di", 1: "dq", 2: "skew", 3: "trim"}
    selects, trials = [], []
    for index in rises + 5:
        selects.append(select(bits, index))
        trials.append(code(bits, measured[selects[-1]], index))
    assert selects == [3] * 8 + [0] * 8 + [1] * 8 + [2] * 8
    assert trials == TRIALS * 4
    last = len(time) - 1
    assert [code(bits, name, last) for name in CODES] == [63, 63, 63, 63]
    assert select(bits, last) == 3


def test_comparator_clock_between_word_clock_edges(run):
    _, time, cw, bits = run
    clock = bits["clk"].astype(int)
    rises = time[np.flatnonzero(np.diff(clock) == 1) + 1]
    falls = time[np.flatnonzero(np.diff(clock) == -1) + 1]
    assert len(rises) == len(falls) == 4 * len(TRIALS)
    # cw falls at 115 + 640 ps + n words and rises at 115 ps + n words, each 10 ps ramp
    after_fall = (rises - CW_RISE - 645e-12) % WORD
    after_rise = (falls - CW_RISE - 5e-12) % WORD
    assert np.all(after_fall < 40e-12), after_fall
    assert np.all(after_rise < 40e-12), after_rise
    # the window is low while the comparator clock is high
    assert not np.any(bits["window"] & bits["clk"])
    # each rise comes half a word after the window falls
    window_falls = time[np.flatnonzero(np.diff(bits["window"].astype(int)) == -1) + 1]
    assert np.allclose(rises - window_falls, WORD / 2, atol=5e-12)
