import dataclasses
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import edge_loop, linear, noise  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

F_C = 2.9e6
KP = 2 * math.pi * F_C


# loop equations

def test_first_order_loop():
    loop = linear.Loop(kp=KP)
    assert linear.unity_gain_hz(loop) == pytest.approx(F_C, rel=1e-4)
    assert linear.bandwidth_hz(loop) == pytest.approx(F_C, rel=1e-4)
    assert linear.phase_margin_deg(loop) == pytest.approx(90.0, abs=0.01)


def test_crossover_from_pump_resistor_and_gain():
    iu, r_l, kvco = 0.58e-6, 11.5e3, 2.7e9
    expected = iu * r_l * kvco / (2 * math.pi)
    assert linear.crossover_hz(iu, 1.0, r_l, kvco) == pytest.approx(expected)
    assert linear.crossover_hz(iu, 5 / 7, r_l, -kvco) == pytest.approx(expected * 5 / 7)
    loop = linear.Loop(kp=iu * r_l * kvco)
    assert linear.unity_gain_hz(loop) == pytest.approx(expected, rel=1e-4)


def test_bandwidth_at_zeta_one():
    # zero at f_c/4: the -3 dB point is sqrt(3 + sqrt(10))/2 of f_c
    loop = linear.Loop(kp=KP, ki=KP * KP / 4)
    assert linear.zero_hz(loop) == pytest.approx(F_C / 4)
    ratio = linear.bandwidth_hz(loop) / F_C
    assert ratio == pytest.approx(math.sqrt(3 + math.sqrt(10)) / 2, rel=2e-3)
    assert ratio == pytest.approx(1.24, abs=0.01)
    assert linear.phase_margin_deg(loop) == pytest.approx(76.3, abs=0.5)


def test_pole_and_latency_cost_phase():
    plain = linear.Loop(kp=KP, ki=KP * KP / 4)
    lagged = linear.Loop(kp=KP, ki=KP * KP / 4, tau=8.6e-9, delay=14e-9)
    assert linear.phase_margin_deg(lagged) < linear.phase_margin_deg(plain) - 5
    assert linear.stable(lagged)


def test_crossover_ratio_with_kvco_proportional_to_frequency():
    # fixed Iu, Kvco proportional to f: the N = 16 band crosses over at twice N = 8's
    iu, r_l, per_hz = 0.6e-6, 10e3, 0.6
    low = linear.crossover_hz(iu, 1.0, r_l, per_hz * 8 * 250e6)
    high = linear.crossover_hz(iu, 1.0, r_l, per_hz * 16 * 250e6)
    assert high / low == pytest.approx(2.0)
    loops = [linear.Loop(kp=2 * math.pi * f) for f in (low, high)]
    assert linear.unity_gain_hz(loops[1]) / linear.unity_gain_hz(loops[0]) == pytest.approx(2.0, rel=1e-3)


def test_bang_bang_gain():
    assert linear.bang_bang_gain(2e-12) == pytest.approx(math.sqrt(2 / math.pi) / 2e-12)
    assert linear.bang_bang_gain(1e-12) == pytest.approx(2 * linear.bang_bang_gain(2e-12))


@pytest.mark.parametrize("kwargs", [{"kp": -1.0}, {"kp": float("nan")}, {"kp": 1e7, "tau": -1e-9},
                                    {"kp": "1e7"}])
def test_garbled_loop_fails(kwargs):
    with pytest.raises(ValueError):
        linear.Loop(**kwargs)


def test_garbled_crossover_fails():
    with pytest.raises(ValueError):
        linear.crossover_hz(float("nan"), 1.0, 10e3, 2e9)
    with pytest.raises(ValueError):
        linear.crossover_hz(0.6e-6, 1.0, 0.0, 2e9)
    with pytest.raises(ValueError):
        linear.bang_bang_gain(0.0)


# phase noise

def test_integration_of_one_over_f_squared():
    f = np.geomspace(1e3, 1e9, 300)
    level = 1e-2
    s_phi = level / f ** 2
    expected = level * (1 / 10e3 - 1 / 100e6)
    assert noise.integrate(f, s_phi, 10e3, 100e6) == pytest.approx(expected, rel=1e-4)
    f0 = 4e9
    assert noise.jitter_s(f, s_phi, f0) == pytest.approx(math.sqrt(expected) / (2 * math.pi * f0), rel=1e-4)


def test_integration_of_flat_and_one_over_f():
    f = np.geomspace(1e3, 1e9, 50)
    assert noise.integrate(f, np.full_like(f, 1e-12), 1e4, 1e8) == pytest.approx(1e-12 * (1e8 - 1e4), rel=1e-6)
    assert noise.integrate(f, 1e-6 / f, 1e4, 1e8) == pytest.approx(1e-6 * math.log(1e4), rel=1e-6)


@pytest.mark.parametrize("f, s_phi", [
    ([1e3, 1e9], [1.0]),
    ([1e3, 1e9], [1.0, -1.0]),
    ([1e9, 1e3], [1.0, 1.0]),
    ([1e3, float("nan")], [1.0, 1.0]),
    ([1e5, 1e9], [1.0, 1.0]),
])
def test_garbled_spectrum_fails(f, s_phi):
    with pytest.raises(ValueError):
        noise.integrate(f, s_phi, 1e4, 1e8)


def test_device_spectrum_white_and_flicker():
    f = np.array([1e4, 1e6])
    h = np.full(8, 1e14)
    white = np.full(8, 1e-23)
    flicker = np.full(8, 1e-18)
    s_white = noise.device_spectrum(f, h, white, np.zeros(8))
    s_pink = noise.device_spectrum(f, h, np.zeros(8), flicker)
    assert s_white == pytest.approx(1e28 * 1e-23 / (2 * np.pi * f) ** 2)
    assert s_pink == pytest.approx(1e28 * 1e-18 / f / (2 * np.pi * f) ** 2)
    # a sensitivity that averages to zero upconverts no flicker noise
    alternating = np.array([1e14, -1e14] * 4)
    assert np.all(noise.device_spectrum(f, alternating, np.zeros(8), flicker) < 1e-12 * s_pink)


def test_phase_steps_recover_known_shifts():
    period = 250e-12
    kicks = [10.3 * period, 14.1 * period, 17.9 * period]
    shifts = [0.5e-12, -0.3e-12, 0.2e-12]
    edges = []
    for k in range(25):
        t = k * period
        t += sum(s for when, s in zip(kicks, shifts) if when < t)
        edges.append(t)
    steps = noise.phase_steps(edges, kicks, period)
    assert steps == pytest.approx(shifts, abs=1e-16)


def test_sensitivity_sign():
    grid, h = noise.sensitivity([0.1, 0.6], [1e-12, -1e-12], 1e-16, 4e9, bins=4)
    # a later edge is a phase loss
    assert h[np.argmin(abs(grid - 0.125))] < 0
    assert h[np.argmin(abs(grid - 0.625))] > 0


# edge model

def test_edge_model_pulls_a_late_edge_in():
    params = edge_loop.LoopParams(kvco=2.6e9, iu_rl=6.9e-3, lsb_hz=5.5e6, ki=10, tau=7e-9)
    late = edge_loop.run(params, 0.0, 100e-12, 60)
    early = edge_loop.run(params, 0.0, -100e-12, 60)
    assert late.freq_error[0] > 0 and early.freq_error[0] < 0
    assert abs(late.phase[-1]) < 20e-12 and abs(early.phase[-1]) < 20e-12
    assert late.phase[1] < late.phase[0]


def test_edge_model_proportional_decay_matches_crossover():
    # without the integral path a phase step decays by 2*pi*f_c/fref a cycle
    params = edge_loop.LoopParams(kvco=2.6e9, iu_rl=6.9e-3, lsb_hz=5.5e6, ki=30, tau=1e-12,
                                  scale_step=False)
    result = edge_loop.run(params, 0.0, 100e-12, 12)
    ratio = result.phase[10] / result.phase[9]
    expected = 1 - 2.6e9 * 6.9e-3 / 250e6
    assert ratio == pytest.approx(expected, abs=0.01)


def test_from_measurements_and_garbled_figures():
    params = edge_loop.from_measurements(n=12, iu=0.58e-6, gain=5 / 7, r_l=11.5e3, c_p=0.65e-12,
                                         kvco=-2.4e9, lsb_hz=5.1e6, ki=12)
    assert params.kvco == 2.4e9 and params.iu_rl == pytest.approx(0.58e-6 * 11.5e3)
    assert params.tau == pytest.approx(11.5e3 * 0.65e-12)
    assert edge_loop.step_lsb(params) == pytest.approx(2 ** -12 * 12 / 16)
    with pytest.raises(ValueError):
        edge_loop.from_measurements(n=12, iu=float("nan"), gain=1.0, r_l=1e4, c_p=1e-12, kvco=2e9,
                                    lsb_hz=5e6, ki=12)
    with pytest.raises(ValueError):
        edge_loop.LoopParams(n=16, dac_vc=(0.5, 0.4))


def test_choose_gear_meets_its_own_bounds():
    params = edge_loop.LoopParams(kvco=2.56e9, iu_rl=6.85e-3, lsb_hz=7.53e6, tau=7.5e-9)
    ki, table = edge_loop.choose_gear(params)
    row = [r for r in table if r[0] == ki][0]
    assert row[1] <= 150e-9 and row[2] < 10e-12
    assert all(r[1] > 150e-9 or r[2] >= 10e-12 or r[1] >= row[1] for r in table)


# bench helpers

def test_choose_band_takes_nearest_window_in_either_order():
    def entry(low, high):
        return {32: {"f_hz": low}, 96: {"f_hz": high}}
    table = {3: entry(3.6e9, 4.3e9), 4: entry(3.9e9, 4.6e9)}
    assert bench.choose_band(table, 4.0e9)[0] == 3
    table = {3: entry(3.9e9, 4.6e9), 4: entry(3.6e9, 4.3e9)}
    assert bench.choose_band(table, 4.0e9)[0] == 4
    # a lock code on 64 gives way to the other band
    table = {5: entry(3.7e9, 4.3e9), 6: entry(3.75e9, 4.5e9)}
    assert bench.choose_band(table, 4.0e9)[0] == 6
    assert bench.choose_band(table, 4.0e9)[2]
    band, code, held = bench.choose_band(table, 4.6e9)
    assert (band, held) == (6, False) and code == pytest.approx(32 + 0.85 / 0.75 * 64)
    band, code, held = bench.choose_band(table, 3.72e9)
    assert (band, held) == (5, True)


def test_band_gains_from_the_table_counts():
    table = {11: {32: {"f_hz": 3.8491e9}, 64: {"f_hz": 4.0e9}, 96: {"f_hz": 4.1555e9}},
             3: {32: {"f_hz": 3.0e9}, 96: {"f_hz": 4.5e9}},
             4: {32: {"f_hz": 3.0e9}, 96: {"f_hz": 3.2e9}}}
    gains = bench.band_gains(table)
    assert gains[11] == {"counts": (385, 416), "slope": 31, "gain": 7}
    assert gains[3]["gain"] == 0
    assert gains[4]["slope"] == 20 and gains[4]["gain"] == 7
    # codes 32 and 96 swapped: a falling band keeps the middle code
    swapped = bench.band_gains({11: {32: {"f_hz": 4.1555e9}, 96: {"f_hz": 3.8491e9}}})
    assert swapped[11]["gain"] == 4


def test_band_gains_refuse_a_missing_or_garbled_count():
    with pytest.raises(bench.BenchError):
        bench.band_gains({11: {32: {"f_hz": 3.8491e9}}})
    with pytest.raises(bench.BenchError):
        bench.band_gains({11: {32: {"f_hz": float("nan")}, 96: {"f_hz": 4.1555e9}}})
    with pytest.raises(bench.BenchError):
        bench.band_gains({11: {32: {"f_hz": 3.8e9}, 96: {"f_hz": 25e9}}})


def test_pump_at_gain_factor_and_measured():
    assert bench.pump_at_gain({None: 0.7e-6}, 7) == pytest.approx(1.0e-6)
    assert bench.pump_at_gain({None: 0.7e-6}, 0) == pytest.approx(0.3e-6)
    measured = {0: 0.2e-6, 1: 0.6e-6, 2: 0.9e-6}
    assert bench.pump_at_gain(measured, 1) == 0.6e-6
    assert bench.pump_at_gain(measured, 2) == 0.9e-6
    with pytest.raises(bench.BenchError):
        bench.pump_at_gain(measured, 5)


def test_instance_follows_the_port_list():
    old = ".subckt charge_pump vdd vss up dn en guard n0 n1 n2 n3 n4 vbn vbp vc\n.ends\n"
    new = ".subckt charge_pump vdd vss up dn en guard n0 n1 n2 n3 n4\n+ g0 g1 g2 vbn vbp vc\n.ends\n"
    for text, count in ((old, 14), (new, 17)):
        env = {"ports": bench.subckt_ports(text)}
        line = bench.instance(env, "pump", "charge_pump", {"vbn": "vref"})
        fields = line.split()
        assert len(fields) == count + 2 and fields[-1] == "charge_pump"
        assert fields[1 + env["ports"]["charge_pump"].index("vbn")] == "vref"
    env = {"ports": bench.subckt_ports(".subckt charge_pump vdd vss up dn mystery vc\n.ends\n")}
    with pytest.raises(bench.BenchError):
        bench.instance(env, "pump", "charge_pump", {})


def test_read_prints(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("v(vc) = 5.000000e-01\ni(vvc) = -1.00000e-06\n")
    assert list(bench.read_prints(good)) == [0.5, -1e-6]
    bad = tmp_path / "bad.txt"
    bad.write_text("v(vc) = 5.0e-01\nv(vc) = nonsense\n")
    with pytest.raises(bench.BenchError):
        bench.read_prints(bad)
    with pytest.raises(bench.BenchError):
        bench.read_prints(tmp_path / "missing.txt")


def test_edge_slew_of_a_known_ramp():
    t = np.linspace(0, 1e-9, 10001)
    v = np.clip((t - 0.3e-9) / 20e-12, 0, 1) * 0.7
    assert bench.edge_slew(t, v, 0.35) == pytest.approx(0.7 / 20e-12, rel=1e-3)
    with pytest.raises((bench.BenchError, ValueError)):
        bench.edge_slew(t, np.zeros_like(t), 0.35)


# staircase ring runs

def staircase(frequencies, windows, vdd=0.7, step=1e-12, lag_deg=20.0, jump=None):
    """Square-ish ring output holding each frequency from its window's start, phase continuous."""
    stop = windows[-1][1] + 0.1e-9
    t = np.arange(0, stop, step)
    starts = [0.0] + [w[0] - 0.3e-9 for w in windows[1:]]
    f = np.full_like(t, frequencies[0])
    for begin, value in zip(starts[1:], frequencies[1:]):
        f[t >= begin] = value
    if jump is not None:
        f[t >= jump[0]] *= jump[1]
    phase = 2 * np.pi * np.cumsum(f) * step
    out = vdd / 2 * (1 + np.tanh(4 * np.sin(phase)))
    lead = np.sin(phase)
    lag = np.sin(phase - np.radians(lag_deg))
    vc = np.interp(t, [0, stop], [0.5, 0.4])
    return t, out, vc, lead, lag


def test_level_windows_in_cycles():
    levels = [(2e9, bench.RING_START_CYCLES), (2.5e9, bench.RING_SETTLE_CYCLES), (4e9, bench.BAND_SETTLE_CYCLES)]
    windows, stop = bench.level_windows(levels)
    cycles = bench.RING_WINDOW_CYCLES
    assert windows[0][0] == pytest.approx(bench.RING_START_CYCLES * 0.5e-9)
    assert windows[0][1] - windows[0][0] == pytest.approx(cycles * 0.5e-9)
    # a settle counts in cycles of the slower of the two levels
    assert windows[1][0] - windows[0][1] == pytest.approx(bench.RING_SETTLE_CYCLES * 0.5e-9)
    assert windows[1][1] - windows[1][0] == pytest.approx(cycles * 0.4e-9)
    assert windows[2][0] - windows[1][1] == pytest.approx(bench.BAND_SETTLE_CYCLES * 0.4e-9)
    assert windows[2][1] - windows[2][0] == pytest.approx(cycles * 0.25e-9)
    assert stop == pytest.approx(windows[2][1] + bench.RING_TAIL_CYCLES * 0.25e-9)
    # a window always holds three rising edges at the guessed frequency or above
    assert bench.RING_WINDOW_CYCLES >= 3
    for bad in ([], [(0.0, 1.5)], [(2e9, 0.0)], [(2e9, -1.0)], [(float("nan"), 1.5)]):
        with pytest.raises(bench.BenchError):
            bench.level_windows(bad)


def table_windows(count, f_guess):
    levels = [(f_guess, bench.RING_SETTLE_CYCLES) for _ in range(count)]
    return bench.level_windows(levels)


def test_staircase_figures_recover_each_level():
    windows, _ = table_windows(2, 2.5e9)
    t, out, vc, lead, lag = staircase([3.0e9, 3.3e9], windows)
    figures = bench.staircase_figures(t, out, vc, lead, lag, 0.7, windows)
    assert [f["f_hz"] for f in figures] == [pytest.approx(3.0e9, rel=1e-4), pytest.approx(3.3e9, rel=1e-4)]
    assert figures[0]["vc_v"] > figures[1]["vc_v"]
    assert figures[0]["phase_deg"] == pytest.approx(20.0, abs=0.5)
    # levels in the other order come back in the other order
    t, out, vc, lead, lag = staircase([3.3e9, 3.0e9], windows)
    figures = bench.staircase_figures(t, out, vc, lead, lag, 0.7, windows)
    assert [f["f_hz"] for f in figures] == [pytest.approx(3.3e9, rel=1e-4), pytest.approx(3.0e9, rel=1e-4)]


def test_staircase_figures_refuse_a_moving_ring_a_higher_mode_and_garbage():
    windows, _ = table_windows(1, 2.5e9)
    middle = 0.5 * sum(windows[0])
    t, out, vc, lead, lag = staircase([3.0e9], windows, jump=(middle, 1.01))
    with pytest.raises(bench.BenchError, match="not settled"):
        bench.staircase_figures(t, out, vc, lead, lag, 0.7, windows)
    t, out, vc, lead, lag = staircase([3.0e9], windows, lag_deg=60.0)
    with pytest.raises(bench.BenchError, match="mode"):
        bench.staircase_figures(t, out, vc, lead, lag, 0.7, windows)
    t, out, vc, lead, lag = staircase([3.0e9], windows)
    with pytest.raises(bench.BenchError):
        bench.staircase_figures(t, np.zeros_like(out), vc, lead, lag, 0.7, windows)
    vc[len(vc) // 2] = np.nan
    with pytest.raises(bench.BenchError):
        bench.staircase_figures(t, out, vc, lead, lag, 0.7, windows)


def test_local_slope_known_answer_and_wrong_direction():
    low = {"f_hz": 3.00e9, "vc_v": 0.45}
    high = {"f_hz": 3.03e9, "vc_v": 0.43}
    slope = bench.local_slope(low, high)
    assert slope["kvco"] == pytest.approx(1.5e9)
    assert slope["lsb_hz"] == pytest.approx(5e6)
    assert slope["vc"] == pytest.approx(0.44)
    with pytest.raises(bench.BenchError):
        bench.local_slope(high, low)
    with pytest.raises(bench.BenchError):
        bench.local_slope(low, {"f_hz": 3.03e9, "vc_v": 0.46})


def test_slope_codes_stay_inside_the_dac():
    assert bench.slope_codes(60.4) == (57, 63)
    assert bench.slope_codes(1.2) == (0, 6)
    assert bench.slope_codes(126.8) == (121, 127)


def test_vc_admittance_of_a_known_capacitor(tmp_path):
    f = np.geomspace(1e5, 1e9, 41)
    r, c = 11e3, 0.73e-12
    z = 1 / (1 / r + 2j * np.pi * f * c)
    path = tmp_path / "ac.txt"
    path.write_text("".join(f"{a:.6e} {b.real:.6e} {b.imag:.6e}\n" for a, b in zip(f, z)))
    assert bench.vc_admittance(path) == pytest.approx(c, rel=1e-3)
    path.write_text("".join(f"{a:.6e} {b.real:.6e} {b.imag:.6e}\n" for a, b in zip(f, z / 1e6)))
    with pytest.raises(bench.BenchError):
        bench.vc_admittance(path)
    path.write_text("1e6 0.5 nonsense\n")
    with pytest.raises(bench.BenchError):
        bench.vc_admittance(path)
    with pytest.raises(bench.BenchError):
        bench.vc_admittance(tmp_path / "missing.txt")


def test_band_table_skips_only_bands_past_the_targets(monkeypatch):
    def fake_ring(starts):
        runs = []

        def ring_levels(env, decks, dac):
            runs.append(sorted({level[0] for deck in decks for level in deck}))
            return {(band, code): {"f_hz": starts[band] + (code - 32) * 3e6, "vc_v": 0.5 - code * 1e-3}
                    for deck in decks for band, code, _ in deck}
        return ring_levels, runs

    # slow group 1.3 to 2.9 GHz, fast group 2.8 to 4.5 GHz, 0.2 GHz a band
    starts = {band: 1.3e9 + 0.2e9 * band for band in range(8)}
    starts.update({band: 2.8e9 + 0.22e9 * (band - 8) for band in range(8, 16)})
    ring_levels, runs = fake_ring(starts)
    monkeypatch.setattr(bench, "ring_levels", ring_levels)
    table = bench.band_table({}, {})
    # band 3's window ends at 2.092 GHz, band 2's at 1.892 GHz: the walk stops there,
    # and band 1, run beside band 2, stays out of the table; band 14 starts at 4.12 GHz
    assert sorted(table) == [2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14]
    assert runs[0] == [7, 8]
    assert runs[1] == [5, 6, 9, 10]
    chosen = {n: bench.choose_band(table, n * 250e6) for n in range(8, 17)}
    full = {band: {32: {"f_hz": f}, 96: {"f_hz": f + 192e6}} for band, f in starts.items()}
    assert chosen == {n: bench.choose_band(full, n * 250e6) for n in range(8, 17)}

    # a fast group above 4.0 GHz from band 12 on is not run past it
    starts.update({band: 3.1e9 + 0.3e9 * (band - 8) for band in range(8, 16)})
    ring_levels, runs = fake_ring(starts)
    monkeypatch.setattr(bench, "ring_levels", ring_levels)
    table = bench.band_table({}, {})
    assert max(table) == 12 and 13 not in table

    # a group that does not rise with the trim is refused
    starts[5], starts[6] = starts[6], starts[5]
    ring_levels, runs = fake_ring(starts)
    monkeypatch.setattr(bench, "ring_levels", ring_levels)
    with pytest.raises(bench.BenchError, match="rise"):
        bench.band_table({}, {})


def test_singular_matrix_counts_unless_stepping_got_past_it():
    solved = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\n" \
             "Note: Dynamic gmin stepping completed\n"
    assert not bench.unresolved_singular(solved)
    assert bench.unresolved_singular("Warning: singular matrix:  check node x\ntran stopped\n")
    assert bench.unresolved_singular(solved + "Warning: singular matrix:  check node y\n")
    assert not bench.unresolved_singular("no warning at all\n")


def test_cycle_step_from_the_period():
    assert bench.cycle_step(4e9, 160) == pytest.approx(1.5625e-12)
    assert bench.cycle_step(2e9, 200) == pytest.approx(2.5e-12)
    assert bench.RING_STEP == pytest.approx(1 / (16 * 250e6 * bench.RING_STEPS_PER_CYCLE))
    for frequency, steps in ((0.0, 50), (-4e9, 50), (float("nan"), 50), (4e9, 0)):
        with pytest.raises(bench.BenchError):
            bench.cycle_step(frequency, steps)


def test_band_reaches_only_inside_its_measured_codes():
    points = {32: {"f_hz": 3.60e9}, 96: {"f_hz": 3.85e9}, 121: {"f_hz": 3.93e9}, 127: {"f_hz": 3.95e9}}
    assert bench.band_reaches(points, 3.94e9)
    assert bench.band_reaches(points, 3.60e9)
    assert not bench.band_reaches(points, 4.0e9)
    assert not bench.band_reaches(points, 3.5e9)
    # the order of the codes does not matter
    assert bench.band_reaches(dict(reversed(list(points.items()))), 3.94e9)
    assert "3.9500 GHz at code 127" in bench.band_reach_text(points, 15)
    with pytest.raises(bench.BenchError):
        bench.band_reaches({}, 4.0e9)


def test_cpu_minutes_count_the_bench_itself():
    before = bench.cpu_minutes()
    deadline = 0.0
    for index in range(3_000_000):
        deadline += index * 1e-9
    assert bench.cpu_minutes() > before


def test_dac_decks_carry_a_shunt():
    env = {"header": "header.spice", "netlist": "cells.spice",
           "ports": {"bias": list(bench.EXPECTED["bias"]), "dac": list(bench.EXPECTED["dac"])}}
    lines = bench.dac_deck(env, "dac")
    assert ".option rshunt=1e10" in lines
    assert any(line.startswith("Xdac ") and line.endswith(" dac") for line in lines)


def test_ring_deck_steps_from_the_period_and_skips_the_plain_newton():
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7,
           "ports": {"bias": list(bench.EXPECTED["bias"]),
                     "vco_buffer": list(bench.EXPECTED["vco_buffer"])}}
    levels = [{"band": 8, "vc": 0.52, "guess": 2.0e9}, {"band": 8, "vc": 0.37, "guess": 2.0e9}]
    lines, windows, stop = bench.ring_deck(env, levels, 0.6e-12, "ring")
    assert f"tran {bench.RING_STEP!r} {stop!r} 0 {bench.RING_STEP!r}" in lines
    assert float(bench.seconds(stop)) == stop and stop > windows[-1][1]
    assert bench.CHARGE_TOLERANCE in lines
    assert ".option method=trap noopiter" in lines
    assert any(line.startswith(".ic ") for line in lines)


def deck_env():
    return {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7,
            "ports": {"bias": list(bench.EXPECTED["bias"]), "vco_buffer": list(bench.EXPECTED["vco_buffer"])}}


def test_ring_deck_switches_bands_of_one_group_at_one_vc():
    levels = [{"band": 4, "vc": 0.52, "guess": 2.0e9}, {"band": 4, "vc": 0.37, "guess": 2.0e9},
              {"band": 3, "vc": 0.37, "guess": 1.6e9}]
    lines, windows, stop = bench.ring_deck(deck_env(), levels, 0.6e-12, "ring")
    # vc steps once, the band switch waits the shorter settle in the slower band's cycles
    assert windows[1][0] - windows[0][1] == pytest.approx(bench.RING_SETTLE_CYCLES / 2.0e9)
    assert windows[2][0] - windows[1][1] == pytest.approx(bench.BAND_SETTLE_CYCLES / 1.6e9)
    vc = next(line for line in lines if line.startswith("Vvc "))
    assert vc.count(" 0.37000") == 1
    # band 4 is trim 100 and band 3 is trim 011: each trim bit steps at the second window's end
    when = bench.seconds(windows[1][1])
    trim = {name: next(line for line in lines if line.startswith(f"Vtie_{name} ")) for name in ("trim0", "trim2")}
    assert f"{when} 0.0000" in trim["trim0"] and trim["trim0"].endswith("0.7000)")
    assert f"{when} 0.7000" in trim["trim2"] and trim["trim2"].endswith("0.0000)")
    assert "Vtie_fast fast_source 0 {0*vdd}" in lines
    with pytest.raises(bench.BenchError, match="both groups"):
        bench.ring_deck(deck_env(), levels + [{"band": 8, "vc": 0.37, "guess": 3e9}], 0.6e-12, "ring")


def test_serpentine_keeps_vc_across_a_band_switch():
    assert bench.serpentine([7, 6, 5], {7: (32, 96), 6: (96, 32), 5: (32, 96)}) == [
        (7, 32), (7, 96), (6, 96), (6, 32), (5, 32), (5, 96)]
    assert bench.serpentine([9], {9: {44, 38}}) == [(9, 38), (9, 44)]


def test_run_name_lists_bands_and_codes():
    levels = [{"band": 7, "code": 32}, {"band": 7, "code": 96}, {"band": 6, "code": 96}]
    assert bench.run_name(levels) == "ring_band7_32_96_band6_96"


def test_table_guess_from_the_measured_neighbours():
    table = {7: {32: {"f_hz": 3.0e9}, 96: {"f_hz": 3.4e9}}, 6: {32: {"f_hz": 2.7e9}, 96: {"f_hz": 3.1e9}},
             8: {32: {"f_hz": 3.2e9}, 96: {"f_hz": 3.5e9}}, 9: {32: {"f_hz": 3.4e9}, 96: {"f_hz": 3.7e9}}}
    assert bench.table_guess(table, [], "slow", 7, 32) == bench.GROUP_FLOOR[0]
    assert bench.table_guess(table, [], "fast", 8, 96) == bench.GROUP_FLOOR[8]
    margin = bench.GUESS_MARGIN
    assert bench.table_guess(table, [7], "slow", 5, 96) == pytest.approx(margin * 3.4e9 * 0.85 ** 2)
    assert bench.table_guess(table, [7, 6], "slow", 4, 32) == pytest.approx(margin * 2.7e9 * 0.9 ** 2)
    assert bench.table_guess(table, [8], "fast", 9, 32) == pytest.approx(margin * 3.2e9)
    assert bench.table_guess(table, [8, 9], "fast", 11, 96) == pytest.approx(margin * 3.7e9 * (3.7 / 3.5) ** 2)
    # a group measured the wrong way round is not extrapolated past its neighbour
    assert bench.table_guess(table, [6, 7], "slow", 5, 32) == pytest.approx(margin * 3.0e9)
    assert bench.table_guess(table, [9, 8], "fast", 10, 32) == pytest.approx(margin * 3.2e9 * 1.0 ** 2)


def test_slope_guess_below_the_line_through_the_table():
    points = {32: {"f_hz": 3.0e9}, 96: {"f_hz": 3.64e9}}
    assert bench.slope_guess(points, 64) == pytest.approx(bench.GUESS_MARGIN * 3.32e9)
    assert bench.slope_guess(points, 0) == pytest.approx(bench.GUESS_MARGIN * 2.68e9)


def test_local_slopes_run_only_codes_the_table_lacks(monkeypatch):
    table = {band: {32: {"f_hz": 1.0e9 + 0.25e9 * band, "vc_v": 0.6 - 32 * 2e-3},
                    96: {"f_hz": 1.3e9 + 0.25e9 * band, "vc_v": 0.6 - 96 * 2e-3}} for band in range(16)}
    decks = []

    def ring_levels(env, runs, dac):
        decks.extend(runs)
        return {(band, code): {"f_hz": table[band][32]["f_hz"] + code * 4e6, "vc_v": 0.6 - code * 2e-3}
                for run in runs for band, code, _ in run}

    monkeypatch.setattr(bench, "ring_levels", ring_levels)
    choices = {8: (1, 60.2, True), 9: (2, 34.6, True), 10: (3, 50.0, True), 11: (4, 70.0, True),
               14: (9, 40.0, True)}
    slopes = bench.local_slopes({}, table, choices, {})
    # code 32 of band 2 comes from the table; four slow bands make two runs, band 9 its own
    assert [sorted({level[0] for level in deck}) for deck in decks] == [[1, 2, 3], [4], [9]]
    assert (2, 32) not in [(level[0], level[1]) for deck in decks for level in deck]
    assert all(level[2] == pytest.approx(bench.slope_guess(table[level[0]], level[1])) for deck in decks for level in deck)
    assert slopes[8]["lsb_hz"] == pytest.approx(4e6)
    # band 2's code 38 from the fake run, 38 * 4 MHz above the table's code 32
    assert slopes[9]["lsb_hz"] == pytest.approx(38 * 4e6 / 6)


def test_stop_written_to_every_digit():
    # six digits put the ff_cold run's last window 32 fs past its stop
    stop = 6.1234567890123e-9
    assert float(bench.seconds(stop)) == stop
    assert float(f"{stop:.5e}") != stop
    assert bench.seconds(2) == "2.0"


def test_every_deck_head_sets_the_charge_tolerance():
    env = {"header": "header.spice", "netlist": "cells.spice",
           "ports": {"bias": list(bench.EXPECTED["bias"]), "dac": list(bench.EXPECTED["dac"])}}
    assert bench.CHARGE_TOLERANCE == ".option chgtol=1e-16"
    assert bench.CHARGE_TOLERANCE in bench.head(env, "title")
    assert bench.CHARGE_TOLERANCE in bench.dac_deck(env, "dac")


def test_edge_model_carry_charge_slows_the_cycle_it_steps_in():
    # the first cycle steps from 63 to 64, and the carry's charge raises vc by q/C_p,
    # which lowers that cycle's mean frequency by kvco*q/C_p*(1 - e^(-T/tau))*tau/T
    params = edge_loop.LoopParams(kvco=2.0e9, iu_rl=6.0e-3, lsb_hz=4.4e6, ki=30, tau=6e-9, r_l=1e4,
                                  lock_code=63.0, first_carry=1)
    charge = 0.65e-15
    plain = edge_loop.run(params, 0.0, 0.0, 3)
    slowed = edge_loop.run(dataclasses.replace(params, carry_charge=((63, charge),)), 0.0, 0.0, 3)
    period = 4e-9
    drop = 2.0e9 * charge / 0.6e-12 * (1 - math.exp(-period / 6e-9)) * 6e-9 / period
    assert plain.dac[0] == 64
    assert slowed.freq_error[0] - plain.freq_error[0] == pytest.approx(-drop, rel=1e-3)
    # a carry away from the step puts nothing on vc
    aside = edge_loop.run(dataclasses.replace(params, carry_charge=((62, charge), (64, charge))), 0.0, 0.0, 3)
    assert aside.freq_error[0] == pytest.approx(plain.freq_error[0], abs=1e-3)


def test_carry_charge_sums_the_carries_crossed():
    params = edge_loop.LoopParams(carry_charge=((62, 1e-16), (63, 5e-16)))
    assert edge_loop.carry_charge(params, 62, 64) == pytest.approx(6e-16)
    assert edge_loop.carry_charge(params, 64, 63) == pytest.approx(5e-16)
    assert edge_loop.carry_charge(params, 64, 64) == 0.0
    assert edge_loop.carry_charge(params, 40, 41) == 0.0


def test_edge_model_start_of_the_integral_path():
    params = edge_loop.LoopParams(kvco=2.0e9, iu_rl=6.0e-3, lsb_hz=4.4e6, ki=30, tau=6e-9, lock_code=62.9,
                                  code_offset=0.05)
    # vc is held at 63.0, the accumulator starts 0.05 above it
    result = edge_loop.run(params, 0.1, 0.0, 2)
    assert result.code[0] == pytest.approx(63.05, abs=1e-3)
    assert result.freq_error[0] == pytest.approx(0.1 * 4.4e6, rel=1e-3)
    assert result.dac[0] == 63
    # the modulator's state decides the second cycle's carry
    assert edge_loop.run(dataclasses.replace(params, residue=0.96), 0.1, 0.0, 2).dac[1] == 64
    assert edge_loop.run(dataclasses.replace(params, residue=0.9), 0.1, 0.0, 2).dac[1] == 63


@pytest.mark.parametrize("change", [{"residue": 1.0}, {"residue": -0.1}, {"first_carry": 2},
                                    {"carry_charge": ((63.0, 1e-16),)}, {"carry_charge": ((63, float("nan")),)},
                                    {"carry_charge": ((127, 1e-16),)}, {"carry_charge": ((63,),)}])
def test_edge_model_refuses_a_garbled_start(change):
    with pytest.raises(ValueError):
        edge_loop.LoopParams(**change)
