import math
import os
import re
import resource
import sys
from concurrent.futures import FIRST_COMPLETED, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farin import runs  # noqa: E402
from farin.measure import crossings, mean_frequency, read_wrdata  # noqa: E402

STAGES = 9
BANDS = 16
FUNDAMENTAL_DEG = 180.0 / STAGES
MODE_TOLERANCE_DEG = 8.0
# threads that wait for a simulator slot (farin/slots.py) when the machine is busy
WORKERS = 4

CODES = (0, 32, 64, 96, 127)
WINDOW_CODES = (32, 96)
SEED_CODE = 64
MIN_CYCLES = 3

# time step
# 50 steps a cycle, from the period of the band below at the same code, and
# a run with no period to go by takes the ceiling. Every deck sets chgtol,
# since at the default of 10 fC the step control does not see the 0.1 fC of a
# lightly loaded node and Newton crosses a whole buffer edge in one step.
# Even so a Newton iterate still goes to nan at the buffer's edge at 5 ps
# (ff_hot, band 3 code 127) and 10 ps (tt), so the ceiling is 3 ps. A seeded
# run at ff_cold stopped at 3 ps with a time step too small in its first
# cycles (band 5, code 64), so seeded runs take 2.5 ps.
STEPS_PER_CYCLE = 50
MAX_STEP = 3e-12
SEEDED_MAX_STEP = 2.5e-12
CHARGE_TOLERANCE = 1e-16

# measurement window, in rising edges of the buffer output
# From rest the first edge comes from the kick and the second period is still
# up to 3.5 % fast. A seeded run is in the fundamental after three cycles.
FIRST_EDGE = 4
SEED_FIRST_EDGE = 6
WINDOW_CYCLES = MIN_CYCLES
# each run ends at its last window edge (autostop); a ring slower than this
# runs to its ceiling and fails on too few edges
FLOOR_HZ = 0.4e9
KICK_END = 90e-12

# shared operating point
# One op deck a code and band group solves the bias, DAC, divider cell and
# clock gate, which do not depend on the band. Each run holds those nodes
# with .ic during its own operating point and takes the ring and buffer
# nodes as a nodeset. The divider cell's dynamic nodes have no static path,
# and solved in every run they made source stepping fail at ss_cold, ff_hot
# and ff_cold and gmin stepping take five times the iterations.
REFERENCE_BANDS = {0: 4, 1: 12}
HELD_PREFIXES = ("xbias.", "xdac.", "xdiv.", "xgate.")
HELD_NETS = ("vbn", "vbp", "vref", "vc", "c1", "m0", "gated")
GUESSED_PREFIXES = ("xvco.", "xbuf.")
GUESSED_NETS = ("out", "outp", "outn")
# by (folder, header, netlist), then (reference band, code)
shared_starts = {}

SEED_STEP_DEG = 60.0
SEED_SWING_V = 0.15

COVER_LOW_HZ = 2.0e9
COVER_HIGH_HZ = 4.0e9
TARGET_HZ = 4.0e9


def log(message):
    print(message, file=sys.stderr)


# register bits

def band_bits(band):
    """fast, slow and trim bits of band index 8*fast + trim."""
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
        raise ValueError(f"band {band!r} is not an index from 0 to {BANDS - 1}")
    fast = int(band) // 8
    trim = int(band) % 8
    return {"fast": fast, "slow": 1 - fast, "trim0": trim & 1, "trim1": (trim >> 1) & 1, "trim2": (trim >> 2) & 1}


def code_bits(code):
    """DAC bits d0 (LSB) to d6 of a code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 127:
        raise ValueError(f"code {code!r} is not a DAC code from 0 to 127")
    return [(int(code) >> k) & 1 for k in range(7)]


def group_lines(band):
    """Static band bits, each through 1 kOhm like a register output."""
    lines = []
    for name, bit in band_bits(band).items():
        lines += [f"V{name} {name}_d 0 {{{bit}*vdd}}", f"R{name} {name}_d {name} {{1k*rscale}}"]
    return lines


def seed_levels(vdd, step_deg=SEED_STEP_DEG, swing=SEED_SWING_V):
    """Initial stage outputs of a ring pattern step_deg apart from stage to stage."""
    if not (math.isfinite(vdd) and vdd > 2 * swing):
        raise ValueError(f"supply {vdd} too low for a {swing} V seed")
    middle = vdd - 1.5 * swing
    levels = {}
    for stage in range(1, STAGES + 1):
        value = swing * math.cos(math.radians(step_deg * stage))
        positive = "outp" if stage == STAGES else f"p{stage}"
        negative = "outn" if stage == STAGES else f"n{stage}"
        levels[positive] = middle + value
        levels[negative] = middle - value
    return levels


# waveforms

def stage_phase_deg(t, lead, lag, start, stop):
    """Mean delay of lag's rising zero crossings after lead's, in degrees of the period.

    lead and lag are differential signals of two adjacent stages. The result lies
    in [0, 360). Raises ValueError when the window holds too few edges.
    """
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError("window holds too few samples")
    tw = t[inside]
    lead_edges = crossings(tw, np.asarray(lead, dtype=float)[inside], 0.0)
    lag_edges = crossings(tw, np.asarray(lag, dtype=float)[inside], 0.0)
    if lead_edges.size < 2 or lag_edges.size < 1:
        raise ValueError("too few edges for a phase")
    period = 1.0 / mean_frequency(lead_edges)
    delays = []
    for edge in lag_edges:
        before = lead_edges[lead_edges <= edge]
        if before.size:
            delays.append((edge - before[-1]) / period)
    if not delays:
        raise ValueError("no lead edge precedes a lag edge")
    # wrap so a phase near 0 or 360 averages without tearing
    angles = 2 * math.pi * np.asarray(delays)
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return math.degrees(mean) % 360.0


def window_frequency(t, v, level, start, stop, min_cycles=MIN_CYCLES):
    """Mean frequency of v's rising crossings of level inside [start, stop]."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError("window holds too few samples")
    edges = crossings(t[inside], np.asarray(v, dtype=float)[inside], level)
    if edges.size < min_cycles + 1:
        raise ValueError(f"only {edges.size} edges in the window")
    return mean_frequency(edges)


def window_mean(t, v, start, stop):
    """Time-weighted mean of v over [start, stop], the ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3 or not np.all(np.isfinite(v[inside])):
        raise ValueError("window holds too few or garbled samples")
    # a window may end on the run's last point, which the simulator writes
    # a rounding away from the stop time it was given
    slack = 1e-6 * (t[-1] - t[0])
    if not (t[0] - slack <= start < stop <= t[-1] + slack):
        raise ValueError(f"window {start}..{stop} is not inside the run")
    start, stop = max(start, t[0]), min(stop, t[-1])
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def time_step(period=None, seeded=False):
    """Maximum step for a ring of the expected period, or the ceiling without one."""
    top = SEEDED_MAX_STEP if seeded else MAX_STEP
    if period is None:
        return top
    period = float(period)
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"expected period {period} is not a positive time")
    return min(period / STEPS_PER_CYCLE, top)


def window_edges(seeded=False):
    """First and last rising edge of the window, counted from 1."""
    first = SEED_FIRST_EDGE if seeded else FIRST_EDGE
    return first, first + WINDOW_CYCLES


def ceiling(seeded=False):
    """Stop time of a run whose last window edge never comes."""
    return KICK_END + window_edges(seeded)[1] / FLOOR_HZ


def run_end(log_text):
    """Time of the last window edge from an ngspice log, or None when it never came."""
    found = re.findall(r"^\s*last_edge\s*=\s*(\S+)", log_text, re.MULTILINE)
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        return None
    return value if math.isfinite(value) and value > 0 else None


# band figures

def band_order(bands):
    """Indices of bands sorted by centre frequency, each band a (f_lo, f_hi) pair."""
    return sorted(range(len(bands)), key=lambda i: (bands[i][0] + bands[i][1]) / 2)


def _check_ranges(bands):
    for f_lo, f_hi in bands:
        if not (math.isfinite(f_lo) and math.isfinite(f_hi) and 0 < f_lo < f_hi):
            raise ValueError(f"band ({f_lo}, {f_hi}) is not a rising range")


def overlaps_pct(bands, low=None, high=None):
    """Overlap of each adjacent pair in frequency order, in % of the lower band's top.

    With low and high, only pairs whose handover lies inside [low, high] count.
    A negative value is a gap.
    """
    if len(bands) < 2:
        raise ValueError("need two bands for an overlap")
    _check_ranges(bands)
    order = band_order(bands)
    result = []
    for lower, upper in zip(order, order[1:]):
        top = bands[lower][1]
        bottom = bands[upper][0]
        if low is not None and (top < low or bottom > high):
            continue
        result.append(100.0 * (top - bottom) / top)
    if not result:
        raise ValueError("no adjacent pair inside the range")
    return result


def order_errors(centres):
    """Adjacent band indices whose centre frequency does not rise."""
    values = [float(c) for c in centres]
    if len(values) < 2 or not all(math.isfinite(c) and c > 0 for c in values):
        raise ValueError("need two or more positive centre frequencies")
    return sum(1 for a, b in zip(values, values[1:]) if not b > a)


def kvco_per_code(codes, frequencies, controls):
    """Oscillator gain in Hz/V at each code, positive when f rises as vc falls.

    The end codes take the slope to their neighbour and the inner codes the
    slope between their two neighbours.
    """
    codes = [int(c) for c in codes]
    f = np.asarray(frequencies, dtype=float)
    vc = np.asarray(controls, dtype=float)
    if len(codes) < 2 or f.size != len(codes) or vc.size != len(codes):
        raise ValueError("codes, frequencies and controls must match, two or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(vc))):
        raise ValueError("garbled frequency or control")
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError("codes must rise")
    if np.any(np.diff(vc) >= 0):
        raise ValueError("vc does not fall as the code rises")
    result = []
    for index in range(len(codes)):
        lower = max(index - 1, 0)
        upper = min(index + 1, len(codes) - 1)
        result.append((f[upper] - f[lower]) / (vc[lower] - vc[upper]))
    return result


def window_margins(windows, centres, low=COVER_LOW_HZ, high=COVER_HIGH_HZ):
    """Margins of the lock windows covering [low, high], as shares of the local band step.

    windows are (f at code 32, f at code 96) and centres f at code 64, both in
    band index order, which must also be frequency order. Returns a list of
    (name, share): the bottom end (low less the lowest window start), each
    handover inside the range (one window's top less the next one's start) and
    the top end (the highest window top less high). A negative share is a gap.
    """
    if len(windows) < 2 or len(windows) != len(centres):
        raise ValueError("need two or more windows, each with a centre")
    _check_ranges(windows)
    centres = [float(c) for c in centres]
    if order_errors(centres):
        raise ValueError("band centres do not rise with the band index")
    steps = [b - a for a, b in zip(centres, centres[1:])]
    steps.append(steps[-1])

    def step(index):
        return steps[min(index, len(steps) - 1)]

    bottom = min(range(len(windows)), key=lambda i: windows[i][0])
    top = max(range(len(windows)), key=lambda i: windows[i][1])
    margins = [("bottom", (low - windows[bottom][0]) / step(bottom))]
    for index in range(len(windows) - 1):
        upper_top = windows[index][1]
        next_start = windows[index + 1][0]
        if upper_top < low or next_start > high:
            continue
        margins.append((f"band{index}_to_{index + 1}", (upper_top - next_start) / step(index)))
    margins.append(("top", (windows[top][1] - high) / step(max(top - 1, 0))))
    return margins


def interpolate_power(points, target=TARGET_HZ):
    """Power at target from (f, power) points of the band nearest it, linearly."""
    points = sorted((float(f), float(p)) for f, p in points)
    if len(points) < 2 or not all(math.isfinite(f) and math.isfinite(p) and p > 0 for f, p in points):
        raise ValueError("need two or more finite (f, power) points")
    f = np.array([q[0] for q in points])
    p = np.array([q[1] for q in points])
    if not f[0] <= target <= f[-1]:
        raise ValueError(f"{target} Hz lies outside {f[0]} to {f[-1]}")
    return float(np.interp(target, f, p))


# decks

# columns of a run's data, after time
WRITTEN = ("v(out)", "v(xvco.p1)-v(xvco.n1)", "v(xvco.p2)-v(xvco.n2)", "v(vc)", "v(xvco.xs1.tail)", "i(Vring)")
SAVED = ("v(out)", "v(xvco.p1)", "v(xvco.n1)", "v(xvco.p2)", "v(xvco.n2)", "v(vc)", "v(xvco.xs1.tail)", "i(Vring)")


def circuit_lines(band, code, header, netlist, vco, kit_inverter):
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {vco}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vring vddr 0 {vdd}",
        "Vss vss 0 0",
        "",
        "Xbias vdd vss vbn vbp vref bias",
        "Xdac vdd vss d0 d1 d2 d3 d4 d5 d6 vref vc dac",
        "Xvco vddr vss vc vbn fast slow trim0 trim1 trim2 outp outn vco",
        "Xbuf vdd vss outp outn out vco_buffer",
        "",
        "* divider's first cell and the clock gate, as in the analog top",
        "Xdiv vdd vss out vdd vss c1 m0 div23_cell",
        "Xgate vdd vss out gate_en gated gate_closed clock_gate",
        "Vgate gate_end 0 {vdd}",
        "Rgate gate_end gate_en {1k*rscale}",
        "Cwc1 c1 vss {cwire*cscale}",
        "Cwm0 m0 vss {cwire*cscale}",
        "Cwgated gated vss {cwire*cscale}",
        "",
        "* band bits, static",
    ]
    lines += group_lines(band)
    lines += ["", f"* dac code {code}, static"]
    for k, bit in enumerate(code_bits(code)):
        if kit_inverter:
            lines += [f"Vd{k} dn{k} 0 {{{1 - bit}*vdd}}", f"Xd{k} vss vdd dn{k} d{k} INVx1_ASAP7_75t_R"]
        else:
            lines += [f"Vd{k} dd{k} 0 {{{bit}*vdd}}", f"Rd{k} dd{k} d{k} {{1k*rscale}}"]
    lines.append("")
    return lines


BIAS_HINT = [
    "* the bias cell's operating point needs a hint at ff_cold",
    ".nodeset v(vbn)=0.35 v(xbias.nb)=0.35",
]


def start_lines(start, seeded_nodes=()):
    """.ic of the held nodes and .nodeset of the ring and buffer nodes from a shared operating point."""
    held = {name: value for name, value in start.items()
            if name.startswith(HELD_PREFIXES) or name in HELD_NETS}
    guessed = {name: value for name, value in start.items()
               if (name.startswith(GUESSED_PREFIXES) or name in GUESSED_NETS) and name not in held}
    if not all(name in held for name in ("vbn", "vc", "vref")) or not guessed:
        raise ValueError("the operating point lacks the bias, vc or ring nodes")
    guessed = {name: value for name, value in guessed.items() if name not in seeded_nodes}
    if not all(math.isfinite(value) for value in start.values()):
        raise ValueError("the operating point holds a garbled voltage")
    lines = [
        "* bias, dac, divider cell and gate held at the shared operating point",
        ".ic " + " ".join(f"v({name})={value:.9g}" for name, value in sorted(held.items())),
    ]
    if guessed:
        lines += [
            "* ring and buffer from the group's reference band",
            ".nodeset " + " ".join(f"v({name})={value:.9g}" for name, value in sorted(guessed.items())),
        ]
    return lines


def deck(band, code, header, netlist, vco, kit_inverter, seeded=False, step=2e-12, vdd=0.7, start=None):
    name = run_name(band, code, seeded)
    lines = [f"ring band {band} code {code}{' seeded' if seeded else ''}"]
    lines += circuit_lines(band, code, header, netlist, vco, kit_inverter)
    seeded_nodes = ()
    if seeded:
        levels = seed_levels(vdd)
        seeded_nodes = tuple(f"xvco.{node}" if node.startswith(("p", "n")) else node for node in levels)
        lines.append("* higher-mode seed, 60 degrees a stage")
        lines.append(".ic " + " ".join(f"v({node})={value:.4f}" for node, value in zip(seeded_nodes, levels.values())))
    else:
        lines += ["* start-up kick in place of noise", "Ikick 0 outp pwl(0 0 50p 0 60p 20u 80p 20u 90p 0)"]
    lines.append("")
    lines += BIAS_HINT if start is None else start_lines(start, seeded_nodes)
    lines += [
        ".option rshunt=1e10",
        f".option chgtol={CHARGE_TOLERANCE:g}",
        f".tran {step:.4g} {ceiling(seeded):.4g} 0 {step:.4g}",
        ".options method=trap autostop",
        "* the run ends at the window's last edge",
        f".meas tran last_edge when v(out)={vdd / 2:.4f} rise={window_edges(seeded)[1]}",
        "* only the written vectors are kept, not the model's internal nodes",
        ".save " + " ".join(SAVED),
        ".control",
        "run",
        f"wrdata {name}.txt {' '.join(WRITTEN)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def op_deck(band, code, header, netlist, vco, kit_inverter):
    lines = [f"ring operating point band {band} code {code}"]
    lines += circuit_lines(band, code, header, netlist, vco, kit_inverter)
    lines += BIAS_HINT
    lines += [
        ".option rshunt=1e10",
        ".control",
        "op",
        "set filetype=ascii",
        f"write {op_name(band, code)}.raw",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_name(band, code, seeded=False):
    return f"band{band}_code{code}{'_seeded' if seeded else ''}"


def op_name(band, code):
    return f"op_band{band}_code{code}"


def reference_band(band):
    return REFERENCE_BANDS[band_bits(band)["fast"]]


def read_operating_point(path):
    """Node voltages of an ASCII raw file holding one operating point, keyed by node name."""
    text = Path(path).read_text(errors="replace")
    if not re.search(r"^Plotname:\s*Operating Point\s*$", text, re.M):
        raise ValueError(f"{path}: not an operating point")
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", text, re.M)
    if not count or not points or int(points[1]) != 1:
        raise ValueError(f"{path}: no single-point header")
    head, found, body = text.partition("\nValues:\n")
    if not found:
        raise ValueError(f"{path}: no values")
    variables = re.findall(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s*$", head.split("\nVariables:\n", 1)[-1], re.M)
    numbers = body.split()
    # the values start with the point's index
    if len(variables) != int(count[1]) or len(numbers) != int(count[1]) + 1 or numbers[0] != "0":
        raise ValueError(f"{path}: {len(variables)} names and {len(numbers) - 1} values for {count[1]} variables")
    result = {}
    for (index, name, kind), number in zip(variables, numbers[1:]):
        value = float(number)
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {number}")
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and match and "#" not in match[1]:
            result[match[1].lower()] = value
    if not result:
        raise ValueError(f"{path}: no node voltage")
    return result


def operating_point(workdir, band, code, texts):
    """Node voltages of one op deck, run once."""
    name = op_name(band, code)
    path = workdir / f"{name}.sp"
    raw = workdir / f"{name}.raw"
    path.write_text(op_deck(band, code, *texts))
    if raw.exists():
        raw.unlink()
    with open(workdir / f"{name}.log", "w") as out:
        status = runs.run(["ngspice", "-b", path.name], workdir, out)
    if status != 0 or not raw.exists():
        raise RuntimeError(f"{name}: {'ngspice exit ' + str(status) if status else 'no operating point written'}")
    return read_operating_point(raw)


def simulate(workdir, band, code, texts, seeded=False, step=MAX_STEP, vdd=0.7, start=None):
    """One run from the shared operating point when given; a failure is not rerun."""
    name = run_name(band, code, seeded)
    stop = ceiling(seeded)
    path = workdir / f"{name}.sp"
    data = workdir / f"{name}.txt"
    log_path = workdir / f"{name}.log"
    path.write_text(deck(band, code, *texts, seeded=seeded, step=step, vdd=vdd, start=start))
    if data.exists():
        data.unlink()
    with open(log_path, "w") as out:
        status = runs.run(["ngspice", "-b", path.name], workdir, out)
    if status != 0 or not (data.exists() and data.stat().st_size > 0):
        raise RuntimeError(f"{name}: {'ngspice exit ' + str(status) if status else 'no data'}")
    t, values = read_wrdata(data)
    end = run_end(log_path.read_text(errors="replace"))
    if t[-1] >= stop * (1 - 1e-6) or (end is not None and t[-1] >= end):
        return t, values
    raise RuntimeError(f"{name}: stopped at {t[-1]:.4g} s before its last window edge")


def figures_of(t, values, vdd, seeded=False):
    out, first, second, vc, tail, current = values.T
    edges = crossings(t, out, vdd / 2)
    begin, end = window_edges(seeded)
    if edges.size < end:
        raise ValueError(f"only {edges.size} rising edges, the window needs {end}")
    start, stop = edges[begin - 1], edges[end - 1]
    return {
        "f_hz": (end - begin) / (stop - start),
        "vc_v": window_mean(t, vc, start, stop),
        "phase_deg": stage_phase_deg(t, first, second, start, stop),
        "tail_v": window_mean(t, tail, start, stop),
        "power_w": -window_mean(t, current, start, stop) * vdd,
    }


def guide_of(job, jobs):
    """The job one band below at the same code, whose period sets this one's step."""
    band, code = job
    below = (band - 1, code)
    return below if below in jobs else None


def measure(workdir, header, netlist, jobs, vdd, workers=WORKERS, seeded=False, periods=None):
    """Frequency, mean vc, stage phase, tail voltage and ring power of each (band, code).

    band is the register index 8*fast + trim. Other benches call this to
    measure the ring at their own corner, so its keys stay put. periods maps
    a job to its expected period; a job without one takes the period of the
    band below at the same code once that is measured, or the step ceiling.
    The shared operating points stay for later calls with the same folder,
    header and netlist, so no op deck runs twice.
    """
    workdir = Path(workdir)
    kit_inverter = "INVx1_ASAP7_75t_R" in Path(netlist).read_text()
    texts = (header, netlist, str(ROOT / "spice" / "vco.sp"), kit_inverter)
    jobs = list(dict.fromkeys(jobs))
    expected = dict(periods or {})

    def start_of(job):
        band, code = job
        return reference_band(band), code

    def one(job, period):
        band, code = job
        t, values = simulate(workdir, band, code, texts, seeded, time_step(period, seeded), vdd, starts[start_of(job)])
        try:
            return figures_of(t, values, vdd, seeded)
        except ValueError as error:
            raise ValueError(f"{run_name(band, code, seeded)}: {error}") from error

    results = {}
    starts = shared_starts.setdefault((str(workdir.resolve()), str(header), str(netlist)), {})
    waiting = sorted(jobs)
    running = {}
    with runs.Pool(max_workers=workers) as pool:
        for key in sorted(set(map(start_of, jobs)) - set(starts)):
            running[pool.submit(operating_point, workdir, *key, texts)] = ("op", key)
        while waiting or running:
            for job in list(waiting):
                guide = None if job in expected else guide_of(job, jobs)
                if start_of(job) not in starts or (guide is not None and guide not in results):
                    continue
                period = expected.get(job) if guide is None else 1 / results[guide]["f_hz"]
                running[pool.submit(one, job, period)] = job
                waiting.remove(job)
            if not running:
                raise RuntimeError(f"ring: no job can start among {waiting}")
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                job = running.pop(future)
                if job[0] == "op":
                    starts[job[1]] = future.result()
                else:
                    results[job] = future.result()
    return {job: results[job] for job in jobs}


def is_mode_error(phase_deg):
    return abs(phase_deg - FUNDAMENTAL_DEG) > MODE_TOLERANCE_DEG


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    if "INVx1_ASAP7_75t_R" not in Path(netlist).read_text():
        log("ring: no kit inverter in the netlist, dac bits driven by static sources through 1 kOhm")

    bands = range(BANDS)
    runs = measure(workdir, header, netlist, [(b, c) for b in bands for c in CODES], vdd)
    seeded = measure(workdir, header, netlist, [(b, SEED_CODE) for b in bands], vdd, seeded=True,
                     periods={(b, SEED_CODE): 1 / runs[b, SEED_CODE]["f_hz"] for b in bands})
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (cpu.ru_utime + cpu.ru_stime) / 60

    ranges, windows, centres, kvco_all, tails, points = [], [], [], [], [], []
    for band in bands:
        f = [runs[band, c]["f_hz"] for c in CODES]
        vc = [runs[band, c]["vc_v"] for c in CODES]
        try:
            kvco = kvco_per_code(CODES, f, vc)
        except ValueError as error:
            raise ValueError(f"band {band}: {error}") from error
        kvco_all.append(kvco)
        ranges.append((f[0], f[-1]))
        windows.append((runs[band, WINDOW_CODES[0]]["f_hz"], runs[band, WINDOW_CODES[1]]["f_hz"]))
        centres.append(runs[band, SEED_CODE]["f_hz"])
        tails.append(min(runs[band, c]["tail_v"] for c in CODES))
        points.append([(runs[band, c]["f_hz"], runs[band, c]["power_w"]) for c in CODES])

    mode_rest = sum(1 for job in runs if is_mode_error(runs[job]["phase_deg"]))
    mode_seeded = sum(1 for job in seeded if is_mode_error(seeded[job]["phase_deg"]))
    kvco_flat = [k for band in kvco_all for k in band]
    margins = window_margins(windows, centres)
    worst = min(margins, key=lambda m: m[1])
    near = [b for b in bands if windows[b][0] <= TARGET_HZ <= windows[b][1]]
    power_4ghz = interpolate_power(points[near[0]]) if near else float("nan")
    if not near:
        log("ring: no band window holds 4.0 GHz, no power figure there")

    print(f"f_low_ghz = {min(lo for lo, _ in ranges) / 1e9:.4f}")
    print(f"f_high_ghz = {max(hi for _, hi in ranges) / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps_pct(ranges, COVER_LOW_HZ, COVER_HIGH_HZ)):.3f}")
    print(f"overlap_all_min_pct = {min(overlaps_pct(ranges)):.3f}")
    print(f"window_margin_pct = {100 * worst[1]:.2f}")
    log(f"ring: worst lock window margin at {worst[0]}")
    print(f"band_order_errors = {order_errors(centres)}")
    print(f"tail_min_v = {min(tails):.4f}")
    print(f"kvco_min_hz_per_v = {min(kvco_flat):.4e}")
    print(f"kvco_max_hz_per_v = {max(kvco_flat):.4e}")
    print(f"kvco_spread_pct = {100 * (max(kvco_flat) - min(kvco_flat)) / (max(kvco_flat) + min(kvco_flat)):.2f}")
    for index, code in enumerate(CODES):
        column = [band[index] for band in kvco_all]
        print(f"kvco_c{code}_min_hz_per_v = {min(column):.4e}")
        print(f"kvco_c{code}_max_hz_per_v = {max(column):.4e}")
    print(f"mode_errors = {mode_rest + mode_seeded}")
    print(f"mode_errors_rest = {mode_rest}")
    print(f"mode_errors_seeded = {mode_seeded}")
    if near:
        print(f"ring_power_4ghz_mw = {1e3 * power_4ghz:.4f}")
    for band in bands:
        for code in CODES:
            run = runs[band, code]
            print(f"f_b{band}_c{code}_ghz = {run['f_hz'] / 1e9:.4f}")
            print(f"vc_b{band}_c{code}_v = {run['vc_v']:.4f}")
        for index, code in enumerate(CODES):
            print(f"kvco_b{band}_c{code}_hz_per_v = {kvco_all[band][index]:.4e}")
        print(f"tail_b{band}_v = {tails[band]:.4f}")
        print(f"power_b{band}_mw = {1e3 * runs[band, SEED_CODE]['power_w']:.4f}")
        print(f"phase_b{band}_deg = {max((runs[band, c]['phase_deg'] for c in CODES), key=lambda p: abs(p - FUNDAMENTAL_DEG)):.2f}")
        print(f"phase_b{band}_seeded_deg = {seeded[band, SEED_CODE]['phase_deg']:.2f}")
    for name, share in margins:
        print(f"window_{name}_pct = {100 * share:.2f}")
    print(f"cpu_minutes = {cpu_minutes:.2f}")


if __name__ == "__main__":
    runs.main(main, "ring bench")
