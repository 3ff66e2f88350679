"""Verilator libraries of the logic for d_cosim, built for the tests when the logic is newer."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [*sorted((ROOT / "rtl").glob("*.sv")), *sorted((ROOT / "rtl").glob("*.svh")),
           ROOT / "tools/build_cosim.sh"]


class BuildError(RuntimeError):
    pass


def build(library):
    """Build every cosimulation library into the folder of `library`, unless it is newer than every
    source of the logic."""
    if library.is_file():
        built = library.stat().st_mtime
        if all(source.stat().st_mtime <= built for source in SOURCES):
            return
    result = subprocess.run(["bash", str(ROOT / "tools/build_cosim.sh"), str(library.parent)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not library.is_file():
        raise BuildError(f"building {library} failed:\n{result.stderr.strip()[-2000:]}")
