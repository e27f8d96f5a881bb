"""The machine-wide pool of simulator slots (farin/slots.py)."""

import os
import subprocess
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farin import slots  # noqa: E402


def waiter(pool):
    """A thread that takes a slot and records which one; returns (thread, record)."""
    record = {}

    def run():
        handle = pool.acquire()
        record["name"] = Path(handle.name).name
        record["handle"] = handle

    thread = threading.Thread(target=run, daemon=True)
    thread.start()
    return thread, record


def test_a_full_pool_blocks_until_a_slot_is_given_back(tmp_path):
    pool = slots.Pool(tmp_path, 2)
    first, second = pool.acquire(), pool.acquire()
    assert {Path(first.name).name, Path(second.name).name} == {"slot0", "slot1"}
    thread, record = waiter(pool)
    thread.join(1.5)
    assert thread.is_alive() and not record
    pool.release(second)
    thread.join(5)
    assert record["name"] == "slot1"
    pool.release(first)
    pool.release(record["handle"])


def test_the_context_gives_the_slot_back(tmp_path):
    pool = slots.Pool(tmp_path, 1)
    with pool.slot():
        thread, record = waiter(pool)
        thread.join(1.0)
        assert not record
    thread.join(5)
    assert record["name"] == "slot0"
    pool.release(record["handle"])


def test_a_high_waiter_leaves_the_normal_priority_the_reserved_slots(tmp_path):
    high = slots.Pool(tmp_path, 4, slots.HIGH)
    normal = slots.Pool(tmp_path, 4, slots.NORMAL)
    held = [high.acquire(), high.acquire()]
    # the high priority never takes the two reserved slots
    assert sorted(Path(h.name).name for h in held) == ["slot0", "slot1"]
    high_thread, high_record = waiter(high)
    high_thread.join(1.0)
    assert high_thread.is_alive()
    # the normal priority takes slot2 and slot3, then waits while the high one waits
    taken = [normal.acquire(), normal.acquire()]
    assert sorted(Path(h.name).name for h in taken) == ["slot2", "slot3"]
    normal_thread, normal_record = waiter(normal)
    normal_thread.join(1.0)
    assert normal_thread.is_alive()
    # slot0 goes to the high waiter, not to the normal one
    high.release(held.pop(0))
    high_thread.join(5)
    assert high_record["name"] == "slot0"
    normal_thread.join(1.0)
    assert not normal_record
    normal.release(taken.pop())
    normal_thread.join(5)
    assert normal_record["name"] == "slot3"
    for handle in held + taken + [high_record["handle"], normal_record["handle"]]:
        slots.Pool.release(handle)


def test_without_a_high_waiter_the_normal_priority_takes_any_slot(tmp_path):
    normal = slots.Pool(tmp_path, 3)
    taken = [normal.acquire() for _ in range(3)]
    assert sorted(Path(h.name).name for h in taken) == ["slot0", "slot1", "slot2"]
    for handle in taken:
        normal.release(handle)


def test_waiters_of_one_priority_are_served_in_the_order_they_came(tmp_path):
    pool = slots.Pool(tmp_path, 1)
    held = pool.acquire()
    first, first_record = waiter(pool)
    # the second waiter's ticket comes after the first's
    while not any((tmp_path / "queue").iterdir()):
        pass
    second, second_record = waiter(pool)
    while len(list((tmp_path / "queue").iterdir())) < 2:
        pass
    pool.release(held)
    first.join(5)
    assert first_record["name"] == "slot0"
    second.join(1.0)
    assert not second_record
    pool.release(first_record["handle"])
    second.join(5)
    assert second_record["name"] == "slot0"
    pool.release(second_record["handle"])


def test_an_entry_of_a_dead_process_is_cleared(tmp_path):
    pool = slots.Pool(tmp_path, 2)
    dead = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    entry = tmp_path / "queue" / f"{slots.HIGH}-000000000001-{int(dead.stdout)}-1"
    entry.touch()
    handle = pool.acquire()
    # with the dead high entry cleared the normal priority took slot0, outside the reserved one
    assert Path(handle.name).name == "slot0"
    assert not entry.exists()
    pool.release(handle)


def test_a_live_high_entry_holds_back_the_normal_priority(tmp_path):
    pool = slots.Pool(tmp_path, 2)
    entry = tmp_path / "queue" / f"{slots.HIGH}-000000000001-{os.getpid()}-1"
    entry.touch()
    handle = pool.acquire()
    assert Path(handle.name).name == "slot1"
    pool.release(handle)
    entry.unlink()


def test_a_garbled_entry_is_ignored(tmp_path):
    pool = slots.Pool(tmp_path, 2)
    for name in ("notes", "2-x-1-1", "2-1-1"):
        (tmp_path / "queue" / name).touch()
    handle = pool.acquire()
    assert Path(handle.name).name == "slot0"
    pool.release(handle)


def test_tickets_rise(tmp_path):
    pool = slots.Pool(tmp_path, 1)
    assert [pool._ticket() for _ in range(3)] == [1, 2, 3]


def test_a_slot_held_by_a_process_that_ended_is_free(tmp_path):
    script = ("import fcntl, sys; h = open(sys.argv[1], 'a'); fcntl.flock(h, fcntl.LOCK_EX); print('held')")
    ran = subprocess.run([sys.executable, "-c", script, str(tmp_path / "slot0")], capture_output=True, text=True)
    assert ran.stdout.strip() == "held"
    handle = slots.Pool(tmp_path, 1).acquire()
    assert Path(handle.name).name == "slot0"
    slots.Pool.release(handle)


@pytest.mark.parametrize("count", [0, -1, True, 1.5, "8"])
def test_a_pool_needs_a_whole_positive_count(tmp_path, count):
    with pytest.raises(ValueError):
        slots.Pool(tmp_path, count)


def test_an_unknown_priority_is_refused(tmp_path):
    with pytest.raises(ValueError):
        slots.Pool(tmp_path, 2, priority=3)


def test_a_wait_ends_when_its_stop_is_set(tmp_path):
    pool = slots.Pool(tmp_path, 1)
    held = pool.acquire()
    stop = threading.Event()
    record = {}

    def run():
        try:
            pool.acquire(stop)
        except slots.Cancelled as error:
            record["error"] = error

    thread = threading.Thread(target=run, daemon=True)
    thread.start()
    thread.join(1.0)
    assert thread.is_alive()
    stop.set()
    thread.join(2.0)
    assert not thread.is_alive() and "error" in record
    assert not list((tmp_path / "queue").iterdir())
    pool.release(held)
