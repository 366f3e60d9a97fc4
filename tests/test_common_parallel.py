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
    inside = threading.Barrier(limit, timeout=5)     # breaks unless limit calls are in at once

    def call():
        with lock:
            now[0] += 1
            most[0] = max(most[0], now[0])
        inside.wait()
        with lock:
            now[0] -= 1

    common.side_by_side([call] * (2 * limit), limit=limit)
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
        inside = threading.Barrier(2, timeout=5)

        def run():
            with common.slot():
                with lock:
                    now[0] += 1
                    most[0] = max(most[0], now[0])
                inside.wait()
                with lock:
                    now[0] -= 1

        # three groups of two side by side: six callers, two slots
        common.side_by_side([lambda: common.side_by_side([run] * 2, limit=2)] * 3, limit=3)
        assert most[0] == 2
    finally:
        common.set_parallel_runs(before)


def test_an_urgent_run_takes_the_next_free_slot():
    before = common.PARALLEL_RUNS
    common.set_parallel_runs(1)
    try:
        order = []

        def queued(n):
            end = time.time() + 5
            while len(common._slots.waiting) < n and time.time() < end:
                time.sleep(0.005)

        def holder():
            with common.slot():
                queued(4)                               # three normal runs and the urgent one wait

        def run(name, urgent):
            if urgent:
                queued(3)                               # it asks last
            with common.urgent() if urgent else contextlib.nullcontext():
                with common.slot():
                    order.append(name)

        first = threading.Thread(target=holder)
        first.start()
        while common._slots.free:
            time.sleep(0.005)
        threads = [threading.Thread(target=run, args=(f"normal{k}", False)) for k in range(3)]
        threads += [threading.Thread(target=run, args=("urgent", True))]
        for t in threads:
            t.start()
        for t in [first] + threads:
            t.join()
        assert order[0] == "urgent" and sorted(order[1:]) == ["normal0", "normal1", "normal2"]
    finally:
        common.set_parallel_runs(before)


def test_slots_take_more_only_while_cores_are_idle(monkeypatch):
    idle = [0]
    monkeypatch.setattr(common, "idle_cores", lambda: idle[0])
    s = common.Slots(2, most=4)
    s.acquire(common.NORMAL)
    s.acquire(common.NORMAL)
    assert not s.room()                  # two in use, no idle core: the third waits
    idle[0] = 3
    assert s.room()
    s.acquire(common.NORMAL)
    s.acquire(common.NORMAL)
    assert not s.room()                  # four in use: the most, whatever is idle
    s.release()
    idle[0] = 0
    assert not s.room()                  # three in use, above n, and no idle core
    s.release()
    s.release()
    assert s.room()                      # one in use: below n


def test_fixed_slots_never_take_more(monkeypatch):
    monkeypatch.setattr(common, "idle_cores", lambda: 8)
    s = common.Slots(1)
    s.acquire(common.NORMAL)
    assert not s.room()
    s.release()
    assert s.room()


def test_cores_are_shared_by_processes_to_their_number(tmp_path):
    import multiprocessing as mp
    cores = common.Cores(n=2, folder=tmp_path)
    a, b = cores.acquire(common.NORMAL), cores.acquire(common.NORMAL)
    ctx = mp.get_context("spawn")
    q = ctx.Queue()
    p = ctx.Process(target=_take_one, args=(str(tmp_path), q))
    p.start()
    assert q.get(timeout=10) == "asking"
    time.sleep(0.5)
    assert q.empty()                        # both cores held here: the other process waits
    cores.release(a)
    assert q.get(timeout=10) == "got"
    p.join(10)
    cores.release(b)


def _take_one(folder, q):
    from qlk import common as c
    cores = c.Cores(n=2, folder=folder)
    q.put("asking")
    fd = cores.acquire(c.NORMAL)
    q.put("got")
    cores.release(fd)


def test_a_core_is_freed_when_its_process_dies(tmp_path):
    import multiprocessing as mp
    ctx = mp.get_context("spawn")
    q = ctx.Queue()
    p = ctx.Process(target=_hold_and_die, args=(str(tmp_path), q))
    p.start()
    assert q.get(timeout=10) == "held"
    p.kill()
    p.join(10)
    fd = common.Cores(n=1, folder=tmp_path).acquire(common.NORMAL)
    os_close_ok = fd >= 0
    common.Cores(n=1, folder=tmp_path).release(fd)
    assert os_close_ok


def _hold_and_die(folder, q):
    from qlk import common as c
    c.Cores(n=1, folder=folder).acquire(c.NORMAL)
    q.put("held")
    time.sleep(60)


def test_a_normal_waiter_gives_way_to_an_urgent_one(tmp_path):
    cores = common.Cores(n=1, folder=tmp_path)
    held = cores.acquire(common.NORMAL)
    order = []

    def take(name, level):
        fd = cores.acquire(level)
        order.append(name)
        time.sleep(0.05)
        cores.release(fd)

    normal = threading.Thread(target=take, args=("normal", common.NORMAL))
    normal.start()
    time.sleep(0.3)                         # the normal waiter asks first
    urgent = threading.Thread(target=take, args=("urgent", common.URGENT))
    urgent.start()
    end = time.time() + 5
    while not cores.urgent_waiting() and time.time() < end:
        time.sleep(0.01)
    assert cores.urgent_waiting()
    cores.release(held)
    normal.join(10)
    urgent.join(10)
    assert order == ["urgent", "normal"]
    assert not cores.urgent_waiting()       # the marker goes with its waiter
