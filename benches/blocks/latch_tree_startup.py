#!/usr/bin/env python3
"""Latch-tree start-up bench: the deck's 16 forced start states, one ngspice run a state."""

import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for folder in ("tools", "benches/model"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import charz  # noqa: E402
from tura import workers  # noqa: E402

DECK = ROOT / "benches/blocks/latch_tree_startup.sp"
STATES = 16
SLICE = "let first_state = 0\nlet states = 16\n"
STATE_LINE = re.compile(r"^state (\d+) first ordered bit (\S+) UI after the first ck0 edge with (\S+) order errors$",
                        re.M)
# the first ck0 edge and the divider levels forced there, printed again for each state
FORCED = ["tref", "level_c3", "level_c1", "level_cw"]
FIGURES = ["startup_states", "startup_order_errors", "startup_forced_state_errors",
           "startup_first_bit_min_ui", "startup_first_bit_max_ui"]

# signoff fails a deck bench on these ngspice warnings, which leave a false 'if', a value at its
# limit or a node without its initial condition, so the state runs are held to the same.
WARNING = re.compile(r"(?m)^Warning(?: from checkvalid: .*|: (?:upper|lower) limit .*| : IC on non-existent node .*)")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


def state_deck(text, state):
    """The prepared deck cut down to one start state."""
    if text.count(SLICE) != 1:
        raise charz.BenchError(f"{DECK.name} has no single '{SLICE.splitlines()[0]}' line to set the state")
    return text.replace(SLICE, f"let first_state = {state}\nlet states = 1\n")


def read_state(log_text, state, temperature):
    """(order errors, forced-state errors, first ordered bit, forced levels) of one state's run."""
    warned = WARNING.search(log_text)
    if warned:
        raise charz.BenchError(f"state {state}: ngspice warned '{warned.group(0)}'")
    temperatures = {float(value) for value in TEMPERATURE.findall(log_text)}
    if not temperatures:
        raise charz.BenchError(f"state {state}: the deck ran no analysis")
    if any(abs(value - temperature) > 0.01 for value in temperatures):
        raise charz.BenchError(f"state {state}: the deck ran at {sorted(temperatures)} C, not {temperature:g} C")
    figures = charz.figures_of(log_text)
    missing = [name for name in FIGURES + FORCED if name not in figures]
    if missing:
        raise charz.BenchError(f"state {state}: no {', '.join(missing)} in the log")
    if figures["startup_states"] != 1:
        raise charz.BenchError(f"state {state}: the run covered {figures['startup_states']:g} states, not one")
    lines = [match for match in STATE_LINE.finditer(log_text) if int(match[1]) == state]
    if len(lines) != 1:
        raise charz.BenchError(f"state {state}: the run printed {len(lines)} lines for its state")
    if (float(lines[0][2]), float(lines[0][3])) != (figures["startup_first_bit_min_ui"],
                                                    figures["startup_order_errors"]):
        raise charz.BenchError(f"state {state}: its line and its figures disagree")
    return (int(figures["startup_order_errors"]), int(figures["startup_forced_state_errors"]),
            int(figures["startup_first_bit_min_ui"]), {name: figures[name] for name in FORCED})


def summary(states):
    """Figure lines over the states, each as read_state gives it."""
    if len(states) != STATES:
        raise charz.BenchError(f"{len(states)} states ran, not {STATES}")
    errors = [state[0] for state in states]
    first = [state[2] for state in states]
    lines = [f"{name} = {value:.6e}" for state in states for name, value in state[3].items()]
    lines += [f"state {index} first ordered bit {bit} UI after the first ck0 edge with {error} order errors"
              for index, (error, _, bit, _) in enumerate(states)]
    return lines + [f"startup_states = {len(states)}",
                    f"startup_order_errors = {max(errors)}",
                    f"startup_forced_state_errors = {sum(state[1] for state in states)}",
                    f"startup_first_bit_min_ui = {min(first)}",
                    f"startup_first_bit_max_ui = {max(first)}",
                    f"startup_spread_ui = {max(first) - min(first)}"]


def run_state(corner, text, state, temperature):
    _, _, log_text = charz.run_deck(corner, f"state{state}", state_deck(text, state),
                                    f"state {state} first ordered bit")
    return read_state(log_text, state, temperature)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def main():
    try:
        corner = charz.Corner.from_environment()
        temperature = float(os.environ["SIGNOFF_TEMP"])
        corner.folder.mkdir(parents=True, exist_ok=True)
        text = charz.prepare(DECK, corner)
        with workers.Pool() as pool:
            runs = [pool.submit(run_state, corner, text, state, temperature) for state in range(STATES)]
            lines = summary([run.result() for run in runs])
    except (charz.BenchError, workers.WorkerError, KeyError, ValueError) as error:
        print(f"cpu_s = {cpu_seconds():.1f}")
        print(f"latch_tree_startup: {error}", file=sys.stderr)
        return 1
    print(f"Start-up of the latch tree at {corner.name} from each of the {STATES} forced start states "
          "(schematic)")
    for line in lines:
        print(line)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
