"""Phase noise of the loop by source, from simulated sensitivities.

Spectra are one-sided, S_phi in rad^2/Hz of the output at f0. A current
noise i into a node whose impulse sensitivity is h (rad/C) gives
dphi/dt = h*i, so white noise S_i gives S_phi = <h^2*S_i>/(2*pi*f)^2 and
flicker noise S_i = B/f, slow against the cycle, gives
S_phi = <h*sqrt(B)>^2/f/(2*pi*f)^2, the averages taken over the cycle.
"""

import math

import numpy as np

from model import linear


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} needs two values or more")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def integrate(f, s_phi, f_low, f_high):
    """Integral of S_phi over [f_low, f_high], piecewise power law between points."""
    f = _finite(f, "frequency")
    s_phi = _finite(s_phi, "spectrum")
    if f.size != s_phi.size:
        raise ValueError("frequency and spectrum differ in length")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequency must be positive and rising")
    if np.any(s_phi < 0):
        raise ValueError("a spectrum is never negative")
    if f_low < f[0] * (1 - 1e-9) or f_high > f[-1] * (1 + 1e-9) or not f_low < f_high:
        raise ValueError(f"{f_low:.3g} to {f_high:.3g} Hz is not inside the spectrum's range")
    grid = np.geomspace(f_low, f_high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s_phi, 1e-300))))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_s(f, s_phi, f0, f_low=10e3, f_high=100e6):
    if not f0 > 0:
        raise ValueError("carrier frequency must be positive")
    return math.sqrt(integrate(f, s_phi, f_low, f_high)) / (2 * math.pi * f0)


def phase_steps(edges, kicks, period):
    """Phase shift (s, positive = later edges) left by each kick.

    edges are rising crossings of the ring in one transient, kicks the
    kick times, several cycles apart. The shift is the change of the edge
    times' offset from the ideal grid between the edges just before a kick
    and the edges just before the next one, so the amplitude's settling
    right after the kick does not count.
    """
    edges = _finite(edges, "edges")
    kicks = np.asarray(kicks, dtype=float)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must rise")
    origin = edges[0]
    offsets = edges - origin - np.round((edges - origin) / period) * period
    steps = []
    bounds = list(kicks[1:]) + [edges[-1] + period]
    for kick, following in zip(kicks, bounds):
        before = offsets[(edges < kick) & (edges > kick - 2.5 * period)]
        after = offsets[(edges < following) & (edges > following - 2.5 * period) & (edges > kick + period)]
        if before.size == 0 or after.size == 0:
            raise ValueError(f"too few edges around the kick at {kick:.4e} s")
        steps.append(after.mean() - before.mean())
    return np.asarray(steps)


def sensitivity(phases, steps, charge, f0, bins=24):
    """Impulse sensitivity h (rad/C) on a grid of cycle phases from kick results.

    phases are the kicks' positions in the cycle (0..1), steps their edge
    shifts (s). A later edge is a phase loss, so h = -2*pi*f0*step/charge.
    """
    phases = np.asarray(phases, dtype=float) % 1.0
    values = -2 * math.pi * f0 * np.asarray(steps, dtype=float) / charge
    order = np.argsort(phases)
    x = np.concatenate([phases[order] - 1, phases[order], phases[order] + 1])
    y = np.concatenate([values[order]] * 3)
    grid = (np.arange(bins) + 0.5) / bins
    return grid, np.interp(grid, x, y)


def device_spectrum(f, h, white, flicker):
    """S_phi of one current source over the cycle.

    h, white (A^2/Hz) and flicker (A^2, the B of B/f) are sampled on the
    same grid of cycle phases.
    """
    h = np.asarray(h, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    f = np.asarray(f, dtype=float)
    omega2 = (2 * math.pi * f) ** 2
    return np.mean(h * h * white) / omega2 + np.mean(h * np.sqrt(np.maximum(flicker, 0))) ** 2 / f / omega2


def vco_shaping(loop, f):
    """|1/(1+L)|^2, from noise at the oscillator to the output."""
    return np.abs(1 / (1 + linear.open_loop(loop, f))) ** 2


def reference_shaping(loop, f):
    """|L/(1+L)|^2, from phase error at the detector to the output."""
    return np.abs(linear.closed_loop(loop, f)) ** 2


def fold_sequence(values, fref, f):
    """One-sided PSD (unit^2/Hz) of a per-cycle sequence at the frequencies f."""
    values = _finite(values, "sequence")
    values = values - values.mean()
    count = values.size
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(values * window)) ** 2
    psd = 2 * spectrum / (fref * np.sum(window ** 2))
    bins = np.fft.rfftfreq(count, 1 / fref)
    # average in log-spaced bands so tones keep their power
    result = np.zeros_like(np.asarray(f, dtype=float))
    edges = np.sqrt(np.asarray(f[:-1]) * np.asarray(f[1:]))
    edges = np.concatenate([[f[0] ** 2 / edges[0]], edges, [f[-1] ** 2 / edges[-1]]])
    for i in range(len(f)):
        inside = (bins >= edges[i]) & (bins < edges[i + 1])
        if np.any(inside):
            result[i] = psd[inside].mean()
        else:
            result[i] = np.interp(f[i], bins, psd)
    return result
