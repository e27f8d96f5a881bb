"""The loop bench's runs stop together when one fails (farin/runs.py, benches/loop.py)."""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# a stand-in for ngspice: the deck gives its sleep, its log line, its exit
# status and whether it writes its data
SIMULATOR = """\
import json, os, sys, time
from pathlib import Path
deck = Path(sys.argv[-1])
job = json.loads(deck.read_text())
deck.with_suffix(".pid").write_text(str(os.getpid()))
time.sleep(job["seconds"])
print(job["line"])
if job.get("data", True):
    deck.with_suffix(".dat").write_text("0 0\\n1e-9 0\\n")
deck.with_suffix(".done").touch()
sys.exit(job["status"])
"""

# the bench's shape: one run in a worker beside one in the main thread, as
# the transistor pair beside the settling run, then a third that waits for
# the worker
BENCH = """\
import importlib.util, sys
from pathlib import Path
spec = importlib.util.spec_from_file_location("loop_bench", Path(sys.argv[1]) / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)
folder = Path(sys.argv[2])

def run(name):
    return loop.read_signals(loop.run_spice(folder / f"{name}.cir"), ["v(x)"], 1e-9)

def bench():
    with loop.runs.Pool(max_workers=1) as pool:
        beside = pool.submit(run, "beside")
        queued = pool.submit(run, "queued")
        run("main")
        beside.result()
        queued.result()
    print("figure = 1")

loop.runs.main(bench, "loop bench")
"""


def run_bench(tmp_path, jobs):
    """Exit status, stdout, stderr and wall seconds of the fake bench; jobs maps a deck to its job."""
    tools = tmp_path / "bin"
    tools.mkdir()
    simulator = tools / "ngspice"
    simulator.write_text(f"#!{sys.executable}\n" + SIMULATOR)
    simulator.chmod(0o755)
    for name, job in jobs.items():
        (tmp_path / f"{name}.cir").write_text(json.dumps(job))
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
                       FARIN_SLOTS=str(tmp_path / "slots"), FARIN_SLOT_COUNT="4")
    started = time.monotonic()
    result = subprocess.run([sys.executable, "-c", BENCH, str(ROOT), str(tmp_path)], capture_output=True,
                            text=True, env=environment, timeout=120)
    return result, time.monotonic() - started


def alive(pid_file):
    try:
        os.kill(int(pid_file.read_text()), 0)
    except ProcessLookupError:
        return False
    return True


def quick(line="done", status=0):
    return {"seconds": 0.3, "line": line, "status": status}


LONG = {"seconds": 60, "line": "done", "status": 0}


@pytest.mark.parametrize("failing, long", [("beside", "main"), ("main", "beside")])
def test_a_failing_run_stops_the_long_one(tmp_path, failing, long):
    result, seconds = run_bench(tmp_path, {failing: quick("doAnalyses: Timestep too small"), long: LONG,
                                           "queued": LONG})
    # the bench starts in under a second and its failing run takes 0.3 s
    assert result.returncode == 1
    assert seconds < 3
    assert not (tmp_path / f"{long}.done").exists()
    assert not alive(tmp_path / f"{long}.pid")
    # the queued run never started
    assert not (tmp_path / "queued.pid").exists()
    last = result.stderr.strip().splitlines()[-1]
    assert last == (f"loop bench failed on its first error: ngspice reported 'Timestep too small' in {failing}.log; "
                    f"the other runs were stopped ({long}.cir)")
    assert "cpu_minutes = " in result.stdout and "figure" not in result.stdout


@pytest.mark.parametrize("failing, other", [("beside", "main"), ("main", "beside")])
def test_an_exit_status_is_named_as_the_first_failure(tmp_path, failing, other):
    result, seconds = run_bench(tmp_path, {failing: quick(status=1), other: LONG, "queued": LONG})
    assert result.returncode == 1 and seconds < 3
    assert result.stderr.strip().splitlines()[-1].startswith(
        f"loop bench failed on its first error: ngspice failed on {failing}.cir: exit 1; the other runs were stopped ({other}.cir")


@pytest.mark.parametrize("failing, other", [("beside", "main"), ("main", "beside")])
def test_a_run_without_its_data_stops_the_others(tmp_path, failing, other):
    result, seconds = run_bench(tmp_path, {failing: {**quick(), "data": False}, other: LONG, "queued": LONG})
    assert result.returncode == 1 and seconds < 3
    assert result.stderr.strip().splitlines()[-1] == (
        f"loop bench failed on its first error: no wrdata file at {tmp_path / failing}.dat; "
        f"the other runs were stopped ({other}.cir)")


def test_a_failure_with_no_other_run_going_says_so(tmp_path):
    result, _ = run_bench(tmp_path, {"beside": quick(), "main": {**quick(status=2), "seconds": 1.5},
                                     "queued": quick()})
    assert result.returncode == 1
    assert result.stderr.strip().splitlines()[-1] == \
        "loop bench failed on its first error: ngspice failed on main.cir: exit 2; no other run was going"


def test_runs_that_succeed_leave_the_others_running(tmp_path):
    jobs = {"beside": quick(), "main": {**quick(), "seconds": 2.0}, "queued": {**quick(), "seconds": 1.0}}
    result, seconds = run_bench(tmp_path, jobs)
    assert result.returncode == 0, result.stderr
    assert seconds > 2.0
    assert all((tmp_path / f"{name}.done").exists() for name in jobs)
    assert "figure = 1" in result.stdout and "stopped" not in result.stderr
