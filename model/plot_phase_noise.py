"""Plot the model bench's phase noise by source (writes doc/phase_noise_ss_hot.png).

Reads phase_noise.csv from the model bench's run folder at ss_hot. The
figure is an estimate from simulated impulse sensitivities and device
noise, as the bench's figures are.
"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "build/signoff/farin.sim.model/spec/model/ss_hot/phase_noise.csv"


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "frequency_hz":
        raise ValueError(f"{path} is not a phase noise table")
    names = rows[0][1:]
    values = np.array([[float(v) for v in row] for row in rows[1:]])
    if values.shape[1] != len(names) + 1 or not np.all(np.isfinite(values)):
        raise ValueError(f"{path} holds a short or non-finite row")
    return values[:, 0], {name: values[:, i + 1] for i, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?", default=str(DEFAULT))
    parser.add_argument("--out", default=str(ROOT / "doc/phase_noise_ss_hot.png"))
    args = parser.parse_args()
    f, sources = read(args.table)
    keep = (f >= 10e3) & (f <= 100e6)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    closed = [name for name in sources if name != "free_ring"]
    total = sum(sources[name] for name in closed)
    axes.semilogx(f[keep], 10 * np.log10(total[keep] / 2), "k", linewidth=2, label="total, closed loop")
    for name in closed:
        axes.semilogx(f[keep], 10 * np.log10(np.maximum(sources[name][keep], 1e-30) / 2), label=name)
    axes.semilogx(f[keep], 10 * np.log10(sources["free_ring"][keep] / 2), "k:", label="ring, open loop")
    axes.set_ylim(-170, -40)
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise by source at ss_hot, N = 16 (model estimate)", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
