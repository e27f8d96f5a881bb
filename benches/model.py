"""Block measurements at the corner and the loop model fitted to them.

Prints the linearised loop's bandwidth and phase margin over N = 8 to 16
on the band and code that the band choice takes at each N, and at ss_hot
the jitter by source. The jitter is an estimate from simulated impulse
sensitivities and device noise: ngspice's devices are silent in a
transient and it has no periodic noise analysis.
"""

import datetime
import importlib.util
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farin import slots  # noqa: E402
from farin.measure import crossings, read_wrdata  # noqa: E402
from model import edge_loop, gain, linear, noise  # noqa: E402

# this file shares the model package's name, so the ring bench comes in by path
_spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
ring = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ring)
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

FREF = 250e6
DIVISIONS = range(8, 17)
WINDOW = (32, 96)
AVOID = (32, 64, 96)
AVOID_MARGIN = 2.0
SLOPE_SPAN = 3
LATENCY = 3
KI_TRACK = 12
JITTER_N = 16
JITTER_LOW = 10e3
JITTER_HIGH = 100e6
F_POINTS = np.geomspace(1e3, 125e6, 400)
BOLTZMANN = 1.380649e-23
WORKERS = int(os.environ.get("MODEL_WORKERS", "2"))

# ring runs with vc and the band stepped
# The runs hold the buffer, divider and gate, whose edges of 5 to 10 ps stop
# ngspice above about 2 ps whatever the band (design notes, "Ring step"), so
# every ring run takes its step from the top lock frequency's period.
RING_STEPS_PER_CYCLE = 160

# Times are in cycles of each level's guessed frequency, a lower bound. From
# the seeded start the period is within 5e-4 of its level after 1.3 cycles,
# after a band switch at one vc within 2e-4 after 0.9 cycles, and after a
# vc step of codes 32 to 96 within 2e-3 after 1.0 cycle (run V's ring runs
# at five corners, and a run with both steps at tt).
RING_START_CYCLES = 1.5
RING_SETTLE_CYCLES = 1.2
BAND_SETTLE_CYCLES = 1.0
RING_TAIL_CYCLES = 0.2
# three rising edges at the guessed frequency or above
RING_WINDOW_CYCLES = 3.1
RING_SETTLED = 2e-3
VC_RAMP = 50e-12
BIT_RAMP = 20e-12
VC_DRIVE_R = 100

# guesses
# The first band of each group runs on a floor below its slowest corner. The
# next take their neighbour's measured frequency at the same code, moved on
# by the last measured band ratio, and the slope codes the line through the
# band's codes 32 and 96, each times GUESS_MARGIN.
GROUP_FLOOR = {0: 1.5e9, 8: 1.8e9}
GUESS_MARGIN = 0.85
BAND_RATIO = {"slow": (0.7, 1.0, 0.85), "fast": (1.0, 1.3, 1.0)}
TABLE_BANDS_PER_RUN = 2
SLOPE_BANDS_PER_RUN = 3

KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2e-12
KICKS_OUT = 20
KICKS_TAIL = 10
KICK_SPACING = 3.37
ISF_WARM = 4e-9
ISF_STEPS_PER_CYCLE = 200
NOISE_PHASES = 16
VBN_STEP = 5e-3
SD_CYCLES = 16384
SEED = 7


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr)


def cpu_minutes():
    """CPU of the simulators and of the bench's own model runs."""
    total = 0.0
    for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def cycle_step(frequency, steps):
    """Time step that puts steps points in one cycle at frequency."""
    if not (frequency > 0 and steps >= 1) or not math.isfinite(frequency):
        raise BenchError(f"no time step for {steps!r} steps a cycle at {frequency!r} Hz")
    return 1 / (frequency * steps)


RING_STEP = cycle_step(max(DIVISIONS) * FREF, RING_STEPS_PER_CYCLE)


def log_cpu(step):
    log(f"{step}: {cpu_minutes():.2f} CPU minutes so far")


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_CWIRE"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"no BSIM-CMG model at {osdi}")
    env = {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "corner": os.environ["SIGNOFF_CORNER"],
        "osdi": osdi,
    }
    for key in ("vdd", "temp", "rscale", "cscale", "cwire"):
        env[key] = float(os.environ[f"SIGNOFF_{key.upper()}"])
    env["dir"].mkdir(parents=True, exist_ok=True)
    (env["dir"] / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    env["text"] = Path(env["netlist"]).read_text()
    env["ports"] = subckt_ports(env["text"])
    # parents are included from the repository, after the leaf cells
    for parent in ("divider", "vco"):
        for name, ports in subckt_ports((ROOT / "spice" / f"{parent}.sp").read_text()).items():
            env["ports"].setdefault(name, ports)
    return env


def subckt_ports(text):
    """Port list of every subcircuit in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1].lower()] = [f.lower() for f in fields[2:] if "=" not in f]
    return ports


def subckt_body(text, name):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return [line for line in match.group(1).splitlines() if line.strip() and not line.startswith("*")]


def instance(env, label, cell, nets):
    """Instance line from the subcircuit's own port list.

    nets maps ports to nets; a port not named keeps its own name as net,
    and a port that is neither named nor expected is an error so a changed
    block is never left floating.
    """
    ports = env["ports"].get(cell)
    if ports is None:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    unknown = [p for p in ports if p not in nets and p not in EXPECTED.get(cell, ())]
    if unknown:
        raise BenchError(f"{cell} has ports this bench does not drive: {' '.join(unknown)}")
    return f"X{label} " + " ".join(nets.get(p, p) for p in ports) + f" {cell}"


EXPECTED = {
    "bias": ("vdd", "vss", "vbn", "vbp", "vref"),
    "dac": ("vdd", "vss", "vc") + tuple(f"d{b}" for b in range(7)),
    "charge_pump": ("vdd", "vss", "up", "dn", "en", "guard", "vbp", "vc")
    + tuple(f"n{b}" for b in range(5)) + tuple(f"g{b}" for b in range(3)),
    "pfd": ("vdd", "vss", "ref", "fb", "up", "dn"),
    "bbpd": ("vdd", "vss", "ref", "fb", "q"),
    "divider": ("vdd", "vss", "clk", "out", "tap") + tuple(f"n{b}" for b in range(5)),
    "vco_buffer": ("vdd", "vss", "inp", "inn", "out"),
}


def tie(name, level):
    return [f"Vtie_{name} {name}_source 0 {{{level}*vdd}}", f"Rtie_{name} {name}_source {name} {{1k*rscale}}"]


# The default chgtol of 10 fC hides the charge of the 0.1 to 1 fF nodes from
# the step control, so every deck sets it near their charge.
CHARGE_TOLERANCE = ".option chgtol=1e-16"


def head(env, title):
    return [title, f".include {env['header']}", f".include {env['netlist']}", CHARGE_TOLERANCE,
            "Vdd vdd 0 {vdd}", "Vss vss 0 0",
            instance(env, "bias", "bias", {}), ".nodeset v(vbn)=0.35 v(xbias.nb)=0.35"]


def seconds(value):
    """A time written to every digit of the float, so a deck stops exactly where the bench put it."""
    return repr(float(value))


def pump_has_gain(env):
    return "g0" in env["ports"].get("charge_pump", [])


def run_spice(env, name, lines):
    deck = env["dir"] / f"{name}.cir"
    deck.write_text("\n".join(lines) + "\n")
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as handle:
        with slots.slot():
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=env["dir"], stdout=handle,
                                    stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name}: exit {result.returncode}")
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted"):
        if marker in text:
            raise BenchError(f"ngspice reported '{marker}' in {log_path.name}")
    if unresolved_singular(text):
        raise BenchError(f"ngspice reported 'singular matrix' in {log_path.name}")
    return text


def unresolved_singular(text):
    """A singular matrix that no later gmin or source stepping got past.

    The seeded ring runs start from .ic on the ring's nodes, where the
    first Newton step can meet a singular matrix that gmin stepping then
    solves; that operating point is sound.
    """
    position = text.find("singular matrix")
    while position >= 0:
        if "stepping completed" not in text[position:]:
            return True
        position = text.find("singular matrix", position + 1)
    return False


def read_table(path, columns):
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(f) for f in fields])
        except ValueError as error:
            raise BenchError(f"{path.name}: unparsed line '{line.strip()}'") from error
    array = np.asarray(rows)
    if array.ndim != 2 or array.shape[1] < columns:
        raise BenchError(f"{path.name} holds {array.shape} values, not {columns} columns")
    return array


def read_prints(path):
    """Values of ngspice 'print name >> file' lines, in order."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    values = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*\S+\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"{path.name}: unparsed line '{line.strip()}'")
        try:
            values.append(float(match.group(1)))
        except ValueError as error:
            raise BenchError(f"{path.name}: '{match.group(1)}' is not a number") from error
    return np.asarray(values)


# ring

def level_windows(levels):
    """Measurement windows of a staircase, and the run's stop time.

    levels holds (f_guess, settle_cycles) for each level in order, f_guess
    being the lowest frequency the level may show, and each window lasts
    RING_WINDOW_CYCLES of its own level's guess. The first settle counts
    from the seeded start, and a later one from the end of the window before
    it, in cycles of the slower of the two guesses. The run goes on a fifth
    of a cycle past its last window, so a window never ends at the run's
    last point.
    """
    if not levels:
        raise BenchError("a ring run needs at least one level")
    windows = []
    end = 0.0
    previous = None
    for f_guess, settle in levels:
        if not (f_guess > 0 and math.isfinite(f_guess)):
            raise BenchError(f"frequency guess {f_guess!r} is not positive")
        if not settle > 0:
            raise BenchError(f"settle of {settle!r} cycles")
        period = 1 / f_guess
        begin = end + settle * max(period, previous or 0.0)
        windows.append((begin, begin + RING_WINDOW_CYCLES * period))
        end, previous = windows[-1][1], period
    return windows, end + RING_TAIL_CYCLES * previous


def staircase_figures(t, out, vc, lead, lag, vdd, windows):
    """Frequency, mean vc and stage phase in each window of a staircase run.

    The window's first and last periods must agree within RING_SETTLED,
    else the ring had not settled on the level and the figure is refused.
    """
    figures = []
    for begin, end in windows:
        try:
            whole = ring.window_frequency(t, out, vdd / 2, begin, end, min_cycles=2)
            edges = crossings(t[(t >= begin) & (t <= end)], out[(t >= begin) & (t <= end)], vdd / 2)
            periods = np.diff(edges)
            phase = ring.stage_phase_deg(t, lead, lag, begin, end)
            level = ring.window_mean(t, vc, begin, end)
        except ValueError as error:
            raise BenchError(f"window {begin * 1e9:.2f} to {end * 1e9:.2f} ns: {error}") from error
        if abs(periods[-1] - periods[0]) > RING_SETTLED * whole ** -1:
            raise BenchError(f"window {begin * 1e9:.2f} to {end * 1e9:.2f} ns: the period moves from "
                             f"{periods[0] * 1e12:.2f} to {periods[-1] * 1e12:.2f} ps, not settled")
        duty = duty_fraction(t, out, vdd / 2, begin, end)
        if ring.is_mode_error(phase):
            raise BenchError(f"window {begin * 1e9:.2f} to {end * 1e9:.2f} ns: stage phase {phase:.1f} deg, "
                             "off the fundamental mode")
        figures.append({"f_hz": whole, "vc_v": level, "phase_deg": phase, "duty": duty})
    return figures


def duty_fraction(t, v, level, begin, end):
    """Mean share of each whole period in the window that v spends above level."""
    inside = (t >= begin) & (t <= end)
    rises = crossings(t[inside], v[inside], level, rising=True)
    falls = crossings(t[inside], v[inside], level, rising=False)
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    if len(rises) < 2 or not highs:
        raise BenchError(f"window {begin * 1e9:.2f} to {end * 1e9:.2f} ns: too few edges for the duty")
    return float(np.mean(highs) / np.mean(np.diff(rises)))


def settle_cycles(before, after):
    """Cycles to wait before a level: a vc step settles slower than a band switch at one vc."""
    if before is None:
        return RING_START_CYCLES
    if before["vc"] != after["vc"]:
        return RING_SETTLE_CYCLES
    return BAND_SETTLE_CYCLES


def bit_source(env, name, values, switches):
    """A band bit's tie, stepped at the given times when the band changes within the run."""
    if all(value == values[0] for value in values):
        return tie(name, values[0])
    vdd = env["vdd"]
    points = [f"0 {values[0] * vdd:.4f}"]
    for when, before, after in zip(switches, values[:-1], values[1:]):
        if after != before:
            points += [f"{seconds(when)} {before * vdd:.4f}", f"{seconds(when + BIT_RAMP)} {after * vdd:.4f}"]
    return [f"Vtie_{name} {name}_source 0 pwl({' '.join(points)})",
            f"Rtie_{name} {name}_source {name} {{1k*rscale}}"]


def ring_deck(env, levels, c_vc, name):
    """The ring with its bias, buffer and buffer loads, stepped through levels.

    Each level holds band, vc and guess (Hz). Only bands of one group share
    a run, since the group bit changes the stage's topology. vc comes from a
    source through VC_DRIVE_R onto the DAC's own measured
    capacitance, so the ring's kicks on vc meet the DAC's impedance at its
    frequency while each level settles within a few ring cycles.
    """
    groups = {band // 8 for band in (level["band"] for level in levels)}
    if len(groups) != 1:
        raise BenchError(f"{name}: bands of both groups in one run")
    timing = []
    for index, level in enumerate(levels):
        before = levels[index - 1] if index else None
        timing.append((level["guess"], settle_cycles(before, level)))
    windows, stop = level_windows(timing)
    switches = [end for _, end in windows[:-1]]
    points = [f"0 {levels[0]['vc']:.5f}"]
    for when, before, after in zip(switches, levels[:-1], levels[1:]):
        if after["vc"] != before["vc"]:
            points += [f"{seconds(when)} {before['vc']:.5f}", f"{seconds(when + VC_RAMP)} {after['vc']:.5f}"]
    title = " ".join(f"{level['band']}/{level['vc']:.4f}" for level in levels)
    lines = head(env, f"ring band/vc levels {title}")
    lines += [f".include {ROOT / 'spice' / 'vco.sp'}",
              f"Vvc vc_drive 0 pwl({' '.join(points)})", f"Rvc vc_drive vc {VC_DRIVE_R}",
              f"Cvc vc vss {c_vc:.5e}",
              "Xvco vdd vss vc vbn fast slow trim0 trim1 trim2 outp outn vco",
              instance(env, "buf", "vco_buffer", {"inp": "outp", "inn": "outn", "out": "out"}),
              "Xdiv vdd vss out vdd vss c1 m0 div23_cell", "Xgate vdd vss out gate_en gated gate_closed clock_gate",
              "Cwc1 c1 vss {cwire*cscale}", "Cwm0 m0 vss {cwire*cscale}", "Cwgated gated vss {cwire*cscale}"]
    lines += tie("gate_en", 1)
    bits = [ring.band_bits(level["band"]) for level in levels]
    for bit in bits[0]:
        lines += bit_source(env, bit, [row[bit] for row in bits], switches)
    # started on the fundamental's pattern, so the amplitude need not grow from a kick
    seed = ring.seed_levels(env["vdd"], step_deg=ring.FUNDAMENTAL_DEG)
    lines.append(".ic " + " ".join(f"v({node})={value:.4f}" if node.startswith("out") else f"v(xvco.{node})={value:.4f}"
                                   for node, value in seed.items()))
    # The plain Newton from the seeded start left a nan iterate that every later
    # homotopy began from (band 5 at ss_cold), so the operating point goes
    # straight to gmin stepping.
    lines += [".option rshunt=1e10", ".option method=trap noopiter",
              ".control", f"tran {seconds(RING_STEP)} {seconds(stop)} 0 {seconds(RING_STEP)}",
              f"wrdata {name}.txt v(out) v(vc) v(xvco.p1)-v(xvco.n1) v(xvco.p2)-v(xvco.n2)",
              "quit", ".endc", ".end"]
    return lines, windows, stop


def run_name(levels):
    parts = []
    for level in levels:
        if not parts or parts[-1][0] != level["band"]:
            parts.append((level["band"], []))
        parts[-1][1].append(str(level["code"]))
    return "ring_" + "_".join(f"band{band}_" + "_".join(codes) for band, codes in parts)


def serpentine(bands, codes_by_band):
    """Levels in run order: codes rise on one band and fall on the next, so a band switch keeps vc."""
    order = []
    for index, band in enumerate(bands):
        codes = sorted(codes_by_band[band], reverse=bool(index % 2))
        order += [(band, code) for code in codes]
    return order


def ring_levels(env, runs, dac):
    """Ring frequency at each (band, code) of each run.

    runs is a list of runs, each a list of (band, code, guess).
    """
    def one(run):
        levels = [{"band": band, "code": code, "vc": float(dac["vc"][code]), "guess": guess}
                  for band, code, guess in run]
        name = run_name(levels)
        lines, windows, stop = ring_deck(env, levels, dac["c_vc"], name)
        (env["dir"] / f"{name}.txt").unlink(missing_ok=True)
        run_spice(env, name, lines)
        t, values = read_wrdata(env["dir"] / f"{name}.txt")
        if t[-1] < windows[-1][1]:
            raise BenchError(f"{name} stopped at {t[-1]!r} s, before its last window ends at {windows[-1][1]!r} s")
        try:
            figures = staircase_figures(t, *values.T, env["vdd"], windows)
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from error
        return {(level["band"], level["code"]): figure for level, figure in zip(levels, figures)}

    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for part in pool.map(one, runs):
            results.update(part)
    return results


def table_guess(table, walked, group, band, code):
    """Lower bound on a band's frequency at a code, from the bands of its group already measured."""
    if not walked:
        return GROUP_FLOOR[8 * (band // 8)]
    low, high, default = BAND_RATIO[group]
    last = table[walked[-1]][code]["f_hz"]
    ratio = table[walked[-1]][code]["f_hz"] / table[walked[-2]][code]["f_hz"] if len(walked) > 1 else default
    ratio = min(max(ratio, low), high)
    return GUESS_MARGIN * last * ratio ** abs(band - walked[-1])


def band_table(env, dac):
    """Codes 32 and 96 of every band that the band choice can take.

    Bands rise with the trim inside each group, so the slow group is walked
    down from its top and the fast group up from its bottom, one band in the
    first step and TABLE_BANDS_PER_RUN in one run a step after it, until a
    band's window lies wholly outside N = 8 to 16. That band stays in the
    table as the nearest outside, and the ones past it cannot be chosen.
    """
    low_target, high_target = min(DIVISIONS) * FREF, max(DIVISIONS) * FREF
    table = {}
    walks = {"slow": [7, 6, 5, 4, 3, 2, 1, 0], "fast": [8, 9, 10, 11, 12, 13, 14, 15]}
    walked = {"slow": [], "fast": []}
    while any(walks.values()):
        step = {}
        for group, bands in walks.items():
            if bands:
                step[group] = bands[:TABLE_BANDS_PER_RUN if walked[group] else 1]
        runs = []
        for group, bands in step.items():
            order = serpentine(bands, {band: WINDOW for band in bands})
            runs.append([(band, code, table_guess(table, walked[group], group, band, code))
                         for band, code in order])
        results = ring_levels(env, runs, dac)
        for group, bands in step.items():
            walks[group] = walks[group][len(bands):]
            for band in bands:
                low, high = results[band, WINDOW[0]], results[band, WINDOW[1]]
                if not low["f_hz"] < high["f_hz"]:
                    raise BenchError(f"band {band} does not rise from code 32 to 96")
                table[band] = {WINDOW[0]: low, WINDOW[1]: high}
                walked[group].append(band)
                if (group == "slow" and high["f_hz"] < low_target) or (group == "fast" and low["f_hz"] > high_target):
                    walks[group] = []
                    break
    for group in ((0, 8), (8, 16)):
        bands = [band for band in range(*group) if band in table]
        centres = [table[band][WINDOW[0]]["f_hz"] + table[band][WINDOW[1]]["f_hz"] for band in bands]
        if any(b <= a for a, b in zip(centres, centres[1:])):
            raise BenchError(f"bands {bands[0]} to {bands[-1]} do not rise with the trim, "
                             "so skipping the bands past the targets is not safe")
    return table


def choose_band(table, target):
    """Band whose 32..96 window holds the target, nearest first, off codes 32, 64 and 96.

    Returns (band, code, held). Where no window holds the target, the band
    whose window ends nearest is taken with its code extrapolated and held
    false, so the bench can still fit the model there and then fail.
    """
    candidates = []
    outside = []
    for band, points in table.items():
        low, high = points[WINDOW[0]]["f_hz"], points[WINDOW[1]]["f_hz"]
        code = WINDOW[0] + (target - low) / (high - low) * (WINDOW[1] - WINDOW[0])
        if low <= target <= high:
            near = min(abs(code - avoid) for avoid in AVOID)
            candidates.append((near < AVOID_MARGIN, abs(target - 0.5 * (low + high)), band, code))
        else:
            outside.append((min(abs(target - low), abs(target - high)), band, min(max(code, 0.0), 127.0)))
    if candidates:
        candidates.sort()
        return candidates[0][2], candidates[0][3], True
    if not outside:
        raise BenchError("the band table is empty")
    outside.sort()
    return outside[0][1], outside[0][2], False


def band_reaches(points, target):
    """Whether a band's measured frequencies, over every code run on it, span the target."""
    frequencies = [point["f_hz"] for point in points.values()]
    if not frequencies:
        raise BenchError("a band in the table has no measured code")
    return min(frequencies) <= target <= max(frequencies)


def band_reach_text(points, band):
    low, high = min(points), max(points)
    return (f"the nearest band, {band}, runs from {points[low]['f_hz'] / 1e9:.4f} GHz at code {low} "
            f"to {points[high]['f_hz'] / 1e9:.4f} GHz at code {high}, the ends of the codes run on it")


def slope_codes(code):
    centre = int(round(code))
    low = min(max(centre - SLOPE_SPAN, 0), 127 - 2 * SLOPE_SPAN)
    return low, low + 2 * SLOPE_SPAN


def local_slope(low, high, span=2 * SLOPE_SPAN):
    """Kvco (Hz/V, positive as frequency rises while vc falls) and LSB from two codes span apart."""
    if not high["f_hz"] > low["f_hz"] or not high["vc_v"] < low["vc_v"]:
        raise BenchError("frequency or vc moves the wrong way between the slope codes")
    return {"kvco": (high["f_hz"] - low["f_hz"]) / (low["vc_v"] - high["vc_v"]),
            "lsb_hz": (high["f_hz"] - low["f_hz"]) / span, "vc": 0.5 * (low["vc_v"] + high["vc_v"])}


def slope_guess(points, code):
    """Lower bound on a band's frequency at a code, from the line through its codes 32 and 96."""
    low, high = points[WINDOW[0]]["f_hz"], points[WINDOW[1]]["f_hz"]
    return GUESS_MARGIN * (low + (code - WINDOW[0]) * (high - low) / (WINDOW[1] - WINDOW[0]))


def local_slopes(env, table, choices, dac):
    """Kvco and LSB at each chosen lock code from codes SLOPE_SPAN either side.

    Codes the table already holds are not run again. The rest go in runs of
    up to SLOPE_BANDS_PER_RUN bands of one group.
    """
    codes = {}
    for band, code, _ in choices.values():
        for c in slope_codes(code):
            if c not in table[band]:
                codes.setdefault(band, set()).add(c)
    runs = []
    for group in ((0, 8), (8, 16)):
        bands = [band for band in sorted(codes) if group[0] <= band < group[1]]
        for first in range(0, len(bands), SLOPE_BANDS_PER_RUN):
            chunk = bands[first:first + SLOPE_BANDS_PER_RUN]
            runs.append([(band, code, slope_guess(table[band], code))
                         for band, code in serpentine(chunk, codes)])
    results = ring_levels(env, runs, dac)
    for (band, code), figure in results.items():
        table[band][code] = figure
    slopes = {}
    for n, (band, code, _) in choices.items():
        low, high = slope_codes(code)
        try:
            slopes[n] = local_slope(table[band][low], table[band][high])
        except BenchError as error:
            raise BenchError(f"band {band} near code {int(round(code))}: {error}") from error
    return slopes


# dac

def dac_deck(env, title):
    # at ss and -40 C the vbn filter's off bypass switch leaves a singular node
    # without a shunt, as in the DAC bench
    lines = head(env, title) + [instance(env, "dac", "dac", {"vbn": "vref"}), ".option rshunt=1e10"]
    for bit in range(7):
        lines += [f"Vd{bit} dd{bit} 0 0", f"Rd{bit} dd{bit} d{bit} {{1k*rscale}}"]
    return lines


def set_code(env, code):
    return [f"alter Vd{bit} dc = {env['vdd'] * ((code >> bit) & 1):.4f}" for bit in range(7)]


def vc_admittance(path):
    """Capacitance on vc from the AC voltage a 1 A probe makes, between 1 and 100 MHz."""
    # wrdata writes a complex vector as frequency, real, imaginary
    ac = read_table(path, 3)
    admittance = 1 / (ac[:, 1] + 1j * ac[:, 2])
    band = (ac[:, 0] >= 1e6) & (ac[:, 0] <= 1e8)
    if not np.any(band):
        raise BenchError(f"{path.name} holds no point from 1 to 100 MHz")
    capacitance = float(np.median(admittance.imag[band] / (2 * np.pi * ac[band, 0])))
    if not 1e-14 < capacitance < 1e-10:
        raise BenchError(f"capacitance on vc {capacitance:.4g} F is not plausible")
    return capacitance


def dac_curve(env):
    """vc at every code with the bias, and the capacitance on vc at code 64 for the ring runs."""
    lines = dac_deck(env, "dac code to vc") + ["Iprobe 0 vc dc 0 ac 1", ".control"]
    lines += set_code(env, 64) + ["ac dec 5 1e6 1e8", "wrdata dac_ac64.txt v(vc)"]
    for code in range(128):
        lines += set_code(env, code) + ["op", "print v(vc) >> dac_curve.txt"]
    lines += ["quit", ".endc", ".end"]
    (env["dir"] / "dac_curve.txt").unlink(missing_ok=True)
    run_spice(env, "dac_curve", lines)
    curve = read_prints(env["dir"] / "dac_curve.txt")
    if curve.size != 128 or not np.all(np.isfinite(curve)):
        raise BenchError("the DAC curve is not 128 finite voltages")
    if not curve[0] > curve[127]:
        raise BenchError("vc does not fall from code 0 to code 127")
    return {"vc": curve, "c_vc": vc_admittance(env["dir"] / "dac_ac64.txt")}


def dac_small_signal(env, code):
    """Resistance, capacitance and noise on vc at one code, and the noise on vbn."""
    lines = dac_deck(env, f"dac small signal at code {code}")
    lines += ["Iprobe 0 vc dc 0 ac 1", "Vac acin 0 dc 0 ac 1", "Racin acin 0 1k", ".control"]
    # noise first, so its plots keep the names noise1 and noise3
    lines += set_code(env, code)
    lines += ["noise v(vc) Vac dec 10 1e3 1e9", "wrdata dac_noise.txt noise1.onoise_spectrum",
              "noise v(vbn) Vac dec 10 1e3 1e9", "wrdata bias_noise.txt noise3.onoise_spectrum",
              "ac dec 10 1e5 1e9", "wrdata dac_ac.txt v(vc)",
              "op", "print v(vc) >> dac_rout.txt", "alter Iprobe dc = 1e-6", "op",
              "print v(vc) >> dac_rout.txt", "quit", ".endc", ".end"]
    (env["dir"] / "dac_rout.txt").unlink(missing_ok=True)
    run_spice(env, "dac_small_signal", lines)
    probe = read_prints(env["dir"] / "dac_rout.txt")
    if probe.size != 2:
        raise BenchError("dac_rout.txt does not hold two voltages")
    rout = (probe[1] - probe[0]) / 1e-6
    if not 0 < rout < 1e6:
        raise BenchError(f"resistance on vc {rout:.4g} Ohm is not plausible")
    return {"rout": rout, "c_vc": vc_admittance(env["dir"] / "dac_ac.txt"),
            "noise": read_table(env["dir"] / "dac_noise.txt", 2),
            "bias_noise": read_table(env["dir"] / "bias_noise.txt", 2)}


# pump

def pump_currents(env, vc_by_n, noise_n):
    """UP and DN currents at each N and gain code, vc held at the lock voltage.

    The UP source's noise is taken at noise_n, the N of the jitter estimate.
    """
    gains = range(8) if pump_has_gain(env) else [None]
    nets = {"vbn": "vref", "up": "up", "dn": "dn", "en": "en", "guard": "guard"}
    lines = head(env, "pump currents") + [instance(env, "pump", "charge_pump", nets), "Vvc vc 0 0.4"]
    # one of the operating points at ff_cold failed on the bias cell's nb
    # without a shunt; 100 pS a node moved the pump currents by under 0.1 %
    lines.append(".option rshunt=1e10")
    controls = ["up", "dn", "en", "guard"] + [f"n{b}" for b in range(5)] + [f"g{b}" for b in range(3)]
    for name in controls:
        lines += [f"V{name} {name}d 0 0", f"R{name} {name}d {name} {{1k*rscale}}"]
    lines += ["Vac acin 0 dc 0 ac 1", "Racin acin 0 1k", "Hsense sense 0 Vvc 1", "Rsense sense 0 1e9",
              ".control", "alter Ven dc = {:.4f}".format(env["vdd"])]
    # noise of the UP source while on, at gain code 0, first so its plot is noise1
    lines.append(f"alter Vvc dc = {vc_by_n[noise_n]:.5f}")
    lines += [f"alter Vn{bit} dc = {env['vdd'] * ((noise_n >> bit) & 1):.4f}" for bit in range(5)]
    lines += ["alter Vup dc = {:.4f}".format(env["vdd"]),
              "noise v(sense) Vac dec 10 1e3 1e9", "wrdata pump_noise.txt noise1.onoise_spectrum",
              "alter Vup dc = 0"]
    rows = [(n, k, up, dn) for n in vc_by_n for k in gains for up, dn in ((0, 0), (1, 0), (0, 1))]
    (env["dir"] / "pump_currents.txt").unlink(missing_ok=True)
    for n, vc in vc_by_n.items():
        lines.append(f"alter Vvc dc = {vc:.5f}")
        for bit in range(5):
            lines.append(f"alter Vn{bit} dc = {env['vdd'] * ((n >> bit) & 1):.4f}")
        for k in gains:
            if k is not None:
                for bit in range(3):
                    lines.append(f"alter Vg{bit} dc = {env['vdd'] * ((k >> bit) & 1):.4f}")
            for up, dn in ((0, 0), (1, 0), (0, 1)):
                lines += [f"alter Vup dc = {env['vdd'] * up:.4f}", f"alter Vdn dc = {env['vdd'] * dn:.4f}", "op",
                          "print i(Vvc) >> pump_currents.txt"]
    lines += ["quit", ".endc", ".end"]
    run_spice(env, "pump_currents", lines)
    values = read_prints(env["dir"] / "pump_currents.txt")
    if values.size != len(rows):
        raise BenchError("the pump run returned the wrong number of currents")
    # i(Vvc) is the current into the source's + node, so a sink on vc makes it fall
    table = {}
    for index in range(0, len(rows), 3):
        n, k = rows[index][:2]
        idle, up, dn = values[index:index + 3]
        sink, source = idle - up, dn - idle
        if not (sink > 0 and source > 0):
            raise BenchError(f"pump at N = {n}, gain {k}: UP {sink:.3e} A, DN {source:.3e} A, wrong sign")
        table[n, k] = {"up": sink, "dn": source,
                       "mismatch_pct": 100 * (sink - source) / (0.5 * (sink + source))}
    spectrum = read_table(env["dir"] / "pump_noise.txt", 2)
    return table, spectrum


def band_gains(table):
    """The logic's gain code for every measured band, from the ring's own counts at codes 32 and 96."""
    gains = {}
    for band, points in sorted(table.items()):
        try:
            gains[band] = gain.ring_gain(points[WINDOW[0]]["f_hz"], points[WINDOW[1]]["f_hz"], FREF)
        except (gain.GainError, KeyError) as error:
            raise BenchError(f"band {band}: no gain code from the table counts: {error}") from error
    return gains


def pump_at_gain(iu_by_k, k):
    """Iu*g at gain code k.

    iu_by_k maps k to Iu*g measured at that code, or holds one entry under
    None for a pump without gain bits, whose g = (3 + k)/7 is then a factor
    on the measured Iu.
    """
    if None in iu_by_k:
        return iu_by_k[None] * (3 + k) / 7
    if k not in iu_by_k:
        raise BenchError(f"the pump was not measured at gain code {k}")
    return iu_by_k[k]


# pfd

def pfd_figures(env, vc):
    """Reset pulse width at zero skew and the pump's charge a cycle at zero error."""
    period = 1 / FREF
    lines = head(env, "pfd reset and static charge") + [
        f"Vref refs 0 pulse(0 {{vdd}} 1n 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})",
        f"Vfb fbs 0 pulse(0 {{vdd}} 1n 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})",
        "Xrefa vss vdd refs refb INVx1_ASAP7_75t_R", "Xrefb vss vdd refb ref INVx1_ASAP7_75t_R",
        "Xfba vss vdd fbs fbb INVx1_ASAP7_75t_R", "Xfbb vss vdd fbb fb INVx1_ASAP7_75t_R",
        "Cwref ref vss {cwire*cscale}", "Cwfb fb vss {cwire*cscale}",
        "Cwrefb refb vss {cwire*cscale}", "Cwfbb fbb vss {cwire*cscale}",
        instance(env, "pfd", "pfd", {}),
        instance(env, "pump", "charge_pump", {"vbn": "vref"}),
        f"Vvc vc 0 {vc:.5f}",
    ] + tie("en", 1) + tie("guard", 0) + tie("n0", 0) + tie("n1", 0) + tie("n2", 0) + tie("n3", 0) + tie("n4", 1)
    if pump_has_gain(env):
        lines += tie("g0", 1) + tie("g1", 0) + tie("g2", 1)
    stop = 1e-9 + 3 * period
    # no plain Newton, as in the ring decks: at ss_cold it left a nan iterate
    lines += [".nodeset v(up)=0 v(dn)=0", ".option rshunt=1e10", ".option method=trap noopiter", ".control",
              f"tran 1p {seconds(stop)}", "wrdata pfd.txt v(up) v(dn) i(Vvc)", "quit", ".endc", ".end"]
    run_spice(env, "pfd", lines)
    t, values = read_wrdata(env["dir"] / "pfd.txt")
    if t[-1] < stop * 0.999:
        raise BenchError(f"the pfd run stopped at {t[-1]:.3e} s")
    up, dn, current = values.T
    half = env["vdd"] / 2
    start = 1e-9 + 2 * period - 0.2e-9
    widths = []
    for signal in (up, dn):
        rise = crossings(t, signal, half, rising=True)
        fall = crossings(t, signal, half, rising=False)
        rise = rise[rise > start]
        if rise.size == 0:
            raise BenchError("no pump pulse in the last cycle")
        fall = fall[fall > rise[0]]
        if fall.size == 0:
            raise BenchError("a pump pulse does not end")
        widths.append(fall[0] - rise[0])
    inside = (t >= start) & (t <= start + period)
    idle = np.median(current[inside])
    # positive charge here is charge the pump removes from vc
    charge = -float(np.trapezoid(current[inside] - idle, t[inside]))
    return {"reset_s": 0.5 * (widths[0] + widths[1]), "up_s": widths[0], "dn_s": widths[1],
            "static_c": charge}


# flop

def flop_figures(env):
    """Offset by a 1 ps vernier, and clock to q on a second flop that toggles."""
    period = 1e-9
    lead = 12e-12
    cycles = 25
    stop = 0.5e-9 + (cycles + 0.6) * period
    width = f"{period / 2 - 20e-12:.4e}"
    lines = head(env, "flop offset and clock to q") + [
        f"Vref refs 0 pulse({{vdd}} 0 0.5n 20p 20p {width} {period:.4e})",
        "Xref vss vdd refs ref INVx1_ASAP7_75t_R", "Xref2 vss vdd refs ref2 INVx1_ASAP7_75t_R",
        f"Vfb fbs 0 pulse({{vdd}} 0 {0.5e-9 - lead:.4e} 20p 20p {width} {period + 1e-12:.4e})",
        "Xfb vss vdd fbs fb INVx1_ASAP7_75t_R",
        f"Vfb2 fb2s 0 pulse({{vdd}} 0 0.2n 20p 20p {period - 20e-12:.4e} {2 * period:.4e})",
        "Xfb2 vss vdd fb2s fb2 INVx1_ASAP7_75t_R",
        "Cwref ref vss {cwire*cscale}", "Cwfb fb vss {cwire*cscale}",
        "Cwref2 ref2 vss {cwire*cscale}", "Cwfb2 fb2 vss {cwire*cscale}",
        instance(env, "flop", "bbpd", {}),
        instance(env, "toggle", "bbpd", {"ref": "ref2", "fb": "fb2", "q": "q2"}),
        "Xq vss vdd q qb INVx1_ASAP7_75t_R", "Cwq q vss {cwire*cscale}", "Cwqb qb vss {cwire*cscale}",
        "Xq2 vss vdd q2 qb2 INVx1_ASAP7_75t_R", "Cwq2 q2 vss {cwire*cscale}", "Cwqb2 qb2 vss {cwire*cscale}",
        ".option rshunt=1e12", ".option method=trap",
        # the flops have no operating point at ff_cold, so the run starts from zero
        ".control", f"tran 1p {seconds(stop)} 0 1p uic", "wrdata flop.txt v(ref) v(fb) v(q) v(ref2) v(q2)",
        "quit", ".endc", ".end",
    ]
    run_spice(env, "flop", lines)
    t, values = read_wrdata(env["dir"] / "flop.txt")
    if t[-1] < stop * 0.999:
        raise BenchError(f"the flop run stopped at {t[-1]:.3e} s")
    ref_v, fb_v, q, ref2, q2 = values.T
    half = env["vdd"] / 2
    ref_edges = crossings(t, ref_v, half, rising=True)
    fb_edges = crossings(t, fb_v, half, rising=True)
    skews, decisions = [], []
    for edge in ref_edges[:cycles]:
        skews.append(fb_edges[np.argmin(abs(fb_edges - edge))] - edge)
        decisions.append(float(np.interp(edge + 0.4 * period, t, q)) > half)
    skews = np.asarray(skews)
    decisions = np.asarray(decisions)
    flips = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if flips.size != 1:
        raise BenchError(f"the flop's decision changed {flips.size} times over the sweep, not once")
    offset = 0.5 * (skews[flips[0]] + skews[flips[0] + 1])

    q_edges = np.sort(np.concatenate([crossings(t, q2, half, True), crossings(t, q2, half, False)]))
    delays = []
    for edge in crossings(t, ref2, half, rising=True)[2:]:
        after = q_edges[(q_edges > edge) & (q_edges < edge + 0.5 * period)]
        if after.size:
            delays.append(after[0] - edge)
    if len(delays) < 4:
        raise BenchError("the toggling flop's q followed too few reference edges")
    return {"offset_s": offset, "clk_q_s": float(np.median(delays)), "q_high_early": bool(decisions[0]),
            "slew_v_per_s": edge_slew(t, ref_v, half)}


def edge_slew(t, v, level):
    """Median 20 to 80 % slew of the rising edges, level being half the swing."""
    low = crossings(t, v, 0.4 * level, rising=True)
    high = crossings(t, v, 1.6 * level, rising=True)
    spans = [h - low[low < h][-1] for h in high if np.any(low < h)]
    if not spans:
        raise BenchError("no complete rising edge for the slew")
    return 1.2 * level / float(np.median(spans))


# divider

def divider_delay(env, n=16):
    f_in = n * FREF
    period = 1 / f_in
    stop = 0.2e-9 + 3 * n * period
    nets = {}
    lines = head(env, "divider delay") + [
        f"Vck cks 0 pulse(0 {{vdd}} 0.2n 20p 20p {0.5 * period - 20e-12:.4e} {period:.4e})",
        "Rck cks clk {1k*rscale}", "Cwclk clk vss {cwire*cscale}",
    ]
    for bit in range(5):
        lines.append(f"Vn{bit} n{bit} 0 {{{(n >> bit) & 1}*vdd}}")
    lines += [f".include {ROOT / 'spice' / 'divider.sp'}", instance(env, "div", "divider", nets),
              "Xl1 vss vdd out l1 INVx1_ASAP7_75t_R", "Xl2 vss vdd out l2 INVx1_ASAP7_75t_R",
              "Xl3 vss vdd out l3 INVx1_ASAP7_75t_R", "Xl4 vss vdd tap l4 INVx1_ASAP7_75t_R", ".option method=trap",
              # the dynamic cells have no operating point at tt, so the run starts from zero
              ".control", f"tran 2p {seconds(stop)} 0 2p uic", "wrdata divider.txt v(clk) v(out)",
              "quit", ".endc", ".end"]
    run_spice(env, "divider", lines)
    t, values = read_wrdata(env["dir"] / "divider.txt")
    if t[-1] < stop * 0.999:
        raise BenchError(f"the divider run stopped at {t[-1]:.3e} s")
    clk, out = values.T
    half = env["vdd"] / 2
    clk_edges = crossings(t, clk, half, rising=True)
    out_edges = crossings(t, out, half, rising=True)
    out_edges = out_edges[out_edges > 0.2e-9 + n * period]
    if out_edges.size < 2:
        raise BenchError("the divider gave fewer than two output edges")
    ratio = np.diff(out_edges).mean() / period
    if abs(ratio - n) > 0.1:
        raise BenchError(f"the divider divides by {ratio:.2f}, not {n}")
    delays = [edge - clk_edges[clk_edges < edge][-1] for edge in out_edges]
    return float(np.mean(delays))


# ring impulse sensitivity and device noise

def flat_ring(env, stage_label="Xs2"):
    """The ring's parent at the top level with one stage flattened.

    Returns deck lines, the flattened stage's devices as
    (name, drain, gate, source, bulk, model and sizes) and its output and
    tail nets, so kicks and bias points reach the stage's own nodes.
    """
    vco_text = (ROOT / "spice" / "vco.sp").read_text()
    parent = subckt_body(vco_text, "vco")
    stage_ports = env["ports"].get("vco_stage")
    if stage_ports is None:
        raise BenchError("the netlist has no vco_stage")
    lines, devices = [], []
    mapping = None
    for line in parent:
        fields = line.split()
        if fields[0].lower() == stage_label.lower():
            mapping = dict(zip(stage_ports, [f.lower() for f in fields[1:1 + len(stage_ports)]]))
        else:
            lines.append(line.replace(" vbn ", " vbn_ring "))
    if mapping is None:
        raise BenchError(f"the ring has no stage {stage_label}")
    mapping["vbn"] = "vbn_ring"

    def net(node):
        node = node.lower()
        return mapping.get(node, f"s2_{node}")

    for line in subckt_body(env["text"], "vco_stage"):
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "N" and len(fields) >= 6:
            nodes = [net(node) for node in fields[1:5]]
            devices.append((fields[0] + "_s2", *nodes, " ".join(fields[5:])))
            lines.append(" ".join([fields[0] + "_s2"] + nodes + fields[5:]))
        elif kind in "CR":
            lines.append(" ".join([fields[0] + "_s2", net(fields[1]), net(fields[2])] + fields[3:]))
        else:
            raise BenchError(f"vco_stage line '{line}' is not a device this bench can flatten")
    pair = [d for d in devices if d[2] in (mapping["inp"], mapping["inn"])]
    tails = {d[3] for d in pair}
    if len(pair) != 2 or len(tails) != 1:
        raise BenchError("cannot find the stage's input pair and its common source")
    return lines, devices, mapping["outp"], mapping["outn"], tails.pop()


def isf_run(env, band, code, level, c_vc, f_ring):
    ring_lines, devices, outp, outn, tail = flat_ring(env)
    period = 1 / f_ring
    # kicks alternate in sign on each node, so a slow drift of the period
    # cancels in the mean step and is taken out before the sensitivity
    kicks = []
    counts = {outp: 0, tail: 0}
    for index in range(KICKS_OUT + KICKS_TAIL):
        node = tail if index % 3 == 2 else outp
        kicks.append((ISF_WARM + (index + 1) * KICK_SPACING * period, node, 1 - 2 * (counts[node] % 2)))
        counts[node] += 1
    t_step = kicks[-1][0] + 4 * period
    stop = t_step + 3e-9
    lines = head(env, f"ring impulse sensitivity band {band} code {code}")
    # vc held at the lock code's level as in the ring runs
    lines += [f"Vvc vc_drive 0 {level:.5f}", f"Rvc vc_drive vc {VC_DRIVE_R}", f"Cvc vc vss {c_vc:.5e}",
              f"Vstep vbn vbn_ring pwl(0 0 {t_step:.4e} 0 {t_step + 100e-12:.4e} {VBN_STEP})"]
    lines += ring_lines
    lines += [instance(env, "buf", "vco_buffer", {"inp": "outp", "inn": "outn", "out": "ringout"}),
              "Cload ringout vss {1f*cscale}"]
    for name, bit in ring.band_bits(band).items():
        lines += tie(name, bit)
    for node in (outp, tail):
        points = ["0 0"]
        for when, where, sign in kicks:
            if where == node:
                peak = sign * KICK_CHARGE / (KICK_WIDTH / 2)
                points += [f"{when:.5e} 0", f"{when + KICK_WIDTH / 2:.5e} {peak:.4e}", f"{when + KICK_WIDTH:.5e} 0"]
        lines.append(f"Ik_{node} 0 {node} pwl({' '.join(points)})")
    lines += ["Istart 0 outp pwl(0 0 50p 0 60p 20u 80p 20u 90p 0)", ".option rshunt=1e10",
              ".option method=trap noopiter"]
    nodes = sorted({n for d in devices for n in d[1:5]} - {"vdd", "vss"})
    saved = ["v(outp)", "v(outn)", f"v({outp})", f"v({outn})"] + [f"v({n})" for n in nodes]
    step = cycle_step(f_ring, ISF_STEPS_PER_CYCLE)
    lines += [".control", f"tran {seconds(step)} {seconds(stop)} 0 {seconds(step)}", "wrdata isf.txt " + " ".join(saved),
              "quit", ".endc", ".end"]
    run_spice(env, "isf", lines)
    t, values = read_wrdata(env["dir"] / "isf.txt")
    if t[-1] < stop * 0.999:
        raise BenchError(f"the sensitivity run stopped at {t[-1]:.3e} s")
    trace = {name: values[:, i] for i, name in enumerate(saved)}
    ring_diff = trace["v(outp)"] - trace["v(outn)"]
    stage_diff = trace[f"v({outp})"] - trace[f"v({outn})"]
    edges = crossings(t, ring_diff, 0.0, rising=True)
    stage_edges = crossings(t, stage_diff, 0.0, rising=True)
    warm = edges[(edges > ISF_WARM - 3e-9) & (edges < kicks[0][0])]
    if warm.size < 4:
        raise BenchError("too few ring edges before the first kick")
    period = float(np.mean(np.diff(warm)))
    inside = edges[(edges > ISF_WARM - 1.5e-9) & (edges < t_step)]
    times = np.array([k[0] + KICK_WIDTH / 2 for k in kicks])
    signs = np.array([k[2] for k in kicks])
    steps = noise.phase_steps(inside, times, period)
    steps = (steps - steps.mean()) * signs
    phases = np.array([((when - stage_edges[stage_edges <= when][-1]) / period) % 1.0 for when in times])
    on_tail = np.array([k[1] == tail for k in kicks])
    f0 = 1 / period
    grid, h_out = noise.sensitivity(phases[~on_tail], steps[~on_tail], KICK_CHARGE, f0, NOISE_PHASES)
    _, h_tail = noise.sensitivity(phases[on_tail], steps[on_tail], KICK_CHARGE, f0, NOISE_PHASES)
    # outn sees outp's sensitivity half a cycle on, by the stage's symmetry
    h_outn = np.roll(h_out, -NOISE_PHASES // 2)
    before = edges[(edges > t_step - 3.5 * period) & (edges < t_step)]
    after = edges[edges > t_step + 1.5e-9]
    if after.size < 4 or before.size < 3:
        raise BenchError("too few ring edges around the vbn step")
    f_before = 1 / float(np.mean(np.diff(before)))
    f_after = 1 / float(np.mean(np.diff(after)))
    # bias points of the stage at the grid's phases, one clean cycle before the kicks
    cycle_start = stage_edges[stage_edges < kicks[0][0] - period][-1]
    sample_times = cycle_start + grid * period
    bias = {n: np.interp(sample_times, t, trace[f"v({n})"]) for n in nodes}
    bias["vdd"] = np.full(NOISE_PHASES, env["vdd"])
    bias["vss"] = np.zeros(NOISE_PHASES)
    sensitivity = {outp: h_out, outn: h_outn, tail: h_tail}
    return {"f0": f0, "grid": grid, "h": sensitivity, "devices": devices, "bias": bias,
            "kvbn": (f_after - f_before) / VBN_STEP, "steps": steps, "phases": phases, "on_tail": on_tail}


def device_noise(env, isf):
    """White and flicker drain noise of every stage device at each bias point.

    One deck a point of the cycle: each noise analysis solves the whole
    deck again, so a deck of every point would take the square of the time.
    """
    count = len(isf["devices"])

    def one(j):
        name = f"device_noise_{j}"
        lines = [f"device noise at point {j} of {NOISE_PHASES} of the cycle", f".include {env['header']}",
                 CHARGE_TOLERANCE, "Vac acin 0 dc 0 ac 1", "Racin acin 0 1k"]
        for k, (_, drain, gate, source, bulk, rest) in enumerate(isf["devices"]):
            volts = [isf["bias"][n][j] for n in (drain, gate, source, bulk)]
            lines += [f"Vd{k} d{k} 0 {volts[0]:.5f}", f"Vm{k} d{k} dd{k} 0",
                      f"Vg{k} g{k} 0 {volts[1]:.5f}", f"Vs{k} s{k} 0 {volts[2]:.5f}",
                      f"Vb{k} b{k} 0 {volts[3]:.5f}",
                      f"N{k} dd{k} g{k} s{k} b{k} {rest}",
                      f"H{k} o{k} 0 Vm{k} 1", f"Ro{k} o{k} 0 1e9"]
        lines += [".control", "set appendwrite"]
        for k in range(count):
            lines += [f"noise v(o{k}) Vac dec 1 1e4 1e9", f"wrdata {name}.txt noise{2 * k + 1}.onoise_spectrum"]
        lines += ["quit", ".endc", ".end"]
        target = env["dir"] / f"{name}.txt"
        target.unlink(missing_ok=True)
        run_spice(env, name, lines)
        table = read_table(target, 2)
        if table.shape[0] != 6 * count:
            raise BenchError(f"{target.name} holds {table.shape[0]} rows, not {6 * count}")
        return table

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        tables = list(pool.map(one, range(NOISE_PHASES)))
    white = np.zeros((count, NOISE_PHASES))
    flicker = np.zeros((count, NOISE_PHASES))
    for j, table in enumerate(tables):
        for k in range(count):
            rows = table[6 * k:6 * k + 6]
            f1, s1 = rows[0, 0], rows[0, 1] ** 2
            f2, s2 = rows[-1, 0], rows[-1, 1] ** 2
            b = max(s1 - s2, 0.0) * f1 * f2 / (f2 - f1)
            white[k, j] = max(s2 - b / f2, 0.0)
            flicker[k, j] = b
    return white, flicker


def ring_spectrum(isf, white, flicker, stages, f):
    """S_phi of the whole ring, thermal and flicker apart."""
    thermal = np.zeros_like(f)
    pink = np.zeros_like(f)
    zero = np.zeros(NOISE_PHASES)
    for k, (_, drain, _, source, _, _) in enumerate(isf["devices"]):
        h = isf["h"].get(drain, zero) - isf["h"].get(source, zero)
        thermal += noise.device_spectrum(f, h, white[k], np.zeros(NOISE_PHASES))
        pink += noise.device_spectrum(f, h, np.zeros(NOISE_PHASES), flicker[k])
    return stages * thermal, stages * pink


def spectrum_at(table, f):
    """Interpolated PSD (unit^2/Hz) from an ngspice noise spectrum (unit/sqrt(Hz))."""
    return np.exp(np.interp(np.log(f), np.log(table[:, 0]), np.log(table[:, 1] ** 2)))


# fit for the plant of the logic bench

def fit_record(env, dac, table, fig, pumps, divider):
    """Every fitted figure that the loop's plant steps on, as plain JSON values.

    Bands past the first one outside N = 8 to 16 in each group are not
    measured (see band_table), so the plant extrapolates them.
    """
    bands = {}
    for band, points in sorted(table.items()):
        bands[str(band)] = [[code, round(p["vc_v"], 6), round(p["f_hz"], 1), round(p["duty"], 5)]
                            for code, p in sorted(points.items())]
    pump = {}
    for (n, k), row in sorted(pumps.items(), key=lambda item: (item[0][0], -1 if item[0][1] is None else item[0][1])):
        pump.setdefault(str(n), {})["-" if k is None else str(k)] = [row["up"], row["dn"]]
    lock = {str(n): {"band": row["band"], "code": round(row["code"], 4), "held": row["held"],
                     "kvco_hz_per_v": row["kvco"], "lsb_hz": row["lsb_hz"], "gain": row["k"],
                     "iu_rl_v": row["iu_g"] * dac["rout"]}
            for n, row in fig["lock"].items()}
    duties = [point[3] for rows in bands.values() for point in rows]
    return {
        "run": {"bench": "model", "corner": env["corner"], "vdd": env["vdd"], "temp": env["temp"],
                "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")},
        "fref_hz": FREF,
        "dac_vc": [round(float(v), 6) for v in dac["vc"]],
        "bands": bands,
        "lock": lock,
        "pump_up_dn_a": pump,
        "r_l_ohm": dac["rout"],
        "c_p_f": dac["c_vc"],
        "static_charge_c": fig["pfd"]["static_c"],
        "pfd_reset_s": fig["pfd"]["reset_s"],
        "flop_offset_s": fig["flop"]["offset_s"],
        "flop_clk_q_s": fig["flop"]["clk_q_s"],
        "divider_delay_s": divider,
        "duty_min": min(duties),
        "duty_max": max(duties),
    }


# loop

def build_loop(kp, k_bb, lsb_hz, n, tau, ki=KI_TRACK):
    step = 2.0 ** -ki * n / 16
    return linear.Loop(kp=kp, ki=linear.integral_gain(step, k_bb, lsb_hz, n), tau=tau,
                       delay=(LATENCY + 0.5) / FREF)


def jitter_budget(env, fig, isf, white, flicker, n):
    """Output phase noise by source at N = n and the rms phase error at the flop."""
    f = F_POINTS
    lock = fig["lock"][n]
    kvco = lock["kvco"]
    f0 = n * FREF
    tau = fig["tau"]
    pole = 1 / np.abs(1 + 2j * np.pi * f * tau) ** 2
    stages = 9
    thermal, pink = ring_spectrum(isf, white, flicker, stages, f)
    vc_noise = spectrum_at(fig["dac"]["noise"], f)
    bias_noise = spectrum_at(fig["dac"]["bias_noise"], f) * isf["kvbn"] ** 2 / f ** 2
    pump_current = spectrum_at(fig["pump_noise"], f) * 2 * fig["pfd"]["reset_s"] * FREF
    pump_noise = pump_current * fig["dac"]["rout"] ** 2 * pole * kvco ** 2 / f ** 2
    kelvin = env["temp"] + 273.15
    c_node = env["cwire"] * env["cscale"]
    edge_jitter = math.sqrt(BOLTZMANN * kelvin / c_node) / abs(fig["flop"]["slew_v_per_s"])
    white_edges = lambda sigma: np.full_like(f, 2 * sigma ** 2 / FREF * (2 * np.pi * f0) ** 2)

    sigma = 5e-12
    limit = fig["limit_rms"]
    rng = np.random.default_rng(SEED)
    draws = rng.standard_normal(SD_CYCLES)
    for _ in range(5):
        loop = build_loop(lock["kp"], linear.bang_bang_gain(sigma), lock["lsb_hz"], n, tau)
        high = noise.vco_shaping(loop, f)
        low = noise.reference_shaping(loop, f)
        params = edge_loop.from_measurements(
            n=n, iu=lock["iu_g"], gain=1.0, r_l=fig["dac"]["rout"], c_p=fig["dac"]["c_vc"], kvco=kvco,
            lsb_hz=lock["lsb_hz"], ki=KI_TRACK, latency=LATENCY, flop_offset=0.0, lock_code=lock["code"],
            curve=fig["curves"][n], dac_vc=fig["dac"]["vc"])
        result = edge_loop.run(params, 0.0, 0.0, SD_CYCLES, flop_noise=draws * sigma)
        quantisation = np.asarray(result.dac, dtype=float) - np.asarray(result.code, dtype=float)
        sd_noise = noise.fold_sequence(quantisation[1024:], FREF, f) * lock["lsb_hz"] ** 2 * pole / f ** 2
        sources = {
            "ring": (thermal + pink) * high,
            "sd": sd_noise * high,
            "pump": pump_noise * high,
            "bias": (vc_noise * kvco ** 2 / f ** 2 + bias_noise) * high,
            "bias_vc": vc_noise * kvco ** 2 / f ** 2 * high,
            "bias_vbn": bias_noise * high,
            "reference": white_edges(math.sqrt(2) * edge_jitter) * low,
            "flop": white_edges(edge_jitter) * low,
        }
        # phase error at the flop, as time
        error = sum(sources[k] for k in ("ring", "sd", "pump", "bias")) / (2 * np.pi * f0) ** 2
        band = f <= FREF / 2
        variance = noise.integrate(f[band], error[band], f[0], f[band][-1])
        # two reference inverters and the flop's own input
        sigma = math.sqrt(variance + 3 * edge_jitter ** 2 + limit ** 2)
    # the bias share's two parts are printed, not added again
    parts = {name: sources.pop(name) for name in ("bias_vc", "bias_vbn")}
    shares = {name: noise.jitter_s(f, spectrum, f0, JITTER_LOW, JITTER_HIGH) for name, spectrum in sources.items()}
    shares.update({name: noise.jitter_s(f, spectrum, f0, JITTER_LOW, JITTER_HIGH) for name, spectrum in parts.items()})
    shares["ring_thermal"] = noise.jitter_s(f, thermal * high, f0, JITTER_LOW, JITTER_HIGH)
    shares["ring_flicker"] = noise.jitter_s(f, pink * high, f0, JITTER_LOW, JITTER_HIGH)
    total = noise.jitter_s(f, sum(sources.values()), f0, JITTER_LOW, JITTER_HIGH)
    return {"total": total, "shares": shares, "sigma": sigma, "sources": sources, "f": f,
            "free_ring": thermal + pink, "edge_jitter": edge_jitter, "loop": loop}


def main():
    started = time.time()
    env = environment()
    corner = env["corner"]

    # dac curve first, since the ring runs take vc from it
    dac = dac_curve(env)
    log_cpu("dac curve")

    # ring band table and the band choice at every N
    table = band_table(env, dac)
    choices = {n: choose_band(table, n * FREF) for n in DIVISIONS}
    log_cpu("band table")
    slopes = local_slopes(env, table, choices, dac)
    log_cpu("local slopes")
    for band in sorted(table):
        low, high = table[band][WINDOW[0]], table[band][WINDOW[1]]
        log(f"band {band}: {low['f_hz'] / 1e9:.4f} GHz at code 32, {high['f_hz'] / 1e9:.4f} GHz at code 96")

    # N that no band reaches at any measured code are left out of every figure
    reached = []
    for n in DIVISIONS:
        band, code, held = choices[n]
        if not band_reaches(table[band], n * FREF):
            log(f"N = {n} ({n * FREF / 1e9:.3f} GHz) has no band: " + band_reach_text(table[band], band)
                + "; no figure below covers it")
        elif not held:
            log(f"N = {n}: band {band} at code {code:.2f}, outside the lock window 32 to 96")
            reached.append(n)
        else:
            reached.append(n)
    if not reached:
        raise BenchError("no band reaches any N from 8 to 16")
    jitter_n = JITTER_N if JITTER_N in reached else max(reached)

    # dac small signal at the jitter estimate's lock code, pump, pfd, flop, divider
    dac.update(dac_small_signal(env, int(round(choices[jitter_n][1]))))
    vc_by_n = {n: float(np.interp(choices[n][1], np.arange(128), dac["vc"])) for n in DIVISIONS}
    pumps, pump_noise = pump_currents(env, vc_by_n, jitter_n)
    pfd = pfd_figures(env, vc_by_n[jitter_n])
    flop = flop_figures(env)
    divider = divider_delay(env)
    tau = dac["rout"] * dac["c_vc"]
    log_cpu("dac, pump, pfd, flop and divider")

    # per-N loop parameters, the gain code by the logic's rule on the lock band's table counts
    band_gain = band_gains(table)
    for band, row in band_gain.items():
        log(f"band {band}: table counts {row['counts'][0]} and {row['counts'][1]}, slope {row['slope']}, "
            f"gain code {row['gain']}")
    fig = {"dac": dac, "pfd": pfd, "flop": flop, "tau": tau, "pump_noise": pump_noise, "lock": {}}
    # each lock band's measured f(vc) for the edge model
    fig["curves"] = {n: sorted((point["vc_v"], point["f_hz"]) for point in table[choices[n][0]].values())
                     for n in reached}
    gains = [k for (n, k) in pumps if n == jitter_n]
    for n in reached:
        band, code, held = choices[n]
        kvco = slopes[n]["kvco"]
        iu_by_k = {k: pumps[n, k]["up"] / n for k in gains}
        k = band_gain[band]["gain"]
        iu_g = pump_at_gain(iu_by_k, k)
        fig["lock"][n] = {"band": band, "code": code, "held": held, "kvco": kvco, "lsb_hz": slopes[n]["lsb_hz"],
                          "k": k, "iu_g": iu_g, "kp": iu_g * dac["rout"] * kvco,
                          "mismatch_pct": pumps[n, k if k in gains else None]["mismatch_pct"]}

    fit = fit_record(env, dac, table, fig, pumps, divider)
    log("fit = " + json.dumps(fit, separators=(",", ":")))

    # noiseless limit cycle for the bang-bang gain
    lock = fig["lock"][jitter_n]
    params = edge_loop.from_measurements(
        n=jitter_n, iu=lock["iu_g"], gain=1.0, r_l=dac["rout"], c_p=dac["c_vc"], kvco=lock["kvco"],
        lsb_hz=lock["lsb_hz"], ki=KI_TRACK, latency=LATENCY, lock_code=lock["code"],
        curve=fig["curves"][jitter_n], dac_vc=dac["vc"])
    tail = edge_loop.run(params, 0.0, 0.0, 4000).phase[-1000:]
    fig["limit_rms"] = float(np.sqrt(np.mean(np.square(tail))))

    # jitter by source, and the flop's rms phase error for K_bb
    band_j, code_j, _ = choices[jitter_n]
    isf = isf_run(env, band_j, int(round(code_j)), vc_by_n[jitter_n], dac["c_vc"], jitter_n * FREF)
    log_cpu("sensitivity run")
    white, flicker = device_noise(env, isf)
    log_cpu("device noise")
    budget = jitter_budget(env, fig, isf, white, flicker, jitter_n)
    k_bb = linear.bang_bang_gain(budget["sigma"])

    # bandwidth and phase margin over N
    rows = []
    for n in reached:
        lock = fig["lock"][n]
        loop = build_loop(lock["kp"], k_bb, lock["lsb_hz"], n, tau)
        summary = linear.summary(loop)
        if not summary["stable"]:
            raise BenchError(f"the linearised loop at N = {n} is unstable")
        lock.update(summary)
        lock["f_c"] = lock["kp"] / (2 * math.pi)
        rows.append(lock)
        log(f"N = {n:2d}: band {lock['band']:2d} code {lock['code']:6.2f}{'' if lock['held'] else ' (outside 32..96)'} kvco {lock['kvco'] / 1e9:.3f} GHz/V "
            f"lsb {lock['lsb_hz'] / 1e6:.2f} MHz k {lock['k']} iu*g {lock['iu_g'] * 1e6:.3f} uA "
            f"f_c {lock['f_c'] / 1e6:.3f} MHz zero {summary['zero_hz'] / 1e6:.3f} MHz "
            f"bw {summary['bw_hz'] / 1e6:.3f} MHz pm {summary['pm_deg']:.1f} deg")

    print(f"f_c_min_mhz = {min(r['f_c'] for r in rows) / 1e6:.4f}")
    print(f"f_c_max_mhz = {max(r['f_c'] for r in rows) / 1e6:.4f}")
    print(f"bw_min_mhz = {min(r['bw_hz'] for r in rows) / 1e6:.4f}")
    print(f"bw_max_mhz = {max(r['bw_hz'] for r in rows) / 1e6:.4f}")
    print(f"pm_min_deg = {min(r['pm_deg'] for r in rows):.2f}")
    print(f"zero_ratio_max = {max(r['zero_hz'] / r['f_c'] for r in rows):.4f}")
    print(f"tau_ns = {tau * 1e9:.4f}")
    print(f"r_vc_kohm = {dac['rout'] / 1e3:.4f}")
    print(f"c_vc_pf = {dac['c_vc'] * 1e12:.4f}")
    print(f"sigma_phi_ps = {budget['sigma'] * 1e12:.4f}")
    print(f"k_bb_per_ps = {k_bb * 1e-12:.5f}")
    print(f"limit_rms_ps = {fig['limit_rms'] * 1e12:.4f}")
    print(f"pfd_reset_ps = {pfd['reset_s'] * 1e12:.2f}")
    print(f"pump_static_fc = {pfd['static_c'] * 1e15:.4f}")
    print(f"pump_mismatch_max_pct = {max(abs(r['mismatch_pct']) for r in rows):.3f}")
    print(f"flop_offset_ps = {flop['offset_s'] * 1e12:.2f}")
    print(f"flop_clk_q_ps = {flop['clk_q_s'] * 1e12:.2f}")
    print(f"divider_delay_ps = {divider * 1e12:.2f}")
    print(f"kvco_vbn_ghz_per_v = {isf['kvbn'] / 1e9:.4f}")
    print(f"window_misses = {sum(1 for n in DIVISIONS if not choices[n][2])}")
    print(f"n_without_band = {len(DIVISIONS) - len(reached)}")
    shares = ", ".join(f"{name} {share * 1e12:.4f}" for name, share in budget["shares"].items())
    if jitter_n == JITTER_N:
        print(f"jitter_ps = {budget['total'] * 1e12:.4f}")
        for name, share in budget["shares"].items():
            print(f"jitter_{name}_ps = {share * 1e12:.4f}")
    else:
        # jitter_ps is the figure at 4.0 GHz alone; sigma_phi above comes from this N
        log(f"no jitter_ps: no band reaches N = {JITTER_N}; the same estimate at N = {jitter_n} "
            f"({jitter_n * FREF / 1e9:.3f} GHz) gives {budget['total'] * 1e12:.4f} ps ({shares} ps)")
    # a logic run that fails still leaves the figures above printed
    try:
        sequence_figures(env, fit)
        sequence_error = None
    except (BenchError, OSError) as error:
        sequence_error = BenchError(f"the logic in the loop: {error}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")
    log("jitter is an estimate from simulated impulse sensitivities and device noise at the cycle's "
        "bias points, not a simulated noise transient")
    save_spectra(env, budget)
    if sequence_error is not None:
        raise sequence_error


def sequence_figures(env, fit):
    """Relock, the sequences' shortest output phase and loss of reference, with the RTL in the loop.

    The logic runs under cocotb around the plant fitted from this run's own
    figures, written to this run's folder. The relock sweep and the first
    loss of reference take every logic input from the plant, as the documents
    describe the analog top, and give the sequences' shortest output phase.
    The loss-of-reference figures come from the second run, which takes only
    the inputs that the analog top as built has a port for and ties the others
    low.
    """
    path = env["dir"] / "model_fit.json"
    path.write_text(json.dumps(fit))
    try:
        records = logic.run_cases(["relock_sweep@" + env["corner"], "reference_loss@" + env["corner"],
                                   "reference_loss_top@" + env["corner"]],
                                  {env["corner"]: path}, env["dir"] / "logic")
    except (logic.BenchError, logic.plant.FitError) as error:
        raise BenchError(str(error)) from error
    logic.tally(records)
    sweep, documented, loss = records
    figures = {**loss["figures"], **sweep["figures"]}
    shortest = min(record["min_phase_s"] for record in (sweep, documented))
    if math.isfinite(shortest):
        print(f"seq_min_pulse_ps = {shortest * 1e12:.2f}")
    else:
        log("no seq_min_pulse_ps: the gate never opened")
    # a sequence that ran but never got there prints no figure, so its row fails as not measured
    for name, unit, record in (("relock_us", "{:.4f}", sweep), ("lor_flag_periods", "{:.2f}", loss),
                               ("lor_hold_pct", "{:.4f}", loss)):
        if name in figures:
            print(f"{name} = " + unit.format(figures[name]))
        else:
            failed = [check["check"] for check in record["checks"] if not check["pass"]]
            reason = record["figures"].get("relock_failed") or ", ".join(failed) or "no failed check recorded"
            log(f"no {name}: {record['case']} failed ({reason})")


def save_spectra(env, budget):
    path = env["dir"] / "phase_noise.csv"
    names = list(budget["sources"])
    lines = ["frequency_hz," + ",".join(names) + ",free_ring"]
    for i, f in enumerate(budget["f"]):
        values = [budget["sources"][name][i] for name in names] + [budget["free_ring"][i]]
        lines.append(f"{f:.6e}," + ",".join(f"{v:.6e}" for v in values))
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, RuntimeError, KeyError, OSError) as error:
        log(f"model bench failed: {error}")
        sys.exit(1)
