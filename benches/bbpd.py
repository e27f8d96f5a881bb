import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from farin import slots  # noqa: E402
from mismatch import SEEDS, with_mismatch  # noqa: E402

DECK = ROOT / "benches" / "bbpd.sp"
WORKERS = 2

# the vernier sweep, one cycle a ps from -12 ps
CYCLES = 25
FIRST_PS = -12.0
STEP_PS = 1.0
# the skew is measured past the source inverters, whose unequal loads move it about 0.6 ps
SKEW_TOLERANCE_PS = 1.0
STEP_RANGE_PS = (0.5, 1.5)
T_STOP_NS = 102.0
# offset printed when the decision never flips, signed toward the side the flip lies beyond
NO_FLIP_PS = 99.0

FIGURES = ("clk_to_q_ps", "clk_to_q_min_ps", "q_swing_pct", "tend_ns")
POINT = re.compile(r"^bbpd_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def log(message):
    print(message, file=sys.stderr)


# parsing

def parse_sweep(text):
    """Skews (ps) and decisions (0 or 1) of the sweep, in cycle order.

    Every cycle must be printed once, with a finite skew near its step.
    """
    points = {}
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        try:
            index, skew, decision = (float(field) for field in match.groups())
        except ValueError as error:
            raise ValueError(f"unreadable sweep point: {line.strip()}") from error
        if not (math.isfinite(index) and index == int(index) and 0 <= index < CYCLES):
            raise ValueError(f"sweep cycle {match.group(1)} out of range")
        if int(index) in points:
            raise ValueError(f"sweep cycle {int(index)} printed twice")
        if decision not in (0.0, 1.0):
            raise ValueError(f"sweep cycle {int(index)} decision {match.group(3)} is neither 0 nor 1")
        points[int(index)] = (skew, int(decision))
    missing = [index for index in range(CYCLES) if index not in points]
    if missing:
        raise ValueError(f"{len(missing)} sweep cycles missing, first {missing[0]}")
    skews = [points[index][0] for index in range(CYCLES)]
    decisions = [points[index][1] for index in range(CYCLES)]
    for index, skew in enumerate(skews):
        ideal = FIRST_PS + index * STEP_PS
        if not (math.isfinite(skew) and abs(skew - ideal) <= SKEW_TOLERANCE_PS):
            raise ValueError(f"sweep cycle {index} skew {skew} ps is not near {ideal:g} ps")
        if index and not STEP_RANGE_PS[0] <= skew - skews[index - 1] <= STEP_RANGE_PS[1]:
            raise ValueError(f"sweep cycle {index} steps {skew - skews[index - 1]:.3f} ps from the last")
    return skews, decisions


def sweep_figures(skews, decisions):
    """Decision changes and the offset, the skew midway across the last change.

    q is high while fb leads, so a clean sweep runs from 1 to 0. Without a
    change the offset is NO_FLIP_PS, positive when q stayed high (the change
    lies past the last skew) and negative when it stayed low.
    """
    if len(skews) != len(decisions) or len(skews) < 2:
        raise ValueError("the sweep needs two points or more, one decision each")
    flips = 0
    offset = None
    for index in range(1, len(decisions)):
        if decisions[index] != decisions[index - 1]:
            flips += 1
            offset = (skews[index] + skews[index - 1]) / 2
    if offset is None:
        offset = NO_FLIP_PS if decisions[0] == 1 else -NO_FLIP_PS
    return {"offset_ps": offset, "flips": flips, "q_first": decisions[0], "q_last": decisions[-1]}


def parse_figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        if match.group(1) in found:
            raise ValueError(f"{match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise ValueError(f"{match.group(1)}: {match.group(2)} is not a number") from error
        if not math.isfinite(value):
            raise ValueError(f"{match.group(1)} is not finite")
        found[match.group(1)] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return found


def measure(text):
    """Every figure of one run's log."""
    figures = parse_figures(text)
    if figures["tend_ns"] < T_STOP_NS * (1 - 1e-6):
        raise ValueError(f"the run stopped at {figures['tend_ns']:.4g} ns")
    figures.update(sweep_figures(*parse_sweep(text)))
    return figures


# worst seed

def worst_offset(offsets):
    """The offset farthest from zero, sign kept; the earlier one on a tie."""
    values = [float(value) for value in offsets]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("a seed gave no offset")
    return max(values, key=abs)


def worst_flips(counts):
    """The count farthest from one; the earlier one on a tie."""
    values = [int(value) for value in counts]
    if not values:
        raise ValueError("no seeds")
    return max(values, key=lambda count: abs(count - 1))


# runs

def deck_text(template, header, netlist):
    lines = template.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise ValueError("the deck has no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def run_deck(workdir, name, text):
    (workdir / f"{name}.sp").write_text(text)
    with open(workdir / f"{name}.log", "w") as out, slots.slot():
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=out, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU time, since the runs share the process
        _, status, usage = os.wait4(process.pid, 0)
        code = process.returncode = os.waitstatus_to_exitcode(status)
    log(f"bbpd: {name} took {usage.ru_utime + usage.ru_stime:.1f} CPU s")
    output = (workdir / f"{name}.log").read_text()
    if code != 0:
        raise RuntimeError(f"{name}: ngspice exit {code}")
    failed = re.search(r"^.*(timestep too small|no convergence|iteration limit|aborted).*$",
                       output, re.IGNORECASE | re.MULTILINE)
    if failed:
        raise RuntimeError(f"{name}: {failed.group(0).strip()}")
    return output


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    sigma_vt = float(os.environ["SIGNOFF_SIGMA_VT"])
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    template = DECK.read_text()
    netlist_text = Path(netlist).read_text()
    if "INVx1_ASAP7_75t_R" not in netlist_text:
        raise ValueError("the netlist holds no kit inverter for the bench's sources")

    # nominal and seeded netlists
    netlists = {"nominal": netlist}
    for seed in SEEDS:
        path = workdir / f"netlist_seed{seed}.sp"
        text, shifts = with_mismatch(netlist_text, seed, sigma_vt, cell="bbpd")
        path.write_text(text)
        log(f"bbpd: seed {seed} shifts " + ", ".join(f"{name} {1e3 * value:+.2f} mV" for name, value in shifts.items()))
        netlists[f"seed{seed}"] = str(path)

    def run(name):
        return measure(run_deck(workdir, name, deck_text(template, header, netlists[name])))

    usage_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = {}
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {name: pool.submit(run, name) for name in netlists}
            for name, future in futures.items():
                results[name] = future.result()
    finally:
        for name, figures in results.items():
            line = ", ".join(f"{key} {value:g}" for key, value in figures.items())
            log(f"bbpd {name}: {line}")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = usage.ru_utime + usage.ru_stime - usage_before.ru_utime - usage_before.ru_stime
        print(f"cpu_minutes = {seconds / 60:.2f}")

    nominal = results["nominal"]
    print(f"nominal_offset_ps = {nominal['offset_ps']:g}")
    print(f"nominal_flips = {nominal['flips']:g}")
    for key in ("clk_to_q_ps", "clk_to_q_min_ps", "q_swing_pct"):
        print(f"{key} = {nominal[key]:g}")
    for seed in SEEDS:
        for key in ("offset_ps", "flips", "clk_to_q_ps", "q_swing_pct"):
            print(f"seed{seed}_{key} = {results[f'seed{seed}'][key]:g}")
    print(f"offset_ps = {worst_offset(results[f'seed{seed}']['offset_ps'] for seed in SEEDS):g}")
    print(f"flips = {worst_flips(results[f'seed{seed}']['flips'] for seed in SEEDS):g}")

if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        log(f"bbpd: {error}")
        sys.exit(1)
