"""Plots for the datasheet, drawn from the last ring and loop runs at tt.

Writes doc/tuning_tt.png from the ring bench's printed band figures and
doc/lock_tt.png from the loop bench's phase trace and control voltage.
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farin import measure  # noqa: E402

RUNS = ROOT / "build/signoff"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_folder(bench, corner="tt"):
    for kind in (f"farin.sim.{bench}", "farin"):
        folder = RUNS / kind / "spec" / bench / corner
        if folder.is_dir():
            return folder
    raise SystemExit(f"no {bench} run at {corner} under {RUNS}; run 'make {bench}' first")


def printed_figures(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise SystemExit(f"no command.log in {folder}")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def tuning_curves():
    figures = printed_figures(run_folder("ring"))
    bands = sorted(int(name[3:-7]) for name in figures if re.fullmatch(r"f_b\d+_lo_ghz", name))
    if not bands:
        raise SystemExit("the ring run printed no band figures")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in bands:
        low, high = figures[f"f_b{band}_lo_ghz"], figures[f"f_b{band}_hi_ghz"]
        axes.plot([0, 127], [low, high], marker="o", markersize=3, label=f"{band}")
    axes.axhspan(2.0, 4.0, color="0.9", zorder=0)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Bands at tt, codes 0 and 127 (ring bench)")
    axes.legend(ncol=4, fontsize=6, title="band", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/tuning_tt.png")


def lock_transient():
    folder = run_folder("loop")
    trace = np.loadtxt(folder / "loop_phase.csv", delimiter=",", ndmin=2)
    time_axis, values = measure.read_wrdata(folder / "loop.dat", repeated_times=True)
    figure, (phase, control) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    phase.plot(trace[:, 0] * 1e9, trace[:, 1] * 1e12, marker=".", markersize=3)
    phase.axhspan(-20, 20, color="0.9", zorder=0)
    phase.set_ylabel("fb - ref (ps)")
    phase.set_title("Transistor loop at tt, N = 16 (loop bench)")
    control.plot(time_axis * 1e9, values[:, 3] * 1e3, linewidth=0.5)
    control.set_ylabel("vc (mV)")
    control.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/lock_tt.png")


if __name__ == "__main__":
    lock_transient()
    tuning_curves()
