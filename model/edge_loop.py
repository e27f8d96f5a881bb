"""Edge-by-edge model of the locked loop around one lock code.

The state is the voltage on vc and the phase error e (feedback edge time
minus reference edge time, seconds). At each reference edge the pump
moves Icp*e of charge on C_p (UP sinks, so a late feedback edge lowers
vc and speeds the ring). Between edges vc relaxes through R_L*C_p towards
the DAC's voltage for the present code, and the ring runs at f(vc) of the
band's curve. The divider's edge comes after N ring cycles. The sampling
flop's sign(e) moves the accumulator, and its sigma-delta carry reaches
the DAC bits `latency` reference cycles after the flop's edge.

Without measured curves, f(vc) and the DAC are straight lines through the
lock point with slopes kvco and lsb_hz/kvco, which is the small-signal
loop the loop bench compares with.
"""

import math
from dataclasses import dataclass, field

import numpy as np

SUBSTEPS = 8


@dataclass
class LoopParams:
    fref: float = 250e6
    n: int = 16
    kvco: float = 2.3e9          # Hz/V, magnitude
    iu_rl: float = 6.8e-3        # V, unit pump current times R_L
    lsb_hz: float = 5.5e6        # ring frequency step of one DAC code
    ki: int = 5                  # gear: 2**-ki LSB a reference cycle at N = 16
    frac_bits: int = 12
    flop_offset: float = 0.0     # s, positive: flop calls lead late
    latency: int = 3             # reference cycles from the flop's edge to the DAC bits
    tau: float = 10e-9           # s, R_L*C_p on vc
    gain: float = 1.0            # pump gain g = (3 + k)/7
    scale_step: bool = True      # integral step 2**-ki * N/16, as in the RTL
    static_charge: float = 0.0   # C a cycle the pump sinks at zero error
    r_l: float = 10e3            # ohm
    lock_code: float = 64.0      # code whose DAC voltage puts the ring at N*fref
    curve_vc: tuple = ()         # band's measured f(vc), ascending vc
    curve_f: tuple = ()
    dac_vc: tuple = ()           # measured vc at each code 0..127
    schedule: tuple = ()         # the logic's gear bytes from gear 0, or () for one fixed ki
    last_gear: int = 0
    lock_changes: int = 16

    def __post_init__(self):
        for name in ("fref", "kvco", "iu_rl", "lsb_hz", "tau", "gain", "r_l"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} = {value!r} must be a positive number")
        if not isinstance(self.n, int) or not 2 <= self.n <= 64:
            raise ValueError(f"n = {self.n!r} is not a division ratio")
        if not isinstance(self.latency, int) or self.latency < 0:
            raise ValueError(f"latency = {self.latency!r} must be a whole number of cycles")
        if len(self.curve_vc) != len(self.curve_f):
            raise ValueError("curve_vc and curve_f differ in length")
        if self.curve_vc and (len(self.curve_vc) < 2 or np.any(np.diff(self.curve_vc) <= 0)):
            raise ValueError("curve_vc must rise and hold two points or more")
        if self.dac_vc and len(self.dac_vc) != 128:
            raise ValueError("dac_vc must hold a voltage for every code 0..127")
        if self.schedule:
            if len(self.schedule) != 8 or any(not isinstance(b, int) or not 0 <= b <= 255 for b in self.schedule):
                raise ValueError(f"schedule = {self.schedule!r} must hold eight gear bytes")
            if not isinstance(self.last_gear, int) or not 0 <= self.last_gear <= 7:
                raise ValueError(f"last_gear = {self.last_gear!r} is not a gear")
            if not isinstance(self.lock_changes, int) or not 0 <= self.lock_changes <= 255:
                raise ValueError(f"lock_changes = {self.lock_changes!r} is not a count")


@dataclass
class LoopRun:
    time: list = field(default_factory=list)
    phase: list = field(default_factory=list)
    freq_error: list = field(default_factory=list)
    code: list = field(default_factory=list)
    dac: list = field(default_factory=list)
    gear: list = field(default_factory=list)
    lock_cycle: int = -1


def step_lsb(params):
    scale = params.n / 16 if params.scale_step else 1.0
    return 2.0 ** -params.ki * scale


class Ring:
    """f(vc) of the band and vc(code) of the DAC, measured or linear."""

    def __init__(self, params):
        self.target = params.n * params.fref
        self.lsb_v = params.lsb_hz / params.kvco
        if params.dac_vc:
            self.dac_table = np.asarray(params.dac_vc, dtype=float)
            self.v_lock = float(np.interp(params.lock_code, np.arange(128), self.dac_table))
        else:
            self.dac_table = None
            self.v_lock = 0.35
        if params.curve_vc:
            self.curve_vc = np.asarray(params.curve_vc, dtype=float)
            self.curve_f = np.asarray(params.curve_f, dtype=float)
            # shift the curve so the lock code meets the target exactly
            self.offset = self.target - float(np.interp(self.v_lock, self.curve_vc, self.curve_f))
        else:
            self.curve_vc = None
            self.kvco = params.kvco
        self.lock_code = params.lock_code

    def frequency(self, vc):
        if self.curve_vc is None:
            return self.target - self.kvco * (vc - self.v_lock)
        return float(np.interp(vc, self.curve_vc, self.curve_f)) + self.offset

    def dac(self, code):
        if self.dac_table is None:
            return self.v_lock - (code - self.lock_code) * self.lsb_v
        return float(self.dac_table[int(min(max(code, 0), 127))])


class LogicGears:
    """The logic's integral path and gear control, register by register.

    The accumulator holds 7 integer, 12 fraction and 4 lower bits, and its
    step is n << (12 - ki) of the lowest. A gear byte holds ki in bits 3 to
    0, the decision source in bit 4 (1: the flop) and in bits 7 to 5 the
    exponent of the sign changes that advance it. The PFD's decision is
    sampled at the edge it belongs to and the flop's one edge later, so
    their codes reach the DAC two and three edges after the phase error.
    """

    LOW_BITS = 4
    TOTAL_MAX = (1 << 23) - 1

    def __init__(self, params, code):
        self.params = params
        self.total = min(max(int(round(code * (1 << 16))), 0), self.TOTAL_MAX)
        self.residue = 0
        self.decision_q = 0
        self.pfd_sample = self.pfd_last = self.bb_sample = self.bb_last = 0
        self.gear = 0
        self.fresh = 0
        self.changes = 0
        self.lock_reached = False
        # the step's edge still sees the acquisition's start and restarts the gears
        self.restarting = True

    def code(self):
        return (self.total >> self.LOW_BITS) / (1 << 12)

    def edge(self, pfd_lead, flop_lead):
        """Every register at one reference edge; returns the DAC code from it on."""
        params = self.params
        setting = params.schedule[self.gear]
        ki = setting & 15
        tracking = (setting >> 4) & 1
        advance = 1 << (setting >> 5)

        # accumulator on the decision retimed at the edge before
        step = params.n << (0 if ki > 12 else 12 - ki)
        total = self.total - step if self.decision_q else self.total + step
        total = min(max(total, 0), self.TOTAL_MAX)

        # first-order sigma-delta on the code before this edge
        code = self.total >> self.LOW_BITS
        summed = self.residue + (code & 0xfff)
        dac = min((code >> 12) + (summed >> 12), 127)

        # gears count sign changes of their own decisions from their third cycle
        if tracking:
            sign_change = self.fresh == 2 and self.bb_sample != self.bb_last
        else:
            sign_change = self.fresh == 2 and self.pfd_sample != self.pfd_last
        if self.restarting:
            self.restarting = False
        elif self.fresh != 2:
            self.fresh += 1
        elif self.gear >= params.last_gear:
            if self.changes >= params.lock_changes:
                self.lock_reached = True
            elif sign_change:
                self.changes += 1
        elif sign_change:
            if self.changes + 1 >= advance:
                self.gear += 1
                self.changes = 0
                self.fresh = 0
            else:
                self.changes += 1

        self.decision_q = flop_lead if tracking else pfd_lead
        self.total = total
        self.residue = summed & 0xfff
        self.pfd_last, self.pfd_sample = self.pfd_sample, pfd_lead
        self.bb_last, self.bb_sample = self.bb_sample, flop_lead
        return dac


def run(params, code_error_lsb, phase0, cycles, flop_noise=None):
    """Start code_error_lsb from the lock code with phase error phase0.

    flop_noise, if given, is a sequence of added timing errors (s) seen by
    the flop, one a cycle, so the sign decision dithers as it does with
    device noise. With a gear schedule the run starts in gear 0 at the
    step's edge, after a hold with the phase aligned.
    """
    ring = Ring(params)
    period = 1.0 / params.fref
    c_p = params.tau / params.r_l
    icp = params.n * params.gain * params.iu_rl / params.r_l
    one = 1 << params.frac_bits
    step = max(1, int(round(step_lsb(params) * one)))
    decay = math.exp(-period / SUBSTEPS / params.tau)
    substep_tau = params.tau * SUBSTEPS / period

    accumulator = int(round((params.lock_code + code_error_lsb) * one))
    integer, fraction = divmod(accumulator, one)
    sigma_delta = 0
    dac_code = integer
    # vc starts settled at the start code's DAC voltage, read between the codes
    vc = ring.dac(integer) + (ring.dac(integer + 1) - ring.dac(integer)) * fraction / one
    decisions = [0] * params.latency
    error = phase0
    result = LoopRun()
    gears = LogicGears(params, params.lock_code + code_error_lsb) if params.schedule else None
    flop_lead = 0
    if gears:
        dac_code = gears.edge(1 if error < 0 else 0, flop_lead)
        flop_lead = 1 if error + params.flop_offset < 0 else 0
    for cycle in range(cycles):
        # pump charge at the edge, UP sinks from vc
        vc -= (icp * error - params.static_charge) / c_p

        # vc towards the DAC's voltage, ring cycles counted over the period
        target = ring.dac(dac_code)
        cycles_run = 0.0
        for _ in range(SUBSTEPS):
            start = vc
            vc = target + (vc - target) * decay
            mean = target + (start - target) * (1 - decay) * substep_tau
            cycles_run += ring.frequency(mean) * period / SUBSTEPS
        f_end = ring.frequency(vc)
        error += (params.n - cycles_run) / f_end
        freq_error = cycles_run / period - ring.target

        result.time.append((cycle + 1) * period)
        result.phase.append(error)
        result.freq_error.append(freq_error)
        result.code.append(gears.code() if gears else accumulator / one)
        result.dac.append(dac_code)
        noise = 0.0 if flop_noise is None else flop_noise[cycle]

        if gears:
            result.gear.append(gears.gear)
            dac_code = gears.edge(1 if error < 0 else 0, flop_lead)
            flop_lead = 1 if error + noise + params.flop_offset < 0 else 0
            if gears.lock_reached and result.lock_cycle < 0:
                result.lock_cycle = cycle + 1
            continue

        decisions.append(1 if error + noise + params.flop_offset < 0 else 0)
        feedback_leads = decisions.pop(0)
        accumulator += -step if feedback_leads else step
        accumulator = min(max(accumulator, 0), 128 * one - 1)
        integer, fraction = divmod(accumulator, one)
        sigma_delta += fraction
        carry = sigma_delta >= one
        if carry:
            sigma_delta -= one
        dac_code = min(integer + carry, 127)
    return result


def from_measurements(n, iu, gain, r_l, c_p, kvco, lsb_hz, ki, latency=3, fref=250e6,
                      flop_offset=0.0, static_charge=0.0, lock_code=64.0,
                      curve=None, dac_vc=None):
    """LoopParams from measured block figures.

    iu is the pump's unit current (A) at gain setting gain, kvco the lock
    band's local slope (Hz/V, either sign), lsb_hz the ring's step for one
    code at the lock code, curve an optional ((vc, f), ...) list of the
    band and dac_vc an optional vc for each code.
    """
    values = {"iu": iu, "gain": gain, "r_l": r_l, "c_p": c_p, "kvco": kvco, "lsb_hz": lsb_hz}
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value == 0:
            raise ValueError(f"{name} = {value!r} is not a measured figure")
    points = sorted(curve) if curve else ()
    return LoopParams(
        fref=fref, n=n, kvco=abs(kvco), iu_rl=iu * r_l, lsb_hz=abs(lsb_hz), ki=ki,
        latency=latency, tau=r_l * c_p, gain=gain, r_l=r_l, flop_offset=flop_offset,
        static_charge=static_charge, lock_code=lock_code,
        curve_vc=tuple(p[0] for p in points), curve_f=tuple(p[1] for p in points),
        dac_vc=tuple(dac_vc) if dac_vc is not None else ())


def settle_time(run_result, band):
    last_out = 0.0
    for time, phase in zip(run_result.time, run_result.phase):
        if abs(phase) > band:
            last_out = time
    return last_out


def overshoot_pct(run_result):
    """Largest frequency error past zero on the far side, in % of the first."""
    first = run_result.freq_error[0]
    if first == 0:
        raise ValueError("the run starts with no frequency error")
    far = [-f / first for f in run_result.freq_error if f * first < 0]
    return 100.0 * max(far, default=0.0)


def limit_cycle(params, cycles=3000, tail=500):
    """Peak phase error of a noiseless run once settled."""
    result = run(params, 0.0, 0.0, cycles)
    return max(abs(p) for p in result.phase[-tail:])


def choose_gear(params, run_time=300e-9, settle_by=150e-9, band=15e-12, limit=10e-12,
                starts=((0.0, 100e-12), (0.0, -100e-12)),
                gears=range(4, 13)):
    """One fixed KI for the settling run.

    Each start is (code error in LSB, phase error in s). Every start must
    stay within band after settle_by, and the noiseless
    limit cycle must stay under limit. Of the gears that do, the one that
    settles soonest in the worst start is taken. Returns (ki, table), the
    table holding (ki, worst settle s, limit cycle s) for every gear tried.
    """
    cycles = int(round(run_time * params.fref))
    table = []
    best = None
    for ki in gears:
        trial = LoopParams(**{**params.__dict__, "ki": ki})
        worst = max(settle_time(run(trial, code, phase, cycles), band) for code, phase in starts)
        cycle_peak = limit_cycle(trial)
        table.append((ki, worst, cycle_peak))
        if worst <= settle_by and cycle_peak < limit and (best is None or worst < best[1]):
            best = (ki, worst)
    if best is None:
        raise ValueError("no gear settles in time with a small enough limit cycle")
    return best[0], table


def main():
    # loop bench at tt: Kvco from the lock band's step, 0.8 of it fitted to
    # the first transistor run, Iu*R_L from the bias bench
    params = LoopParams(kvco=0.8 * 3.2e9, iu_rl=6.85e-3, lsb_hz=7.53e6)
    ki, table = choose_gear(params)
    print("ki  settle_ns  limit_cycle_ps")
    for gear, settle, peak in table:
        print(f"{gear:2d}  {settle * 1e9:9.1f}  {peak * 1e12:14.2f}")
    print(f"chosen ki = {ki}")


if __name__ == "__main__":
    main()
