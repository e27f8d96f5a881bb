import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("ring_bench", Path(__file__).resolve().parent.parent / "benches" / "ring.py")
ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring)

VDD = 0.7


def times(stop=10e-9, step=1e-12):
    return np.arange(0.0, stop, step)


def differential(t, frequency, phase_deg=0.0):
    return np.sin(2 * np.pi * frequency * t - math.radians(phase_deg))


# stage phase

@pytest.mark.parametrize("phase", [20.0, 60.0, 100.0])
def test_stage_phase_of_a_known_lag(phase):
    t = times()
    lead = differential(t, 4e9)
    lag = differential(t, 4e9, phase)
    assert ring.stage_phase_deg(t, lead, lag, 2e-9, 10e-9) == pytest.approx(phase, abs=0.2)


def test_stage_phase_swapped_order_is_the_complement():
    t = times()
    lead = differential(t, 3e9)
    lag = differential(t, 3e9, 20.0)
    assert ring.stage_phase_deg(t, lag, lead, 2e-9, 10e-9) == pytest.approx(340.0, abs=0.2)


def test_stage_phase_of_an_inverted_stage_is_half_a_turn_away():
    t = times()
    lead = differential(t, 3e9)
    lag = -differential(t, 3e9, 20.0)
    assert ring.stage_phase_deg(t, lead, lag, 2e-9, 10e-9) == pytest.approx(200.0, abs=0.2)


def test_stage_phase_of_a_flat_signal_raises():
    t = times()
    with pytest.raises(ValueError):
        ring.stage_phase_deg(t, differential(t, 3e9), np.full(t.size, 0.1), 2e-9, 10e-9)


# frequency in a window

def test_window_frequency_of_a_known_clock():
    t = times()
    v = VDD / 2 * (1 + differential(t, 2.5e9))
    assert ring.window_frequency(t, v, VDD / 2, 1e-9, 9e-9) == pytest.approx(2.5e9, rel=1e-4)


def test_window_frequency_counts_only_its_window():
    t = times()
    v = np.where(t < 5e-9, differential(t, 2e9), differential(t, 4e9))
    assert ring.window_frequency(t, v, 0.0, 5.5e-9, 10e-9) == pytest.approx(4e9, rel=1e-3)
    assert ring.window_frequency(t, v, 0.0, 0.5e-9, 4.9e-9) == pytest.approx(2e9, rel=1e-3)


def test_window_frequency_with_too_few_edges_raises():
    t = times()
    with pytest.raises(ValueError):
        ring.window_frequency(t, differential(t, 0.5e9), 0.0, 1e-9, 4e-9)


def test_window_frequency_of_garbled_samples_raises():
    t = times()
    v = differential(t, 3e9)
    v[100] = np.nan
    with pytest.raises(ValueError):
        ring.window_frequency(t, v, 0.0, 0.0, 10e-9)


# band order and overlap

def test_overlaps_follow_frequency_order_not_input_order():
    bands = [(3.0e9, 3.9e9), (2.0e9, 2.9e9), (2.7e9, 3.3e9)]
    # order 2.0-2.9, 2.7-3.3, 3.0-3.9
    expected = [100 * 0.2 / 2.9, 100 * 0.3 / 3.3]
    assert ring.overlaps_pct(bands) == pytest.approx(expected)
    assert ring.overlaps_pct(bands[::-1]) == pytest.approx(expected)


def test_a_gap_gives_a_negative_overlap():
    assert ring.overlaps_pct([(2.0e9, 2.5e9), (2.6e9, 3.0e9)]) == pytest.approx([-4.0])


def test_overlap_limited_to_a_range_skips_pairs_outside():
    bands = [(1.0e9, 1.2e9), (1.3e9, 2.4e9), (2.2e9, 4.4e9), (5.0e9, 6.0e9)]
    assert ring.overlaps_pct(bands, 2.0e9, 4.0e9) == pytest.approx([100 * 0.2 / 2.4])


def test_a_falling_band_raises():
    with pytest.raises(ValueError):
        ring.overlaps_pct([(2.0e9, 2.5e9), (3.0e9, 2.8e9)])


def test_a_missing_band_edge_raises():
    with pytest.raises(ValueError):
        ring.overlaps_pct([(2.0e9, 2.5e9), (float("nan"), 2.8e9)])
