import numpy as np
import pytest

from farin import measure

PERIOD = 4e-9


def test_edge_counts_known():
    fb = np.array([1.0, 17.0, 33.0, 48.0]) * 1e-9
    out = np.arange(0, 50) * 1e-9 + 0.5e-9
    assert measure.edge_counts(fb, out).tolist() == [16, 16, 15]


def test_edge_counts_edge_on_feedback_counts_once():
    fb = np.array([0.0, 4.0, 8.0]) * 1e-9
    out = np.arange(0, 9) * 1e-9
    assert measure.edge_counts(fb, out).tolist() == [4, 4]


@pytest.mark.parametrize("fb, out", [
    ([1e-9], [0.0, 2e-9]),
    ([1e-9, 3e-9], [2e-9, 4e-9]),
    ([1e-9, 3e-9], [0.0, 2e-9]),
    ([3e-9, 1e-9], [0.0, 4e-9]),
    ([1e-9, np.nan], [0.0, 4e-9]),
])
def test_edge_counts_bad_input(fb, out):
    with pytest.raises(ValueError):
        measure.edge_counts(fb, out)


def test_cycle_charge_known():
    t = np.linspace(0, 20e-9, 20001)
    # a 10 uA pulse of 100 ps at 4 ns, a -5 uA pulse of 200 ps at 8 ns
    current = np.where((t >= 4e-9) & (t < 4.1e-9), 10e-6, 0.0)
    current += np.where((t >= 8e-9) & (t < 8.2e-9), -5e-6, 0.0)
    charge = measure.cycle_charge(t, current, [4e-9, 8e-9, 12e-9], PERIOD)
    assert charge == pytest.approx([1e-15, -1e-15, 0.0], abs=2e-17)


def test_cycle_charge_window_outside():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.cycle_charge(t, np.zeros_like(t), [1e-9], PERIOD)
    with pytest.raises(ValueError):
        measure.cycle_charge(t, np.zeros(5), [5e-9], PERIOD)


def test_levels_at():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.7, 0.7, 0.0])
    assert measure.levels_at(t, v, [0.1, 1.5, 2.9], 0.35).tolist() == [False, True, False]
    with pytest.raises(ValueError):
        measure.levels_at(t, v, [4.0], 0.35)


def test_correction_known_answers():
    phase = [40e-12, 30e-12, -10e-12, 20e-12, 5e-12]
    charge = [-2e-15, -1e-15, 1e-15, 1e-15, 0.0]
    assert measure.correction_wrong(phase, charge).tolist() == [False, False, False, True, True]


def test_correction_swapped_sign_is_wrong_everywhere():
    phase = np.array([40e-12, 30e-12, 20e-12])
    charge = np.array([-2e-15, -1.5e-15, -1e-15])
    assert not measure.correction_wrong(phase, charge).any()
    assert measure.correction_wrong(phase, -charge).all()
    assert measure.correction_wrong(-phase, charge).all()


def test_correction_bad_input():
    with pytest.raises(ValueError):
        measure.correction_wrong([1e-12, 2e-12], [1e-15])
    with pytest.raises(ValueError):
        measure.correction_wrong([np.nan], [1e-15])
    with pytest.raises(ValueError):
        measure.correction_wrong([], [])


def test_flop_known_answers():
    errors = [-40e-12, 40e-12, 3e-12, -4e-12, 6e-12, -6e-12]
    decisions = [True, False, True, False, True, False]
    assert measure.flop_wrong(errors, decisions).tolist() == [False, False, False, False, True, True]


def test_flop_inverted_decisions_all_wrong():
    errors = np.array([-40e-12, 40e-12, -20e-12, 10e-12])
    decisions = errors < 0
    assert not measure.flop_wrong(errors, decisions).any()
    assert measure.flop_wrong(errors, ~decisions).all()


def test_flop_bad_input():
    with pytest.raises(ValueError):
        measure.flop_wrong([1e-12], [1])
    with pytest.raises(ValueError):
        measure.flop_wrong([1e-12, 2e-12], [True])
    with pytest.raises(ValueError):
        measure.flop_wrong([1e-12], [True], threshold=-1)


def test_decay_fraction():
    assert measure.decay_fraction([80e-12, 60e-12, 40e-12]) == pytest.approx(0.5)
    assert measure.decay_fraction([-80e-12, -20e-12]) == pytest.approx(0.75)
    assert measure.decay_fraction([80e-12, 100e-12]) == pytest.approx(-0.25)
    with pytest.raises(ValueError):
        measure.decay_fraction([0.0, 1e-12])
    with pytest.raises(ValueError):
        measure.decay_fraction([1e-12])


def test_comparison_known_and_floor():
    assert measure.comparison_pct(120e-9, 100e-9, 20e-9) == pytest.approx(20.0)
    assert measure.comparison_pct(100e-9, 120e-9, 20e-9) == pytest.approx(100 * 20 / 120)
    # below the floor the floor divides
    assert measure.comparison_pct(15e-9, 5e-9, 20e-9) == pytest.approx(50.0)
    assert measure.comparison_pct(0.05, 0.12, 0.10) == pytest.approx(100 * 0.07 / 0.12)


def test_comparison_bad_input():
    with pytest.raises(ValueError):
        measure.comparison_pct(1.0, 1.0, 0.0)
    with pytest.raises(ValueError):
        measure.comparison_pct(float("inf"), 1.0, 1.0)
    with pytest.raises(ValueError):
        measure.comparison_pct("x", 1.0, 1.0)
