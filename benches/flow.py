import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "power_mw", "area_um2")
RESULT_PATH = Path("logs/asap7/farin/base")

# an unconstrained design reports an infinite slack
SLACK_LIMIT_NS = 1e6

VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\S+)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# detailed route

def route_violations(text):
    """Violation count after the router's last iteration."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    last = counts[-1].rstrip(".")
    if not re.fullmatch(r"\d+", last):
        raise FlowError(f"unreadable violation count '{counts[-1]}'")
    return int(last)


# timing sessions

def corner_figures(text, corner):
    """The figures that the timing script printed for one corner."""
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "corner":
            continue
        if len(words) != 4 or words[2] not in CORNER_FIGURES:
            raise FlowError(f"garbled line '{line.strip()}'")
        if words[1] != corner:
            raise FlowError(f"{corner} log holds a line of corner {words[1]}")
        if not re.fullmatch(NUMBER, words[3]):
            raise FlowError(f"unreadable value in '{line.strip()}'")
        if words[2] in figures:
            raise FlowError(f"{words[2]} printed twice at {corner}")
        figures[words[2]] = float(words[3])
    missing = [name for name in CORNER_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"no {', '.join(missing)} at {corner}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) >= SLACK_LIMIT_NS:
            raise FlowError(f"{name} at {corner} is {figures[name]:g}: no constrained path")
    if figures["area_um2"] <= 0:
        raise FlowError(f"no logic cells at {corner}")
    return figures


def worst_figures(by_corner):
    """Least slack and most power over the corners; the area must agree."""
    if set(by_corner) != set(CORNERS):
        raise FlowError(f"corners {sorted(by_corner)} in place of {list(CORNERS)}")
    areas = {round(figures["area_um2"], 3) for figures in by_corner.values()}
    if len(areas) != 1:
        raise FlowError(f"the corners disagree on the area: {sorted(areas)}")
    return {
        "setup_slack_ns": min(f["setup_slack_ns"] for f in by_corner.values()),
        "hold_slack_ns": min(f["hold_slack_ns"] for f in by_corner.values()),
        "area_um2": areas.pop(),
        "power_mw": max(f["power_mw"] for f in by_corner.values()),
    }


def read_figures(logs):
    route = logs / "5_2_route.log"
    if not route.is_file():
        raise FlowError(f"no detailed route log {route}")
    by_corner = {}
    for corner in CORNERS:
        path = logs / f"timing_{corner}.log"
        if not path.is_file():
            raise FlowError(f"no timing log {path}")
        by_corner[corner] = corner_figures(path.read_text(), corner)
    return route_violations(route.read_text()), by_corner


def main():
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build"
    work = base / "flow"
    transcript = base / "flow.log"
    started = time.monotonic()
    with open(transcript, "w") as output:
        status = subprocess.run(
            [str(ROOT / "flow" / "run.sh")],
            env=dict(os.environ, FLOW_WORK=str(work)),
            stdout=output, stderr=subprocess.STDOUT, cwd=ROOT,
        ).returncode
    wall = (time.monotonic() - started) / 60
    if status != 0:
        tail = transcript.read_text().splitlines()[-20:]
        log("\n".join(tail))
        raise FlowError(f"flow stopped with status {status}, transcript {transcript}")

    violations, by_corner = read_figures(work / RESULT_PATH)
    for corner, figures in by_corner.items():
        log(f"flow {corner}: setup {figures['setup_slack_ns']:.4f} ns, "
            f"hold {figures['hold_slack_ns']:.4f} ns, power {figures['power_mw']:.5f} mW")
    worst = worst_figures(by_corner)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"area_um2 = {worst['area_um2']:.3f}")
    print(f"power_mw = {worst['power_mw']:.5f}")
    print(f"wall_minutes = {wall:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, KeyError, OSError, ValueError) as error:
        log(f"flow: {error}")
        sys.exit(1)
