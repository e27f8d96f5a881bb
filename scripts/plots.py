"""Plots for the datasheet, drawn from the last ring and loop runs at tt.

Writes doc/tuning_tt.png from the ring bench's printed band figures and
doc/lock_tt.png from the loop bench's settling run, with the model's run
from the same start. An optional argument names another run folder (the
build/signoff of a clean clone).
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff"
CODES = (0, 32, 64, 96, 127)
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
    bands = sorted({int(match.group(1)) for name in figures
                    for match in [re.fullmatch(r"f_b(\d+)_c0_ghz", name)] if match})
    if not bands:
        raise SystemExit("the ring run printed no band figures")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in bands:
        points = [figures[f"f_b{band}_c{code}_ghz"] for code in CODES]
        axes.plot(CODES, points, marker="o", markersize=3, label=f"{band}")
    axes.axhspan(2.0, 4.0, color="0.9", zorder=0)
    axes.axvspan(32, 96, color="0.95", zorder=0)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Bands at tt, five codes (ring bench, transistors)")
    axes.legend(ncol=4, fontsize=6, title="band", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/tuning_tt.png")


def lock_transient():
    folder = run_folder("loop")
    trace = np.loadtxt(folder / "settling_phase.csv", delimiter=",", ndmin=2)
    if trace.shape[1] != 3 or trace.shape[0] < 2:
        raise SystemExit(f"{folder / 'settling_phase.csv'} is not a settling trace")
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    start = trace[0, 0]
    axes.plot((trace[:, 0] - start) * 1e9, trace[:, 1] * 1e12, marker=".", markersize=3,
              label="settling run (transistor pump, PFD, DAC, flop)")
    axes.plot((trace[:, 0] - start) * 1e9, trace[:, 2] * 1e12, linewidth=1, label="model")
    axes.axhspan(-15, 15, color="0.9", zorder=0)
    axes.set_ylabel("fb - ref (ps)")
    axes.set_xlabel("time after the step (ns)")
    axes.set_title("Settling run at tt, N = 16 (loop bench)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/lock_tt.png")


if __name__ == "__main__":
    lock_transient()
    tuning_curves()
