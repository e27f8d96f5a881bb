import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farin import slots  # noqa: E402
from farin.measure import crossings, read_wrdata  # noqa: E402

_spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
ring = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ring)

FREF = 250e6
TREF = 1 / FREF
F_LOCK = 4.0e9
N_LOCK = 16
GAIN_CODES = (4, 0, 7)
NOMINAL_GAIN = 4
SEEDS = (1, 2, 3, 4, 5)
SEEDED_CELLS = ("pfd", "charge_pump", "dac")
WORKERS = 2

# codes 32 to 96 of the lock band must bracket the lock frequency
WINDOW_CODES = (32, 96)
KVCO_STEP = 8
# a ring run settles within three periods of its kick, then counts eight
RING_SETTLE_PERIODS = 4
RING_WINDOW_PERIODS = 8
# the band plan puts 4.0 GHz in band 11 at tt, and every corner starts there
FIRST_BAND = 11
MAX_BAND_STEPS = 16
N_RANGE = (8, 16)

# spur and stopped-reference run, in reference periods; the tone moves by
# under 0.2 dB between two and four cycles of settling
SETTLE_CYCLES = 2
SPUR_CYCLES = 4
STOP_CYCLES = 8
AFTER_CYCLES = 1
DAC_DELAY = 200e-12
# the pfd decks need a 2 ps limit: at 20 ps and more the pfd stops at its first
# reference edge at tt, and at 5 ps it did at ff_cold, always with "timestep too
# small" whatever the integration method or tolerances
MAX_STEP = 2e-12

HOLD_V = 0.25


def log(message):
    print(message, file=sys.stderr)


# measurements

def pulse_cutoff(t, control, current, level, start, stop, smoothing=25e-12):
    """Time from control's first rising crossing of level after start until the
    current, rising with the pulse, last falls below half its on level before stop.

    The on level is the largest running median over smoothing, so switching
    spikes set neither the level nor the cut-off.
    """
    t = np.asarray(t, dtype=float)
    control = np.asarray(control, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError("window holds too few samples")
    edge = crossings(t[inside], control[inside], level)[0]
    step = 1e-12
    grid = np.arange(edge, stop, step)
    width = int(round(smoothing / step))
    if grid.size < 2 * width:
        raise ValueError("window too short after the edge")
    samples = np.interp(grid, t, current)
    medians = np.median(np.lib.stride_tricks.sliding_window_view(samples, width), axis=1)
    on = float(np.max(medians))
    if not on > 0:
        raise ValueError("the current never rises with the pulse")
    above = np.nonzero(samples >= on / 2)[0]
    last = above[-1]
    if last >= samples.size - width:
        raise ValueError("the current is not cut off inside the window")
    share = (samples[last] - on / 2) / (samples[last] - samples[last + 1])
    return float(grid[last] + share * step - edge)


def net_charge(t, current, start, stop):
    """Integral of current over [start, stop], trapezoidal, with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (t.size >= 2 and t[0] <= start < stop <= t[-1]):
        raise ValueError("the window lies outside the waveform")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    iw = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    return float(np.trapezoid(iw, tw))


def tone_amplitude(t, v, frequency, start, cycles, points=256):
    """Amplitude of v's component at frequency over whole cycles from start.

    A linear drift is taken from the means of the first and last two cycles and
    removed first, which is exact for a signal whose period is two cycles (a
    toggling dac lsb) riding on a drift.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    stop = start + cycles / frequency
    if cycles < 4 or cycles % 2:
        raise ValueError("the window needs an even number of cycles, at least four")
    if not (t.size >= 2 and t[0] <= start and stop <= t[-1] * (1 + 1e-9)):
        raise ValueError("the window lies outside the waveform")
    if np.count_nonzero((t >= start) & (t <= stop)) < 8:
        raise ValueError("window holds too few samples")
    count = points * cycles
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, t, v)
    span = 2 * points
    slope = (np.mean(samples[-span:]) - np.mean(samples[:span])) / ((cycles - 2) / frequency)
    samples = samples - slope * (grid - start)
    tone = 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))
    return float(abs(tone))


def spur_dbc(kvco, v1, fref=FREF):
    """Reference spur from the fref component v1 of vc, narrow-band FM."""
    if not (math.isfinite(kvco) and math.isfinite(v1) and v1 > 0 and kvco != 0):
        raise ValueError("spur needs a finite Kvco and a positive tone")
    beta = abs(kvco) * v1 / fref
    return 20 * math.log10(beta / 2)


def worst(values):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("a seed gave no figure")
    return max(values)


def frequency_error_pct(kvco, excursion, frequency):
    if not (math.isfinite(kvco) and math.isfinite(excursion)):
        raise ValueError("frequency error needs finite inputs")
    return 100 * abs(kvco) * abs(excursion) / frequency


def largest_excursion(t, v, reference, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if not (t.size and t[0] <= start and t[-1] >= stop * (1 - 1e-9)) or np.count_nonzero(inside) < 2:
        raise ValueError("the window lies outside the waveform")
    return float(np.max(np.abs(v[inside] - reference)))


def parse_figures(text, names):
    """Values of 'name = number' lines; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return found


def load_resistance(netlist_text, rscale):
    """R_L of the dac cell, the resistor from vdd to vc, scaled."""
    body = re.search(r"^\.subckt\s+dac\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise ValueError("no dac cell in the netlist")
    match = re.search(r"^R\w*\s+vdd\s+vc\s+\{?\s*([\d.]+)\s*(k|meg)?\s*\*\s*rscale\s*\}?", body.group(0), re.M | re.I)
    if not match:
        raise ValueError("no load resistor from vdd to vc in the dac cell")
    scale = {"k": 1e3, "meg": 1e6, None: 1.0}[match.group(2) and match.group(2).lower()]
    return float(match.group(1)) * scale * rscale


def seeded_netlist(text, cells, seed, sigma, per_fin=("dac",)):
    """Copy of a netlist with delvtrand drawn at sigma on every device of cells.

    In the cells of per_fin each fin draws sigma, so a device of n fins takes
    sigma/sqrt(n), as the dac's weighted bits stand for 2^k units apart.
    """
    rng = np.random.default_rng(seed)
    joined = re.sub(r"\n\+", " ", text)
    out = []
    current = None
    seen = set()
    count = 0
    for line in joined.splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            current = line.split()[1].lower()
            if current in cells:
                seen.add(current)
        elif head.startswith(".ends"):
            current = None
        elif current in cells and head[:1] in ("n", "m") and "delvtrand" not in line.lower():
            spread = sigma
            if current in per_fin:
                fins = re.findall(r"\bnfin\s*=\s*([\d.]+)", line, re.I)
                if len(fins) != 1:
                    raise ValueError(f"{line.split()[0]} has no single nfin")
                spread = sigma / math.sqrt(float(fins[0]))
            line = f"{line} delvtrand={rng.normal(0.0, spread):.6f}"
            count += 1
        out.append(line)
    missing = set(cells) - seen
    if missing:
        raise ValueError(f"cells not in the netlist: {', '.join(sorted(missing))}")
    if count == 0:
        raise ValueError("no device drawn")
    return "\n".join(out) + "\n"


class SlowRing(ValueError):
    """No band reaches the target: the search ran past the fastest band."""


def find_lock_band(measure, first=FIRST_BAND, target=F_LOCK, steps=MAX_BAND_STEPS):
    """Band whose window codes bracket target, searched from first.

    measure(band, codes) returns the frequencies at those codes. The first
    band is measured at both window codes. The search then strides away from
    it by 1, 2 and 4 bands and halves the gap once target lies between a
    band too slow and a band too fast. Since it knows on which side target
    lies, it measures the near end of a band first and takes the other only
    if that end passes target, which saves a ring run a band.
    """
    bottom, top = WINDOW_CODES
    slow, fast = -1, 16
    band = first
    direction = 0
    stride = 1
    for _ in range(steps):
        if direction == 0:
            low, high = measure(band, (bottom, top))
            passed = None
        elif direction > 0:
            (high,) = measure(band, (top,))
            passed = high < target
            if not passed:
                (low,) = measure(band, (bottom,))
        else:
            (low,) = measure(band, (bottom,))
            passed = low > target
            if not passed:
                (high,) = measure(band, (top,))
        if passed:
            too_slow = direction > 0
        else:
            if not low < high:
                raise ValueError(f"band {band} does not rise from code {bottom} to {top}")
            if low <= target <= high:
                return band, low, high
            too_slow = high < target
        if too_slow:
            slow, direction = band, 1
        else:
            fast, direction = band, -1
        if slow == 15:
            raise SlowRing(f"no band reaches {target / 1e9:.2f} GHz at code {top}")
        if fast == 0:
            raise ValueError(f"every band runs above {target / 1e9:.2f} GHz at code {bottom}")
        if fast - slow <= 1:
            break
        if slow >= 0 and fast <= 15:
            band = (slow + fast) // 2
        else:
            band = min(15, max(0, band + direction * stride))
            stride *= 2
    raise ValueError(f"no band brackets {target / 1e9:.2f} GHz between codes {bottom} and {top}")


def lock_code(low, high, target=F_LOCK, codes=WINDOW_CODES):
    return codes[0] + (codes[1] - codes[0]) * (target - low) / (high - low)


def reachable_n(top, fref=FREF, n_range=N_RANGE):
    """Largest divider ratio whose N*fref the ring reaches at top."""
    if not (math.isfinite(top) and top > 0):
        raise ValueError(f"no top frequency ({top})")
    n = min(n_range[1], int(math.floor(top / fref * (1 + 1e-9))))
    if n < n_range[0]:
        raise ValueError(f"the fastest band reaches {top / 1e9:.3f} GHz, below N = {n_range[0]}")
    return n


# decks

def stimulus(name, node, levels):
    """Piecewise source, driven inverted through a kit inverter."""
    points = " ".join(f"{t:.6g} {{{(1 - level)}*vdd}}" for t, level in levels)
    return [f"V{name} {node}i 0 pwl({points})", f"X{name} 0 vdd {node}i {node} INVx1_ASAP7_75t_R"]


def static_level(node, level):
    return [f"V{node} {node}i 0 {{{1 - level}*vdd}}", f"X{node} 0 vdd {node}i {node} INVx1_ASAP7_75t_R"]


def static_bits(prefix, bits, width):
    lines = []
    for k in range(width):
        bit = (bits >> k) & 1
        lines += [f"V{prefix}{k} {prefix}{k}i 0 {{{1 - bit}*vdd}}",
                  f"X{prefix}{k} 0 vdd {prefix}{k}i {prefix}{k} INVx1_ASAP7_75t_R"]
    return lines


def current_deck(header, netlist):
    lines = [
        "pump currents and matching at three gains",
        f".include {header}",
        f".include {netlist}",
        "vsup vdd 0 {vdd}",
        "xbias vdd 0 vbn vbp vref bias",
        "xcp vdd 0 up dn en guard n0 n1 n2 n3 n4 g0 g1 g2 vref vbp vc charge_pump",
        "* vc held at vdd - voff, the source current is the pump's",
        f"vvc vdd vc dc {HOLD_V}",
        ".options itl1=1000 itl2=1000",
        "vup upi 0 {vdd}",
        "vdn dni 0 {vdd}",
        "ven eni 0 0",
        "vguard guardi 0 {vdd}",
    ]
    for node in ("up", "dn", "en", "guard"):
        lines.append(f"xi{node} 0 vdd {node}i {node} INVx1_ASAP7_75t_R")
    for k in range(5):
        lines += [f"vn{k} n{k}i 0 {{vdd}}", f"xin{k} 0 vdd n{k}i n{k} INVx1_ASAP7_75t_R"]
    for k in range(3):
        lines += [f"vg{k} g{k}i 0 {{vdd}}", f"xig{k} 0 vdd g{k}i g{k} INVx1_ASAP7_75t_R"]
    lines += [".control", "op", "let vs = v(vdd)", 'set vsv = "$&vs"']

    def sweep(name, sign):
        return [
            "dc vvc 0.1 0.4 0.15",
            f"let i_{name} = {sign}i(vvc)*1e6",
            f"let tmp = i_{name}[0]", f"echo \"{name}_top = $&tmp\"",
            f"let tmp = i_{name}[1]", f"echo \"{name}_mid = $&tmp\"",
            f"let tmp = i_{name}[2]", f"echo \"{name}_bottom = $&tmp\"",
        ]

    for gain in GAIN_CODES:
        for k in range(3):
            lines.append(f"alter vg{k} dc = {'0' if (gain >> k) & 1 else '$vsv'}")
        for n in (8, 16):
            for k in range(5):
                lines.append(f"alter vn{k} dc = {'0' if (n >> k) & 1 else '$vsv'}")
            lines += ["alter vup dc = 0"] + sweep(f"up_k{gain}_n{n}", "") + ["alter vup dc = $vsv"]
            lines += ["alter vdn dc = 0"] + sweep(f"dn_k{gain}_n{n}", "-") + ["alter vdn dc = $vsv"]
        lines += sweep(f"idle_k{gain}", "")
    lines += [
        "* en low, up and dn both asserted",
        "alter ven dc = $vsv", "alter vup dc = 0", "alter vdn dc = 0",
    ] + sweep("off", "") + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def guard_deck(header, netlist):
    up = [(0, 0), (1e-9, 0), (1.02e-9, 1), (2e-9, 1), (2.02e-9, 0)]
    dn = [(0, 0), (6e-9, 0), (6.02e-9, 1), (7e-9, 1), (7.02e-9, 0)]
    lines = [
        "pump pulse guard at n = 16",
        f".include {header}",
        f".include {netlist}",
        "vsup vdd 0 {vdd}",
        "xbias vdd 0 vbn vbp vref bias",
        "xcp vdd 0 up dn en guard n0 n1 n2 n3 n4 g0 g1 g2 vref vbp vc charge_pump",
        f"vvc vdd vc dc {HOLD_V}",
        ".options itl1=1000 itl2=1000",
    ]
    lines += stimulus("up", "up", up) + stimulus("dn", "dn", dn)
    lines += static_level("en", 1) + static_level("guard", 1)
    lines += static_bits("n", N_LOCK, 5) + static_bits("g", NOMINAL_GAIN, 3)
    lines += [
        ".tran 1p 9n 0 2p",
        ".control", "run",
        "wrdata guard.txt v(up) v(dn) i(vvc)",
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


# the pfd's nodes with ref, fb, up and dn low and the reset released
PFD_RESET_STATE = {
    "upa": 1, "uparm": 1, "upb": 1, "upe": 0,
    "dna": 1, "dnarm": 1, "dnb": 1, "dne": 0,
    "rsb": 1, "rsn": 0, "rd1": 0, "rd2": 1, "rst": 0,
}
HELD_OUTPUTS = {"xup_low": "up", "xdn_low": "dn"}
OP_TABLE = "OPTABLE"


def operating_point_deck(lines):
    """The deck's circuit with up and dn held low in place of the pfd, for its operating point.

    The table's name is filled in when the deck is run.
    """
    lines = lines + ["* up and dn held low where the pfd will be"] + [
        f"{name} 0 vdd vdd {node} INVx1_ASAP7_75t_R" for name, node in HELD_OUTPUTS.items()
    ] + [".nodeset v(vbn)=0.35 v(xbias.nb)=0.35", ".control", "op", f"print all > {OP_TABLE}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_operating_point(text):
    """Node voltages from ngspice's 'print all' after op, the held outputs' own nodes left out."""
    voltages = {}
    for line in text.splitlines():
        if not line.strip() or set(line.strip()) <= set("-"):
            continue
        fields = line.split("=")
        if len(fields) != 2:
            raise ValueError(f"unparsed operating point line: {line.strip()}")
        node = fields[0].strip().lower()
        value = float(fields[1])
        if not math.isfinite(value):
            raise ValueError(f"{node} is not finite at the operating point")
        if "#" in node or node.startswith(tuple(f"{name}." for name in HELD_OUTPUTS)):
            continue
        voltages[node] = value
    for node in ("vdd", "vc", "vbn", "vref", "up", "dn"):
        if node not in voltages:
            raise ValueError(f"the operating point lacks {node}")
    return voltages


def initial_conditions(voltages):
    """.ic lines for every node of the operating point and the pfd's reset state.

    The transient's own operating point then solves only the devices' inner
    nodes, which .ic cannot reach. Under uic those started at zero and their
    charge kicked vc by 6 mV at the first step.
    """
    vdd = voltages["vdd"]
    values = dict(voltages)
    for node, level in PFD_RESET_STATE.items():
        values[f"xpfd.{node}"] = level * vdd
    return [f".ic v({node})={value:.6e}" for node, value in sorted(values.items())]


def clock_points(start, cycles, stop_from=None, stop_cycles=0):
    """ref-like clock as (time, level) pairs, rising at start + i*TREF, 20 ps edges,
    held low for stop_cycles periods from period stop_from."""
    points = [(0.0, 0)]
    for i in range(cycles):
        if stop_from is not None and stop_from <= i < stop_from + stop_cycles:
            continue
        rise = start + i * TREF
        points += [(rise, 0), (rise + 20e-12, 1), (rise + TREF / 2, 1), (rise + TREF / 2 + 20e-12, 0)]
    return points


def static_charge_deck(header, netlist, cycles, drop, n, start=None):
    lines = [
        "pump static charge at zero phase error",
        f".include {header}",
        f".include {netlist}",
        "vsup vdd 0 {vdd}",
        "xbias vdd 0 vbn vbp vref bias",
        "xcp vdd 0 up dn en guard n0 n1 n2 n3 n4 g0 g1 g2 vref vbp vc charge_pump",
        f"vvc vdd vc dc {drop:.6f}",
        ".options itl1=1000 itl2=1000 method=trap",
        "Cwref ref 0 {cwire*cscale}",
        "Cwfb fb 0 {cwire*cscale}",
    ]
    clock = clock_points(1e-9, cycles)
    lines += stimulus("ref", "ref", clock) + stimulus("fb", "fb", clock)
    lines += static_level("en", 1) + static_level("guard", 1)
    lines += static_bits("n", n, 5) + static_bits("g", NOMINAL_GAIN, 3)
    if start is None:
        return operating_point_deck(lines)
    lines += ["xpfd vdd 0 ref fb up dn pfd"] + initial_conditions(start)
    lines += [f".tran 1p {1e-9 + cycles * TREF:.6g} 0 {MAX_STEP:.6g}",
              ".control", "run", "wrdata static.txt i(vvc) v(up) v(dn)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_load_deck(header, netlist, band, vc):
    fast, trim = band // 8, band % 8
    lines = [
        "ring load on vc",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'vco.sp'}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Xbias vdd vss vbn vbp vref bias",
        "Xvco vdd vss vc vbn fast slow trim0 trim1 trim2 outp outn vco",
        "Xbuf vdd vss outp outn out vco_buffer",
        f"Vvc vc 0 dc {vc:.6f} ac 1",
        f"Vfast fastd 0 {{{fast}*vdd}}", "Rfast fastd fast {1k*rscale}",
        f"Vslow slowd 0 {{{1 - fast}*vdd}}", "Rslow slowd slow {1k*rscale}",
    ]
    for k in range(3):
        lines += [f"Vtrim{k} trim{k}d 0 {{{(trim >> k) & 1}*vdd}}", f"Rtrim{k} trim{k}d trim{k} {{1k*rscale}}"]
    lines += [
        "Cload out vss {1f*cscale}",
        ".nodeset v(vbn)=0.35 v(xbias.nb)=0.35",
        ".option rshunt=1e10",
        ".control",
        f"ac lin 1 {FREF} {FREF}",
        "let y = -i(Vvc)",
        f"let c = imag(y)/(2*pi*{FREF})",
        "let g = real(y)",
        "echo \"ring_c = $&c\"",
        "echo \"ring_g = $&g\"",
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def dac_deck(header, netlist, code):
    lines = [
        f"dac alone at code {code}",
        f".include {header}",
        f".include {netlist}",
        "vsup vdd 0 {vdd}",
        "xbias vdd 0 vbn vbp vref bias",
        "xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 vref vc dac",
    ] + static_bits("d", code, 7) + [
        ".nodeset v(vbn)=0.35 v(xbias.nb)=0.35",
        ".control", "op", "let v = v(vc)", "echo \"vc_static = $&v\"", "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_conductance(vc_static, vc_ring, r_load):
    """Mean conductance of the running ring on vc, from the drop it causes
    below the dac's own operating point, taking r_load as the node's source
    resistance. Negative when the ring lifts vc."""
    if not (r_load > 0 and vc_ring > 0):
        raise ValueError("ring conductance needs a load and a positive vc")
    return (vc_static - vc_ring) / (r_load * vc_ring)


def spur_deck(header, netlist, code, n, ring_c, ring_g, stop_reference, start=None, data="spur.txt"):
    cycles = SETTLE_CYCLES + SPUR_CYCLES + (STOP_CYCLES + AFTER_CYCLES if stop_reference else 0)
    stop_from = SETTLE_CYCLES + SPUR_CYCLES if stop_reference else None
    lines = [
        "pump, pfd and dac at lock with a toggling dac lsb",
        f".include {header}",
        f".include {netlist}",
        "vsup vdd 0 {vdd}",
        "xbias vdd 0 vbn vbp vref bias",
        "xcp vdd 0 up dn en guard n0 n1 n2 n3 n4 g0 g1 g2 vref vbp vc charge_pump",
        "xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 vref vc dac",
        "* the ring's control gates, measured at this corner and band",
        f"Cring vc 0 {ring_c:.6g}",
        f"Rring vc {'0' if ring_g > 0 else 'vdd'} {1 / max(abs(ring_g), 1e-12):.6g}",
        ".options itl1=1000 itl2=1000 method=trap",
        "Cwref ref 0 {cwire*cscale}",
        "Cwfb fb 0 {cwire*cscale}",
    ]
    start_time = 1e-9
    lines += stimulus("ref", "ref", clock_points(start_time, cycles, stop_from, STOP_CYCLES))
    lines += stimulus("fb", "fb", clock_points(start_time, cycles))
    lines += static_level("en", 1) + static_level("guard", 1)
    lines += static_bits("n", n, 5) + static_bits("g", NOMINAL_GAIN, 3)

    # the lsb pattern steps one clock-to-output after each reference edge and
    # holds while the reference is stopped
    codes = []
    for i in range(cycles):
        if stop_from is not None and stop_from <= i < stop_from + STOP_CYCLES:
            codes.append(None)
            continue
        codes.append(code + (i % 2))
    for k in range(7):
        points = [(0.0, (code >> k) & 1)]
        for i, value in enumerate(codes):
            if value is None:
                continue
            bit = (value >> k) & 1
            if bit != points[-1][1]:
                edge = start_time + i * TREF + DAC_DELAY
                points += [(edge, points[-1][1]), (edge + 20e-12, bit)]
        points.append((start_time + cycles * TREF, points[-1][1]))
        lines += stimulus(f"d{k}", f"d{k}", points)
    if start is None:
        return operating_point_deck(lines)
    stop = start_time + cycles * TREF
    lines += ["xpfd vdd 0 ref fb up dn pfd"] + initial_conditions(start)
    lines += [f".tran 1p {stop:.6g} 0 {MAX_STEP:.6g}",
              ".control", "run", f"wrdata {data} v(vc) v(up) v(dn)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(workdir, name, text):
    (workdir / f"{name}.sp").write_text(text)
    with open(workdir / f"{name}.log", "w") as out, slots.slot():
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=out, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU time, since other runs share the process
        _, status, usage = os.wait4(process.pid, 0)
        code = process.returncode = os.waitstatus_to_exitcode(status)
    log(f"pump: {name} took {(usage.ru_utime + usage.ru_stime):.1f} CPU s")
    output = (workdir / f"{name}.log").read_text()
    if code != 0:
        raise RuntimeError(f"{name}: ngspice exit {code}")
    return output


def failed_solution(output):
    """The first line of a log that says the solution failed, or None."""
    match = re.search(r"^.*(timestep too small|no convergence|iteration limit|aborted).*$",
                      output, re.IGNORECASE | re.MULTILINE)
    return match.group(0).strip() if match else None


def run_transient(workdir, name, text, data, stop):
    path = workdir / data
    if path.exists():
        path.unlink()
    failure = failed_solution(run_deck(workdir, name, text))
    if failure:
        raise RuntimeError(f"{name}: {failure}")
    t, values = read_wrdata(path, repeated_times=True)
    if t[-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"{name}: stopped at {t[-1]:.4g} s before {stop:.4g} s")
    return t, values


def start_state(workdir, name, text):
    path = workdir / f"{name}_op.txt"
    if path.exists():
        path.unlink()
    run_deck(workdir, f"{name}_op", text.replace(OP_TABLE, path.name))
    if not path.is_file():
        raise RuntimeError(f"{name}_op: no operating point written")
    return read_operating_point(path.read_text())


# parts of the bench

def currents(workdir, header, netlist, r_load):
    names = []
    for gain in GAIN_CODES:
        for n in (8, 16):
            for side in ("up", "dn"):
                names += [f"{side}_k{gain}_n{n}_{where}" for where in ("top", "mid", "bottom")]
        names += [f"idle_k{gain}_{where}" for where in ("top", "mid", "bottom")]
    names += [f"off_{where}" for where in ("top", "mid", "bottom")]
    values = parse_figures(run_deck(workdir, "currents", current_deck(header, netlist)), names)

    figures = {}
    for gain in GAIN_CODES:
        suffix = "" if gain == NOMINAL_GAIN else f"_k{gain}"
        figures[f"iu_rl_mv_k{gain}"] = values[f"up_k{gain}_n16_mid"] / 16 * 1e-6 * r_load * 1e3
        for n in (8, 16):
            for where in ("top", "bottom"):
                up = values[f"up_k{gain}_n{n}_{where}"]
                dn = values[f"dn_k{gain}_n{n}_{where}"]
                if not up > 0:
                    raise ValueError(f"no up current at k = {gain}, n = {n}, {where}")
                if gain == NOMINAL_GAIN:
                    figures[f"i_up_ua_n{n}_{where}"] = up
                    figures[f"i_dn_ua_n{n}_{where}"] = dn
                figures[f"mismatch_pct_n{n}_{where}{suffix}"] = 100 * (dn - up) / up
        figures[f"i_idle_na_top{suffix}"] = values[f"idle_k{gain}_top"] * 1e3
    figures["i_off_na_top"] = abs(values["off_top"]) * 1e3
    figures["i_off_na_bottom"] = abs(values["off_bottom"]) * 1e3
    figures["gain_ratio_k0"] = 7 * values["up_k0_n16_mid"] / values["up_k4_n16_mid"]
    figures["gain_ratio_k7"] = 7 * values["up_k7_n16_mid"] / values["up_k4_n16_mid"]
    return figures


def guard(workdir, header, netlist, vdd):
    t, values = run_transient(workdir, "guard", guard_deck(header, netlist), "guard.txt", 9e-9)
    up, dn, icp = values.T
    cut_up = pulse_cutoff(t, up, icp, vdd / 2, 0.5e-9, 1.95e-9)
    cut_dn = pulse_cutoff(t, dn, -icp, vdd / 2, 5.5e-9, 6.95e-9)
    return {
        "guard_cutoff_up_ps": cut_up * 1e12,
        "guard_cutoff_dn_ps": cut_dn * 1e12,
        "guard_cutoff_ps": max(cut_up, cut_dn) * 1e12,
    }


def static_charge(workdir, header, netlist, drop, n):
    cycles = SETTLE_CYCLES + 2
    stop = 1e-9 + cycles * TREF
    start = start_state(workdir, "static", static_charge_deck(header, netlist, cycles, drop, n))
    text = static_charge_deck(header, netlist, cycles, drop, n, start)
    t, values = run_transient(workdir, "static", text, "static.txt", stop)
    sink = net_charge(t, values[:, 0], stop - 2 * TREF - 0.5e-9, stop - 0.5e-9) / 2
    return {"static_sink_charge_fc": sink * 1e15, "static_charge_fc": abs(sink) * 1e15}


def ring_window(target):
    """Start and stop of a ring run's counting window, in periods of target."""
    period = 1 / target
    return RING_SETTLE_PERIODS * period, (RING_SETTLE_PERIODS + RING_WINDOW_PERIODS) * period


def with_stop(text, stop):
    """The deck with its transient's stop time replaced, run to that time.

    The ring bench's deck ends at its own window's last edge, so its autostop
    and that measure are taken out.
    """
    changed, count = re.subn(r"^(\.tran \S+) \S+( 0 \S+)$", rf"\g<1> {stop:.6g}\g<2>", text, flags=re.M)
    if count != 1:
        raise ValueError(f"{count} .tran lines in the deck, need one")
    changed = re.sub(r"^(\.options? .*?) autostop\b", r"\1", changed, flags=re.M)
    changed = re.sub(r"^\* the run ends at the window's last edge\n", "", changed, flags=re.M)
    changed = re.sub(r"^\.meas tran last_edge .*\n", "", changed, flags=re.M)
    return changed


def ring_frequencies(workdir, header, netlist, vdd, jobs, target):
    """Frequency and mean vc of the ring bench's deck at each (band, code), each run once."""
    kit_inverter = "INVx1_ASAP7_75t_R" in Path(netlist).read_text()
    texts = (header, netlist, str(ROOT / "spice" / "vco.sp"), kit_inverter)
    start, stop = ring_window(target)

    # the ring bench's shared operating point, since at ff_cold a run's own op
    # finds none with the gate's closed report on its latch node
    workdir = Path(workdir)
    starts = ring.shared_starts.setdefault((str(workdir.resolve()), str(header), str(netlist)), {})
    keys = sorted({(ring.reference_band(band), code) for band, code in jobs} - set(starts))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        starts.update(zip(keys, pool.map(lambda key: ring.operating_point(workdir, *key, texts), keys)))

    def one(job):
        band, code = job
        name = ring.run_name(band, code)
        text = with_stop(ring.deck(band, code, *texts, start=starts[ring.reference_band(band), code]), stop)
        t, values = run_transient(workdir, name, text, f"{name}.txt", stop)
        # the deck writes out, two stage phases, vc, the tail and the ring's current
        try:
            return {"f_hz": ring.window_frequency(t, values[:, 0], vdd / 2, start, stop),
                    "vc_v": ring.window_mean(t, values[:, 3], start, stop)}
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from error

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


def search_lock_point(measure, lock_at=lambda n: None):
    """Lock band, its window frequencies and N.

    The lock point is N_LOCK*fref. When no band reaches it, it is the largest
    N*fref that band 15 reaches at its top window code, and the log says so.
    lock_at(n) is called before the search at each N.
    """
    n = N_LOCK
    lock_at(n)
    try:
        band, low, high = find_lock_band(measure, target=n * FREF)
    except SlowRing:
        (top,) = measure(15, (WINDOW_CODES[1],))
        n = reachable_n(top)
        log(f"pump: no band reaches {F_LOCK / 1e9:.2f} GHz (band 15 runs {top / 1e9:.3f} GHz at code "
            f"{WINDOW_CODES[1]}), so the static charge, spur and stopped-reference figures below are "
            f"at N = {n}, {n * FREF / 1e9:.2f} GHz, and not at {F_LOCK / 1e9:.2f} GHz")
        lock_at(n)
        band, low, high = find_lock_band(measure, 15, n * FREF)
    return band, low, high, n


def lock_band(workdir, header, netlist, vdd):
    """Band, code, Kvco, vc and vc's slope a code at the lock point, and N."""
    measured = {}
    n = N_LOCK

    def measure_codes(band, codes):
        jobs = [(band, code) for code in codes if (band, code) not in measured]
        if jobs:
            measured.update(ring_frequencies(workdir, header, netlist, vdd, jobs, n * FREF))
        frequencies = tuple(measured[band, code]["f_hz"] for code in codes)
        log(f"pump: band {band} " + ", ".join(f"{f / 1e9:.4f}" for f in frequencies) + f" GHz at codes {codes}")
        return frequencies

    def lock_at(ratio):
        nonlocal n
        n = ratio

    band, low, high, n = search_lock_point(measure_codes, lock_at)
    target = n * FREF
    code = lock_code(low, high, target)
    below = max(0, int(math.floor(code)) - KVCO_STEP // 2)
    above = min(127, below + KVCO_STEP)
    measure_codes(band, (below, above))
    f_below, f_above = measured[band, below]["f_hz"], measured[band, above]["f_hz"]
    vc_below, vc_above = measured[band, below]["vc_v"], measured[band, above]["vc_v"]
    if not (f_above > f_below and vc_above < vc_below):
        raise ValueError(f"band {band}: codes {below} and {above} do not step frequency up and vc down")
    kvco = (f_above - f_below) / (vc_below - vc_above)
    share = (target - f_below) / (f_above - f_below)
    code = below + (above - below) * share
    vc_lock = vc_below + (vc_above - vc_below) * share
    log(f"pump: {len(measured)} ring runs")
    return band, code, kvco, vc_lock, (vc_above - vc_below) / (above - below), n


def ring_load(workdir, header, netlist, band, vc):
    values = parse_figures(run_deck(workdir, "ring_load", ring_load_deck(header, netlist, band, vc)), ["ring_c", "ring_g"])
    if not values["ring_c"] > 0:
        raise ValueError("the ring's vc load is not capacitive")
    return values["ring_c"], values["ring_g"]


def spur_run(workdir, header, netlist, name, code, n, load, stop_reference):
    cycles = SETTLE_CYCLES + SPUR_CYCLES + (STOP_CYCLES + AFTER_CYCLES if stop_reference else 0)
    stop = 1e-9 + cycles * TREF
    start = start_state(workdir, name, spur_deck(header, netlist, code, n, *load, stop_reference))
    text = spur_deck(header, netlist, code, n, *load, stop_reference, start, f"{name}.txt")
    t, values = run_transient(workdir, name, text, f"{name}.txt", stop)
    return t, values[:, 0]


def main(match_only=False):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rscale = float(os.environ["SIGNOFF_RSCALE"])
    sigma = float(os.environ["SIGNOFF_SIGMA_VT"])
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    netlist_text = Path(netlist).read_text()
    if "INVx1_ASAP7_75t_R" not in netlist_text:
        raise ValueError("the netlist holds no kit inverter for the bench's drivers")
    r_load = load_resistance(netlist_text, rscale)

    figures = {}
    if match_only:
        try:
            figures.update(currents(workdir, header, netlist, r_load))
        finally:
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
        return

    # figures measured before a failure are still printed, and the bench still fails
    try:
        figures.update(guard(workdir, header, netlist, vdd))
        band, code, kvco, vc_ring, slope, n = lock_band(workdir, header, netlist, vdd)
        dac_code = int(math.floor(code))
        statics = [parse_figures(run_deck(workdir, f"dac_{value}", dac_deck(header, netlist, value)), ["vc_static"])["vc_static"]
                   for value in (dac_code, dac_code + 1)]
        vc_lock = vc_ring + slope * (dac_code + 0.5 - code)
        ring_c, ring_g = ring_load(workdir, header, netlist, band, vc_lock)
        ring_dc = ring_conductance(float(np.mean(statics)), vc_lock, r_load)

        # vc held at the lock point, so the loop can start from the closed-loop code
        figures.update(static_charge(workdir, header, netlist, vdd - vc_lock, n))
        load = (ring_c, ring_g + ring_dc)
        log(f"pump: lock band {band}, code {code:.2f}, Kvco {kvco / 1e9:.3f} GHz/V, vc {vc_lock:.4f} V "
            f"({np.mean(statics):.4f} V without the ring), ring load {ring_c * 1e15:.2f} fF and {load[1] * 1e6:.3f} uS")
        figures.update({"lock_n": n, "lock_band": band, "lock_code": code, "kvco_hz_per_v": kvco, "vc_lock_v": vc_lock,
                        "ring_load_ff": ring_c * 1e15, "ring_load_us": load[1] * 1e6})

        spur_start = 1e-9 + SETTLE_CYCLES * TREF

        def seeded(seed):
            path = workdir / f"seed{seed}.spice"
            path.write_text(seeded_netlist(netlist_text, SEEDED_CELLS, seed, sigma))
            t, vc = spur_run(workdir, header, str(path), f"spur_seed{seed}", dac_code, n, load, False)
            return spur_dbc(kvco, tone_amplitude(t, vc, FREF, spur_start, SPUR_CYCLES))

        def stopped():
            t, vc = spur_run(workdir, header, netlist, "stopped", dac_code, n, load, True)
            stop_start = spur_start + SPUR_CYCLES * TREF
            inside = (t >= spur_start) & (t <= stop_start)
            locked = float(np.mean(vc[inside]))
            excursion = largest_excursion(t, vc, locked, stop_start, stop_start + (STOP_CYCLES + AFTER_CYCLES) * TREF)
            return excursion, spur_dbc(kvco, tone_amplitude(t, vc, FREF, spur_start, SPUR_CYCLES))

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            nominal = pool.submit(stopped)
            spurs = list(pool.map(seeded, SEEDS))
            excursion, spur_nominal = nominal.result()
        for seed, value in zip(SEEDS, spurs):
            figures[f"spur_dbc_seed{seed}"] = value
        figures["spur_dbc_nominal"] = spur_nominal
        figures["spur_dbc"] = worst(spurs)
        figures["stopped_ref_excursion_mv"] = excursion * 1e3
        figures["stopped_ref_error_pct"] = frequency_error_pct(kvco, excursion, n * FREF)
    finally:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main(match_only=sys.argv[1:] == ["match"])
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        log(f"pump: {error}")
        sys.exit(1)
