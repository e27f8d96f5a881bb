"""Waveform measurements for FARIN's benches.

Times are in seconds, frequencies in hertz. Every function raises ValueError on
input it cannot measure, never returning a zero in place of a figure.
"""

import math
from pathlib import Path

import numpy as np


def _vector(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(values, name, minimum=1):
    array = _vector(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _waveform(t, v, minimum=2):
    t = _increasing(t, "time", minimum)
    v = _vector(v, "signal", minimum)
    if v.size != t.size:
        raise ValueError(f"time has {t.size} samples and signal {v.size}")
    return t, v


# wrdata files

def parse_wrdata(text, single_scale=False, repeated_times=False):
    """Parse ngspice wrdata text into (t, values), values shaped (samples, vectors).

    ngspice writes a time column before every vector ("t v1 t v2 ...") unless
    wr_singlescale is set, in which case pass single_scale=True. A header line of
    names (wr_vecnames) is skipped.
    """
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows or number > 1:
                raise ValueError(f"line {number} is not numeric: {line.strip()[:60]}")
    if not rows:
        raise ValueError("no data rows")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise ValueError("rows have different numbers of columns")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError("data holds NaN or infinite values")

    if single_scale:
        if width < 2:
            raise ValueError("need a time column and at least one vector")
        t, values = table[:, 0], table[:, 1:]
    else:
        if width < 2 or width % 2:
            raise ValueError(f"{width} columns do not form (time, value) pairs")
        scales = table[:, 0::2]
        if np.any(scales != scales[:, :1]):
            raise ValueError("time columns differ between vectors")
        t, values = table[:, 0], table[:, 1::2]
    if repeated_times and t.size > 1:
        keep = np.append(t[1:] != t[:-1], True)
        t, values = t[keep], values[keep]
    _increasing(t, "time", 2)
    return t, values


def read_wrdata(path, single_scale=False, repeated_times=False):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file at {path}")
    return parse_wrdata(path.read_text(), single_scale, repeated_times)


# edges and frequency

def crossings(t, v, level, rising=True):
    """Times where v crosses level, linearly interpolated between samples."""
    t, v = _waveform(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("level is not finite")
    before, after = v[:-1], v[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    if index.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level}")
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def periods(edges):
    return np.diff(_increasing(edges, "edges", 2))


def mean_frequency(edges):
    edges = _increasing(edges, "edges", 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


# phase and lock

def phase_errors(ref_edges, fb_edges):
    """Feedback edge time minus reference edge time, for each reference edge.

    Each reference edge is paired with the nearest feedback edge, so the result
    is positive when the feedback lags.
    """
    ref_edges = _increasing(ref_edges, "reference edges")
    fb_edges = _increasing(fb_edges, "feedback edges")
    right = np.clip(np.searchsorted(fb_edges, ref_edges), 1, max(fb_edges.size - 1, 1))
    left = right - 1
    if fb_edges.size == 1:
        nearest = np.zeros(ref_edges.size, dtype=int)
    else:
        later_is_nearer = (fb_edges[right] - ref_edges) < (ref_edges - fb_edges[left])
        nearest = np.where(later_is_nearer, right, left)
    return fb_edges[nearest] - ref_edges


def _window(ref_edges, cycles):
    ref_edges = _increasing(ref_edges, "reference edges", 2)
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    if ref_edges.size < cycles + 1:
        raise ValueError(f"need {cycles + 1} reference edges, got {ref_edges.size}")
    return ref_edges[-cycles - 1:]


def lock_phase_ps(ref_edges, fb_edges, cycles=32):
    """Largest |phase error| over the last cycles reference cycles, in ps."""
    window = _window(ref_edges, cycles)
    errors = phase_errors(window[1:], fb_edges)
    return float(np.max(np.abs(errors)) * 1e12)


def lock_freq_ppm(ref_edges, out_edges, f_target, cycles=32):
    """Output frequency error over the last cycles reference cycles, in ppm."""
    window = _window(ref_edges, cycles)
    f_target = float(f_target)
    if not (math.isfinite(f_target) and f_target > 0):
        raise ValueError("target frequency must be positive")
    out_edges = _increasing(out_edges, "output edges", 2)
    inside = out_edges[(out_edges >= window[0]) & (out_edges <= window[-1])]
    if inside.size < 2:
        raise ValueError("fewer than two output edges in the lock window")
    return abs(mean_frequency(inside) - f_target) / f_target * 1e6


def settling_time(times, errors, band, start=None):
    """Time from start after which |errors| stays within band.

    Returns inf if the last sample is still outside the band.
    """
    times = _increasing(times, "times")
    errors = _vector(errors, "errors")
    if errors.size != times.size:
        raise ValueError(f"{times.size} times and {errors.size} errors")
    band = float(band)
    if not (math.isfinite(band) and band > 0):
        raise ValueError("band must be positive")
    start = times[0] if start is None else float(start)
    if not math.isfinite(start) or start > times[0]:
        raise ValueError("start must not be later than the first sample")
    outside = np.nonzero(np.abs(errors) > band)[0]
    if outside.size == 0:
        return float(times[0] - start)
    if outside[-1] == times.size - 1:
        return math.inf
    return float(times[outside[-1] + 1] - start)


def overshoot(values, final, initial=None):
    """Largest excursion of values past final, away from the start, as a share of the step.

    The step is initial - final, with initial values[0] unless given. For a
    phase step pass the phase errors and 0; for a frequency step the
    frequencies and the final frequency.
    """
    values = _vector(values, "values")
    final = float(final)
    initial = values[0] if initial is None else float(initial)
    if not (math.isfinite(final) and math.isfinite(initial)):
        raise ValueError("final and initial values must be finite")
    step = initial - final
    if step == 0:
        raise ValueError("the initial value equals the final one, so there is no step")
    far_side = -np.sign(step) * (values - final)
    return float(max(np.max(far_side), 0.0) / abs(step))


# power

def mean_power(t, current, vdd, start, stop, source_current=True):
    """Mean power drawn from a supply of vdd volts over [start, stop].

    With source_current, current is ngspice's branch current of the supply's
    voltage source, which flows from its positive node through the source and so
    is negative while the source delivers power. Otherwise current is the
    current drawn by the circuit, positive when it consumes power.
    """
    t, current = _waveform(t, current)
    vdd = float(vdd)
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be positive")
    start, stop = float(start), float(stop)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start}..{stop} is not inside {t[0]}..{t[-1]}")
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.interp(times, t, current)
    average = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start)
    drawn = -average if source_current else average
    if drawn < 0:
        raise ValueError("the supply absorbs power, so the current's sign is wrong")
    return float(vdd * drawn)


# runs started in lock

def edge_counts(fb_edges, out_edges):
    """Output edges in [fb_k, fb_k+1) for each pair of consecutive feedback edges."""
    fb_edges = _increasing(fb_edges, "feedback edges", 2)
    out_edges = _increasing(out_edges, "output edges", 2)
    if out_edges[0] > fb_edges[0] or out_edges[-1] < fb_edges[-1]:
        raise ValueError("output edges do not cover the feedback edges")
    first = np.searchsorted(out_edges, fb_edges, side="left")
    return np.diff(first)


def cycle_charge(t, current, centres, period):
    """Charge of current over [c - period/2, c + period/2] around each centre."""
    t, current = _waveform(t, current)
    centres = _increasing(centres, "centres")
    period = float(period)
    if not (math.isfinite(period) and period > 0):
        raise ValueError("period must be positive")
    if centres[0] - period / 2 < t[0] or centres[-1] + period / 2 > t[-1]:
        raise ValueError("a cycle's window lies outside the waveform")
    running = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(t) / 2)))
    return np.interp(centres + period / 2, t, running) - np.interp(centres - period / 2, t, running)


def levels_at(t, v, times, level):
    """Whether v lies above level at each of times."""
    t, v = _waveform(t, v)
    times = _vector(times, "times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sample time lies outside the waveform")
    return np.interp(times, t, v) > float(level)


def correction_wrong(phase_difference, charge_difference):
    """Cycles whose charge difference does not oppose the phase difference.

    The phase error is feedback minus reference, positive when the feedback
    lags, and the charge flows into vc, so a lagging feedback must take
    charge off vc. A zero in either counts as wrong.
    """
    phase_difference = _vector(phase_difference, "phase difference")
    charge_difference = _vector(charge_difference, "charge difference")
    if phase_difference.size != charge_difference.size:
        raise ValueError(f"{phase_difference.size} phase and {charge_difference.size} charge values")
    return ~(np.sign(phase_difference) * np.sign(charge_difference) < 0)


def flop_wrong(phase_errors, decisions, threshold=5e-12):
    """Cycles whose flop decision is wrong while |phase error| exceeds threshold.

    A decision of True says the feedback leads, a negative phase error.
    """
    phase_errors = _vector(phase_errors, "phase errors")
    decisions = np.asarray(decisions)
    if decisions.dtype != bool or decisions.shape != phase_errors.shape:
        raise ValueError("decisions must be booleans, one a phase error")
    threshold = float(threshold)
    if not (math.isfinite(threshold) and threshold >= 0):
        raise ValueError("threshold must not be negative")
    return (np.abs(phase_errors) > threshold) & (decisions != (phase_errors < 0))


def decay_fraction(differences):
    """Share of the first value removed by the last, 1 - d[-1]/d[0]."""
    differences = _vector(differences, "differences", 2)
    if differences[0] == 0:
        raise ValueError("the first difference is zero")
    return float(1 - differences[-1] / differences[0])


def comparison_pct(model, transistors, floor):
    """100 * |model - transistors| / max(|transistors|, floor)."""
    values = _vector([model, transistors, floor], "comparison inputs", 3)
    if values[2] <= 0:
        raise ValueError("floor must be positive")
    return float(100 * abs(values[0] - values[1]) / max(abs(values[1]), values[2]))
