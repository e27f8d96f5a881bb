import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farin.measure import crossings, mean_frequency, read_wrdata  # noqa: E402

STAGES = 9
FUNDAMENTAL_DEG = 180.0 / STAGES
MODE_TOLERANCE_DEG = 8.0
WORKERS = 2

# each code from its own operating point; counting over 10 to 16 ns moved
# no band edge by more than 0.014 % at tt
CODES = (0, 127)
T_STOP = 10e-9
WINDOW = 6e-9
MIN_CYCLES = 3
T_STEP = 2e-12

COVER_LOW_HZ = 2.0e9
COVER_HIGH_HZ = 4.0e9


def log(message):
    print(message, file=sys.stderr)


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


def band_order(bands):
    """Indices of bands sorted by centre frequency, each band a (f_lo, f_hi) pair."""
    return sorted(range(len(bands)), key=lambda i: (bands[i][0] + bands[i][1]) / 2)


def overlaps_pct(bands, low=None, high=None):
    """Overlap of each adjacent pair in frequency order, in % of the lower band's top.

    With low and high, only pairs whose handover lies inside [low, high] count.
    A negative value is a gap.
    """
    if len(bands) < 2:
        raise ValueError("need two bands for an overlap")
    for f_lo, f_hi in bands:
        if not (math.isfinite(f_lo) and math.isfinite(f_hi) and 0 < f_lo < f_hi):
            raise ValueError(f"band ({f_lo}, {f_hi}) is not a rising range")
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


def deck(fast, trim, code, header, netlist, vco, kit_inverter):
    bits = [(trim >> k) & 1 for k in range(3)]
    lines = [
        f"ring band fast={fast} trim={trim} code={code}",
        f".include {header}",
        f".include {netlist}",
        f".include {vco}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "Xbias vdd vss vbn vbp vref bias",
        "Xdac vdd vss d0 d1 d2 d3 d4 d5 d6 vref vc dac",
        "Xvco vdd vss vc vbn fast slow trim0 trim1 trim2 outp outn vco",
        "Xbuf vdd vss outp outn out vco_buffer",
        "",
        "* band bits from the register, static",
        f"Vfast fastd 0 {{{fast}*vdd}}",
        "Rfast fastd fast {1k*rscale}",
        f"Vslow slowd 0 {{{1 - fast}*vdd}}",
        "Rslow slowd slow {1k*rscale}",
    ]
    for k, bit in enumerate(bits):
        lines += [f"Vtrim{k} trim{k}d 0 {{{bit}*vdd}}", f"Rtrim{k} trim{k}d trim{k} {{1k*rscale}}"]
    lines += ["", f"* dac code {code}, static"]
    for k in range(7):
        bit = (code >> k) & 1
        if kit_inverter:
            lines += [
                f"Vd{k} dn{k} 0 {{{1 - bit}*vdd}}",
                f"Xd{k} vss vdd dn{k} d{k} INVx1_ASAP7_75t_R",
            ]
        else:
            lines += [
                f"Vd{k} dd{k} 0 {{{bit}*vdd}}",
                f"Rd{k} dd{k} d{k} {{1k*rscale}}",
            ]
    lines += [
        "",
        "* divider and gate inputs",
        "Cload out vss {1f*cscale}",
        "",
        "* start-up kick in place of noise",
        "Ikick 0 outp pwl(0 0 50p 0 60p 20u 80p 20u 90p 0)",
        "",
        "* the bias cell's operating point needs a hint at ff_cold",
        ".nodeset v(vbn)=0.35",
        "* and at code 127 a 10 GOhm shunt a node, which moved band 0 at tt by 0.012 %",
        ".option rshunt=1e10",
        f".tran {T_STEP} {T_STOP} 0 {T_STEP}",
        ".options method=trap",
        ".control",
        "run",
        f"wrdata band_f{fast}_t{trim}_c{code}.txt v(out) v(xvco.p1)-v(xvco.n1) v(xvco.p2)-v(xvco.n2) v(vc)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(workdir, fast, trim, code, texts):
    name = f"band_f{fast}_t{trim}_c{code}"
    path = workdir / f"{name}.sp"
    path.write_text(deck(fast, trim, code, *texts))
    data = workdir / f"{name}.txt"
    if data.exists():
        data.unlink()
    with open(workdir / f"{name}.log", "w") as out:
        code = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise RuntimeError(f"{name}: ngspice exit {code}")
    t, values = read_wrdata(data)
    if t[-1] < T_STOP * (1 - 1e-6):
        raise RuntimeError(f"{name}: stopped at {t[-1]:.4g} s before {T_STOP:.4g} s")
    return t, values


def measure(workdir, header, netlist, jobs, vdd, workers=WORKERS):
    """Frequency, mean vc and stage phase of each (band, code) in jobs.

    band is the register index 8*fast + trim. Other benches call this to
    measure the ring at their own corner, so its keys stay put.
    """
    kit_inverter = "INVx1_ASAP7_75t_R" in Path(netlist).read_text()
    texts = (header, netlist, str(ROOT / "spice" / "vco.sp"), kit_inverter)
    start, stop = T_STOP - WINDOW, T_STOP

    def one(job):
        band, code = job
        t, values = simulate(workdir, band // 8, band % 8, code, texts)
        out, first, second, vc = values.T
        inside = (t >= start) & (t <= stop)
        return {
            "f_hz": window_frequency(t, out, vdd / 2, start, stop),
            "vc_v": float(np.mean(vc[inside])),
            "phase_deg": stage_phase_deg(t, first, second, start, stop),
        }

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


def measure_band(low_run, high_run, vdd):
    result = {}
    start, stop = T_STOP - WINDOW, T_STOP
    for key, (t, values) in (("lo", low_run), ("hi", high_run)):
        out, first, second, vc = values.T
        result[f"f_{key}"] = window_frequency(t, out, vdd / 2, start, stop)
        result[f"phase_{key}"] = stage_phase_deg(t, first, second, start, stop)
        inside = (t >= start) & (t <= stop)
        result[f"vc_{key}"] = float(np.mean(vc[inside]))
    return result


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")

    kit_inverter = "INVx1_ASAP7_75t_R" in Path(netlist).read_text()
    if not kit_inverter:
        log("ring: no kit inverter in the netlist, dac bits driven by static sources through 1 kOhm")
    texts = (header, netlist, str(ROOT / "spice" / "vco.sp"), kit_inverter)

    bands = [(fast, trim) for fast in (0, 1) for trim in range(8)]
    jobs = [(fast, trim, code) for fast, trim in bands for code in CODES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = dict(zip(jobs, pool.map(lambda job: simulate(workdir, *job, texts), jobs)))

    figures = []
    for fast, trim in bands:
        try:
            figure = measure_band(runs[fast, trim, CODES[0]], runs[fast, trim, CODES[1]], vdd)
        except ValueError as error:
            raise ValueError(f"band fast={fast} trim={trim}: {error}") from error
        figure["code"] = 8 * fast + trim
        figure["kvco"] = (figure["f_hi"] - figure["f_lo"]) / (figure["vc_lo"] - figure["vc_hi"])
        log(f"band fast={fast} trim={trim}: {figure['f_lo'] / 1e9:.3f} to {figure['f_hi'] / 1e9:.3f} GHz, "
            f"vc {figure['vc_lo']:.3f} to {figure['vc_hi']:.3f} V, phase {figure['phase_lo']:.1f}/{figure['phase_hi']:.1f} deg")
        figures.append(figure)

    ranges = [(f["f_lo"], f["f_hi"]) for f in figures]
    for lo, hi in ranges:
        if not lo < hi:
            raise RuntimeError("a band's frequency does not rise from code 0 to code 127")
    order = band_order(ranges)
    kvco = [figures[i]["kvco"] for i in order]
    mode_errors = sum(
        1 for f in figures
        if abs(f["phase_lo"] - FUNDAMENTAL_DEG) > MODE_TOLERANCE_DEG
        or abs(f["phase_hi"] - FUNDAMENTAL_DEG) > MODE_TOLERANCE_DEG
    )

    print(f"f_low_ghz = {min(lo for lo, _ in ranges) / 1e9:.4f}")
    print(f"f_high_ghz = {max(hi for _, hi in ranges) / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps_pct(ranges, COVER_LOW_HZ, COVER_HIGH_HZ)):.3f}")
    print(f"overlap_all_min_pct = {min(overlaps_pct(ranges)):.3f}")
    print(f"kvco_min_hz_per_v = {min(kvco):.4e}")
    print(f"kvco_max_hz_per_v = {max(kvco):.4e}")
    print(f"kvco_spread_pct = {100 * (max(kvco) - min(kvco)) / (max(kvco) + min(kvco)):.2f}")
    print(f"mode_errors = {mode_errors}")
    for index, band in enumerate(order):
        figure = figures[band]
        print(f"band{index}_code = {figure['code']}")
        print(f"f_b{index}_lo_ghz = {figure['f_lo'] / 1e9:.4f}")
        print(f"f_b{index}_hi_ghz = {figure['f_hi'] / 1e9:.4f}")
        print(f"kvco_b{index}_hz_per_v = {figure['kvco']:.4e}")
        print(f"phase_b{index}_deg = {min(figure['phase_lo'], figure['phase_hi'], key=lambda p: -abs(p - FUNDAMENTAL_DEG)):.2f}")
        print(f"vc_b{index}_lo_v = {figure['vc_lo']:.4f}")
        print(f"vc_b{index}_hi_v = {figure['vc_hi']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        log(f"ring: {error}")
        sys.exit(1)
