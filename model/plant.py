"""The loop's analog side, stepped edge by edge for the logic's bench.

vc relaxes through R_L*C_p towards the DAC's voltage for the present code,
shifted by the pump's current times R_L while UP or DN is on:

    C_p * dvc/dt = (vdac(code) - vc) / R_L + i_pump

The ring runs at f(band, vc) from the band's measured points, the divider
gives a rising edge every N ring cycles and a falling edge half way, both a
divider delay after the ring's edge. The tri-state PFD sets UP on the
reference edge and DN on the feedback edge, and resets when both are set.
UP sinks from vc (the ring speeds up), DN sources into it. With guard
high, a pulse longer than the guard's cut-off turns the pump off until the
PFD resets. The sampling flop reads div_clk at the reference edge, so its
decision flips once the error passes half a feedback period.

The watchdog's tap is the divider's second cell, whose rising edges come
every 4 ring cycles at N = 16 and, below it, 1 + p2 periods of 4 cycles and
one of 4 + 2*p1 + p0 in each divider period (N = 8 + 4*p2 + 2*p1 + p0). It
takes the divider's delay, the one delay the fit holds.

The output clock passes a latch clock gate: two flops on the ring's rising
edge carry gate_en, and a latch open while the ring is low passes it to the
AND with the ring. The output's phases are whole ring phases, so their
shortest is the ring's shortest high or low phase while the latch is open.
"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BANDS = 16
GROUP = 8
GUARD_CUTOFF = 200e-12
SEGMENTS = 16
TAP_HIGH = 2
FIT_KEYS = ("run", "fref_hz", "dac_vc", "bands", "pump_up_dn_a", "r_l_ohm", "c_p_f", "static_charge_c",
            "pfd_reset_s", "flop_offset_s", "divider_delay_s", "duty_min", "duty_max")


class FitError(ValueError):
    pass


def _number(fit, key, low, high):
    value = fit.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{key} = {value!r} is not a number")
    if not low <= value <= high:
        raise FitError(f"{key} = {value!r} lies outside {low:g} to {high:g}")
    return float(value)


@dataclass
class Fit:
    """The model bench's fitted figures at one corner."""

    corner: str
    fref: float
    vdd: float
    dac_vc: np.ndarray
    bands: dict            # band -> (vc ascending, f) arrays
    duty: dict             # band -> mean buffer duty
    measured: set
    pump: dict             # (n, gain) -> (up sink, dn source) A
    r_l: float
    c_p: float
    static_charge: float   # C a cycle the pump takes off vc at zero error
    pfd_reset: float
    flop_offset: float
    divider_delay: float
    run: dict = field(default_factory=dict)

    @property
    def tau(self):
        return self.r_l * self.c_p

    def frequency(self, band, vc):
        vcs, fs = self.bands[band]
        if vc <= vcs[0]:
            slope = (fs[1] - fs[0]) / (vcs[1] - vcs[0])
            value = fs[0] + slope * (vc - vcs[0])
        elif vc >= vcs[-1]:
            slope = (fs[-1] - fs[-2]) / (vcs[-1] - vcs[-2])
            value = fs[-1] + slope * (vc - vcs[-1])
        else:
            value = float(np.interp(vc, vcs, fs))
        return max(value, 0.05 * fs.min())

    def code_frequency(self, band, code):
        return self.frequency(band, self.dac_vc[int(min(max(code, 0), 127))])

    def pump_current(self, n, gain):
        n = min(max(int(n), 8), 16)
        if (n, gain) in self.pump:
            return self.pump[n, gain]
        up, dn = self.pump[n, None]
        return up * (3 + gain) / 7, dn * (3 + gain) / 7


def load_fit(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no fit file {path}")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FitError(f"{path.name} is not JSON: {error}") from error
    return parse_fit(raw)


def parse_fit(raw):
    if not isinstance(raw, dict):
        raise FitError("the fit is not a JSON object")
    missing = [key for key in FIT_KEYS if key not in raw]
    if missing:
        raise FitError("the fit lacks " + ", ".join(missing))
    run = raw["run"]
    if not isinstance(run, dict) or not all(run.get(key) for key in ("bench", "corner", "date")):
        raise FitError("the fit's run names no bench, corner and date")
    vdd = _number(run, "vdd", 0.3, 1.5)
    fref = _number(raw, "fref_hz", 1e6, 1e10)

    dac_vc = np.asarray(raw["dac_vc"], dtype=float) if isinstance(raw["dac_vc"], list) else None
    if dac_vc is None or dac_vc.shape != (128,) or not np.all(np.isfinite(dac_vc)):
        raise FitError("dac_vc is not 128 voltages")
    if not np.all(np.diff(dac_vc) < 0) or not 0 < dac_vc[127] < dac_vc[0] <= vdd:
        raise FitError("dac_vc does not fall from code 0 to 127 inside the supply")

    bands, duty = {}, {}
    if not isinstance(raw["bands"], dict) or not raw["bands"]:
        raise FitError("the fit holds no band")
    for key, points in raw["bands"].items():
        try:
            band = int(key)
            rows = np.asarray(points, dtype=float)
        except (TypeError, ValueError) as error:
            raise FitError(f"band {key!r}: {error}") from error
        if not 0 <= band < BANDS or rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != 4:
            raise FitError(f"band {key!r} is not two or more (code, vc, f, duty) rows")
        if not np.all(np.isfinite(rows)) or np.any(rows[:, 2] <= 0) or np.any((rows[:, 3] <= 0) | (rows[:, 3] >= 1)):
            raise FitError(f"band {key}: a frequency or duty is out of range")
        order = np.argsort(rows[:, 1])
        vcs, fs = rows[order, 1], rows[order, 2]
        if np.any(np.diff(vcs) <= 0) or np.any(np.diff(fs) >= 0):
            raise FitError(f"band {key}: frequency does not fall as vc rises")
        bands[band] = (vcs, fs)
        duty[band] = float(np.mean(rows[:, 3]))
    measured = set(bands)
    _extrapolate(bands, duty)

    pump = {}
    if not isinstance(raw["pump_up_dn_a"], dict):
        raise FitError("pump_up_dn_a is not a table")
    for n_key, by_gain in raw["pump_up_dn_a"].items():
        if not isinstance(by_gain, dict):
            raise FitError(f"pump row {n_key!r} is not a table")
        for gain_key, pair in by_gain.items():
            try:
                n = int(n_key)
                gain = None if gain_key == "-" else int(gain_key)
                up, dn = (float(v) for v in pair)
            except (TypeError, ValueError) as error:
                raise FitError(f"pump entry {n_key}/{gain_key}: {error}") from error
            if not (0 < up < 1e-3 and 0 < dn < 1e-3):
                raise FitError(f"pump entry {n_key}/{gain_key}: currents {up!r}, {dn!r} out of range")
            pump[n, gain] = (up, dn)
    for n in range(8, 17):
        if not any(key[0] == n for key in pump):
            raise FitError(f"the pump table has no row for N = {n}")

    return Fit(
        corner=str(run["corner"]), fref=fref, vdd=vdd, dac_vc=dac_vc, bands=bands, duty=duty,
        measured=measured, pump=pump,
        r_l=_number(raw, "r_l_ohm", 100, 1e6), c_p=_number(raw, "c_p_f", 1e-15, 1e-9),
        static_charge=_number(raw, "static_charge_c", -1e-13, 1e-13),
        pfd_reset=_number(raw, "pfd_reset_s", 0, 1e-9),
        flop_offset=_number(raw, "flop_offset_s", -50e-12, 50e-12),
        divider_delay=_number(raw, "divider_delay_s", 0, 2e-9), run=dict(run))


def _extrapolate(bands, duty):
    """Bands the model bench did not measure, from the nearest measured band of their group.

    Each group's measured bands set a mean frequency ratio a band, and the
    missing band takes its nearest neighbour's curve scaled by that ratio.
    """
    for start in (0, GROUP):
        group = sorted(b for b in bands if start <= b < start + GROUP)
        if not group:
            raise FitError(f"no band measured in the group of bands {start} to {start + GROUP - 1}")
        if len(group) >= 2:
            first, last = group[0], group[-1]
            centre = lambda b: float(np.mean(bands[b][1]))
            ratio = (centre(last) / centre(first)) ** (1 / (last - first))
        else:
            ratio = 1.1
        if ratio <= 1:
            raise FitError(f"bands {group[0]} to {group[-1]} do not rise with the trim")
        for band in range(start, start + GROUP):
            if band in bands:
                continue
            nearest = min(group, key=lambda b: abs(b - band))
            vcs, fs = bands[nearest]
            bands[band] = (vcs, fs * ratio ** (band - nearest))
            duty[band] = duty[nearest]


def tap_offsets(n):
    """Ring cycles from the divider's rising edge to each tap rise in its period."""
    n = min(max(int(n), 8), 16)
    if n == 16:
        return [0, 4, 8, 12]
    return [0, 4, 8] if (n - 8) >> 2 else [0, 4]


@dataclass
class Inputs:
    """What the logic drives into the analog side."""

    band: int = 0
    code: int = 0
    pump_en: bool = False
    gain: int = 0
    div_n: int = 16
    guard: bool = False
    gate_en: bool = False


@dataclass
class Interval:
    """What one call of Plant.advance saw."""

    edges: list            # (time, level) of div_clk
    cycles: float          # ring cycles run
    span: float            # s
    min_phase: float       # shortest output phase with the gate open, s (inf if shut)
    gate_closed: bool
    taps: list = field(default_factory=list)    # (time, level) of the divider tap

    @property
    def frequency(self):
        return self.cycles / self.span


class Plant:
    def __init__(self, fit, vc=None, first_rise=16.0, div_n=16):
        """first_rise: ring cycles from the start to the divider's first rising edge."""
        self.fit = fit
        self.time = 0.0
        self.vc = fit.dac_vc[0] if vc is None else vc
        self.ring_phase = 0.0
        self.div_n = div_n
        self.next_rise = first_rise
        self.next_fall = first_rise - div_n / 2
        self.div_level = self.next_fall > 0
        if not self.div_level:
            self.next_fall += div_n
        self.pending = []          # (time, level) of divider edges after the ring's
        self.history = [(-1.0, self.div_level)]
        self.tap_rises = []        # ring phases of tap rises not yet run
        self.tap_pending = []      # (time, level) of tap edges after the ring's
        self.up = False
        self.dn = False
        self.pulse_start = None
        self.guard_off = False
        self.sync = [False, False]
        self.latch = False
        # the ring's drift as a factor on every band's frequency
        self.scale = 1.0

    # divider and PFD

    def _div_edge(self, time, level, inputs):
        self.div_level = level
        self.history.append((time, level))
        del self.history[:-8]
        if level:
            if self.up:
                self.up = False
                self._pfd_reset()
            elif not self.dn:
                self.dn = True
                self.pulse_start = time

    def _pfd_reset(self):
        self.pulse_start = None
        self.guard_off = False

    def reference_edge(self, inputs):
        """PFD and pump at a reference edge at self.time."""
        if self.dn:
            self.dn = False
            self._pfd_reset()
        elif not self.up:
            self.up = True
            self.pulse_start = self.time
        if inputs.pump_en:
            self.vc -= self.fit.static_charge / self.fit.c_p

    def level_at(self, time):
        level = False
        for edge_time, edge_level in self.history + self.pending:
            if edge_time <= time:
                level = edge_level
        return level

    def decisions(self):
        """pfd_dn and bb_q as the logic samples them at a reference edge at self.time."""
        return self.dn, self.level_at(self.time + self.fit.flop_offset)

    # analog stepping

    def _pump_current(self, inputs):
        if not inputs.pump_en or self.guard_off or self.up == self.dn:
            return 0.0
        up, dn = self.fit.pump_current(inputs.div_n, inputs.gain)
        return -up if self.up else dn

    def advance(self, until, inputs):
        """Step from self.time to until with the logic's outputs held at inputs."""
        fit = self.fit
        start, cycles_start = self.time, self.ring_phase
        edges = []
        min_phase = math.inf
        duty = fit.duty[inputs.band]
        vdac = fit.dac_vc[int(min(max(inputs.code, 0), 127))]
        grid = start + (until - start) * np.arange(1, SEGMENTS + 1) / SEGMENTS
        for stop in grid:
            while self.time < stop - 1e-18:
                # next boundary: the segment's end, a divider edge or the guard's cut-off
                boundary = stop
                if self.pending:
                    boundary = min(boundary, self.pending[0][0])
                guard_at = None
                if inputs.guard and self.pulse_start is not None and not self.guard_off:
                    guard_at = self.pulse_start + GUARD_CUTOFF
                    boundary = min(boundary, max(guard_at, self.time))
                span = boundary - self.time
                current = self._pump_current(inputs)
                target = min(max(vdac + current * fit.r_l, 0.0), fit.vdd)
                decay = math.exp(-span / fit.tau) if span > 0 else 1.0
                mean = target + (self.vc - target) * (fit.tau / span * (1 - decay) if span > 0 else 1.0)
                frequency = fit.frequency(inputs.band, mean) * self.scale
                phase_end = self.ring_phase + frequency * span
                self._ring_edges(self.ring_phase, phase_end, frequency, inputs)
                if self.latch or self.sync[1]:
                    min_phase = min(min_phase, min(duty, 1 - duty) / frequency)
                self.vc = target + (self.vc - target) * decay
                self.ring_phase = phase_end
                self.time = boundary
                while self.pending and self.pending[0][0] <= self.time + 1e-18:
                    edge_time, level = self.pending.pop(0)
                    self._div_edge(edge_time, level, inputs)
                    edges.append((edge_time, level))
                if guard_at is not None and self.time >= guard_at - 1e-18:
                    self.guard_off = True
        self.div_n = inputs.div_n
        self.tap_pending.sort()
        taps = [edge for edge in self.tap_pending if edge[0] < until]
        del self.tap_pending[:len(taps)]
        return Interval(edges=edges, cycles=self.ring_phase - cycles_start, span=until - start,
                        min_phase=min_phase, gate_closed=not self.latch, taps=taps)

    def _ring_edges(self, phase_start, phase_end, frequency, inputs):
        """Divider counts and the clock gate's flops on the ring's edges in one stretch."""
        time_of = lambda phase: self.time + (phase - phase_start) / frequency
        while self.next_fall <= phase_end or self.next_rise <= phase_end:
            if self.next_fall <= self.next_rise:
                self.pending.append((time_of(self.next_fall) + self.fit.divider_delay, False))
                self.next_fall = math.inf
            else:
                rise = self.next_rise
                self.pending.append((time_of(rise) + self.fit.divider_delay, True))
                # a new N takes effect at the divider's next cycle
                self.next_rise = rise + inputs.div_n
                self.next_fall = rise + inputs.div_n / 2
                self.tap_rises += [rise + offset for offset in tap_offsets(inputs.div_n)]
        self.pending.sort()
        while self.tap_rises and self.tap_rises[0] <= phase_end:
            rise = self.tap_rises.pop(0)
            self.tap_pending += [(time_of(rise) + self.fit.divider_delay, True),
                                 (time_of(rise + TAP_HIGH) + self.fit.divider_delay, False)]

        # gate: flops on each ring rise, latch open while the ring is low
        if self.sync == [inputs.gate_en, inputs.gate_en] and self.latch == inputs.gate_en:
            return
        first = math.floor(phase_start) + 1
        for rise in range(first, math.floor(phase_end) + 1):
            self.latch = self.sync[1]
            self.sync = [inputs.gate_en, self.sync[0]]
        if phase_end - math.floor(phase_end) > self.fit.duty.get(inputs.band, 0.5):
            self.latch = self.sync[1]
