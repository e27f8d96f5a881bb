"""Simulator runs of one bench process, which stop together at the first failure.

A bench that runs decks side by side has no use for its other runs once one
has failed, since it exits non-zero anyway. stop() keeps the first failure,
kills the runs still going and refuses those not started, including those
still waiting for a simulator slot. Only the process's own children are
killed, by their process handles.
"""

import concurrent.futures
import resource
import subprocess
import sys
import threading
import traceback
from pathlib import Path

from farin import slots


class Stopped(RuntimeError):
    pass


_lock = threading.Lock()
_ended = threading.Condition(_lock)
_running = {}
_stopped = {}
_first = []
_stop = threading.Event()


def run(command, cwd, out):
    """Exit status of command, run in a simulator slot with its output on out."""
    name = Path(command[-1]).name
    try:
        with slots.slot(stop=_stop):
            with _lock:
                if _stop.is_set():
                    raise Stopped(f"{name} not started after {_first[0]}")
                process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
                _running[process] = name
            try:
                status = process.wait()
            finally:
                with _lock:
                    del _running[process]
                    _ended.notify_all()
    except slots.Cancelled as error:
        raise Stopped(f"{name} not started after {_first[0]}") from error
    if status < 0 and _stop.is_set():
        raise Stopped(f"{name} stopped after {_first[0]}")
    return status


def stop(error):
    """Keep error if it is the first failure, and kill every run still going."""
    with _lock:
        if not _first:
            _first.append(str(error) or type(error).__name__)
        _stop.set()
        for process, name in _running.items():
            if process.returncode is None and process not in _stopped:
                process.kill()
                _stopped[process] = name


def first_failure():
    return _first[0] if _first else None


def wait():
    """Names of the stopped runs, once every run has ended."""
    with _ended:
        _ended.wait_for(lambda: not _running)
        return list(_stopped.values())


def stopping(function):
    """function, which stops every run when it fails."""
    def call(*args, **kwargs):
        try:
            return function(*args, **kwargs)
        except Exception as error:
            stop(error)
            raise
    return call


class Pool(concurrent.futures.ThreadPoolExecutor):
    """A thread pool in which a failing task, or a failure in the with block, stops every run."""

    def submit(self, function, /, *args, **kwargs):
        return super().submit(stopping(function), *args, **kwargs)

    def __exit__(self, kind, error, trace):
        if error is not None:
            stop(error)
        return super().__exit__(kind, error, trace)


def main(entry, bench):
    """entry(); after a failure, the CPU minutes and one line naming the first failure, and exit 1."""
    try:
        entry()
    except Exception as error:
        if not isinstance(error, (RuntimeError, ValueError, OSError)):
            traceback.print_exc()
        stop(error)
        stopped = wait()
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
        others = f"the other runs were stopped ({', '.join(stopped)})" if stopped else "no other run was going"
        # signoff quoted the first log line holding the word error, not the
        # last line, so this line holds it and the loop bench's other lines avoid it
        print(f"{bench} failed on its first error: {first_failure()}; {others}", file=sys.stderr)
        sys.exit(1)
