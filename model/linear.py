"""Linearised loop: proportional pump path and bang-bang integral path.

Phase error is kept as time at the reference (feedback edge minus
reference edge). With kp = Iu*g*R_L*|Kvco| and ki = step*K_bb*lsb_hz/N
the open loop is

    L(s) = (kp + ki*exp(-s*D)/s) / (s*(1 + s*tau))

where tau = R_L*C_p and D is the integral path's latency.
"""

import math
from dataclasses import dataclass

import control
import numpy as np
from scipy.optimize import brentq

PADE_ORDER = 4


@dataclass
class Loop:
    kp: float            # 1/s, Iu*g*R_L*|Kvco|
    ki: float = 0.0      # 1/s^2
    tau: float = 0.0     # s, R_L*C_p
    delay: float = 0.0   # s, flop edge to DAC current

    def __post_init__(self):
        for name in ("kp", "ki", "tau", "delay"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} = {value!r} is not a finite number")
        if self.kp <= 0:
            raise ValueError(f"kp = {self.kp} must be positive")
        if self.ki < 0 or self.tau < 0 or self.delay < 0:
            raise ValueError("ki, tau and delay must not be negative")


def crossover_hz(iu, gain, r_l, kvco):
    """f_c = Iu*g*R_L*|Kvco|/(2*pi); N cancels against Icp = N*Iu*g."""
    values = (iu, gain, r_l, kvco)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ValueError(f"crossover inputs {values} are not all finite numbers")
    if iu <= 0 or gain <= 0 or r_l <= 0 or kvco == 0:
        raise ValueError(f"crossover inputs {values} must be positive")
    return iu * gain * r_l * abs(kvco) / (2 * math.pi)


def bang_bang_gain(sigma_s):
    """K_bb = sqrt(2/pi)/sigma for a sign decision on Gaussian phase noise."""
    if not (isinstance(sigma_s, (int, float)) and math.isfinite(sigma_s) and sigma_s > 0):
        raise ValueError(f"rms phase error {sigma_s!r} must be a positive number")
    return math.sqrt(2 / math.pi) / sigma_s


def integral_gain(step_lsb, k_bb, lsb_hz, n):
    if step_lsb <= 0 or k_bb <= 0 or lsb_hz <= 0 or n <= 0:
        raise ValueError("step, K_bb, LSB and N must be positive")
    return step_lsb * k_bb * lsb_hz / n


def transfer(loop):
    """Open-loop L(s) as a python-control transfer function (Pade for the delay)."""
    s = control.tf("s")
    pole = 1 + s * loop.tau
    if loop.ki == 0:
        return loop.kp / (s * pole)
    if loop.delay > 0:
        num, den = control.pade(loop.delay, PADE_ORDER)
        lag = control.tf(num, den)
    else:
        lag = control.tf([1], [1])
    return (loop.kp * s + loop.ki * lag) / (s * s * pole)


def open_loop(loop, f):
    """Exact L(j*2*pi*f), the delay as an exponential."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    path = loop.kp + loop.ki * np.exp(-s * loop.delay) / s
    return path / (s * (1 + s * loop.tau))


def _root(function, f_low, f_high, points=400):
    grid = np.geomspace(f_low, f_high, points)
    values = np.array([function(f) for f in grid])
    signs = np.sign(values)
    changes = np.nonzero(signs[:-1] > 0)[0]
    changes = [i for i in changes if signs[i + 1] <= 0]
    if not changes:
        raise ValueError(f"no crossing between {f_low:.3g} and {f_high:.3g} Hz")
    i = changes[-1]
    return brentq(function, grid[i], grid[i + 1], xtol=1e-6 * grid[i])


def unity_gain_hz(loop, f_low=1e3, f_high=1e10):
    return _root(lambda f: abs(open_loop(loop, f)) - 1.0, f_low, f_high)


def phase_margin_deg(loop):
    f_c = unity_gain_hz(loop)
    phase = math.degrees(np.angle(open_loop(loop, f_c)))
    # np.angle wraps at +-180, and a type-II loop sits between -90 and -270
    if phase > 0:
        phase -= 360.0
    return 180.0 + phase


def closed_loop(loop, f):
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def bandwidth_hz(loop, f_low=1e3, f_high=1e10):
    """Highest frequency at which the jitter transfer falls through -3 dB."""
    return _root(lambda f: abs(closed_loop(loop, f)) - 1 / math.sqrt(2), f_low, f_high)


def zero_hz(loop):
    return loop.ki / loop.kp / (2 * math.pi)


def stable(loop):
    poles = control.poles(control.feedback(transfer(loop), 1))
    return bool(np.all(np.real(poles) < 0))


def summary(loop):
    return {
        "f_unity_hz": unity_gain_hz(loop),
        "bw_hz": bandwidth_hz(loop),
        "pm_deg": phase_margin_deg(loop),
        "zero_hz": zero_hz(loop),
        "stable": stable(loop),
    }
