import contextlib
import threading
import time

import pytest

from qlk import common


def test_side_by_side_keeps_the_calls_order_whatever_finishes_first():
    delays = [0.05, 0.0, 0.03, 0.01]

    def call(k):
        time.sleep(delays[k])
        return k * 10

    assert common.side_by_side([lambda k=k: call(k) for k in range(4)], limit=3) == [0, 10, 20, 30]
    assert common.side_by_side([lambda k=k: call(k) for k in range(4)], limit=1) == [0, 10, 20, 30]


@pytest.mark.parametrize("limit", [1, 2, 3])
def test_side_by_side_runs_at_most_limit_at_once(limit):
    lock, now, most = threading.Lock(), [0], [0]

    def call():
        with lock:
            now[0] += 1
            most[0] = max(most[0], now[0])
        time.sleep(0.02)
        with lock:
            now[0] -= 1

    common.side_by_side([call] * 7, limit=limit)
    assert most[0] == limit


def test_side_by_side_raises_the_first_failure_after_every_call_ends():
    ended = []

    def fails(k):
        time.sleep(0.01 * (3 - k))
        ended.append(k)
        raise common.SimError(f"run {k} stopped")

    def fine():
        time.sleep(0.05)
        ended.append("fine")
        return 1

    with pytest.raises(common.SimError, match="run 1 stopped"):
        common.side_by_side([fine, lambda: fails(1), lambda: fails(2)], limit=3)
    assert sorted(map(str, ended)) == ["1", "2", "fine"]


def test_slots_hold_nested_calls_to_the_limit():
    before = common.PARALLEL_RUNS
    common.set_parallel_runs(2)
    try:
        lock, now, most = threading.Lock(), [0], [0]

        def run():
            with common.slot():
                with lock:
                    now[0] += 1
                    most[0] = max(most[0], now[0])
                time.sleep(0.02)
                with lock:
                    now[0] -= 1

        # three groups of three side by side: nine callers, two slots
        common.side_by_side([lambda: common.side_by_side([run] * 3, limit=3)] * 3, limit=3)
        assert most[0] == 2
    finally:
        common.set_parallel_runs(before)


def test_an_urgent_run_takes_the_next_free_slot():
    before = common.PARALLEL_RUNS
    common.set_parallel_runs(1)
    try:
        order, holding = [], threading.Event()

        def holder():
            with common.slot():
                holding.set()
                time.sleep(0.15)

        def run(name, urgent):
            holding.wait()
            time.sleep(0.01 if not urgent else 0.05)     # the urgent one asks last
            with common.urgent() if urgent else contextlib.nullcontext():
                with common.slot():
                    order.append(name)

        threads = [threading.Thread(target=holder)]
        threads += [threading.Thread(target=run, args=(f"normal{k}", False)) for k in range(3)]
        threads += [threading.Thread(target=run, args=("urgent", True))]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
        assert order[0] == "urgent" and sorted(order[1:]) == ["normal0", "normal1", "normal2"]
    finally:
        common.set_parallel_runs(before)

