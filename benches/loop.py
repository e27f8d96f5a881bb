"""Loop bench in the specification's two-run form, or the whole transistor loop.

The two-run form finds the lock band and code from the ring's curve and one
short run of the analog top, runs the settling run with the oscillator and
divider behavioural (fitted here at the corner) and the other blocks on
transistors, and then a pair of short runs of the whole top on transistors,
started in lock with the feedback 40 ps early and 40 ps late. LOOP_FORM=whole
runs the whole transistor loop instead.
"""

import dataclasses
import importlib.util
import math
import os
import pathlib
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farin import measure, runs, slots  # noqa: E402
from model import edge_loop  # noqa: E402

# the ring bench by path, since benches/ also holds a module named model
_spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
ring = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ring)

FREF = 250e6
PERIOD = 1 / FREF
N_DIV = 16
F_TARGET = N_DIV * FREF
FRACTION_BITS = 12
PUMP_GAIN = 4
LOCK_CYCLES = 32
# three workers, so both pair runs go beside the settling runs; the machine's
# simulator slots (farin/slots.py) bound the runs of all benches together
WORKERS = int(os.environ.get("LOOP_WORKERS", "3"))

# CI's 120 minutes on eight cores hold the closed loop at tt alone, so at the
# other corners it runs only when LOOP_ALL_CORNERS=1 (make loop CORNER=...)
CI_CORNERS = ("tt",)

# whole transistor loop
KI = 8
PHASE_START = 100e-12
CODE_OFFSET = -0.5
T_ENABLE = 12e-9
T_RUN = 300e-9
# one maximum step for every run of the top, since the step alone moved the
# ring by 0.46 LSB between the lock code run and the pair
STEP = 2e-12
# the settling run's oscillator and divider are behavioural, so its step can
# be twice the top's: at 4 ps lock_phase at tt was 14.49 ps against 15.25 at 2 ps (run X)
SETTLE_STEP = 4e-12
T_CODE = 16e-9
SEARCH_CODE = 64
BAND_TRIES = 6
PAIR_TRIES = 4

# settling run
SETTLE_ENABLE = 40e-9
# frequency step at the enable, LSB; the gear settles only from within about
# half an LSB of the closed-loop code, and the plan allows 0.2
SETTLE_CODE_STEP = -0.15
STEP_LIMIT = 0.2
SETTLE_BAND = 15e-12
SETTLE_WITHIN = 150e-9
LIMIT_CYCLE = 10e-12
GEARS = range(4, 11)
FIT_CODES = (-3, 0, 1, 4)
EDGE_GAIN = 35.0
REFERENCE_LAG = 15e-12
# the trials run side by side about the start code, then once more about
# the code that their line gives if that lies outside them
TRIAL_OFFSETS = (-0.5, 0.0, 0.5)
TRIAL_ROUNDS = 2
# one period's mean vc moved 0.13 LSB with the sigma-delta's pattern at one code
HOLD_PERIODS = 4
FEEDBACK_INVERTER = 10e-12

# transistor pair
PAIR_SKEW = 40e-12
MIN_CYCLES = 10
# room for the drift of the held code and the skew after the last judged edge
PAIR_MARGIN = 0.5e-9
TRACKING_KI = 12
# a band table count is the ring's frequency in 10 MHz, and the slope that
# gives the pump gain above at the logic's default gain target of 64
TABLE_UNIT_HZ = 10e6
GAIN_TARGET = 64
# the logic's pump_en passes d_cosim, a bridge and two inverters, about 40 ps
# more than the enable's one inverter, so its run edge is that much earlier
LOGIC_LEAD = 40e-12
START_KICK = 1e-9
# the bridges carry the preset from about 50 ps, 20 ps after the reset's release
BRIDGE_MASK = 100e-12
FLOP_THRESHOLD = 5e-12
PUMP_SKEWS = (0.0, PAIR_SKEW, -PAIR_SKEW)
PUMP_CYCLES = 10
PUMP_SETTLE = 7

# dac carries: the code steps up over three carries and back, 64 ns a code,
# over seven of vc's time constants, and each level is read over its last ns
CARRY_STEPS = (-1, 0, 1, 2, 1, 0, -1)
CARRY_DWELL = 64e-9
CARRY_SETTLED = 1e-9
CARRY_STEP = 20e-12

TOP_PORTS = {
    "vdd", "vss", "ref", "fast", "slow", "trim0", "trim1", "trim2", "n0", "n1", "n2", "n3", "n4",
    "g0", "g1", "g2", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "pump_en", "guard", "gate_en",
    "q", "fb", "tap_clk", "pfd_dn", "gate_closed", "clk_out", "vc",
}
# outputs of the blocks that the settling and pump runs leave out, each on 1 MOhm
DROPPED_OUTPUTS = ("tap_clk", "gate_closed", "clk_out")
# the port buffers of the top, in step with their sources, which start at 0 V
PFD_BUFFER_START = {"xpll.dnb": 1, "pfd_dn": 0}
BLOCK_BUFFER_START = {"xpll.xdivider.tapb": 1, "tap_clk": 0, "xpll.xgate.closedb": 1, "gate_closed": 0}
BEHAVIOURAL = ("vco", "vco_buffer", "divider", "clock_gate", "driver")


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    osdi = pathlib.Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"no BSIM-CMG model at {osdi}")
    return {
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "osdi": osdi,
    }


# netlist text

def logical_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    """(ports, body lines) of subcircuit name in text."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1] == name:
            for end, inner in enumerate(lines[index + 1:], start=index + 1):
                if inner.split()[0].lower() == ".ends":
                    return fields[2:], lines[index + 1:end]
            raise BenchError(f"subcircuit {name} has no .ends")
    raise BenchError(f"no subcircuit {name}")


def top_ports():
    ports, _ = subckt((ROOT / "spice/farin_analog.sp").read_text(), "farin_analog")
    unknown = [port for port in ports if port not in TOP_PORTS]
    if unknown:
        raise BenchError("farin_analog has ports the bench does not drive: " + ", ".join(unknown))
    return ports


def instance_line(name, ports, cell, extra=()):
    """Instance of cell whose ports take the bench's nets of the same name, vss on ground."""
    nets = ["0" if port == "vss" else port for port in ports] + list(extra)
    return f"{name} " + " ".join(nets) + f" {cell}"


def probed_top(name, ports, drop=()):
    """farin_analog as subcircuit name, with the pump's vc pin brought out on port pump_out.

    Instances of the cells in drop are left out. The bench puts a 0 V source
    between pump_out and vc to read the pump's current.
    """
    _, body = subckt((ROOT / "spice/farin_analog.sp").read_text(), "farin_analog")
    pump_ports, _ = subckt((ROOT / "spice/charge_pump.sp").read_text(), "charge_pump")
    out_pin = pump_ports.index("vc")
    lines = [f".subckt {name} " + " ".join(ports) + " pump_out"]
    pumps = 0
    for line in body:
        fields = line.split()
        cell = fields[-1]
        if cell in drop:
            continue
        if cell == "charge_pump":
            if len(fields) != len(pump_ports) + 2:
                raise BenchError("the pump instance does not match its subcircuit's ports")
            fields[1 + out_pin] = "pump_out"
            pumps += 1
        lines.append(" ".join(fields))
    if pumps != 1:
        raise BenchError(f"farin_analog holds {pumps} pump instances")
    lines.append(f".ends {name}")
    return lines


# bit maps

def band_bits(band):
    fast = 1 if band >= 8 else 0
    trim = band - 8 * fast
    return {"fast": fast, "slow": 1 - fast, "trim0": trim & 1,
            "trim1": (trim >> 1) & 1, "trim2": (trim >> 2) & 1}


def divider_bits(n):
    return {f"n{bit}": (n >> bit) & 1 for bit in range(5)}


def gain_bits(gain):
    return {f"g{bit}": (gain >> bit) & 1 for bit in range(3)}


def code_bits(code):
    if not 0 <= code <= 127:
        raise BenchError(f"DAC code {code} is outside 0 to 127")
    return {f"d{bit}": (code >> bit) & 1 for bit in range(7)}


def msb_first(prefix, width):
    # d_cosim lists a vector's bits from the most significant down
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))


def tie(name, level):
    # a register bit through 1 kOhm, as in the ring bench; a tie cell's inner
    # gate node holds by leakage and stopped the ff_cold runs
    return (f"Vtie_{name} {name}_source 0 {{{level}*vdd}}\n"
            f"Rtie_{name} {name}_source {name} {{1k*rscale}}\n"
            + start_at({f"{name}_source": level, name: level}))


def start_at(levels):
    """.ic line for nets whose driven level at time zero is known, as fractions of vdd.

    Under uic a net without .ic starts at 0 V. A supply that starts there
    ramps with the first step and kicks every capacitor hung on it (the
    pump's Cz threw its matching loop off for tens of nanoseconds).
    """
    if not levels or any(level not in (0, 1) for level in levels.values()):
        raise BenchError(f"start levels must be 0 or 1 of vdd: {levels}")
    return ".ic " + " ".join(f"v({net})={{{level}*vdd}}" for net, level in levels.items())


def common_lines(env):
    return [
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice/vco.sp'}",
        f".include {ROOT / 'spice/divider.sp'}",
        f".include {ROOT / 'spice/farin_analog.sp'}",
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vdd}",
        start_at({"vdd": 1, "vddl": 1}),
    ]


def static_ties(band, n, ports=None):
    bits = {**band_bits(band), **divider_bits(n)}
    if ports is None or "g0" in ports:
        bits.update(gain_bits(PUMP_GAIN))
    lines = ["* band, division ratio and pump gain, static"]
    for name, level in bits.items():
        lines.append(tie(name, level))
    return lines


KICKED = {"xpll.xvco.p1": "{vdd}", "xpll.xvco.n1": "0", "xpll.xvco.p3": "0", "xpll.xvco.n3": "{vdd}"}


def ring_kick():
    # asymmetric start so the ring leaves its metastable state
    return [".ic " + " ".join(f"v({node})={value}" for node, value in KICKED.items())]


def run_spice(deck, data=True):
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as handle:
        returncode = runs.run(["ngspice", "-b", str(deck)], deck.parent, handle)
    text = log_path.read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name}: exit {returncode}")
    # ngspice lowers the case of d_cosim's file name and only warns when it cannot open it
    for marker in ("Error", "error:", "Timestep too small", "Unable to open input file", "mismatched XSPICE"):
        if marker in text:
            raise BenchError(f"ngspice reported '{marker}' in {log_path.name}")
    if "singular matrix" in homotopy_cleared(text):
        raise BenchError(f"ngspice reported 'singular matrix' in {log_path.name}")
    return deck.with_suffix(".dat") if data else None


def homotopy_cleared(text):
    """The log without the operating point's gmin or source stepping that ended in a solution.

    A step of gmin stepping can meet a singular matrix at a device's inner
    node (a PFD device's, in the settling run) and still end in a solution,
    which ngspice reports as completed.
    """
    lowered = text.lower()
    for method in ("dynamic gmin stepping", "true gmin stepping", "source stepping"):
        start = lowered.find(f"starting {method}")
        end = lowered.find(f"{method} completed", start)
        if 0 <= start < end:
            text, lowered = text[:start] + text[end:], lowered[:start] + lowered[end:]
    return text


def bias_point(env, band, code, name, ports):
    """Node voltages of the bias, DAC, idle pump and still ring at a static code.

    The dynamic logic of the whole top has no DC solution, so the loop
    decks start with uic from these voltages instead of an operating point.
    The subcircuit keeps the parent's instance and net names.
    """
    deck = env["dir"] / f"{name}.cir"
    table = deck.with_suffix(".txt")
    gain = " g0 g1 g2" if "g0" in ports else ""
    lines = [f"bias point at code {code}"] + common_lines(env)[:3] + [
        ".subckt bias_point vdd vss ref fast slow trim0 trim1 trim2 n0 n1 n2 n3 n4" + gain,
        "+ d0 d1 d2 d3 d4 d5 d6 pump_en guard vc",
        "Xbias vdd vss vbn vbp vref bias",
        "Xvco vdd vss vc vbn fast slow trim0 trim1 trim2 outp outn vco",
        "Xbuffer vdd vss outp outn ring_clk vco_buffer",
        pump_instance(ports),
        "Xdac vdd vss d0 d1 d2 d3 d4 d5 d6 vref vc dac",
        "Xup_low vss vdd vdd up INVx1_ASAP7_75t_R",
        "Xdn_low vss vdd vdd dn INVx1_ASAP7_75t_R",
        ".ends bias_point",
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vdd}",
    ] + static_ties(band, N_DIV, ports)
    for bit, level in code_bits(code).items():
        lines.append(tie(bit, level))
    for net in ("ref", "pump_en", "guard"):
        lines.append(tie(net, 0))
    lines += [
        "Xpll vdd 0 ref fast slow trim0 trim1 trim2 n0 n1 n2 n3 n4" + gain,
        "+ d0 d1 d2 d3 d4 d5 d6 pump_en guard vc bias_point",
        # at ff_cold the operating point at code 96 ended in nan without a
        # shunt, and with 1 TOhm in band 11; 100 pS a node is far below any
        # driven node's conductance and moved vc by 0.02 mV against 100 GOhm
        ".option rshunt=1e10",
        ".control",
        "op",
        f"print all > {table}",
        "quit",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    run_spice(deck, data=False)
    if not table.is_file():
        raise BenchError(f"{deck.name} wrote no operating point")
    voltages = {}
    for line in table.read_text().splitlines():
        fields = line.split("=")
        if len(fields) != 2:
            continue
        node = fields[0].strip()
        if (node == "vc" or node.startswith("xpll.")) and node not in KICKED \
                and not node.startswith(("xpll.xup_low.", "xpll.xdn_low.")):
            voltages[node] = float(fields[1])
    if not {"vc", "xpll.vref", "xpll.vbp", "xpll.vbn", "xpll.xpump.vx"} <= set(voltages):
        raise BenchError(f"{table.name} lacks vc, the bias outputs or the pump's follower")
    return voltages


def pump_instance(ports):
    """The top's pump line, read from farin_analog so its gain pins follow."""
    _, body = subckt((ROOT / "spice/farin_analog.sp").read_text(), "farin_analog")
    lines = [line for line in body if line.split()[-1] == "charge_pump"]
    if len(lines) != 1:
        raise BenchError("farin_analog must hold one pump instance")
    return lines[0]


def initial_lines(voltages, keep=None):
    lines = ["* start from the top's operating point at rest"]
    for node, value in sorted(voltages.items()):
        if keep is None or keep(node):
            lines.append(f".ic v({node})={value:.6e}")
    return lines


def run_lines(signals, step, t_stop, path, uic=False):
    return [
        ".control",
        # ngspice cuts trtol from 7 to 1 in every deck with an XSPICE device,
        # which put the decks with the logic on another time step control
        # than the lock code run and ran them at 3 to 7 times the steps
        "set xtrtol=7",
        "save " + " ".join(signals),
        f"tran {step:.3e} {t_stop:.6e} 0 {step:.3e}" + (" uic" if uic else ""),
        f"wrdata {path.with_suffix('.dat')} " + " ".join(signals),
        "quit",
        ".endc",
        ".end",
    ]


def top_and_run(voltages, signals, step, t_stop, path, ports, probed=False):
    """The analog top with its tile load, its start state and the transient."""
    if probed:
        top = [instance_line("Xpll", ports, "farin_probed", ["pump_out"]),
               "Vpump_meter pump_out vc 0"]
    else:
        top = [instance_line("Xpll", ports, "farin_analog")]
    return top + ["Cload clk_out 0 20f", start_at({**PFD_BUFFER_START, **BLOCK_BUFFER_START})] + ring_kick() \
        + initial_lines(voltages) \
        + run_lines(signals, step, t_stop, path, uic=True)


def dropped_outputs():
    return [f"R{net} {net} 0 1meg" for net in DROPPED_OUTPUTS] + [start_at(PFD_BUFFER_START)]


def read_signals(path, signals, t_stop):
    time_axis, values = measure.read_wrdata(path, repeated_times=True)
    if values.shape[1] != len(signals):
        raise BenchError(f"{path.name} holds {values.shape[1]} vectors, not {len(signals)}")
    if time_axis[-1] < t_stop * 0.9999:
        raise BenchError(f"{path.name} stopped at {time_axis[-1]:.4e} s of {t_stop:.4e} s")
    return {name: values[:, index] for index, name in enumerate(signals)}, time_axis


# lock band and code

def code_deck(env, band, code, path, voltages, ports):
    lines = [f"lock band code {code} band {band}"] + common_lines(env) + static_ties(band, N_DIV, ports)
    lines.append("* static code and idle proportional path")
    for bit, level in code_bits(code).items():
        lines.append(tie(bit, level))
    for name, level in {"pump_en": 0, "guard": 0, "gate_en": 1, "ref": 0}.items():
        lines.append(tie(name, level))
    lines += top_and_run(voltages, ["v(xpll.ring_clk)", "v(vc)"], STEP, T_CODE, path, ports)
    path.write_text("\n".join(lines) + "\n")


def ring_frequency(env, band, code, ports):
    """Frequency and mean vc of the whole top's ring at a static code, pump off."""
    deck = env["dir"] / f"code_b{band}_c{code}.cir"
    voltages = bias_point(env, band, code, f"bias_b{band}_c{code}", ports)
    code_deck(env, band, code, deck, voltages, ports)
    time_axis, values = measure.read_wrdata(run_spice(deck))
    if time_axis[-1] < T_CODE * 0.999:
        raise BenchError(f"{deck.name} stopped at {time_axis[-1]:.3e} s")
    edges = measure.crossings(time_axis, values[:, 0], env["vdd"] / 2, rising=True)
    # the ring's gate load pulls vc a few millivolts below the static bias
    # point within about 8 ns, so the count starts after that
    window = time_axis > T_CODE - 6e-9
    return measure.mean_frequency(edges[edges > T_CODE - 6e-9]), float(np.mean(values[window, 1]))


def measure_codes(env, band, codes, ports):
    with runs.Pool(max_workers=WORKERS) as pool:
        futures = {code: pool.submit(ring_frequency, env, band, code, ports) for code in codes}
        return {code: future.result()[0] for code, future in futures.items()}


def whole_lock_code(env, ports):
    """Lock band and code from lock band runs of the whole top (the whole form)."""
    band = start_band(env)
    for _ in range(BAND_TRIES):
        low, high = measure_codes(env, band, (32, 96), ports).values()
        if low > F_TARGET and band > 0:
            band -= 1
            continue
        if high < F_TARGET and band < 15:
            band += 1
            continue
        break
    else:
        raise BenchError("no band brackets the target frequency")
    if not low <= F_TARGET <= high:
        raise BenchError(f"band {band} spans {low:.4e} to {high:.4e} Hz, not the target")
    points = {32: low, 96: high}
    estimate = 32 + (F_TARGET - low) / (high - low) * 64
    for _ in range(PAIR_TRIES):
        floor_code = min(max(int(math.floor(estimate)), 0), 126)
        below, above = measure_codes(env, band, (floor_code, floor_code + 1), ports).values()
        points.update({floor_code: below, floor_code + 1: above})
        if not below < above:
            raise BenchError(f"codes {floor_code} and {floor_code + 1} are not monotonic")
        estimate = floor_code + (F_TARGET - below) / (above - below)
        if floor_code <= estimate <= floor_code + 1:
            return band, estimate, above - below, points
    raise BenchError(f"the lock code did not settle between adjacent codes near {estimate:.2f}")


def ring_points(env, jobs):
    folder = env["dir"] / "ring"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {env['osdi']}\n")
    try:
        return ring.measure(folder, env["header"], env["netlist"], list(jobs), env["vdd"], max(WORKERS, len(jobs)))
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"ring runs: {error}") from error


def start_band(env):
    """The lowest band whose code 64 runs at N*fref or faster on the ring's curve, by bisection."""
    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        frequency = ring_points(env, [(middle, SEARCH_CODE)])[middle, SEARCH_CODE]["f_hz"]
        log(f"ring band {middle}: {frequency / 1e9:.4f} GHz at code {SEARCH_CODE}")
        if frequency >= F_TARGET:
            high = middle
        else:
            low = middle + 1
    return low


def ring_band(env):
    """The band whose codes 32 and 96 bracket N*fref on the ring's curve."""
    band = start_band(env)
    seen = set()
    for _ in range(BAND_TRIES):
        seen.add(band)
        points = ring_points(env, [(band, 32), (band, 96)])
        low, high = points[band, 32]["f_hz"], points[band, 96]["f_hz"]
        log(f"ring band {band}: {low / 1e9:.4f} GHz at code 32, {high / 1e9:.4f} GHz at code 96")
        step = -1 if low > F_TARGET else 1 if high < F_TARGET else 0
        if step == 0:
            return band, low, high
        if not 0 <= band + step <= 15 or band + step in seen:
            break
        band += step
    # the end of the range the search ran into, for the log
    end_band, end_code = (15, 127) if step > 0 else (0, 0)
    end = ring_points(env, [(end_band, end_code)])[end_band, end_code]["f_hz"]
    log(f"no lock window: band {end_band} runs {end / 1e9:.4f} GHz at code {end_code} against "
        f"N*fref = {F_TARGET / 1e9:.4f} GHz")
    raise BenchError(f"no band's codes 32 to 96 bracket N*fref; band {end_band} at code {end_code} "
                     f"runs {end / 1e9:.4f} GHz")


def bracket_code(codes, frequencies, target):
    """Fractional code where frequency crosses target, between the two nearest codes."""
    codes = list(codes)
    for low, high in zip(codes, codes[1:]):
        f_low, f_high = frequencies[low], frequencies[high]
        if not f_low < f_high:
            raise BenchError(f"codes {low} and {high} are not monotonic")
        if f_low <= target <= f_high:
            return low + (target - f_low) / (f_high - f_low) * (high - low)
    raise BenchError("the measured codes do not bracket the target")


def fit_curve(vc, f_hz):
    """Quadratic f(vc) through the ring's points, about their mean vc."""
    vc, f_hz = np.asarray(vc, dtype=float), np.asarray(f_hz, dtype=float)
    if vc.size < 3 or vc.size != f_hz.size:
        raise BenchError("the fit needs three or more (vc, f) points")
    centre = float(np.mean(vc))
    coefficients = np.polyfit(vc - centre, f_hz, 2)
    residual = f_hz - np.polyval(coefficients, vc - centre)
    return {"centre": centre, "a2": coefficients[0], "a1": coefficients[1], "a0": coefficients[2],
            "residual_hz": float(np.max(np.abs(residual)))}


def curve_value(fit, vc):
    x = vc - fit["centre"]
    return fit["a0"] + fit["a1"] * x + fit["a2"] * x * x


def curve_slope(fit, vc):
    return fit["a1"] + 2 * fit["a2"] * (vc - fit["centre"])


def curve_expression(fit, node="v(vc)"):
    x = f"({node}-{fit['centre']:.9e})"
    return f"{fit['a0']:.9e}+{fit['a1']:.9e}*{x}+{fit['a2']:.9e}*{x}*{x}"


# integral path

def compile_integral(env, preset, ki, name):
    vvp = env["dir"] / f"{name}.vvp"
    command = ["iverilog", "-g2012", f"-Ploop_integral.PRESET={preset}", f"-Ploop_integral.KI={ki}",
               f"-Ploop_integral.N={N_DIV}", "-o", str(vvp),
               str(ROOT / "benches/loop_integral.sv"), str(ROOT / "rtl/integral_path.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + result.stderr.strip())
    return vvp


def table_counts(f_low):
    """Band table counts at codes 32 and 96 for the pair's preset.

    The count at code 32 is the ring's; the one at 96 is set so that the
    logic's gain rule picks PUMP_GAIN, the gain every pump run here uses.
    """
    if not f_low > 0:
        raise BenchError(f"no ring frequency at code 32 ({f_low})")
    low = int(round(f_low / TABLE_UNIT_HZ))
    slope = int(round(GAIN_TARGET * 7 / (3 + PUMP_GAIN)))
    if not 0 < low < low + slope < 2048:
        raise BenchError(f"table counts {low} and {low + slope} do not fit 11 bits")
    return low, low + slope


def compile_logic(env, preset, band, counts, name):
    vvp = env["dir"] / f"{name}.vvp"
    parameters = {"PRESET": preset, "BAND": band, "KI": TRACKING_KI, "N": N_DIV, "GAIN": PUMP_GAIN,
                  "LOW_COUNT": counts[0], "HIGH_COUNT": counts[1]}
    command = ["iverilog", "-g2012", "-s", "loop_logic", "-o", str(vvp)] \
        + [f"-Ploop_logic.{key}={value}" for key, value in parameters.items()] \
        + [str(ROOT / "benches/loop_logic.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + result.stderr.strip())
    return vvp


def reference_lines(ref_delay):
    return [
        "* reference through two kit inverters",
        f"Vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {0.5 / FREF - 20e-12:.6e} {1 / FREF:.6e})",
        "Xref1 0 vddl ref_source ref_bar INVx1_ASAP7_75t_R",
        "Xref2 0 vddl ref_bar ref INVx2_ASAP7_75t_R",
        start_at({"ref_source": 0, "ref_bar": 1, "ref": 0}),
    ]


def masked_bridge(net, level):
    """Bridge output net, held at its preset level until the bridge carries it.

    d_cosim gives its outputs only from the reset's release on, so the net
    takes the preset level from the bench until then, which lets the
    transient's operating point see the preset code and band.
    """
    return (f"Bmask_{net} {net} 0 v={{{level}*vdd}}*(1-u(time-{BRIDGE_MASK:.3e}))"
            f"+v(r_{net})*u(time-{BRIDGE_MASK:.3e})")


def integral_lines(vvp, t_enable, guard, run_net="pump_en", code=0):
    return [
        "* loop enable",
        f"Vrun run_source 0 pulse({{vdd}} 0 {t_enable:.6e} 20p 20p 1 2)",
        f"Xrun1 0 vddl run_source {run_net} INVx1_ASAP7_75t_R",
        start_at({"run_source": 1, run_net: 0, "reset_n": 0}),
        tie("guard", guard),
        "* integral path RTL",
        f"Aclock [ref q {run_net} reset_n] [dclk dq drun dreset_n] bridge_in",
        ".model bridge_in adc_bridge in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=1e-12 fall_delay=1e-12",
        "* power-on reset, whose release also makes d_cosim publish the preset",
        "Vreset reset_n 0 pulse(0 {vdd} 20p 1p 1p 1 2)",
        f"Adut [dclk dq drun dreset_n] [{msb_first('dd', 7)}] integral_rtl",
        f".model integral_rtl d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=10p",
        "Abits [" + " ".join(f"dd{bit}" for bit in range(7)) + "] ["
        + " ".join(f"r_db{bit}" for bit in range(7)) + "] bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p",
    ] + [line for bit, level in enumerate(code_bits(code).values()) for line in (
        masked_bridge(f"db{bit}", level),
        f"Xbit{bit}a 0 vddl db{bit} dn{bit} INVx1_ASAP7_75t_R",
        f"Xbit{bit}b 0 vddl dn{bit} d{bit} INVx2_ASAP7_75t_R",
        start_at({f"db{bit}": level, f"dn{bit}": 1 - level, f"d{bit}": level}))]


# logic's inputs from the top's ports, in loop_logic's port order
LOGIC_INPUTS = ("ref", "fb", "tap_clk", "pfd_dn", "q", "gate_closed", "reset_n", "logic_run")


def logic_pins():
    """Top pins that loop_logic drives, in its output order, vectors from the top bit."""
    return ([f"d{bit}" for bit in reversed(range(7))] + ["fast", "slow"]
            + [f"trim{bit}" for bit in reversed(range(3))] + [f"n{bit}" for bit in reversed(range(5))]
            + [f"g{bit}" for bit in reversed(range(3))] + ["pump_en", "guard", "gate_en"])


def preset_levels(band, code):
    """Levels of the logic's pins in its tracking state, from the reset's release."""
    return {**code_bits(code), **band_bits(band), **divider_bits(N_DIV), **gain_bits(PUMP_GAIN),
            "pump_en": 0, "guard": 1, "gate_en": 1}


def logic_lines(vvp, t_enable, ports, levels):
    pins = logic_pins()
    if set(levels) != set(pins):
        raise BenchError("the preset levels do not name exactly the logic's pins")
    missing = [pin for pin in pins if pin not in ports]
    if missing:
        raise BenchError("the top lacks pins the logic drives: " + ", ".join(missing))
    lines = [
        "* loop enable",
        f"Vrun run_source 0 pulse({{vdd}} 0 {t_enable:.6e} 20p 20p 1 2)",
        "Xrun1 0 vddl run_source logic_run INVx1_ASAP7_75t_R",
        start_at({"run_source": 1, "logic_run": 0, "reset_n": 0}),
        "* power-on reset, whose release also makes d_cosim publish the preset",
        "Vreset reset_n 0 pulse(0 {vdd} 20p 1p 1p 1 2)",
        "* logic's top in its tracking state",
        "Ainputs [" + " ".join(LOGIC_INPUTS) + "] [" + " ".join(f"l_{index}" for index in range(len(LOGIC_INPUTS)))
        + "] bridge_in",
        ".model bridge_in adc_bridge in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=1e-12 fall_delay=1e-12",
        "Alogic [" + " ".join(f"l_{index}" for index in range(len(LOGIC_INPUTS))) + "] ["
        + " ".join(f"l_{pin}" for pin in pins) + "] logic_rtl",
        f".model logic_rtl d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=10p",
        "Aoutputs [" + " ".join(f"l_{pin}" for pin in pins) + "] [" + " ".join(f"r_b_{pin}" for pin in pins)
        + "] bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p",
    ]
    for pin in pins:
        level = levels[pin]
        lines += [
            masked_bridge(f"b_{pin}", level),
            f"Xbuf_{pin}a 0 vddl b_{pin} m_{pin} INVx1_ASAP7_75t_R",
            f"Xbuf_{pin}b 0 vddl m_{pin} {pin} INVx2_ASAP7_75t_R",
            start_at({f"b_{pin}": level, f"m_{pin}": 1 - level, pin: level}),
        ]
    return lines


def logic_deck(env, band, code, vvp, ref_delay, t_stop, path, signals, voltages, ports, probed=False):
    """The top with the logic's top in d_cosim driving every register pin."""
    lines = [f"closed loop band {band} with the logic"] + common_lines(env)
    if probed:
        lines += probed_top("farin_probed", ports)
    lines += reference_lines(ref_delay) + logic_lines(vvp, T_ENABLE - LOGIC_LEAD, ports, preset_levels(band, code))
    lines += top_and_run(voltages, signals, STEP, t_stop, path, ports, probed)
    path.write_text("\n".join(lines) + "\n")


def loop_deck(env, band, code, vvp, ref_delay, t_stop, path, signals, voltages, ports,
              guard=0, probed=False):
    lines = [f"closed loop band {band}"] + common_lines(env) + static_ties(band, N_DIV, ports)
    if probed:
        lines += probed_top("farin_probed", ports)
    lines += reference_lines(ref_delay) + integral_lines(vvp, T_ENABLE, guard, code=code)
    lines.append(tie("gate_en", 1))
    lines += top_and_run(voltages, signals, STEP, t_stop, path, ports, probed)
    path.write_text("\n".join(lines) + "\n")


def first_reference_delay(env, band, code, vvp, voltages, ports, guard, phase, with_logic=False):
    """Source delays that put the first reference edge after the enable
    phase ahead of its feedback edge, and the time of that feedback edge.

    Before the enable the pump is off, so the feedback edges depend on the
    reference phase only through the timing of the sigma-delta's dither,
    a few picoseconds, and one run with any delay serves. With the logic's
    top the run also checks that the logic turns the pump on at the enable.
    """
    trial = 1e-9
    # one feedback edge after the enable is all this run needs
    t_stop = T_ENABLE + 1.25 / FREF
    deck = env["dir"] / "loop_start.cir"
    signals = ["v(ref)", "v(fb)"]
    if with_logic:
        signals.append("v(pump_en)")
        logic_deck(env, band, code, vvp, trial, t_stop, deck, signals, voltages, ports)
    else:
        loop_deck(env, band, code, vvp, trial, t_stop, deck, signals, voltages, ports, guard)
    values, time_axis = read_signals(run_spice(deck), signals, t_stop)
    level = env["vdd"] / 2
    if with_logic:
        log(f"pump_en from the logic rises {pump_enable_delay(time_axis, values['v(pump_en)'], level) * 1e12:.1f} ps "
            "after the loop enable")
    ref_edges = measure.crossings(time_axis, values["v(ref)"], level, rising=True)
    fb_edges = measure.crossings(time_axis, values["v(fb)"], level, rising=True)
    # uic starts the buffer from zero, so skip its power-up edge
    ref_lag = ref_edges[ref_edges > trial / 2][0] - (trial + 10e-12)
    if not 0 < ref_lag < 100e-12:
        raise BenchError(f"reference buffer delay {ref_lag:.3e} s is not plausible")
    edge = after_enable(fb_edges, max(phase))
    return [(edge - value - ref_lag - 10e-12) % PERIOD for value in phase], edge


def pair_stop(first_edge):
    """End of a pair run that judges exactly MIN_CYCLES reference cycles.

    A cycle is judged when the feedback edge after its own lies inside the
    run, so the run ends PAIR_MARGIN after the feedback edge that closes the
    last cycle, and before the next reference edge is half a period old.
    """
    return first_edge + MIN_CYCLES * PERIOD + PAIR_MARGIN


def pump_enable_delay(time_axis, pump_en, level):
    """Time from the loop enable to pump_en's rise, which must come once and within 60 ps.

    The first nanosecond is left out: under uic the pin rose to about 0.42 V
    for 15 ps at tt, as the supplies kicked the top's internal nodes.
    """
    after_start = time_axis >= START_KICK
    rises = measure.crossings(time_axis[after_start], pump_en[after_start], level, rising=True)
    if rises.size != 1 or np.any(pump_en[after_start & (time_axis < T_ENABLE)] > level):
        raise BenchError(f"pump_en rose {rises.size} times or was high before the enable")
    delay = rises[0] - T_ENABLE
    if not 0 < delay < 60e-12:
        raise BenchError(f"pump_en rose {delay * 1e12:.1f} ps after the enable")
    return delay


def after_enable(fb_edges, lead):
    after = fb_edges[fb_edges - lead > T_ENABLE]
    if after.size == 0:
        raise BenchError("the divider gave no feedback edge after the loop enable")
    return after[0]


# block runs for the settling run's fit

def admittance(env, band, code, ports, with_ring):
    """Real and imaginary admittance of vc at 10 MHz, with or without the still ring."""
    name = f"vc_admittance_{'ring' if with_ring else 'bare'}"
    deck = env["dir"] / f"{name}.cir"
    table = deck.with_suffix(".txt")
    gain = " g0 g1 g2" if "g0" in ports else ""
    inner = ["Xbias vdd vss vbn vbp vref bias"]
    if with_ring:
        inner += ["Xvco vdd vss vc vbn fast slow trim0 trim1 trim2 outp outn vco",
                  "Xbuffer vdd vss outp outn ring_clk vco_buffer"]
    inner += [pump_instance(ports), "Xdac vdd vss d0 d1 d2 d3 d4 d5 d6 vref vc dac",
              "Xup_low vss vdd vdd up INVx1_ASAP7_75t_R", "Xdn_low vss vdd vdd dn INVx1_ASAP7_75t_R"]
    lines = [f"vc admittance at code {code}"] + common_lines(env)[:3] + [
        f".subckt vc_load vdd vss fast slow trim0 trim1 trim2 n0 n1 n2 n3 n4{gain} d0 d1 d2 d3 d4 d5 d6 pump_en guard vc",
    ] + inner + [".ends vc_load", "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}"] + static_ties(band, N_DIV, ports)
    for bit, level in code_bits(code).items():
        lines.append(tie(bit, level))
    lines += [tie("pump_en", 0), tie("guard", 0),
              f"Xpll vdd 0 fast slow trim0 trim1 trim2 n0 n1 n2 n3 n4{gain} d0 d1 d2 d3 d4 d5 d6 pump_en guard vc vc_load",
              "Iprobe 0 vc dc 0 ac 1",
              ".option rshunt=1e10",
              ".control", "op", "ac lin 1 10meg 10meg",
              f"print real(1/v(vc)) imag(1/v(vc)) > {table}", "quit", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    run_spice(deck, data=False)
    values = printed_values(table)
    if len(values) != 2:
        raise BenchError(f"{table.name} holds {len(values)} values, not 2")
    return values[0], values[1] / (2 * math.pi * 10e6)


def printed_values(table):
    """Values of a one-point print, written as "name = value" lines."""
    if not table.is_file():
        raise BenchError(f"no table {table.name}")
    values = []
    for line in table.read_text().splitlines():
        fields = line.split("=")
        if len(fields) == 2:
            try:
                values.append(float(fields[1]))
            except ValueError as error:
                raise BenchError(f"{table.name}: unreadable line {line.strip()}") from error
    return values


def divider_delay(env):
    """Delay from the divider's clock edge to its output edge at N, loaded as in the top."""
    deck = env["dir"] / "divider_delay.cir"
    t_stop = 14e-9
    clock_period = 1 / F_TARGET
    lines = ["divider delay"] + common_lines(env) + [tie(name, level) for name, level in divider_bits(N_DIV).items()]
    lines += [
        f"Vclk clk_source 0 pulse(0 {{vdd}} 0.1n 15p 15p {clock_period / 2 - 15e-12:.6e} {clock_period:.6e})",
        "Xclk1 0 vddl clk_source clk_bar INVx1_ASAP7_75t_R",
        "Xclk2 0 vddl clk_bar clk INVx2_ASAP7_75t_R",
        start_at({"clk_source": 0, "clk_bar": 1, "clk": 0}),
        "Xdivider vdd 0 clk n0 n1 n2 n3 n4 fb tap_clk divider",
        "* the top's feedback load, with the reference low",
        tie("ref", 0),
        "Xpfd vdd 0 ref fb up dn pfd",
        "Xbbpd vdd 0 ref fb q bbpd",
    ] + run_lines(["v(clk)", "v(fb)"], STEP, t_stop, deck, uic=True)
    deck.write_text("\n".join(lines) + "\n")
    values, time_axis = read_signals(run_spice(deck), ["v(clk)", "v(fb)"], t_stop)
    level = env["vdd"] / 2
    clock = measure.crossings(time_axis, values["v(clk)"], level, rising=True)
    fb = measure.crossings(time_axis, values["v(fb)"], level, rising=True)
    fb = fb[fb > 4e-9]
    if fb.size < 2:
        raise BenchError("the divider gave fewer than two settled output edges")
    counts = measure.edge_counts(fb, clock)
    if np.any(counts != N_DIV):
        raise BenchError(f"the divider counted {counts.tolist()} clock edges, not {N_DIV}")
    delays = [edge - clock[clock < edge][-1] for edge in fb]
    return float(np.mean(delays))


def pump_side(env, band, code, ports):
    """Bias point at code, the pump's charge from it, and vc two codes up."""
    base = bias_point(env, band, code, "bias_lock", ports)
    charge = pump_charge(env, band, code, ports, base)
    vc_up = bias_point(env, band, code + 2, "bias_lock_plus2", ports)["vc"]
    return base, charge, vc_up


def pump_charge(env, band, code, ports, voltages):
    """Pump charge a cycle into vc at the skews of PUMP_SKEWS, guard asserted."""
    signals = ["v(ref)", "v(fb)", "i(vpump_meter)"]
    t_stop = (PUMP_CYCLES + 0.5) * PERIOD

    def one(skew):
        name = f"pump_skew{int(round(skew * 1e12)):+d}".replace("+", "p").replace("-", "m")
        deck = env["dir"] / f"{name}.cir"
        lines = [f"pump charge at skew {skew:.3e}"] + common_lines(env) + static_ties(band, N_DIV, ports)
        lines += probed_top("farin_pump", ports, drop=BEHAVIOURAL)
        lines += reference_lines(1e-9)
        lines += [
            "* feedback through the same two inverters, skewed",
            f"Vfb fb_source 0 pulse(0 {{vdd}} {1e-9 + skew:.6e} 20p 20p {0.5 / FREF - 20e-12:.6e} {PERIOD:.6e})",
            "Xfb1 0 vddl fb_source fb_bar INVx1_ASAP7_75t_R",
            "Xfb2 0 vddl fb_bar fb INVx2_ASAP7_75t_R",
            start_at({"fb_source": 0, "fb_bar": 1, "fb": 0}),
        ]
        for bit, level in code_bits(code).items():
            lines.append(tie(bit, level))
        for net, level in {"pump_en": 1, "guard": 1, "gate_en": 0}.items():
            lines.append(tie(net, level))
        lines += [instance_line("Xpll", ports, "farin_pump", ["pump_out"]), "Vpump_meter pump_out vc 0"]
        lines += dropped_outputs()
        lines += initial_lines(voltages, keep=transistor_node) + run_lines(signals, STEP, t_stop, deck, uic=True)
        deck.write_text("\n".join(lines) + "\n")
        values, time_axis = read_signals(run_spice(deck), signals, t_stop)
        ref = measure.crossings(time_axis, values["v(ref)"], env["vdd"] / 2, rising=True)
        # the pump's inner nodes take about six cycles of pulses to settle
        ref = ref[(ref > PUMP_SETTLE * PERIOD) & (ref < t_stop - PERIOD / 2)]
        if ref.size < 3:
            raise BenchError(f"{deck.name} gave {ref.size} settled reference edges")
        charge = measure.cycle_charge(time_axis, values["i(vpump_meter)"], ref, PERIOD)
        return float(np.mean(charge))

    with runs.Pool(max_workers=WORKERS) as pool:
        return dict(zip(PUMP_SKEWS, pool.map(one, PUMP_SKEWS)))


def carry_deck(env, band, code, ports, c_ring, path):
    """DAC and bias with the pump idle, the code stepped over three carries and back."""
    codes = [code + step for step in CARRY_STEPS]
    gain = " g0 g1 g2" if "g0" in ports else ""
    lines = [f"dac carries about code {code}"] + common_lines(env)[:3] + [
        ".subckt carry_load vdd vss ref fast slow trim0 trim1 trim2 n0 n1 n2 n3 n4" + gain,
        "+ d0 d1 d2 d3 d4 d5 d6 pump_en guard vc",
        "Xbias vdd vss vbn vbp vref bias",
        pump_instance(ports),
        "Xdac vdd vss d0 d1 d2 d3 d4 d5 d6 vref vc dac",
        "Xup_low vss vdd vdd up INVx1_ASAP7_75t_R",
        "Xdn_low vss vdd vdd dn INVx1_ASAP7_75t_R",
        ".ends carry_load",
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vdd}",
    ] + static_ties(band, N_DIV, ports)
    lines.append("* code bits as the settling run drives them, every bit switching at once")
    for bit in range(7):
        corners = [f"0 {{{(codes[0] >> bit) & 1}*vdd}}"]
        for index in range(1, len(codes)):
            start = index * CARRY_DWELL
            corners += [f"{start:.6e} {{{(codes[index - 1] >> bit) & 1}*vdd}}",
                        f"{start + 20e-12:.6e} {{{(codes[index] >> bit) & 1}*vdd}}"]
        lines += [f"Vbit{bit} db{bit} 0 pwl(" + " ".join(corners) + ")",
                  f"Xbit{bit}a 0 vddl db{bit} dn{bit} INVx1_ASAP7_75t_R",
                  f"Xbit{bit}b 0 vddl dn{bit} d{bit} INVx2_ASAP7_75t_R"]
    for net in ("ref", "pump_en", "guard"):
        lines.append(tie(net, 0))
    lines += [
        "Xpll vdd 0 ref fast slow trim0 trim1 trim2 n0 n1 n2 n3 n4" + gain,
        "+ d0 d1 d2 d3 d4 d5 d6 pump_en guard vc carry_load",
        f"Cring vc 0 {c_ring:.6e}",
        ".option rshunt=1e10 chgtol=1e-16",
    ] + run_lines(["v(vc)"], CARRY_STEP, len(codes) * CARRY_DWELL, path)
    path.write_text("\n".join(lines) + "\n")
    return codes


def carry_charges(env, band, code, ports, c_ring, r_eff):
    """Charge onto vc at the DAC steps between code - 1 and code + 2, pump idle."""
    deck = env["dir"] / "dac_carries.cir"
    codes = carry_deck(env, band, code, ports, c_ring, deck)
    values, time_axis = read_signals(run_spice(deck), ["v(vc)"], len(codes) * CARRY_DWELL)
    charges, areas = carry_fit(time_axis, values["v(vc)"], codes, r_eff)
    for lower, charge in charges.items():
        log(f"dac carry {lower} to {lower + 1}: {charge * 1e15:+.3f} fC onto vc, areas "
            + " and ".join(f"{area * 1e12:+.2f}" for area in areas[lower]) + " mV ns")
    return charges


def carry_fit(time_axis, vc, codes, r_eff):
    """Charge of each carry from vc's steps, each code held CARRY_DWELL.

    The area of vc above its settled level after a step up is the step's own
    decay plus the carry's charge times R_L, and after the step back down the
    decay has the other sign, so the mean of the two areas is the charge's.
    Returns ({lower code: charge}, {lower code: [areas]}).
    """
    settled = [period_mean(time_axis, vc, (index + 1) * CARRY_DWELL - CARRY_SETTLED, (index + 1) * CARRY_DWELL)
               for index in range(len(codes))]
    areas = {}
    for index in range(1, len(codes)):
        if abs(codes[index] - codes[index - 1]) != 1:
            raise BenchError(f"codes {codes[index - 1]} and {codes[index]} are not one carry apart")
        inside = (time_axis >= index * CARRY_DWELL) & (time_axis <= (index + 1) * CARRY_DWELL)
        area = float(np.trapezoid(vc[inside] - settled[index], time_axis[inside]))
        areas.setdefault(min(codes[index - 1], codes[index]), []).append(area)
    charges = {}
    for lower, pair in sorted(areas.items()):
        if len(pair) != 2:
            raise BenchError(f"the carry from code {lower} was stepped {len(pair)} times, not up and down once")
        charges[lower] = (pair[0] + pair[1]) / 2 / r_eff
    return charges, areas


def held_modulator(preset, before, enable):
    """The integral path's DAC code and sigma-delta state from the reset to the settling run's enable.

    The path loads the preset at its second reference edge and its modulator
    sums the loaded fraction from the third on, carries included, so the
    DAC dithers while the run is held. before holds the reference edges
    before the enable. Returns the mean code over the held periods that
    held_frequency reads, the modulator's state after the first edge past
    the enable (LSB) and that edge's carry.
    """
    one = 1 << FRACTION_BITS
    integer, fraction = divmod(preset, one)
    if before.size < 3:
        raise BenchError(f"{before.size} reference edges before the enable, too few for the preset's load")
    residue = 0
    codes = []
    for index in range(before.size):
        carry = 0
        if index >= 2:
            residue += fraction
            carry = int(residue >= one)
            residue -= one * carry
        codes.append(integer + carry)
    residue += fraction
    first_carry = int(residue >= one)
    residue -= one * first_carry

    bounds = np.append(before, enable)
    start = enable - HOLD_PERIODS * PERIOD
    weights = [max(0.0, min(stop, enable) - max(begin, start)) for begin, stop in zip(bounds[:-1], bounds[1:])]
    held = float(np.dot(weights, codes) / np.sum(weights))
    return held, residue / one, first_carry


def transistor_node(node):
    removed = ("xpll.xvco.", "xpll.xbuffer.", "xpll.xdivider.", "xpll.xgate.", "xpll.xdriver.")
    return not node.startswith(removed) and node not in (
        "xpll.outp", "xpll.outn", "xpll.ring_clk", "xpll.gated", "fb", "clk_out")


# settling run

SETTLING_SIGNALS = ["v(ref)", "v(fb)", "v(fb_edge)", "v(drift)", "v(vc)", "v(xpll.vref)", "v(xpll.vbp)"]


def settling_deck(env, band, code, vvp, reference, enable, t_stop, path, voltages, ports, fit, c_ring,
                  offset_cycles):
    edge_start = divider_start(offset_cycles)
    lines = [f"settling run band {band}"] + common_lines(env) + static_ties(band, N_DIV, ports)
    lines += probed_top("farin_settling", ports, drop=BEHAVIOURAL)
    lines += [
        "* reference with its phase step, through two kit inverters",
        "Vref ref_source 0 pwl(" + " ".join(f"{time:.6e} {level}" for time, level in reference) + ")",
        "Xref1 0 vddl ref_source ref_bar INVx1_ASAP7_75t_R",
        "Xref2 0 vddl ref_bar ref INVx2_ASAP7_75t_R",
        start_at({"ref_source": 0, "ref_bar": 1, "ref": 0}),
    ]
    lines += integral_lines(vvp, enable, 1, run_net="integral_run", code=code)
    lines += [
        tie("pump_en", 1),
        tie("gate_en", 0),
        instance_line("Xpll", ports, "farin_settling", ["pump_out"]),
        "Vpump_meter pump_out vc 0",
    ] + dropped_outputs() + [
        "* behavioural ring: its phase less N*fref*time, in cycles on 1 nF",
        # held at N*fref until the enable, so that the pump settles at zero phase error first
        f"Bring 0 drift i=1e-9*({curve_expression(fit)}-{F_TARGET:.9e})*u(time-{enable:.6e})",
        "Cdrift drift 0 1n",
        "* the ring's control gates on vc",
        f"Cring vc 0 {c_ring:.6e}",
        "* behavioural divider: an edge every N cycles, late by its delay, into a kit inverter",
        f"Bdivider fb_edge 0 v={{vdd}}*(0.5-0.5*tanh({EDGE_GAIN}*sin(6.283185307*"
        f"({F_TARGET:.9e}*time+v(drift)-{offset_cycles:.9e})/{N_DIV})))",
        "Rdivider fb_edge fb_bar {1k*rscale}",
        "Xdivider_out 0 vdd fb_bar fb INVx2_ASAP7_75t_R",
        ".ic v(drift)=0",
        start_at({"fb_edge": edge_start, "fb_bar": edge_start, "fb": 1 - edge_start}),
    ]
    lines += initial_lines(voltages, keep=transistor_node)
    lines += [
        # the run starts from its operating point, where the PFD's dynamic
        # nodes have no path but leakage and left the matrix singular
        ".option rshunt=1e10",
    ]
    lines += run_lines(SETTLING_SIGNALS, SETTLE_STEP, t_stop, path)
    path.write_text("\n".join(lines) + "\n")


def divider_start(offset_cycles):
    """Level of the behavioural divider's edge at time zero, 0 or 1."""
    level = 0.5 - 0.5 * math.tanh(EDGE_GAIN * math.sin(2 * math.pi * -offset_cycles / N_DIV))
    return int(round(level))


def settling_reference(offset_cycles, t_stop, phase, shift=0.0):
    """PWL corners of the reference source and the enable time.

    The reference is aligned with the behavioural feedback until the enable,
    half a period before the first edge after SETTLE_ENABLE, and phase earlier
    from then on, so that the feedback lags by phase. shift moves every
    reference edge later, by the error a trial run found at the enable.
    """
    first = offset_cycles / F_TARGET + FEEDBACK_INVERTER - REFERENCE_LAG - 10e-12 + shift
    edges = first % PERIOD + PERIOD * np.arange(int(t_stop / PERIOD) + 2)
    step = edges[edges > SETTLE_ENABLE][0]
    enable = step - phase - PERIOD / 2
    edges = np.where(edges >= step, edges - phase, edges)
    edges = edges[(edges > 0.2e-9) & (edges < t_stop)]
    corners = [(0.0, 0)]
    for edge in edges:
        corners += [(edge, 0), (edge + 20e-12, "{vdd}"), (edge + PERIOD / 2, "{vdd}"), (edge + PERIOD / 2 + 20e-12, 0)]
    return corners, enable


def period_mean(time_axis, values, start, stop):
    inside = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"too few samples between {start:.3e} and {stop:.3e} s")
    return float(np.trapezoid(values[inside], time_axis[inside]) / (time_axis[inside][-1] - time_axis[inside][0]))


def held_frequency(time_axis, vc, enable, fit):
    """The fit's frequency at the mean vc of the last HOLD_PERIODS reference periods before the enable."""
    held = (time_axis > enable - HOLD_PERIODS * PERIOD) & (time_axis < enable)
    if np.count_nonzero(held) < 10:
        raise BenchError("too few samples before the enable")
    mean = np.trapezoid(vc[held], time_axis[held]) / (time_axis[held][-1] - time_axis[held][0])
    return curve_value(fit, float(mean))


def model_params(fit, vc_lock, lsb_hz, icp, r_eff, c_total, ki):
    return edge_loop.LoopParams(
        fref=FREF, n=N_DIV, kvco=abs(curve_slope(fit, vc_lock)), iu_rl=icp * r_eff / N_DIV,
        lsb_hz=lsb_hz, ki=ki, tau=r_eff * c_total)


def choose_gear(params, code_error, phase):
    """The finest gear the model settles within SETTLE_WITHIN with a limit cycle under LIMIT_CYCLE."""
    table = []
    for ki in GEARS:
        params.ki = ki
        short = edge_loop.run(params, code_error, phase, int(T_RUN / PERIOD))
        long = edge_loop.run(params, code_error, phase, 3000)
        settle = edge_loop.settle_time(short, SETTLE_BAND)
        limit = max(abs(value) for value in long.phase[-500:])
        table.append((ki, settle, limit))
        log(f"model gear KI = {ki}: settles in {settle * 1e9:.1f} ns, limit cycle {limit * 1e12:.2f} ps")
    good = [row for row in table if row[1] <= SETTLE_WITHIN and row[2] < LIMIT_CYCLE]
    if good:
        return good[0][0], table
    best = min(table, key=lambda row: row[1])
    log(f"no gear settles within {SETTLE_WITHIN * 1e9:.0f} ns under {LIMIT_CYCLE * 1e12:.0f} ps; "
        f"taking KI = {best[0]}, the fastest")
    return best[0], table


def step_response(times, phases):
    """Settling time and overshoot after the reference's phase step.

    The step is the phase error at the first edge after the enable, so the
    overshoot is the error's largest swing past zero as a share of it.
    """
    settling = measure.settling_time(times, phases, SETTLE_BAND, start=times[0])
    overshoot = measure.overshoot(phases, 0.0, phases[0])
    return settling, overshoot


# whole transistor loop

def whole_loop(env, ports):
    band, code, lsb_hz, points = whole_lock_code(env, ports)
    start_code = code + CODE_OFFSET
    preset = int(round(start_code * (1 << FRACTION_BITS)))
    vvp = compile_integral(env, preset, KI, "loop_integral")

    voltages = bias_point(env, band, preset >> FRACTION_BITS, "bias_start", ports)
    ref_delay = first_reference_delay(env, band, preset >> FRACTION_BITS, vvp, voltages, ports, 1, [PHASE_START])[0][0]
    t_stop = T_ENABLE + T_RUN
    deck = env["dir"] / "loop.cir"
    signals = ["v(ref)", "v(fb)", "v(clk_out)", "v(vc)", "i(vdd)"]
    loop_deck(env, band, preset >> FRACTION_BITS, vvp, ref_delay, t_stop, deck, signals, voltages, ports, guard=1)
    values, time_axis = read_signals(run_spice(deck), signals, t_stop)

    vdd = env["vdd"]
    ref_edges = measure.crossings(time_axis, values["v(ref)"], vdd / 2, rising=True)
    fb_edges = measure.crossings(time_axis, values["v(fb)"], vdd / 2, rising=True)
    out_edges = measure.crossings(time_axis, values["v(clk_out)"], vdd / 2, rising=True)
    ref_edges = ref_edges[(ref_edges > T_ENABLE) & (ref_edges < time_axis[-1] - PERIOD / 2)]
    errors = measure.phase_errors(ref_edges, fb_edges)
    window_start = ref_edges[-LOCK_CYCLES - 1]
    settling = measure.settling_time(ref_edges, errors, SETTLE_BAND, start=T_ENABLE)
    (env["dir"] / "loop_phase.csv").write_text(
        "".join(f"{edge:.6e},{error:.6e}\n" for edge, error in zip(ref_edges, errors)))

    run = "from the whole transistor loop"
    figures = {
        "lock_band": (f"{band}", run),
        "lock_code": (f"{code:.4f}", run),
        "start_code": (f"{preset / (1 << FRACTION_BITS):.4f}", run),
        "lsb_mhz": (f"{lsb_hz / 1e6:.4f}", run),
        "start_phase_ps": (f"{errors[0] * 1e12:.2f}", run),
        "lock_phase_ps": (f"{measure.lock_phase_ps(ref_edges, fb_edges, LOCK_CYCLES):.3f}", run),
        "lock_freq_ppm": (f"{measure.lock_freq_ppm(ref_edges, out_edges, F_TARGET, LOCK_CYCLES):.2f}", run),
        "power_mw": (f"{measure.mean_power(time_axis, values['i(vdd)'], vdd, window_start, ref_edges[-1]) * 1e3:.4f}", run),
    }
    if math.isfinite(settling):
        figures["settling_ns"] = (f"{settling * 1e9:.2f}", run)
    else:
        log("phase still outside 15 ps at the end of the run")
    for code_point, frequency in sorted(points.items()):
        log(f"f_code{code_point}_ghz = {frequency / 1e9:.5f}")
    return figures


# two-run form

def two_run(env, ports):
    figures = {}
    parts = {}
    mark = cpu_minutes()

    def part(name):
        nonlocal mark
        now = cpu_minutes()
        parts[name] = now - mark
        mark = now

    # lock band and code on the ring's curve
    band, low, high = ring_band(env)
    frequencies = {32: low, 96: high}
    points = {}
    estimate = 32 + (F_TARGET - low) / (high - low) * 64
    for _ in range(PAIR_TRIES):
        floor_code = min(max(int(math.floor(estimate)), 3), 122)
        jobs = [(band, floor_code + step) for step in FIT_CODES if floor_code + step not in frequencies]
        points.update(ring_points(env, jobs))
        frequencies.update({code: points[band, code]["f_hz"] for _, code in jobs})
        estimate = bracket_code(sorted(frequencies), frequencies, F_TARGET)
        below = int(math.floor(estimate))
        if (band, below) in points and (band, below + 1) in points:
            break
    else:
        raise BenchError(f"the ring's lock code {estimate:.2f} lies outside the codes measured near it")
    ring_code = estimate
    codes = sorted(code for _, code in points)
    floor_code = below
    lsb_hz = frequencies[below + 1] - frequencies[below]
    part("ring curve")

    # the top's run, vc's load, the divider and the pump side by side, since
    # none needs another's result
    top_code = int(round(ring_code))
    with runs.Pool(max_workers=4) as pool:
        top_run = pool.submit(ring_frequency, env, band, top_code, ports)
        loads = [pool.submit(admittance, env, band, top_code, ports, with_ring) for with_ring in (True, False)]
        delay_run = pool.submit(divider_delay, env)
        pump_run = pool.submit(pump_side, env, band, top_code, ports)
        f_top, vc_top = top_run.result()
        (g_ring, c_ring_total), (g_bare, c_bare) = (load.result() for load in loads)
        delay = delay_run.result()
        base, charge, vc_b = pump_run.result()

    # one short run of the whole top shifts the ring's curve to the top
    shift_hz = f_top - (frequencies[below] + (top_code - below) * lsb_hz)
    lock_code = below + (F_TARGET - shift_hz - frequencies[below]) / lsb_hz
    run = "from the ring's curve and one 16 ns run of the whole top on transistors"
    figures["lock_band"] = (f"{band}", run)
    figures["lock_code"] = (f"{lock_code:.4f}", run)
    figures["lsb_mhz"] = (f"{lsb_hz / 1e6:.4f}", "from the ring runs at the two codes about the lock code")
    log(f"ring lock code {ring_code:.3f}, top at code {top_code}: {f_top / 1e9:.5f} GHz, "
        f"vc {vc_top:.4f} V, {shift_hz / 1e6:+.3f} MHz from the ring's curve")
    part("top, vc load, divider and pump runs")

    # fit: f(vc) of the lock band, the top's shift, vc's load and the divider's delay
    fit_codes = [code for code in codes if abs(code - floor_code) <= 4]
    fit = fit_curve([points[band, code]["vc_v"] for code in fit_codes],
                    [points[band, code]["f_hz"] for code in fit_codes])
    fit["a0"] += shift_hz
    log(f"f(vc) fit through codes {fit_codes}: residual {fit['residual_hz'] / 1e3:.1f} kHz, "
        f"shifted {shift_hz / 1e6:+.3f} MHz to the top")
    c_ring = c_ring_total - c_bare
    r_eff = 1 / g_ring
    if not (0 < c_ring < 1e-12 and r_eff > 0):
        raise BenchError(f"vc load out of range: ring {c_ring:.3e} F, {r_eff:.3e} Ohm")
    log(f"vc: {r_eff / 1e3:.3f} kOhm, {c_ring_total * 1e15:.1f} fF of which the ring's gates "
        f"{c_ring * 1e15:.1f} fF; divider delay {delay * 1e12:.1f} ps")

    # the pump at zero phase error and at +-40 ps, guard asserted
    icp = -(charge[PAIR_SKEW] - charge[-PAIR_SKEW]) / (2 * PAIR_SKEW)
    if icp <= 0:
        raise BenchError(f"the pump's charge does not fall with the feedback's lag ({charge})")
    vc_a = base["vc"]
    static_slope = (vc_b - vc_a) / 2
    # pump charge drawn off vc at zero error acts as a higher code
    static_codes = -charge[0.0] * FREF * r_eff / abs(static_slope)
    log(f"pump: {charge[0.0] * 1e15:+.3f} fC a cycle at zero skew ({static_codes:+.3f} LSB), "
        f"Icp {icp * 1e6:.2f} uA from the charge at +-40 ps; DAC {static_slope * 1e3:.3f} mV a code")

    # closed-loop code of the behavioural oscillator on the DAC's static vc
    behavioural_lock = top_code + (bisect_vc(fit, vc_a, static_slope) - vc_a) / static_slope
    closed_code = behavioural_lock - static_codes
    start_code = closed_code + SETTLE_CODE_STEP
    log(f"behavioural lock code {behavioural_lock:.3f} on the static vc, closed-loop code {closed_code:.3f}")

    vc_lock = bisect_vc(fit, vc_a, static_slope)
    lsb_static = abs(curve_slope(fit, vc_lock) * static_slope)
    params = model_params(fit, vc_lock, lsb_static, icp, r_eff, c_ring_total, KI)
    ki, _ = choose_gear(params, SETTLE_CODE_STEP, PHASE_START)
    params.ki = ki
    log(f"model: Kvco {params.kvco / 1e9:.3f} GHz/V, Iu*R_L {params.iu_rl * 1e3:.3f} mV, "
        f"LSB {params.lsb_hz / 1e6:.3f} MHz, R_L*C_p {params.tau * 1e9:.2f} ns, latency {params.latency}")

    # transistor pair, started beside the settling runs when workers allow
    preset_pair = int(round(lock_code * (1 << FRACTION_BITS)))
    vvp_pair = compile_logic(env, preset_pair, band, table_counts(frequencies[32]), "pair_logic")
    pair_state = bias_point(env, band, preset_pair >> FRACTION_BITS, "bias_pair", ports)
    delays, first_edge = first_reference_delay(env, band, preset_pair >> FRACTION_BITS, vvp_pair, pair_state, ports, 1,
                                               [PAIR_SKEW, -PAIR_SKEW], with_logic=True)
    t_pair = pair_stop(first_edge)
    pair_signals = ["v(ref)", "v(fb)", "v(xpll.ring_clk)", "v(q)", "i(vdd)", "i(vpump_meter)"]

    def pair_run(item):
        name, ref_delay = item
        deck = env["dir"] / f"pair_{name}.cir"
        logic_deck(env, band, preset_pair >> FRACTION_BITS, vvp_pair, ref_delay, t_pair, deck, pair_signals,
                   pair_state, ports, probed=True)
        return read_signals(run_spice(deck), pair_signals, t_pair)

    pair_items = [("late", delays[0]), ("early", delays[1])]
    pair_pool = runs.Pool(max_workers=max(1, WORKERS - 1))
    pair_runs = [pair_pool.submit(pair_run, item) for item in pair_items] if WORKERS > 1 else []

    # runs of the settling deck up to the enable measure the frequency that
    # the pump's settled charge leaves, and move the start code by it
    offset_cycles = F_TARGET * (delay - FEEDBACK_INVERTER)
    t_stop = SETTLE_ENABLE + PERIOD + T_RUN
    shift = 0.0
    signals = SETTLING_SIGNALS

    def settling_case(name, code, stop_at_enable):
        preset = int(round(code * (1 << FRACTION_BITS)))
        start_state = bias_point(env, band, preset >> FRACTION_BITS, f"bias_{name}", ports)
        vvp = compile_integral(env, preset, ki, f"{name}_integral")
        reference, enable = settling_reference(offset_cycles, t_stop, PHASE_START, shift)
        stop = enable + PERIOD / 4 if stop_at_enable else t_stop
        deck = env["dir"] / f"{name}.cir"
        settling_deck(env, band, preset >> FRACTION_BITS, vvp, reference, enable, stop, deck, start_state, ports, fit,
                      c_ring, offset_cycles)
        values, time_axis = read_signals(run_spice(deck), signals, stop)
        return preset, enable, values, time_axis

    def settling_trial(item):
        name, code = item
        preset, enable, values, time_axis = settling_case(name, code, True)
        ref_trial = measure.crossings(time_axis, values["v(ref)"], env["vdd"] / 2, rising=True)
        fb_trial = measure.crossings(time_axis, values["v(fb)"], env["vdd"] / 2, rising=True)
        aligned = measure.phase_errors(ref_trial[ref_trial < enable][-1:], fb_trial)[0]
        step = (held_frequency(time_axis, values["v(vc)"], enable, fit) - F_TARGET) / lsb_static
        log(f"settling trial from code {preset / (1 << FRACTION_BITS):.4f}: {step:+.3f} LSB and "
            f"{aligned * 1e12:+.2f} ps at the enable")
        return preset / (1 << FRACTION_BITS), step, aligned

    trials = []
    centre = start_code
    with runs.Pool(max_workers=len(TRIAL_OFFSETS)) as pool:
        for round_index in range(TRIAL_ROUNDS):
            items = [(f"settling_trial{round_index * len(TRIAL_OFFSETS) + k + 1}", centre + offset)
                     for k, offset in enumerate(TRIAL_OFFSETS)]
            trials += pool.map(settling_trial, items)
            start_code, slope = trial_code([t[0] for t in trials], [t[1] for t in trials], SETTLE_CODE_STEP)
            log(f"settling trials: {slope:.3f} LSB a code, start code {start_code:.4f}")
            tried = [t[0] for t in trials]
            if min(tried) <= start_code <= max(tried):
                break
            centre = start_code
    shift = min(trials, key=lambda t: abs(t[0] - start_code))[2]
    # the DAC's carries about the start code, beside the settling run
    start_integer = int(round(start_code * (1 << FRACTION_BITS))) >> FRACTION_BITS
    with runs.Pool(max_workers=1) as carry_pool:
        carry_run = carry_pool.submit(carry_charges, env, band, start_integer, ports, c_ring, r_eff)
        preset, enable, values, time_axis = settling_case("settling", start_code, False)
        charges = carry_run.result()
    part("settling run" if not pair_runs else "settling run, with the transistor pair beside it")

    vdd = env["vdd"]
    ref_all = measure.crossings(time_axis, values["v(ref)"], vdd / 2, rising=True)
    fb_edges = measure.crossings(time_axis, values["v(fb)"], vdd / 2, rising=True)
    edge_times = measure.crossings(time_axis, values["v(fb_edge)"], vdd / 2, rising=False)
    # a reference edge needs its feedback edge inside the run
    ref_edges = ref_all[(ref_all > enable) & (ref_all < time_axis[-1] - PERIOD / 2)]
    before = ref_all[ref_all < enable]
    if before.size < 2 or ref_edges.size < LOCK_CYCLES + 2:
        raise BenchError("the settling run holds too few reference edges")
    errors = measure.phase_errors(ref_edges, fb_edges)
    aligned = measure.phase_errors(before[-1:], fb_edges)[0]
    drift = np.interp(ref_edges, time_axis, values["v(drift)"])
    f_initial = held_frequency(time_axis, values["v(vc)"], enable, fit)
    for net in ("vref", "vbp"):
        level = values[f"v(xpll.{net})"]
        means = [period_mean(time_axis, level, stop - PERIOD, stop)
                 for stop in (PERIOD, enable - PERIOD, enable, time_axis[-1])]
        log(f"settling run: {net} {means[0] * 1e3:.3f} mV over the first period, moved "
            f"{(means[2] - means[1]) * 1e3:+.4f} mV over the last held period and "
            f"{(means[3] - means[2]) * 1e3:+.4f} mV from the enable to the end")
    inverter = float(np.median([edge - edge_times[edge_times < edge][-1]
                                for edge in fb_edges if np.any(edge_times < edge)]))
    log(f"settling run: feedback inverter {inverter * 1e12:.1f} ps, so the feedback follows the ring's "
        f"phase by {(delay - FEEDBACK_INVERTER + inverter) * 1e12:.1f} ps against the divider's {delay * 1e12:.1f} ps; "
        f"{aligned * 1e12:+.2f} ps at the PFD while the pump settled, then "
        f"{(f_initial - F_TARGET) / 1e6:+.3f} MHz at the enable")

    lock_phase = measure.lock_phase_ps(ref_edges, fb_edges, LOCK_CYCLES)
    window = slice(-LOCK_CYCLES - 1, None)
    lock_freq = abs((drift[window][-1] - drift[window][0]) / (ref_edges[-1] - ref_edges[-LOCK_CYCLES - 1])) \
        / F_TARGET * 1e6
    code_error = (f_initial - F_TARGET) / params.lsb_hz
    if abs(code_error) > STEP_LIMIT:
        log(f"settling run: the frequency step at the enable is {code_error:+.3f} LSB, "
            f"beyond {STEP_LIMIT} LSB")
    settle_t, over_t = step_response(ref_edges, errors)

    # the model starts where the transistors' integral path stands: its DAC
    # held about the preset's integer, its accumulator at the preset and its
    # modulator part way, with the DAC's carries measured on the block
    held, residue, first_carry = held_modulator(preset, before, enable)
    fitted = dataclasses.replace(
        params, r_l=r_eff, lock_code=held - code_error, code_offset=preset / (1 << FRACTION_BITS) - held,
        residue=residue, first_carry=first_carry, carry_charge=tuple(sorted(charges.items())))
    log(f"model from the settling run's start: held code {held:.4f}, lock code {fitted.lock_code:.4f}, "
        f"accumulator {fitted.code_offset:+.4f} LSB above the held code, sigma-delta at {residue:.4f} LSB, "
        f"first carry {first_carry}")
    model = edge_loop.run(fitted, code_error, errors[0], ref_edges.size - 1)
    model_times = np.concatenate(([0.0], model.time)) + ref_edges[0]
    model_phase = np.concatenate(([errors[0]], model.phase))
    settle_m, over_m = step_response(model_times, model_phase)
    (env["dir"] / "settling_phase.csv").write_text("".join(
        f"{edge:.6e},{error:.6e},{modelled:.6e}\n" for edge, error, modelled in zip(ref_edges, errors, model_phase)))

    run = "from the settling run (behavioural oscillator and divider, transistor bias, pump, PFD, DAC, flop)"
    figures.update({
        "settle_ki": (f"{ki}", "chosen on the model for the settling run"),
        "start_code": (f"{preset / (1 << FRACTION_BITS):.4f}", run),
        "start_phase_ps": (f"{errors[0] * 1e12:.2f}", run),
        "start_step_lsb": (f"{code_error:.4f}", run),
        "lock_phase_ps": (f"{lock_phase:.3f}", run),
        "lock_freq_ppm": (f"{lock_freq:.2f}", run),
        "overshoot_pct": (f"{over_t * 100:.2f}", run),
        "model_overshoot_pct": (f"{over_m * 100:.2f}", "from the model's run from the settling run's start"),
        "static_charge_fc": (f"{charge[0.0] * 1e15:.4f}", "from the pump runs at zero phase error"),
    })
    if math.isfinite(settle_t):
        figures["settling_ns"] = (f"{settle_t * 1e9:.2f}", run)
    if math.isfinite(settle_m):
        figures["model_settling_ns"] = (f"{settle_m * 1e9:.2f}", "from the model's run from the settling run's start")
    if math.isfinite(settle_t) and math.isfinite(settle_m):
        figures["settling_error_pct"] = (f"{measure.comparison_pct(settle_m, settle_t, 20e-9):.2f}",
                                         "from the settling run against the model's run")
    else:
        unsettled = " and ".join(name for name, value in (("the transistors'", settle_t), ("the model's", settle_m))
                                 if not math.isfinite(value))
        log(f"settling run: {unsettled} phase still outside {SETTLE_BAND * 1e12:.0f} ps at the end, "
            "so settling_error_pct has no figure")
    figures["overshoot_error_pct"] = (f"{measure.comparison_pct(over_m, over_t, 0.10):.2f}",
                                      "from the settling run against the model's run")

    # transistor pair
    if not pair_runs:
        pair_runs = [pair_pool.submit(pair_run, item) for item in pair_items]
    late, early = (run.result() for run in pair_runs)
    pair_pool.shutdown()
    part("transistor pair")

    judged = [judge_pair_run(values, time_axis, vdd) for values, time_axis in (late, early)]
    cycles = min(len(result["errors"]) for result in judged)
    if cycles < MIN_CYCLES:
        raise BenchError(f"the transistor pair judged {cycles} cycles, fewer than {MIN_CYCLES}")
    late_j, early_j = (
        {key: value[:cycles] if isinstance(value, np.ndarray) else value for key, value in result.items()}
        for result in judged)
    phase_difference = late_j["errors"] - early_j["errors"]
    charge_difference = late_j["charge"] - early_j["charge"]
    wrong = measure.correction_wrong(phase_difference, charge_difference)
    for result in (late_j, early_j):
        wrong |= measure.flop_wrong(result["errors"], result["decisions"], FLOP_THRESHOLD)
    count_errors = sum(int(np.sum(result["counts"] != N_DIV)) for result in (late_j, early_j))

    params.ki = TRACKING_KI
    params.kvco = abs(curve_slope(fit, vc_top))
    model_late = edge_loop.run(params, 0.0, late_j["errors"][0], cycles - 1)
    model_early = edge_loop.run(params, 0.0, early_j["errors"][0], cycles - 1)
    model_difference = np.concatenate(([phase_difference[0]],
                                       np.subtract(model_late.phase, model_early.phase)))
    decay_t = measure.decay_fraction(phase_difference)
    decay_m = measure.decay_fraction(model_difference)
    (env["dir"] / "pair_phase.csv").write_text("".join(
        f"{a:.6e},{b:.6e},{c:.6e},{d:.6e}\n" for a, b, c, d in
        zip(late_j["errors"], early_j["errors"], charge_difference, model_difference)))

    run = "from the transistor pair (whole top on transistors, started in lock 40 ps late and 40 ps early)"
    power = (late_j["power"] + early_j["power"]) / 2
    figures.update({
        "power_mw": (f"{power * 1e3:.4f}", run),
        "cycles_run": (f"{cycles}", run),
        "count_errors": (f"{count_errors}", run),
        "correction_errors": (f"{int(np.sum(wrong))}", run),
        "pair_decay_pct": (f"{decay_t * 100:.2f}", run),
        "model_pair_decay_pct": (f"{decay_m * 100:.2f}", "from the model's runs from the pair's start"),
        "pair_decay_error_pct": (f"{measure.comparison_pct(decay_m, decay_t, 1e-9):.2f}",
                                 "from the transistor pair against the model's runs"),
    })
    for name, minutes in parts.items():
        log(f"cpu minutes of the {name}: {minutes:.2f}")
    return figures


def trial_code(codes, steps, target):
    """Start code whose frequency step at the enable is target, on the trials' line."""
    codes, steps = np.asarray(codes, dtype=float), np.asarray(steps, dtype=float)
    if codes.size < 2 or codes.size != steps.size or not np.all(np.isfinite(codes)) or not np.all(np.isfinite(steps)):
        raise BenchError(f"settling trials: codes {codes.tolist()} and steps {steps.tolist()} give no line")
    if np.ptp(codes) == 0:
        raise BenchError("settling trials: every trial started from the same code")
    slope, offset = np.polyfit(codes, steps, 1)
    if not slope > 0:
        raise BenchError(f"settling trials: the step falls with the code ({slope:.3f} LSB a code)")
    return float((target - offset) / slope), float(slope)


def bisect_vc(fit, vc_start, slope):
    """vc on the static DAC line where the fit gives N*fref, by Newton steps along the fit."""
    vc = vc_start
    for _ in range(20):
        error = curve_value(fit, vc) - F_TARGET
        gradient = curve_slope(fit, vc)
        if gradient == 0:
            raise BenchError("the fit is flat at the lock point")
        vc -= error / gradient
        if abs(error) < 1e3:
            return vc
    raise BenchError("the fit gives no vc for the target frequency")


def judge_pair_run(values, time_axis, vdd):
    """Per-cycle phase error, pump charge, flop decision, edge count and the power of one pair run."""
    ref = measure.crossings(time_axis, values["v(ref)"], vdd / 2, rising=True)
    fb = measure.crossings(time_axis, values["v(fb)"], vdd / 2, rising=True)
    ring_clk = measure.crossings(time_axis, values["v(xpll.ring_clk)"], vdd / 2, rising=True)
    ref = ref[(ref > T_ENABLE) & (ref + PERIOD / 2 < time_axis[-1])]
    errors = measure.phase_errors(ref, fb)
    # each cycle needs its feedback edge and the next one
    nearest = errors + ref
    following = np.array([np.any(fb > edge + PERIOD / 2) for edge in nearest])
    ref, errors, nearest = ref[following], errors[following], nearest[following]
    if ref.size < 2:
        raise BenchError("a pair run holds fewer than two judged cycles")
    next_fb = np.array([fb[fb > edge + PERIOD / 2][0] for edge in nearest])
    counts = np.array([measure.edge_counts([start, stop], ring_clk)[0] for start, stop in zip(nearest, next_fb)])
    charge = measure.cycle_charge(time_axis, values["i(vpump_meter)"], ref, PERIOD)
    decisions = measure.levels_at(time_axis, values["v(q)"], ref + PERIOD / 2, vdd / 2)
    power = measure.mean_power(time_axis, values["i(vdd)"], vdd, ref[0], ref[-1])
    return {"errors": errors, "charge": charge, "decisions": decisions, "counts": counts, "power": power}


def runs_at(corner, environ):
    return corner in CI_CORNERS or environ.get("LOOP_ALL_CORNERS") == "1"


def main():
    started = time.time()
    # the longest chain of runs in CI takes a free simulator slot first
    slots.set_priority(slots.HIGH)
    form = os.environ.get("LOOP_FORM", "two_run")
    if form not in ("two_run", "whole"):
        raise BenchError(f"LOOP_FORM is {form}, not two_run or whole")
    env = environment()
    if not runs_at(env["corner"], os.environ):
        raise BenchError(f"the closed loop runs at {', '.join(CI_CORNERS)} in CI; LOOP_ALL_CORNERS=1 "
                         f"runs it at {env['corner']} (signoff/pending, loop_corners)")
    env["dir"].mkdir(parents=True, exist_ok=True)
    (env["dir"] / ".spiceinit").write_text(f"set num_threads=1\nosdi {env['osdi']}\n")
    ports = top_ports()

    figures = whole_loop(env, ports) if form == "whole" else two_run(env, ports)
    for name, (value, run) in figures.items():
        print(f"{name} = {value}")
        log(f"{name} {run}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    runs.main(main, "loop bench")
