import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from farin import slots  # noqa: E402
from farin.measure import read_wrdata  # noqa: E402
from mismatch import SEEDS, with_mismatch  # noqa: E402

BITS = 7
CODES = 2 ** BITS
CARRIES = (32, 64, 96)
# transitions from carry - WINDOW to carry + WINDOW count as around the carry
WINDOW = 2
RING_GATES_F = 20e-15

# step response and sigma-delta ripple, code 63 to 64 then 64 and 65 every reference cycle
T_STEP = 1e-9
T_TOGGLE = 41e-9
T_PERIOD = 4e-9
TOGGLES = 10
T_STOP = T_TOGGLE + TOGGLES * T_PERIOD
T_EDGE = 20e-12
RIPPLE_FROM = T_STOP - 4 * T_PERIOD

POINT = re.compile(r"^dac_point\s+(\S+)\s+(\S+)\s*$")


def log(message):
    print(message, file=sys.stderr)


# deck text

def driver_lines(sources):
    """Kit inverters on d0..d6, fed from the given source lines for b0..b6."""
    lines = list(sources)
    for bit in range(BITS):
        lines += [
            f"Xi{bit} vss vdd b{bit} d{bit} INVx1_ASAP7_75t_R",
            f"Cwb{bit} b{bit} vss {{cwire*cscale}}",
            f"Cwdd{bit} d{bit} vss {{cwire*cscale}}",
        ]
    return lines


def core_lines(title, header, netlist):
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Xbias vdd vss vbn vbp vref bias",
        "Xdac vdd vss d0 d1 d2 d3 d4 d5 d6 vref vc dac",
        "",
        "* ring control gates on vc",
        f"Cring vc vss {{{RING_GATES_F * 1e15:g}f*cscale}}",
        "",
        "* the bias cell's operating point needs a hint at ff_cold, and the off",
        "* bypass switch of its vbn filter leaves a singular node there at -40 C",
        ".nodeset v(vbn)=0.35 v(xbias.nb)=0.35",
        ".option rshunt=1e10",
    ]


def transfer_deck(header, netlist, vdd):
    """One operating point a code, code k printed as 'dac_point k vc'."""
    # the drivers invert, so b is the complement of the code bit
    sources = [f"Vb{bit} b{bit} 0 {vdd:g}" for bit in range(BITS)]
    lines = core_lines("dac transfer, one operating point a code", header, netlist)
    lines += ["", "* code bits, inverted"] + driver_lines(sources)
    lines += ["", ".control", "set noaskquit"]
    for code in range(CODES):
        for bit in range(BITS):
            level = "0" if (code >> bit) & 1 else f"{vdd:g}"
            lines.append(f"alter Vb{bit} dc = {level}")
        lines += ["op", "let vcode = v(vc)", f"echo \"dac_point {code} $&vcode\""]
    lines += ["let vsupply = v(vdd)", "echo \"dac_point vdd $&vsupply\"", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bit_pwl(bit, vdd_name="vdd"):
    """Inverted drive of one bit for 63, then 64 at T_STEP, then 64 and 65 alternating."""
    def level(code):
        return "0" if (code >> bit) & 1 else f"{{{vdd_name}}}"

    codes = [(0.0, 63), (T_STEP, 64)]
    for index in range(TOGGLES):
        codes.append((T_TOGGLE + index * T_PERIOD, 65 if index % 2 == 0 else 64))
    points = [f"0 {level(63)}"]
    previous = 63
    for time, code in codes[1:]:
        points.append(f"{time * 1e9:.3f}n {level(previous)}")
        points.append(f"{(time + T_EDGE) * 1e9:.3f}n {level(code)}")
        previous = code
    return f"Vb{bit} b{bit} 0 pwl({' '.join(points)})"


def ripple_deck(header, netlist):
    lines = core_lines("dac step response and sigma-delta ripple", header, netlist)
    lines += ["", "* code 63, 64 at 1 ns, then 64 and 65 a reference cycle each"]
    lines += driver_lines([bit_pwl(bit) for bit in range(BITS)])
    lines += [
        "",
        ".options method=trap",
        f".tran 10p {T_STOP * 1e9:g}n 0 50p",
        ".control",
        "set noaskquit",
        "run",
        "wrdata ripple.txt v(vc)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurement

def parse_points(text):
    """Curve of vc by code from the dac_point lines, and the supply."""
    values = {}
    supply = None
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        key, raw = match.groups()
        try:
            value = float(raw)
        except ValueError as error:
            raise ValueError(f"dac_point {key}: {raw} is not a number") from error
        if not math.isfinite(value):
            raise ValueError(f"dac_point {key} is not finite")
        if key == "vdd":
            supply = value
            continue
        code = int(key)
        if code in values:
            raise ValueError(f"code {code} printed twice")
        values[code] = value
    missing = [code for code in range(CODES) if code not in values]
    if missing:
        raise ValueError(f"{len(missing)} codes missing, first {missing[0]}")
    if supply is None:
        raise ValueError("no supply point")
    return np.array([values[code] for code in range(CODES)]), supply


def steps_lsb(vc):
    """Each code's step in LSB of the curve's own end-point line, sink current rising with code."""
    vc = np.asarray(vc, dtype=float)
    if vc.shape != (CODES,):
        raise ValueError(f"need {CODES} codes, got {vc.shape}")
    if not np.all(np.isfinite(vc)):
        raise ValueError("curve holds NaN or infinite values")
    lsb = (vc[0] - vc[-1]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError("vc does not fall from code 0 to the top code")
    return (vc[:-1] - vc[1:]) / lsb


def step_figures(vc):
    """Smallest and largest step over the range and around each carry.

    steps[k] is the step from code k to k + 1.
    """
    steps = steps_lsb(vc)
    figures = {"step_min_lsb": float(steps.min()), "step_max_lsb": float(steps.max())}
    for carry in CARRIES:
        around = steps[carry - 1 - WINDOW:carry + WINDOW]
        figures[f"step_{carry}_lsb"] = float(steps[carry - 1])
        figures[f"step_{carry}_min_lsb"] = float(around.min())
        figures[f"step_{carry}_max_lsb"] = float(around.max())
    mid = [figures[f"step_{carry}_{end}_lsb"] for carry in CARRIES for end in ("min", "max")]
    figures["mid_step_min_lsb"] = min(mid)
    figures["mid_step_max_lsb"] = max(mid)
    return figures


def worst_seed(figures_by_seed):
    """The seed with the smallest step, the lower seed on a tie."""
    if not figures_by_seed:
        raise ValueError("no seeds")
    return min(sorted(figures_by_seed), key=lambda seed: figures_by_seed[seed]["step_min_lsb"])


def step_tau(t, v, start, stop):
    """Time constant of a single-pole settling inside [start, stop].

    The final level is fitted too, so the window need not reach it. Raises
    ValueError when no time constant between 0.1 and 100 ns fits.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or not np.all(np.diff(t) > 0):
        raise ValueError("waveform is not a rising time series")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError("window holds too few samples")
    tw = t[inside] - start
    vw = v[inside]
    if np.ptp(vw) == 0:
        raise ValueError("no settling in the window")

    def residual(tau):
        basis = np.column_stack([np.ones_like(tw), np.exp(-tw / tau)])
        fit, *_ = np.linalg.lstsq(basis, vw, rcond=None)
        return float(np.sum((basis @ fit - vw) ** 2))

    taus = np.geomspace(0.1e-9, 100e-9, 400)
    errors = [residual(tau) for tau in taus]
    best = int(np.argmin(errors))
    if best in (0, len(taus) - 1):
        raise ValueError("no time constant fits inside 0.1 to 100 ns")
    # refine between the neighbours
    fine = np.geomspace(taus[best - 1], taus[best + 1], 200)
    return float(fine[int(np.argmin([residual(tau) for tau in fine]))])


def peak_to_peak(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError("window holds too few samples")
    return float(v[inside].max() - v[inside].min())


# runs

def run_deck(workdir, name, text):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    with open(workdir / f"{name}.log", "w") as out, slots.slot():
        status = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT).returncode
    output = (workdir / f"{name}.log").read_text()
    if status != 0:
        raise RuntimeError(f"{name}: ngspice exit {status}")
    # a singular matrix on the first newton pass is a warning that gmin stepping recovers
    if re.search(r"^error|no convergence|iteration limit|aborted|timestep too small", output, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"{name}: ngspice reported a failed solution")
    return output


def prepare(workdir):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")


def transfer(workdir, header, netlist, vdd, name="transfer"):
    """vc by code (array of 128) and the supply, from one operating point a code."""
    curve, supply = parse_points(run_deck(workdir, name, transfer_deck(header, netlist, vdd)))
    return curve, supply


def seed_curves(workdir, header, netlist, vdd, sigma_vt, seeds=SEEDS):
    """vc by code for each mismatch seed, as {seed: array of 128}.

    Every transistor of the DAC draws delvtrand at sigma_vt a fin in a copy of
    netlist, so the bias and drivers stay nominal. The model bench takes the
    worst seed's curve from here.
    """
    workdir = Path(workdir)
    prepare(workdir)
    text = Path(netlist).read_text()
    curves = {}
    for seed in seeds:
        copy = workdir / f"netlist_seed{seed}.sp"
        copy.write_text(with_mismatch(text, seed, sigma_vt)[0])
        curves[seed], _ = transfer(workdir, header, copy, vdd, name=f"transfer_seed{seed}")
    return curves


def children_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    sigma_vt = float(os.environ["SIGNOFF_SIGMA_VT"])
    prepare(workdir)
    if "INVx1_ASAP7_75t_R" not in Path(netlist).read_text():
        raise RuntimeError("no kit inverter in the netlist for the bit drivers")

    # nominal transfer
    vc, supply = transfer(workdir, header, netlist, vdd)
    nominal = step_figures(vc)
    lsb_v = (vc[0] - vc[-1]) / (CODES - 1)
    print(f"vc_code0_v = {vc[0]:.5f}")
    for code in CARRIES:
        print(f"vc_code{code}_v = {vc[code]:.5f}")
    print(f"vc_code127_v = {vc[-1]:.5f}")
    print(f"drop_code0_mv = {1e3 * (supply - vc[0]):.3f}")
    print(f"drop_code127_mv = {1e3 * (supply - vc[-1]):.3f}")
    print(f"lsb_mv = {1e3 * lsb_v:.4f}")
    print(f"nominal_step_min_lsb = {nominal['step_min_lsb']:.4f}")
    print(f"nominal_step_max_lsb = {nominal['step_max_lsb']:.4f}")

    # step response and ripple
    run_deck(workdir, "ripple", ripple_deck(header, netlist))
    t, values = read_wrdata(workdir / "ripple.txt")
    if t[-1] < T_STOP * (1 - 1e-6):
        raise RuntimeError(f"ripple run stopped at {t[-1]:.4g} s")
    wave = values[:, 0]
    # the carry glitch lasts about 1 ns, so the fit starts 3 ns after the step
    tau = step_tau(t, wave, T_STEP + 3e-9, T_TOGGLE - T_EDGE)
    ripple = peak_to_peak(t, wave, RIPPLE_FROM, T_STOP)
    print(f"step_tau_ns = {tau * 1e9:.3f}")
    print(f"pole_mhz = {1e-6 / (2 * math.pi * tau):.2f}")
    print(f"ripple_toggle_mv = {1e3 * ripple:.4f}")
    print(f"ripple_toggle_lsb = {ripple / lsb_v:.4f}")

    # mismatch seeds
    curves = seed_curves(workdir, header, netlist, vdd, sigma_vt)
    figures = {seed: step_figures(curve) for seed, curve in curves.items()}
    for seed in SEEDS:
        line = ", ".join(f"{key} {value:.3f}" for key, value in figures[seed].items())
        log(f"dac seed {seed}: {line}")
        print(f"seed{seed}_step_min_lsb = {figures[seed]['step_min_lsb']:.4f}")
        print(f"seed{seed}_step_max_lsb = {figures[seed]['step_max_lsb']:.4f}")
        for carry in CARRIES:
            print(f"seed{seed}_step_{carry}_min_lsb = {figures[seed][f'step_{carry}_min_lsb']:.4f}")
            print(f"seed{seed}_step_{carry}_max_lsb = {figures[seed][f'step_{carry}_max_lsb']:.4f}")
    worst = worst_seed(figures)
    print(f"worst_seed = {worst}")
    print(f"step_min_lsb = {min(f['step_min_lsb'] for f in figures.values()):.4f}")
    print(f"step_max_lsb = {max(f['step_max_lsb'] for f in figures.values()):.4f}")
    print(f"mid_step_min_lsb = {min(f['mid_step_min_lsb'] for f in figures.values()):.4f}")
    print(f"mid_step_max_lsb = {max(f['mid_step_max_lsb'] for f in figures.values()):.4f}")
    print(f"cpu_minutes = {children_cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        log(f"dac: {error}")
        sys.exit(1)
