"""Whole-loop bench on transistors.

Measures the lock band and lock code of the corner on the assembled
analog top with the pump off, then runs the closed loop with the integral
path's RTL in d_cosim from half an LSB below the lock code and a 100 ps
phase error, and prints the lock figures over the last 32 reference
cycles.
"""

import concurrent.futures
import math
import os
import pathlib
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farin import measure  # noqa: E402

FREF = 250e6
N_DIV = 16
F_TARGET = N_DIV * FREF
KI = 8
PHASE_START = 100e-12
CODE_OFFSET = -0.5
FRACTION_BITS = 12
T_ENABLE = 12e-9
T_RUN = 300e-9
MAX_STEP = 2e-12
CODE_STEP = 1e-12
LOCK_CYCLES = 32
T_CODE = 16e-9
BAND_START = {"tt": 11, "ss_hot": 14, "ff_cold": 11}
BAND_TRIES = 6
PAIR_TRIES = 4
WORKERS = 2


class BenchError(RuntimeError):
    pass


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


def band_bits(band):
    fast = 1 if band >= 8 else 0
    trim = band - 8 * fast
    return {"fast": fast, "slow": 1 - fast, "trim0": trim & 1,
            "trim1": (trim >> 1) & 1, "trim2": (trim >> 2) & 1}


def divider_bits(n):
    return {f"n{bit}": (n >> bit) & 1 for bit in range(5)}


def tie(name, level):
    # a register bit through 1 kOhm, as in the ring bench; a tie cell's inner
    # gate node holds by leakage and stopped the ff_cold runs
    return f"Vtie_{name} {name}_source 0 {{{level}*vdd}}\nRtie_{name} {name}_source {name} {{1k*rscale}}"


def common_lines(env):
    return [
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice/vco.sp'}",
        f".include {ROOT / 'spice/divider.sp'}",
        f".include {ROOT / 'spice/farin_analog.sp'}",
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vdd}",
    ]


def static_ties(band, n):
    lines = ["* band and division ratio, static"]
    for name, level in {**band_bits(band), **divider_bits(n)}.items():
        lines.append(tie(name, level))
    return lines


KICKED = {"xpll.xvco.p1": "{vdd}", "xpll.xvco.n1": "0", "xpll.xvco.p3": "0", "xpll.xvco.n3": "{vdd}"}


def ring_kick():
    # asymmetric start so the ring leaves its metastable state
    return [".ic " + " ".join(f"v({node})={value}" for node, value in KICKED.items())]


def bias_point(env, band, code, name):
    """Node voltages of the bias, DAC, idle pump and still ring at a static code.

    The dynamic logic of the whole top has no DC solution, so the loop
    decks start with uic from these voltages instead of an operating point.
    The subcircuit keeps the parent's instance and net names.
    """
    deck = env["dir"] / f"{name}.cir"
    table = deck.with_suffix(".txt")
    lines = [f"bias point at code {code}"] + common_lines(env)[:3] + [
        ".subckt bias_point vdd vss ref fast slow trim0 trim1 trim2 n0 n1 n2 n3 n4",
        "+ d0 d1 d2 d3 d4 d5 d6 pump_en guard vc",
        "Xbias vdd vss vbn vbp vref bias",
        "Xvco vdd vss vc vbn fast slow trim0 trim1 trim2 outp outn vco",
        "Xbuffer vdd vss outp outn ring_clk vco_buffer",
        "Xpump vdd vss up dn pump_en guard n0 n1 n2 n3 n4 vref vbp vc charge_pump",
        "Xdac vdd vss d0 d1 d2 d3 d4 d5 d6 vref vc dac",
        "Xup_low vss vdd vdd up INVx1_ASAP7_75t_R",
        "Xdn_low vss vdd vdd dn INVx1_ASAP7_75t_R",
        ".ends bias_point",
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vdd}",
    ] + static_ties(band, N_DIV)
    for bit in range(7):
        lines.append(tie(f"d{bit}", (code >> bit) & 1))
    for net in ("ref", "pump_en", "guard"):
        lines.append(tie(net, 0))
    lines += [
        "Xpll vdd 0 ref fast slow trim0 trim1 trim2 n0 n1 n2 n3 n4",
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


def initial_lines(voltages):
    lines = ["* start from the bias block's and the DAC's own operating point"]
    for node, value in sorted(voltages.items()):
        lines.append(f".ic v({node})={value:.6e}")
    return lines


def top_and_run(voltages, signals, step, t_stop, path):
    """The analog top with its tile load, its start state and the transient."""
    return [
        "Xpll vdd 0 ref fast slow trim0 trim1 trim2 n0 n1 n2 n3 n4 d0 d1 d2 d3 d4 d5 d6",
        "+ pump_en guard gate_en q fb clk_out vc farin_analog",
        "Cload clk_out 0 20f",
    ] + ring_kick() + initial_lines(voltages) + [
        ".control",
        "save " + " ".join(signals),
        f"tran {step:.3e} {t_stop:.6e} 0 {step:.3e} uic",
        f"wrdata {path.with_suffix('.dat')} " + " ".join(signals),
        "quit",
        ".endc",
        ".end",
    ]


def code_deck(env, band, code, path, voltages):
    lines = [f"lock band code {code} band {band}"] + common_lines(env) + static_ties(band, N_DIV)
    lines.append("* static code and idle proportional path")
    for bit in range(7):
        lines.append(tie(f"d{bit}", (code >> bit) & 1))
    for name, level in {"pump_en": 0, "guard": 0, "gate_en": 1, "ref": 0}.items():
        lines.append(tie(name, level))
    # 1 ps puts the ring 0.12 % faster than the loop run's 2 ps, but a lock
    # code taken at 2 ps left the loop unsettled (see the design notes)
    lines += top_and_run(voltages, ["v(xpll.ring_clk)", "v(vc)"], CODE_STEP, T_CODE, path)
    path.write_text("\n".join(lines) + "\n")


def run_spice(deck, data=True):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name}: exit {result.returncode}")
    for marker in ("Error", "error:", "Timestep too small", "singular matrix"):
        if marker in text:
            raise BenchError(f"ngspice reported '{marker}' in {log.name}")
    return deck.with_suffix(".dat") if data else None


def ring_frequency(env, band, code):
    deck = env["dir"] / f"code_b{band}_c{code}.cir"
    voltages = bias_point(env, band, code, f"bias_b{band}_c{code}")
    code_deck(env, band, code, deck, voltages)
    time_axis, values = measure.read_wrdata(run_spice(deck))
    clock = values[:, 0]
    if time_axis[-1] < T_CODE * 0.999:
        raise BenchError(f"{deck.name} stopped at {time_axis[-1]:.3e} s")
    edges = measure.crossings(time_axis, clock, env["vdd"] / 2, rising=True)
    # the ring's gate load pulls vc a few millivolts below the static bias
    # point within about 8 ns, so the count starts after that
    return measure.mean_frequency(edges[edges > T_CODE - 6e-9])


def measure_codes(env, band, codes):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {code: pool.submit(ring_frequency, env, band, code) for code in codes}
        return {code: future.result() for code, future in futures.items()}


def lock_code(env):
    band = BAND_START.get(env["corner"], 8)
    for _ in range(BAND_TRIES):
        low, high = measure_codes(env, band, (32, 96)).values()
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
        below, above = measure_codes(env, band, (floor_code, floor_code + 1)).values()
        points.update({floor_code: below, floor_code + 1: above})
        if not below < above:
            raise BenchError(f"codes {floor_code} and {floor_code + 1} are not monotonic")
        estimate = floor_code + (F_TARGET - below) / (above - below)
        if floor_code <= estimate <= floor_code + 1:
            return band, estimate, above - below, points
    raise BenchError(f"the lock code did not settle between adjacent codes near {estimate:.2f}")


def compile_integral(env, preset):
    vvp = env["dir"] / "loop_integral.vvp"
    command = ["iverilog", "-g2012", f"-Ploop_integral.PRESET={preset}", f"-Ploop_integral.KI={KI}",
               "-o", str(vvp), str(ROOT / "benches/loop_integral.sv"), str(ROOT / "rtl/integral_path.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + result.stderr.strip())
    return vvp


def loop_deck(env, band, vvp, ref_delay, t_stop, path, signals, voltages):
    bits = " ".join(f"dd{bit}" for bit in range(7))
    msb_first = " ".join(f"dd{bit}" for bit in reversed(range(7)))
    lines = [f"closed loop band {band}"] + common_lines(env) + static_ties(band, N_DIV)
    lines += [
        "* reference through two kit inverters",
        f"Vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {0.5 / FREF - 20e-12:.6e} {1 / FREF:.6e})",
        "Xref1 0 vddl ref_source ref_bar INVx1_ASAP7_75t_R",
        "Xref2 0 vddl ref_bar ref INVx2_ASAP7_75t_R",
        "* loop enable",
        f"Vrun run_source 0 pulse({{vdd}} 0 {T_ENABLE:.6e} 20p 20p 1 2)",
        "Xrun1 0 vddl run_source pump_en INVx1_ASAP7_75t_R",
        tie("guard", 0),
        tie("gate_en", 1),
        "* integral path RTL",
        "Aclock [ref q pump_en reset_n] [dclk dq drun dreset_n] bridge_in",
        ".model bridge_in adc_bridge in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=1e-12 fall_delay=1e-12",
        "* power-on reset, whose release also makes d_cosim publish the preset",
        "Vreset reset_n 0 pulse(0 {vdd} 20p 1p 1p 1 2)",
        # d_cosim lists a vector's bits from the most significant down
        f"Adut [dclk dq drun dreset_n] [{msb_first}] integral_rtl",
        f".model integral_rtl d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=10p",
        f"Abits [{bits}] [" + " ".join(f"db{bit}" for bit in range(7)) + "] bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p",
    ]
    for bit in range(7):
        lines.append(f"Xbit{bit}a 0 vddl db{bit} dn{bit} INVx1_ASAP7_75t_R")
        lines.append(f"Xbit{bit}b 0 vddl dn{bit} d{bit} INVx2_ASAP7_75t_R")
    lines += top_and_run(voltages, signals, MAX_STEP, t_stop, path)
    path.write_text("\n".join(lines) + "\n")


def read_signals(path, signals, t_stop):
    time_axis, values = measure.read_wrdata(path, repeated_times=True)
    if values.shape[1] != len(signals):
        raise BenchError(f"{path.name} holds {values.shape[1]} vectors, not {len(signals)}")
    if time_axis[-1] < t_stop * 0.9999:
        raise BenchError(f"{path.name} stopped at {time_axis[-1]:.4e} s of {t_stop:.4e} s")
    return {name: values[:, index] for index, name in enumerate(signals)}, time_axis


def first_reference_delay(env, band, vvp, voltages):
    """Source delay that puts the first reference edge after the enable
    PHASE_START ahead of its feedback edge.

    Before the enable the pump is off, so the feedback edges depend on the
    reference phase only through the timing of the sigma-delta's dither,
    a few picoseconds, and one run with any delay serves. The run prints
    the start error it got as start_phase_ps.
    """
    trial = 1e-9
    t_stop = T_ENABLE + 3 / FREF
    deck = env["dir"] / "loop_start.cir"
    signals = ["v(ref)", "v(fb)"]
    loop_deck(env, band, vvp, trial, t_stop, deck, signals, voltages)
    values, time_axis = read_signals(run_spice(deck), signals, t_stop)
    level = env["vdd"] / 2
    ref_edges = measure.crossings(time_axis, values["v(ref)"], level, rising=True)
    fb_edges = measure.crossings(time_axis, values["v(fb)"], level, rising=True)
    # uic starts the buffer from zero, so skip its power-up edge
    ref_lag = ref_edges[ref_edges > trial / 2][0] - (trial + 10e-12)
    if not 0 < ref_lag < 100e-12:
        raise BenchError(f"reference buffer delay {ref_lag:.3e} s is not plausible")
    after = fb_edges[fb_edges - PHASE_START > T_ENABLE]
    if after.size == 0:
        raise BenchError("the divider gave no feedback edge after the loop enable")
    target = after[0] - PHASE_START
    return (target - ref_lag - 10e-12) % (1 / FREF)


def main():
    started = time.time()
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    (env["dir"] / ".spiceinit").write_text(f"set num_threads=1\nosdi {env['osdi']}\n")

    band, code, lsb_hz, points = lock_code(env)
    start_code = code + CODE_OFFSET
    preset = int(round(start_code * (1 << FRACTION_BITS)))
    vvp = compile_integral(env, preset)

    voltages = bias_point(env, band, preset >> FRACTION_BITS, "bias_start")
    ref_delay = first_reference_delay(env, band, vvp, voltages)
    t_stop = T_ENABLE + T_RUN
    deck = env["dir"] / "loop.cir"
    signals = ["v(ref)", "v(fb)", "v(clk_out)", "v(vc)", "i(vdd)"]
    loop_deck(env, band, vvp, ref_delay, t_stop, deck, signals, voltages)
    values, time_axis = read_signals(run_spice(deck), signals, t_stop)

    vdd = env["vdd"]
    ref_edges = measure.crossings(time_axis, values["v(ref)"], vdd / 2, rising=True)
    fb_edges = measure.crossings(time_axis, values["v(fb)"], vdd / 2, rising=True)
    out_edges = measure.crossings(time_axis, values["v(clk_out)"], vdd / 2, rising=True)
    ref_edges = ref_edges[ref_edges > T_ENABLE]
    errors = measure.phase_errors(ref_edges, fb_edges)
    start_phase = errors[0]
    lock_phase = measure.lock_phase_ps(ref_edges, fb_edges, LOCK_CYCLES)
    lock_freq = measure.lock_freq_ppm(ref_edges, out_edges, F_TARGET, LOCK_CYCLES)
    window_start = ref_edges[-LOCK_CYCLES - 1]
    power = measure.mean_power(time_axis, values["i(vdd)"], vdd, window_start, ref_edges[-1])
    settling = measure.settling_time(ref_edges, errors, 15e-12, start=T_ENABLE)
    trace = env["dir"] / "loop_phase.csv"
    trace.write_text("".join(f"{edge:.6e},{error:.6e}\n" for edge, error in zip(ref_edges, errors)))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"lock_band = {band}")
    print(f"lock_code = {code:.4f}")
    print(f"start_code = {preset / (1 << FRACTION_BITS):.4f}")
    print(f"lsb_mhz = {lsb_hz / 1e6:.4f}")
    print(f"start_phase_ps = {start_phase * 1e12:.2f}")
    print(f"lock_phase_ps = {lock_phase:.3f}")
    print(f"lock_freq_ppm = {lock_freq:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    if math.isfinite(settling):
        print(f"settling_ns = {settling * 1e9:.2f}")
    else:
        print("phase error still outside 15 ps at the end of the run", file=sys.stderr)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")
    for code_point, frequency in sorted(points.items()):
        print(f"f_code{code_point}_ghz = {frequency / 1e9:.5f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
