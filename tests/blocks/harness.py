"""Runs a block bench deck around ideal stand-ins and returns its printed figures."""
import pathlib
import re
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")
DONE = re.compile(r"^ngspice-\d+ done", re.M)


def bench_body(name):
    """The bench deck without its title line and without the parents it includes."""
    lines = (ROOT / "benches" / "blocks" / name).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if not line.lower().startswith(".include"))


def run(name, standins, edit=None):
    from standins import HEADER
    body = bench_body(name)
    if edit:
        body = edit(body)
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        deck = folder / "run.sp"
        deck.write_text(HEADER + standins + "\n" + body + "\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    # A crash must not pass as a missing figure, which the fault cases expect.
    output = result.stdout + result.stderr
    if result.returncode != 0 or not DONE.search(output) or "simulation(s) aborted" in output:
        raise RuntimeError(f"{name} did not run to its figures (exit {result.returncode}):\n"
                           + result.stdout[-2000:] + result.stderr[-2000:])
    return figures, output
