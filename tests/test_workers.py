"""Worker count of the benches that run decks side by side."""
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
