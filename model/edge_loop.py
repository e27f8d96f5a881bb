"""Edge-by-edge model of the locked loop around one lock code.

Each reference period the phase error e (feedback edge time minus
reference edge time, seconds) moves by the frequency error of the ring
integrated over the period.  The proportional path adds Kp*e output
cycles a period, the DAC code comes from the integral accumulator through
a first-order sigma-delta, and the sampling flop sees sign(e) one period
late.
"""

import math
from dataclasses import dataclass, field


@dataclass
class LoopParams:
    fref: float = 250e6
    n: int = 16
    kvco: float = 2.3e9          # Hz/V
    iu_rl: float = 6.8e-3        # V, unit pump current times R_L
    lsb_hz: float = 5.5e6        # ring frequency step of one DAC code
    ki: int = 5                  # gear: 2**-ki LSB a reference cycle
    frac_bits: int = 12
    flop_offset: float = 0.0     # s, positive: flop calls lead late
    latency: int = 1             # reference cycles from decision to code


@dataclass
class LoopRun:
    time: list = field(default_factory=list)
    phase: list = field(default_factory=list)
    freq_error: list = field(default_factory=list)
    code: list = field(default_factory=list)


def run(params, code_error_lsb, phase0, cycles):
    """Start code_error_lsb from the lock code with phase error phase0."""
    period = 1.0 / params.fref
    kp = params.kvco * params.n * params.iu_rl
    one = 1 << params.frac_bits
    step = one >> params.ki
    accumulator = int(round(code_error_lsb * one))
    sigma_delta = 0
    decisions = [0] * params.latency
    error = phase0
    result = LoopRun()
    for cycle in range(cycles):
        integer, fraction = divmod(accumulator, one)
        sigma_delta += fraction
        carry = sigma_delta >= one
        if carry:
            sigma_delta -= one
        dac_error = integer + carry
        freq_error = dac_error * params.lsb_hz
        cycles_gained = freq_error * period + kp * error * 1.0
        error -= cycles_gained / (params.n * params.fref)

        result.time.append((cycle + 1) * period)
        result.phase.append(error)
        result.freq_error.append(freq_error + kp * max(min(error, period), -period) / 1.0 * params.fref * 0)
        result.code.append(accumulator / one)

        decisions.append(1 if error + params.flop_offset < 0 else 0)
        feedback_leads = decisions.pop(0)
        accumulator += -step if feedback_leads else step
    return result


def settle_time(run_result, band):
    last_out = 0.0
    for time, phase in zip(run_result.time, run_result.phase):
        if abs(phase) > band:
            last_out = time
    return last_out


def main():
    params = LoopParams()
    print("ki  settle_ns  tail_max_ps")
    for ki in range(2, 10):
        params.ki = ki
        worst_settle = 0.0
        worst_tail = 0.0
        for phase0 in (-100e-12, 100e-12):
            for code_error in (-0.5, 0.5):
                result = run(params, code_error, phase0, 75)
                worst_settle = max(worst_settle, settle_time(result, 15e-12))
                worst_tail = max(worst_tail, max(abs(p) for p in result.phase[-32:]))
        print(f"{ki:2d}  {worst_settle * 1e9:8.1f}  {worst_tail * 1e12:8.2f}")


if __name__ == "__main__":
    main()
