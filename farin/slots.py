"""A machine-wide pool of simulator slots, one a core.

signoff runs eight bench jobs side by side and each job runs its own
simulator workers, so without a pool twenty or more ngspice processes share
eight cores. Run alone, a ring deck took 40.6 s of CPU; eight at once took
44 s each and sixteen at once 56.5 s each (the design notes, "Simulator
slots"), so a crowded machine does about a quarter less work. Each bench
takes a slot for each simulator run and gives it back when the run ends.

A slot is a file under the pool's folder held by flock, so a slot held by a
process that dies is free again at once. Waiters are served in the order
they came, each priority on its own. The loop bench, the longest chain of
runs, asks at the high priority. The high priority never takes the last
RESERVED slots, and while it waits the normal priority takes only those, so
neither stops the other.
"""

import contextlib
import fcntl
import os
import random
import threading
import time
from pathlib import Path

NORMAL = 1
HIGH = 2
RESERVED = 2
POLL_S = (0.2, 0.6)


def core_count():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


class Cancelled(RuntimeError):
    pass


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _parse(name):
    """(priority, ticket, pid) of a queue entry's name, or None."""
    fields = name.split("-")
    if len(fields) != 4:
        return None
    try:
        priority, ticket, pid = int(fields[0]), int(fields[1]), int(fields[2])
    except ValueError:
        return None
    return priority, ticket, pid


class Pool:
    def __init__(self, folder, count, priority=NORMAL):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"a pool needs one slot or more, not {count!r}")
        if priority not in (NORMAL, HIGH):
            raise ValueError(f"priority {priority!r} is neither NORMAL nor HIGH")
        self.folder = Path(folder)
        self.count = count
        self.priority = priority
        self.queue = self.folder / "queue"
        self.queue.mkdir(parents=True, exist_ok=True)

    # queue

    def _ticket(self):
        with open(self.folder / "counter", "a+") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            handle.seek(0)
            text = handle.read().strip()
            ticket = int(text) + 1 if text else 1
            handle.seek(0)
            handle.truncate()
            handle.write(str(ticket))
        return ticket

    def _waiting(self):
        """Live queue entries as (priority, ticket, name)."""
        entries = []
        for entry in self.queue.iterdir():
            parsed = _parse(entry.name)
            if parsed is None:
                continue
            priority, ticket, pid = parsed
            if not _alive(pid):
                with contextlib.suppress(FileNotFoundError):
                    entry.unlink()
                continue
            entries.append((priority, ticket, entry.name))
        return entries

    def _indices(self, high_waiting):
        reserved = min(RESERVED, self.count - 1)
        if self.priority == HIGH:
            return range(self.count - reserved)
        if high_waiting:
            return range(self.count - reserved, self.count)
        return range(self.count)

    def _try(self, indices):
        for index in indices:
            handle = open(self.folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle
        return None

    # slots

    def acquire(self, stop=None):
        """Block until this waiter's turn and a free slot; returns the held file.

        The wait ends with Cancelled once the event stop is set.
        """
        name = f"{self.priority}-{self._ticket():012d}-{os.getpid()}-{threading.get_ident()}"
        mark = self.queue / name
        mark.touch()
        try:
            while True:
                if stop is not None and stop.is_set():
                    raise Cancelled("the wait for a simulator slot was cancelled")
                waiting = self._waiting()
                mine = [entry for entry in waiting if entry[0] == self.priority]
                if not mine or min(mine)[2] == name:
                    high_waiting = any(entry[0] == HIGH for entry in waiting)
                    handle = self._try(self._indices(high_waiting))
                    if handle is not None:
                        return handle
                time.sleep(random.uniform(*POLL_S))
        finally:
            with contextlib.suppress(FileNotFoundError):
                mark.unlink()

    @staticmethod
    def release(handle):
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()

    @contextlib.contextmanager
    def slot(self, stop=None):
        handle = self.acquire(stop)
        try:
            yield
        finally:
            self.release(handle)


_pool = None


def pool():
    """The pool of this process: FARIN_SLOTS (folder) and FARIN_SLOT_COUNT, by
    default /tmp/farin-slots and one slot a core, at the priority that
    set_priority gave (NORMAL unless told)."""
    global _pool
    if _pool is None:
        folder = os.environ.get("FARIN_SLOTS", "/tmp/farin-slots")
        count = int(os.environ.get("FARIN_SLOT_COUNT", core_count()))
        _pool = Pool(folder, count)
    return _pool


def set_priority(priority):
    if priority not in (NORMAL, HIGH):
        raise ValueError(f"priority {priority!r} is neither NORMAL nor HIGH")
    pool().priority = priority


def slot(stop=None):
    return pool().slot(stop)
