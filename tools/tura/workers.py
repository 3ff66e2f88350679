"""Worker pool for benches that run independent ngspice decks side by side."""

import os
import threading
from concurrent.futures import ThreadPoolExecutor

VARIABLE = "TURA_WORKERS"
DEFAULT = 4

# Decks started from a pool run at this niceness. In a whole sign-off run the pools share the cores
# with single runs that can't be split (the lane transient, the flow), and at equal priority those
# would wait behind four decks a bench and end last.
NICENESS = 3

_thread = threading.local()


class WorkerError(ValueError):
    """A worker count that is not a whole number of at least one."""


def count(environment=None):
    """Workers a bench may run at once: TURA_WORKERS, else DEFAULT.

    The count only sets how many decks run at the same time. Every deck and seed stays the same
    whatever it is, so the figures do not depend on it.
    """
    text = (os.environ if environment is None else environment).get(VARIABLE, "").strip()
    if not text:
        return DEFAULT
    try:
        value = int(text)
    except ValueError:
        raise WorkerError(f"{VARIABLE}={text!r} is not a whole number") from None
    if value < 1:
        raise WorkerError(f"{VARIABLE}={value} leaves no worker")
    return value


def _mark_pooled():
    _thread.pooled = True


def command(argv):
    """argv as a pool thread must start it: behind nice, at NICENESS."""
    if getattr(_thread, "pooled", False):
        return ["nice", "-n", str(NICENESS), *argv]
    return list(argv)


class Pool(ThreadPoolExecutor):
    """Threads that each wait on one ngspice process. On an error the decks not yet started are
    dropped, and the ones running are waited for, so that no simulator outlives the bench."""

    def __init__(self, workers=None):
        super().__init__(max_workers=workers or count(), thread_name_prefix="deck",
                         initializer=_mark_pooled)

    def __exit__(self, kind, value, trace):
        self.shutdown(wait=True, cancel_futures=kind is not None)
        return False
