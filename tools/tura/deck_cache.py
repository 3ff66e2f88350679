"""Deck runs shared between the benches of one sign-off run.

The lane, driver and model benches characterise the same blocks at the same corner with the same
decks. A deck whose text and every file it reads are the same is simulated once in a sign-off run,
and the other benches copy its outputs into their own folders. The store lives in the run's own
output folder, which signoff empties at the start of every run, so no result outlives its run.
"""

import contextlib
import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

INCLUDE = re.compile(r"""(?i)^\s*\.(include|inc|lib)\s+['"]?([^'"\s]+)['"]?(.*)$""")
READY = "complete"
SOURCE = "copied_from"


class CacheError(RuntimeError):
    """A deck whose inputs can't all be read."""


def store_folder(run_folder):
    """The store of the sign-off run that a bench folder (RUN/spec/BENCH/POINT) belongs to, or None
    for a folder outside a sign-off run, whose decks are then always simulated."""
    run_folder = Path(run_folder).resolve()
    if run_folder.parent.parent.name != "spec":
        return None
    return run_folder.parents[2] / "deck_cache"


def _lines(text, base, digests, reading):
    """Lines that ngspice acts on, with each included file replaced by the digest of its own lines.
    Paths drop out, so the same file under two benches' folders gives one key."""
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = INCLUDE.match(line)
        if match:
            name = match[2]
            path = (Path(name) if os.path.isabs(name) else Path(base) / name).resolve()
            yield f".{match[1].lower()} {_digest(path, digests, reading)}{match[3]}"
        else:
            yield line


def _digest(path, digests, reading):
    if path not in digests:
        if path in reading:
            raise CacheError(f"{path} includes itself")
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise CacheError(f"cannot read {path}: {error.strerror or error}") from None
        reading.add(path)
        lines = list(_lines(text, path.parent, digests, reading))
        reading.discard(path)
        digests[path] = hashlib.sha256("\n".join(lines).encode()).hexdigest()
    return digests[path]


def key(deck_text, init_text, folder):
    """Hash of what ngspice reads: the deck after its title line, the .spiceinit and every included
    file. Comment lines are left out, so that two benches' netlists that differ only in their
    heading comment give one key."""
    body = deck_text.partition("\n")[2]
    lines = [init_text, "\0", *_lines(body, folder, {}, set())]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


@contextlib.contextmanager
def entry(store, digest):
    """Hold the store's lock for one key. Yields the entry folder, which holds READY once a run has
    been kept there; a bench that finds it must copy, and one that does not must run and keep."""
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield store / digest
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def keep(folder, place):
    """Copy a finished run's outputs into the entry, and mark it complete last."""
    partial = place.with_name(place.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    shutil.copytree(folder, partial, ignore=shutil.ignore_patterns("deck.sp", ".spiceinit", SOURCE))
    (partial / READY).write_text(str(folder) + "\n")
    partial.rename(place)


def copy(place, folder):
    """The kept outputs into a bench's own folder, with a note of the run they came from."""
    for path in place.iterdir():
        if path.is_dir():
            shutil.copytree(path, folder / path.name, dirs_exist_ok=True)
        elif path.name != READY:
            shutil.copy2(path, folder / path.name)
    (folder / SOURCE).write_text((place / READY).read_text())
