"""Far-end bit streams of the lane's start-up, for the lock tests."""

import re
from pathlib import Path

import numpy as np

from tura import prbs

ROOT = Path(__file__).resolve().parents[2]


def reset_word():
    """The word the logic holds in reset, bit 0 (sent first) first."""
    text = (ROOT / "rtl/tura_pkg.sv").read_text()
    value = re.search(r"SeedPrbs7\s*=\s*32'h([0-9a-fA-F_]+)", text).group(1)
    word = int(value.replace("_", ""), 16)
    return np.array([(word >> bit) & 1 for bit in range(32)], dtype=np.uint8)


def continuation(bits, count):
    """The `count` PRBS7 bits that follow `bits`."""
    seed = sum(int(bits[-1 - k]) << k for k in range(7))
    return prbs.generate("prbs7", count, seed)


def lane_stream(idle, copies, half_first=False, words=12):
    """Idle zeros, the reset word `copies` times (led by its high half alone when
    `half_first`), then the words that follow it. Returns the stream and the start of the
    last copy."""
    word = reset_word()
    parts = [np.zeros(idle, dtype=np.uint8)]
    if half_first:
        parts.append(word[16:])
    parts += [word] * copies
    last = sum(part.size for part in parts) - 32
    parts.append(continuation(word, 32 * words))
    return np.concatenate(parts), last


def noisy_stream(idle, phase, count=300, seed=3):
    """Seeded random idle decisions, then PRBS7 from reference index `phase`. The last idle
    bit is set so that bit 6 of the PRBS breaks the recurrence, which puts the lock 7 bits in."""
    rng = np.random.default_rng(seed)
    noise = rng.integers(0, 2, idle, dtype=np.uint8)
    sequence = np.resize(np.roll(prbs.reference("prbs7"), -phase), count)
    noise[-1] = sequence[6] ^ sequence[0] ^ 1
    return np.concatenate([noise, sequence]), idle
