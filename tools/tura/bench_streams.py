"""Bit patterns of the mux and tap block benches and the r-stream sources that carry them.

The decks hold the source lines that `python -m tura.bench_streams BENCH` prints, between the
marker comments, and the measurements read the same patterns from here.
"""

import argparse
import sys

from tura import prbs

UI = 40e-12
FRAME = 4 * UI
# ck0 crosses mid-rail at the bench source at ORIGIN, so slot n starts at ORIGIN + n*UI at the clock
# buffers' inputs, less the delay of the trim stages ahead of them
ORIGIN = 20e-12
# Every source starts this deck parameter later. The decks set it to the trim stages' delay, measured
# in a short first run, so the streams keep their timing to the phase nets.
DELAY_PARAMETER = "trim_delay"
# r[0..3] change together this long after each ck0 crossing at the clock buffer input (Tc plus the
# clock buffer)
R_CHANGE = 50e-12
R_EDGE = 10e-12
# the flops and the latch start from zero, so frames 0 and 1 carry start-up state
START_SLOTS = 8


def isolated(level, count=4, gap=6):
    """count single bits of `level` with `gap` opposite bits between and around them; a spacing of
    gap + 1 = 7 slots puts the singles in four different slots of the frame."""
    other = 1 - level
    bits = []
    for _ in range(count):
        bits += [other] * gap + [level]
    return bits + [other] * gap


def mux_pattern():
    """Main-mux bits by slot: start-up, PRBS7, isolated ones, isolated zeros."""
    bits = [0] * START_SLOTS
    bits += list(prbs.reference("prbs7")[:32])
    sections = {"prbs": (START_SLOTS, len(bits))}
    first = len(bits)
    bits += isolated(1)
    sections["ones"] = (first, len(bits))
    first = len(bits)
    bits += isolated(0)
    sections["zeros"] = (first, len(bits))
    bits += [1, 0, 0, 1]
    return bits, sections


# tap bench: each tap's streams toggle alone in a segment of their own while the other two hold at 0
TAP_RUNS = (3, 3, 3, 4, 3, 3, 3, 4)
TAP_SEGMENTS = {"pre": 12, "main": 40, "post": 68}
TAP_SLOTS = 98


def tap_changes():
    """Output changes of one tap's segment as (offset from the segment start, 1 for a rising bit). With
    segments starting at a multiple of four slots, each slot boundary carries one rise and one fall."""
    changes, offset, rising = [], 0, 1
    for run in TAP_RUNS:
        changes.append((offset, rising))
        offset += run
        rising = 1 - rising
    return changes


def taps_streams():
    """Bits by slot for each mux's own streams, in main-mux numbering (a mux sends bit n + 1 in slot n
    if it is the pre mux, n - 1 if the post mux), so that every tap changes at the same boundaries of
    its own segment."""
    shift = {"pre": 1, "main": 0, "post": -1}
    streams = {}
    for tap, start in TAP_SEGMENTS.items():
        output = [0] * TAP_SLOTS
        for offset, rising in tap_changes():
            for slot in range(start + offset, TAP_SLOTS):
                output[slot] = rising
        streams[tap] = [output[n - shift[tap]] if 0 <= n - shift[tap] < TAP_SLOTS else 0
                        for n in range(TAP_SLOTS)]
    return streams


def driver_pattern():
    """The driver bench's 24-bit pattern, three times: runs of six, then 1 0 1 1 0 0."""
    return ([0] * 6 + [1] * 6 + [0] * 6 + [1, 0, 1, 1, 0, 0]) * 3


def tap_bits(bits, tap):
    """Bits a mux sends by slot: pre sends bit n + 1 in slot n, post bit n - 1."""
    shift = {"pre": 1, "main": 0, "post": -1}[tap]
    return [bits[n + shift] if 0 <= n + shift < len(bits) else 0 for n in range(len(bits))]


def stream_groups(bits):
    """r[k] of group g is the bit the main mux sends in slot 4(g + 1) + k."""
    groups = []
    for group in range(len(bits) // 4 - 1):
        groups.append([bits[4 * (group + 1) + k] for k in range(4)])
    return groups


def pwl_source(node, levels, resistor):
    """A PWL source for node behind a resistor. levels holds (time, level) pairs: the first sets the level
    at 0, and every later one that differs from the level before it adds an edge centred on its time."""
    points = [(0.0, levels[0][1])]
    for at, level in levels[1:]:
        if level != points[-1][1]:
            points += [(at - R_EDGE / 2, points[-1][1]), (at + R_EDGE / 2, level)]
    pairs = [f"{t * 1e12:.0f}p {'{vdd}' if v else '0'}" for t, v in points]
    lines = [f"v{node} {node}_source 0 pwl("]
    for first in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[first:first + 8]))
    lines.append(f"+ ) td={{{DELAY_PARAMETER}}}")
    lines.append(f"r{node} {node}_source {node} {resistor}")
    return lines


def source_lines(bits, name="r", resistor="2.7k"):
    """PWL sources for r0..r3 behind a resistor about the size of the serializer's output stage."""
    lines = []
    groups = stream_groups(bits)
    for k in range(4):
        levels = [(ORIGIN + group * FRAME + R_CHANGE, groups[group][k])
                  for group in range(len(groups))]
        lines += pwl_source(f"{name}{k}", levels, resistor)
    return lines


def stream_lines(bits, name="s", change=25e-12, resistor="2.7k"):
    """PWL sources for s0..s3 behind a resistor, for benches without the retiming flops: s[k] carries
    bit 4n + k from `change` after the start of slot 4n + k - 2, as the flops would."""
    lines = []
    for k in range(4):
        levels = [(ORIGIN + (bit - 2) * UI + change, bits[bit]) for bit in range(k, len(bits), 4)]
        lines += pwl_source(f"{name}{k}", levels, resistor)
    return lines


def stop_time(bits):
    return ORIGIN + len(bits) * UI


PATTERNS = {"mux": mux_pattern, "driver": lambda: (driver_pattern(), {})}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(PATTERNS) + ["taps"])
    args = parser.parse_args(argv)
    print(f"* generated by python -m tura.bench_streams {args.bench}")
    if args.bench == "taps":
        names = {"pre": "sp", "main": "sm", "post": "sq"}
        for tap, bits in taps_streams().items():
            for line in stream_lines(bits, name=names[tap]):
                print(line)
        print("* a 1 ps step limit moved the delays by 0.35 ps and the spacing, skew and slot figures by")
        print("* under 0.05 ps at tt")
        print(f".tran 1p {{{stop_time([0] * TAP_SLOTS) * 1e12:.0f}p+{DELAY_PARAMETER}}} 0 2p uic")
        return 0
    bits, _ = PATTERNS[args.bench]()
    if args.bench == "driver":
        for line in stream_lines(bits):
            print(line)
        return 0
    for line in source_lines(bits):
        print(line)
    print("* a 1 ps step limit gave the same figures as this 2 ps one at ss, within 0.15 ps")
    print(f".tran 1p {{{stop_time(bits) * 1e12:.0f}p+{DELAY_PARAMETER}}} 0 2p uic")
    return 0


if __name__ == "__main__":
    sys.exit(main())
