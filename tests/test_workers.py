"""Worker count of the benches that run decks side by side."""
import subprocess
import sys
import threading
import time

import pytest

from tura import workers


def test_default_without_the_variable():
    assert workers.count({}) == workers.DEFAULT == 4
    assert workers.count({"TURA_WORKERS": " "}) == 4


def test_count_from_the_variable():
    assert workers.count({"TURA_WORKERS": "1"}) == 1
    assert workers.count({"TURA_WORKERS": " 7 "}) == 7


@pytest.mark.parametrize("text", ["0", "-2", "four", "2.5", "4x"])
def test_garbled_count_fails(text):
    with pytest.raises(workers.WorkerError):
        workers.count({"TURA_WORKERS": text})


def test_pool_never_runs_more_than_its_count():
    running, most, guard = [0], [0], threading.Lock()

    def task(_):
        with guard:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.02)
        with guard:
            running[0] -= 1

    with workers.Pool(3) as pool:
        list(pool.map(task, range(12)))
    assert most[0] == 3


def test_pool_drops_waiting_tasks_after_an_error():
    started = []

    def task(index):
        started.append(index)
        time.sleep(0.05)
        if index == 0:
            raise RuntimeError("deck failed")

    with pytest.raises(RuntimeError):
        with workers.Pool(1) as pool:
            first = pool.submit(task, 0)
            for index in range(1, 6):
                pool.submit(task, index)
            first.result()
    assert len(started) < 6


def test_pool_threads_start_decks_behind_nice():
    assert workers.command(["ngspice", "-b", "deck.sp"]) == ["ngspice", "-b", "deck.sp"]
    with workers.Pool(2) as pool:
        argv = pool.submit(workers.command, ["ngspice", "-b", "deck.sp"]).result()
    assert argv == ["nice", "-n", str(workers.NICENESS), "ngspice", "-b", "deck.sp"]
    assert 0 < workers.NICENESS < 10


def test_deck_run_from_a_pool_is_niced(tmp_path):
    script = tmp_path / "niceness.py"
    script.write_text("import os\nprint(os.nice(0))\n")

    def niceness():
        return int(subprocess.run(workers.command([sys.executable, str(script)]), capture_output=True,
                                  text=True, check=True).stdout)

    own = niceness()
    with workers.Pool(1) as pool:
        assert pool.submit(niceness).result() == min(19, own + workers.NICENESS)
