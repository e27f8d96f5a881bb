"""Edge-by-edge model of the locked loop around one lock code.

The state is the voltage on vc and the phase error e (feedback edge time
minus reference edge time, seconds). At each reference edge the pump
moves Icp*e of charge on C_p (UP sinks, so a late feedback edge lowers
vc and speeds the ring). Between edges vc relaxes through R_L*C_p towards
the DAC's voltage for the present code, and the ring runs at f(vc) of the
band's curve. The divider's edge comes after N ring cycles. The sampling
flop's sign(e) moves the accumulator, and its sigma-delta carry reaches
the DAC bits `latency` reference cycles after the flop's edge. A DAC step
across a measured carry puts that carry's charge on vc with the pump's.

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
    carry_charge: tuple = ()     # (code k, C onto vc at a step between k and k + 1)
    code_offset: float = 0.0     # LSB the accumulator starts above the code vc was held at
    residue: float = 0.0         # sigma-delta's state at the start, LSB
    first_carry: int = 0         # its carry into the first cycle's code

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
        if not 0 <= self.residue < 1 or self.first_carry not in (0, 1):
            raise ValueError(f"residue = {self.residue!r} must lie in [0, 1) and "
                             f"first_carry = {self.first_carry!r} be 0 or 1")
        for entry in self.carry_charge:
            if len(entry) != 2 or not isinstance(entry[0], int) or not 0 <= entry[0] < 127 \
                    or not math.isfinite(entry[1]):
                raise ValueError(f"carry_charge entry {entry!r} is not (code, charge)")


@dataclass
class LoopRun:
    time: list = field(default_factory=list)
    phase: list = field(default_factory=list)
    freq_error: list = field(default_factory=list)
    code: list = field(default_factory=list)
    dac: list = field(default_factory=list)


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


def carry_charge(params, old, new):
    """Charge onto vc when the DAC steps from code old to code new."""
    table = dict(params.carry_charge)
    return sum(table.get(code, 0.0) for code in range(min(old, new), max(old, new)))


def run(params, code_error_lsb, phase0, cycles, flop_noise=None):
    """Start code_error_lsb from the lock code with phase error phase0.

    flop_noise, if given, is a sequence of added timing errors (s) seen by
    the flop, one a cycle, so the sign decision dithers as it does with
    device noise.
    """
    ring = Ring(params)
    period = 1.0 / params.fref
    c_p = params.tau / params.r_l
    icp = params.n * params.gain * params.iu_rl / params.r_l
    one = 1 << params.frac_bits
    step = max(1, int(round(step_lsb(params) * one)))
    decay = math.exp(-period / SUBSTEPS / params.tau)
    substep_tau = params.tau * SUBSTEPS / period

    held = int(round((params.lock_code + code_error_lsb) * one))
    accumulator = held + int(round(params.code_offset * one))
    integer, fraction = divmod(accumulator, one)
    sigma_delta = int(round(params.residue * one)) % one
    dac_code = min(integer + params.first_carry, 127)
    # vc starts settled at the held code's DAC voltage, read between the codes
    held_integer, held_fraction = divmod(held, one)
    vc = ring.dac(held_integer) + (ring.dac(held_integer + 1) - ring.dac(held_integer)) * held_fraction / one
    decisions = [0] * params.latency
    error = phase0
    result = LoopRun()
    last_code = integer
    for cycle in range(cycles):
        # pump charge at the edge, UP sinks from vc, and the DAC's carry
        vc -= (icp * error - params.static_charge) / c_p
        vc += carry_charge(params, last_code, dac_code) / c_p
        last_code = dac_code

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
        result.code.append(accumulator / one)
        result.dac.append(dac_code)

        noise = 0.0 if flop_noise is None else flop_noise[cycle]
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
