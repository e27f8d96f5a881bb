import math

import numpy as np
import pytest

from farin import measure

VDD = 0.7


def uneven_times(stop, step, seed=1):
    generator = np.random.default_rng(seed)
    gaps = step * generator.uniform(0.3, 1.7, int(2 * stop / step))
    times = np.concatenate(([0.0], np.cumsum(gaps)))
    return times[times <= stop]


def sine(times, frequency, delay=0.0):
    return VDD / 2 * (1 + np.sin(2 * np.pi * frequency * (times - delay)))


def pulse(times, period, rise_at, high, edge=20e-12):
    """Trapezoid pulse train, rising at rise_at in each period and high for `high`."""
    corners = [0, rise_at, rise_at + edge, rise_at + edge + high, rise_at + 2 * edge + high, period]
    return VDD * np.interp(np.mod(times, period), corners, [0, 0, 1, 1, 0, 0])


# wrdata

def test_parse_wrdata_pairs_and_header():
    text = "time v(a) time v(b)\n0 1 0 2\n1e-12 3 1e-12 4\n2e-12 5 2e-12 6\n"
    t, values = measure.parse_wrdata(text)
    assert t.tolist() == [0, 1e-12, 2e-12]
    assert values[:, 0].tolist() == [1, 3, 5]
    assert values[:, 1].tolist() == [2, 4, 6]


def test_parse_wrdata_single_scale():
    t, values = measure.parse_wrdata("0 1 2\n1 3 4\n", single_scale=True)
    assert t.tolist() == [0, 1]
    assert values[:, 1].tolist() == [2, 4]


def test_read_wrdata_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.1\n 1.0e-12 0.2\n 2.0e-12 0.3\n")
    t, values = measure.read_wrdata(path)
    assert values[:, 0].tolist() == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "0 1 0 2\n1 3 1\n",
    "0 1 0 2\n1 3 2 4\n",
    "0 1\n1 nan\n",
    "0 1\n1 x\n",
    "0 1 2\n1 3 4\n",
    "0 1\n2 3\n1 5\n",
])
def test_parse_wrdata_rejects_garbled(text):
    with pytest.raises(ValueError):
        measure.parse_wrdata(text)


def test_parse_wrdata_repeated_times_keep_the_later_row():
    text = "0 1 0 2\n1e-12 3 1e-12 4\n1e-12 5 1e-12 6\n2e-12 7 2e-12 8\n"
    with pytest.raises(ValueError):
        measure.parse_wrdata(text)
    t, values = measure.parse_wrdata(text, repeated_times=True)
    assert t.tolist() == [0, 1e-12, 2e-12]
    assert values[:, 0].tolist() == [1, 5, 7]
    assert values[:, 1].tolist() == [2, 6, 8]


def test_parse_wrdata_repeated_times_still_rejects_backwards():
    with pytest.raises(ValueError):
        measure.parse_wrdata("0 1\n2e-12 3\n1e-12 5\n", repeated_times=True)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")


# crossings and frequency

def test_frequency_of_uneven_sine():
    times = uneven_times(25e-9, 1e-12)
    edges = measure.crossings(times, sine(times, 4.0e9), VDD / 2)
    assert measure.mean_frequency(edges) == pytest.approx(4.0e9, rel=1e-6)
    assert np.allclose(measure.periods(edges), 250e-12, rtol=1e-5)


def test_rising_and_falling_edges_differ():
    times = uneven_times(4e-9, 1e-12)
    wave = pulse(times, 1e-9, 100e-12, 280e-12)
    rising = measure.crossings(times, wave, VDD / 2)
    falling = measure.crossings(times, wave, VDD / 2, rising=False)
    assert rising.size == falling.size == 4
    assert np.allclose(rising, 110e-12 + 1e-9 * np.arange(4), atol=1e-15)
    assert np.allclose(falling, 410e-12 + 1e-9 * np.arange(4), atol=1e-15)


def test_crossing_is_interpolated():
    edges = measure.crossings([0, 1, 2], [0, 0.2, 1.0], 0.6)
    assert edges.tolist() == pytest.approx([1.5])


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 0.1, 0.2]),
    ([0, 1, 1], [0, 1, 0]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, math.nan, 1]),
    ([0, 1], [0, 1, 0]),
    ([], []),
    ([0], [1]),
])
def test_crossings_reject_bad_input(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


def test_falling_crossing_missing():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 0.5, 1.0], 0.3, rising=False)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], [1e-9, math.nan]])
def test_frequency_needs_two_sorted_edges(edges):
    with pytest.raises(ValueError):
        measure.mean_frequency(edges)
    with pytest.raises(ValueError):
        measure.periods(edges)


# phase

def test_phase_error_sign():
    times = uneven_times(40e-9, 1e-12)
    reference = measure.crossings(times, sine(times, 250e6, delay=1e-9), VDD / 2)
    lagging = measure.crossings(times, sine(times, 250e6, delay=1e-9 + 7e-12), VDD / 2)
    assert reference.size == lagging.size == 10
    assert np.allclose(measure.phase_errors(reference, lagging), 7e-12, atol=1e-15)
    assert np.allclose(measure.phase_errors(lagging, reference), -7e-12, atol=1e-15)


def test_phase_error_pairs_nearest_edge():
    reference = [10e-9, 14e-9, 18e-9]
    feedback = [9.0e-9, 10.2e-9, 13.9e-9, 17.0e-9, 18.3e-9]
    errors = measure.phase_errors(reference, feedback)
    assert errors == pytest.approx([0.2e-9, -0.1e-9, 0.3e-9])


def test_phase_error_rejects_bad_edges():
    with pytest.raises(ValueError):
        measure.phase_errors([], [1e-9])
    with pytest.raises(ValueError):
        measure.phase_errors([1e-9], [])
    with pytest.raises(ValueError):
        measure.phase_errors([2e-9, 1e-9], [1e-9])


def lock_edges(errors):
    reference = 4e-9 * np.arange(1, len(errors) + 1)
    return reference, reference + np.asarray(errors)


@pytest.mark.parametrize("errors", [
    [50e-12] + [3e-12, -8e-12, 2e-12],
    [50e-12] + [-3e-12, 8e-12, -2e-12],
    [50e-12] + [8e-12, -3e-12, 2e-12],
    [50e-12] + [2e-12, -3e-12, -8e-12],
])
def test_lock_phase_picks_largest_in_window(errors):
    reference, feedback = lock_edges(errors)
    assert measure.lock_phase_ps(reference, feedback, cycles=3) == pytest.approx(8.0)


def test_lock_phase_window_excludes_earlier_cycles():
    reference, feedback = lock_edges([50e-12, 3e-12, -1e-12, 2e-12])
    assert measure.lock_phase_ps(reference, feedback, cycles=3) == pytest.approx(3.0)
    assert measure.lock_phase_ps(reference, feedback, cycles=1) == pytest.approx(2.0)


def test_lock_frequency_ppm():
    reference = 4e-9 * np.arange(40)
    target = 4.0e9
    for error in (+100e-6, -100e-6):
        output = np.arange(0, 160e-9, 1 / (target * (1 + error)))
        assert measure.lock_freq_ppm(reference, output, target, cycles=32) == pytest.approx(100, rel=1e-3)


def test_lock_frequency_uses_last_window():
    reference = 4e-9 * np.arange(40)
    early = np.arange(0, 28e-9, 1 / 4.1e9)
    late = np.arange(28e-9 + 1 / 4.0e9, 160e-9, 1 / 4.0e9)
    output = np.concatenate((early, late))
    assert measure.lock_freq_ppm(reference, output, 4.0e9, cycles=32) < 1


def test_lock_figures_reject_short_runs():
    reference = 4e-9 * np.arange(10)
    with pytest.raises(ValueError):
        measure.lock_phase_ps(reference, reference, cycles=32)
    with pytest.raises(ValueError):
        measure.lock_freq_ppm(reference, reference, 4e9, cycles=32)
    with pytest.raises(ValueError):
        measure.lock_freq_ppm(reference, [1e-9, 2e-9], 4e9, cycles=3)
    with pytest.raises(ValueError):
        measure.lock_freq_ppm(reference, reference, 0, cycles=3)


# settling and overshoot

def test_settling_time():
    times = np.arange(10) * 4e-9
    errors = np.array([100, -60, 30, -16, 14, -15, 8, 5, -3, 2]) * 1e-12
    assert measure.settling_time(times, errors, 15e-12) == pytest.approx(16e-9)
    assert measure.settling_time(times, -errors, 15e-12) == pytest.approx(16e-9)
    assert measure.settling_time(times, errors, 15e-12, start=-4e-9) == pytest.approx(20e-9)
    assert measure.settling_time(times, errors, 200e-12) == 0


def test_settling_time_never_settles():
    times = np.arange(4) * 4e-9
    assert measure.settling_time(times, [0, 0, 0, 20e-12], 15e-12) == math.inf


@pytest.mark.parametrize("times, errors, band", [
    ([], [], 1e-12),
    ([0, 1], [0], 1e-12),
    ([0, 1], [0, math.nan], 1e-12),
    ([1, 0], [0, 0], 1e-12),
    ([0, 1], [0, 0], 0),
])
def test_settling_time_rejects_bad_input(times, errors, band):
    with pytest.raises(ValueError):
        measure.settling_time(times, errors, band)


def test_overshoot_share():
    target = 4.0e9
    below = target * np.array([0.9993, 0.9999, 1.0002, 1.0001, 0.99995, 1.0])
    assert measure.overshoot(below, target) == pytest.approx(0.2 / 0.7)
    above = 2 * target - below
    assert measure.overshoot(above, target) == pytest.approx(0.2 / 0.7)


def test_overshoot_ignores_the_near_side():
    target = 4.0e9
    frequencies = target * np.array([1.0007, 1.0009, 1.0003, 0.9999, 1.0])
    assert measure.overshoot(frequencies, target) == pytest.approx(0.1 / 0.7)
    assert measure.overshoot(frequencies, target, initial=target * 1.0014) == pytest.approx(0.1 / 1.4)
    assert measure.overshoot(target * np.array([1.0007, 1.0002, 1.0]), target) == 0


def test_overshoot_of_a_phase_step():
    # 100 ps step, swinging to -23 ps before it decays: 23 %
    errors = np.array([100, 61, 12, -18, -23, -9, 2, 1]) * 1e-12
    assert measure.overshoot(errors, 0.0) == pytest.approx(0.23)
    assert measure.overshoot(-errors, 0.0) == pytest.approx(0.23)
    assert measure.overshoot(errors, 0.0, initial=50e-12) == pytest.approx(0.46)
    # the near side is no overshoot, however large
    assert measure.overshoot(np.array([100, 140, 60, 5, 0.5]) * 1e-12, 0.0) == 0


def test_overshoot_of_a_frequency_step_past_its_final_value():
    final = 4.0e9 + 2e6
    frequencies = np.array([3.99e9, 3.998e9, 4.005e9, 4.0035e9, 4.002e9])
    assert measure.overshoot(frequencies, final) == pytest.approx(3e6 / 12e6)
    assert measure.overshoot(2 * final - frequencies, final) == pytest.approx(3e6 / 12e6)


def test_overshoot_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.overshoot([4e9, 4e9], 4e9)
    with pytest.raises(ValueError):
        measure.overshoot([], 4e9)
    with pytest.raises(ValueError):
        measure.overshoot([4.1e9, math.nan], 4e9)
    with pytest.raises(ValueError):
        measure.overshoot(["100p", "-20p"], 0.0)
    with pytest.raises(ValueError):
        measure.overshoot([[100e-12, -20e-12]], 0.0)
    with pytest.raises(ValueError):
        measure.overshoot([100e-12, -20e-12], 0.0, initial=math.inf)


# power

def test_mean_power_of_uneven_steps():
    t = np.array([0, 1e-9, 1.5e-9, 4e-9])
    current = -np.array([1e-3, 3e-3, 3e-3, 3e-3])
    # 1 mA rising to 3 mA over 1 ns, then 3 mA: mean 2.75 mA over 4 ns
    assert measure.mean_power(t, current, VDD, 0, 4e-9) == pytest.approx(VDD * 2.75e-3)
    assert measure.mean_power(t, -current, VDD, 0, 4e-9, source_current=False) == pytest.approx(VDD * 2.75e-3)
    assert measure.mean_power(t, current, VDD, 1e-9, 4e-9) == pytest.approx(VDD * 3e-3)
    assert measure.mean_power(t, current, VDD, 0, 0.5e-9) == pytest.approx(VDD * 1.5e-3)


def test_mean_power_sign_is_checked():
    t = np.array([0, 1e-9])
    with pytest.raises(ValueError):
        measure.mean_power(t, [1e-3, 1e-3], VDD, 0, 1e-9)
    with pytest.raises(ValueError):
        measure.mean_power(t, [-1e-3, -1e-3], VDD, 0, 1e-9, source_current=False)


@pytest.mark.parametrize("t, current, start, stop", [
    ([0, 1e-9], [-1e-3, -1e-3], 0, 2e-9),
    ([0, 1e-9], [-1e-3, -1e-3], 0.5e-9, 0.5e-9),
    ([0, 1e-9], [-1e-3, math.nan], 0, 1e-9),
    ([1e-9, 0], [-1e-3, -1e-3], 0, 1e-9),
    ([], [], 0, 1e-9),
])
def test_mean_power_rejects_bad_input(t, current, start, stop):
    with pytest.raises(ValueError):
        measure.mean_power(t, current, VDD, start, stop)
