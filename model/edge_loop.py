"""Edge-by-edge model of the locked loop around one lock code.

Each reference period the phase error e (feedback edge time minus
reference edge time, seconds) moves by the frequency error of the ring
integrated over the period.  The proportional path adds Kp*e output
cycles a period, the DAC code comes from the integral accumulator through
a first-order sigma-delta, and the sampling flop's sign(e) reaches the
DAC bits a few periods late.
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
    latency: int = 3             # reference cycles from the flop's edge to the DAC bits
    tau: float = 10e-9           # s, R_L*C_p on vc


@dataclass
class LoopRun:
    time: list = field(default_factory=list)
    phase: list = field(default_factory=list)
    freq_error: list = field(default_factory=list)
    code: list = field(default_factory=list)


def run(params, code_error_lsb, phase0, cycles):
    """Start code_error_lsb from the lock code with phase error phase0.

    vc is a first-order lag of R_L*C_p behind the DAC's current and the
    pump's charge, so both paths act through the same pole.  Within one
    reference period the state of vc is stepped exactly for a constant
    input; the pump's charge arrives at the edge.
    """
    period = 1.0 / params.fref
    kp = params.kvco * params.n * params.iu_rl
    one = 1 << params.frac_bits
    step = one >> params.ki
    decay = math.exp(-period / params.tau)
    accumulator = int(round(code_error_lsb * one))
    sigma_delta = 0
    decisions = [0] * params.latency
    dac_error = 0.0
    error = phase0
    pump_state = 0.0             # Hz of frequency error held on C_p by pump charge
    dac_state = code_error_lsb * params.lsb_hz
    result = LoopRun()
    for cycle in range(cycles):
        # pump charge: Icp*e on C_p gives Kp*e/tau of frequency error at once
        pump_state += kp * error / params.tau
        # the DAC target moves the vc state towards it through the lag
        target = dac_error * params.lsb_hz
        start_dac = dac_state
        dac_state = target + (dac_state - target) * decay
        start_pump = pump_state
        pump_state *= decay
        # cycles gained over the period, from the mean of each lagged state
        mean_dac = target + (start_dac - target) * (1 - decay) * params.tau / period
        mean_pump = start_pump * (1 - decay) * params.tau / period
        freq_error = mean_dac + mean_pump
        error -= freq_error * period / (params.n * params.fref)

        result.time.append((cycle + 1) * period)
        result.phase.append(error)
        result.freq_error.append(freq_error)
        result.code.append(accumulator / one)

        decisions.append(1 if error + params.flop_offset < 0 else 0)
        feedback_leads = decisions.pop(0)
        accumulator += -step if feedback_leads else step
        integer, fraction = divmod(accumulator, one)
        sigma_delta += fraction
        carry = sigma_delta >= one
        if carry:
            sigma_delta -= one
        dac_error = integer + carry
    return result


def settle_time(run_result, band):
    last_out = 0.0
    for time, phase in zip(run_result.time, run_result.phase):
        if abs(phase) > band:
            last_out = time
    return last_out


def main():
    # loop bench at tt: Kvco from the lock band's step, 0.8 of it fitted to
    # the first transistor run, Iu*R_L from the bias bench
    params = LoopParams(kvco=0.8 * 3.2e9, iu_rl=6.85e-3, lsb_hz=7.53e6)
    print("start_lsb  ki  settle_ns  tail_max_ps  limit_cycle_ps")
    for start in (0.0, -0.2, -0.5):
        for ki in range(5, 10):
            params.ki = ki
            short = run(params, start, 100e-12, 75)
            long = run(params, start, 100e-12, 3000)
            tail = max(abs(phase) for phase in short.phase[-32:])
            limit = max(abs(phase) for phase in long.phase[-500:])
            print(f"{start:9.1f}  {ki:2d}  {settle_time(short, 15e-12) * 1e9:9.1f}"
                  f"  {tail * 1e12:11.2f}  {limit * 1e12:14.2f}")


if __name__ == "__main__":
    main()
