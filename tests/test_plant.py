import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import plant  # noqa: E402

FREF = 250e6
VDD = 0.7


def line_fit():
    """A fit whose bands are straight lines: band b at code c runs at 1.5 GHz + b*0.2 GHz + c*5 MHz."""
    codes = np.arange(128)
    dac_vc = 0.65 - 0.3 * codes / 127
    bands = {}
    for band in range(16):
        rows = []
        for code in (32, 96):
            rows.append([code, float(dac_vc[code]), 1.5e9 + band * 0.2e9 + code * 5e6, 0.48])
        bands[str(band)] = rows
    pump = {str(n): {str(k): [n * 0.1e-6 * (3 + k) / 7, n * 0.1e-6 * (3 + k) / 7] for k in range(8)}
            for n in range(8, 17)}
    return {
        "run": {"bench": "model", "corner": "tt", "vdd": VDD, "temp": 25.0, "date": "test"},
        "fref_hz": FREF, "dac_vc": [float(v) for v in dac_vc], "bands": bands, "lock": {},
        "pump_up_dn_a": pump, "r_l_ohm": 10e3, "c_p_f": 0.8e-12, "static_charge_c": 0.0,
        "pfd_reset_s": 25e-12, "flop_offset_s": 0.0, "divider_delay_s": 0.0,
        "duty_min": 0.48, "duty_max": 0.48,
    }


def code_for(frequency, band):
    return (frequency - 1.5e9 - band * 0.2e9) / 5e6


def run_periods(model, inputs, periods, period=1 / FREF, samples=None):
    """Advance to each reference edge, sample the decisions there, then take the edge."""
    intervals = []
    for _ in range(periods):
        intervals.append(model.advance(model.time + period, inputs))
        if samples is not None:
            samples.append(model.decisions())
        model.reference_edge(inputs)
    return intervals


# fit

def test_line_fit_frequency_from_band_and_code():
    fit = plant.parse_fit(line_fit())
    assert fit.code_frequency(3, 64) == pytest.approx(1.5e9 + 0.6e9 + 64 * 5e6)
    # linear past the measured codes
    assert fit.code_frequency(3, 0) == pytest.approx(2.1e9)
    assert fit.code_frequency(3, 127) == pytest.approx(2.1e9 + 127 * 5e6)
    assert fit.code_frequency(12, 80) > fit.code_frequency(11, 80)


def test_unmeasured_bands_scale_from_their_group():
    raw = line_fit()
    for band in ("0", "1", "14", "15"):
        del raw["bands"][band]
    fit = plant.parse_fit(raw)
    assert fit.measured == set(range(2, 14))
    ratio_slow = (fit.code_frequency(7, 64) / fit.code_frequency(2, 64)) ** (1 / 5)
    assert fit.code_frequency(1, 64) == pytest.approx(fit.code_frequency(2, 64) / ratio_slow)
    assert fit.code_frequency(15, 64) > fit.code_frequency(13, 64)


@pytest.mark.parametrize("garble", [
    lambda raw: raw.pop("r_l_ohm"),
    lambda raw: raw.update(dac_vc=raw["dac_vc"][:100]),
    lambda raw: raw.update(dac_vc=raw["dac_vc"][::-1]),
    lambda raw: raw["bands"]["4"][1].__setitem__(2, 1e9),
    lambda raw: raw["bands"].update({"20": raw["bands"]["3"]}),
    lambda raw: raw.update(c_p_f="0.8p"),
    lambda raw: raw["pump_up_dn_a"].pop("12"),
    lambda raw: raw["run"].pop("date"),
    lambda raw: raw.update(bands={k: v for k, v in raw["bands"].items() if int(k) < 8}),
])
def test_garbled_fit_fails(garble):
    raw = copy.deepcopy(line_fit())
    garble(raw)
    with pytest.raises(plant.FitError):
        plant.parse_fit(raw)


def test_missing_or_unreadable_fit_file_fails(tmp_path):
    with pytest.raises(plant.FitError):
        plant.load_fit(tmp_path / "absent.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"run": ')
    with pytest.raises(plant.FitError):
        plant.load_fit(bad)
    good = tmp_path / "good.json"
    good.write_text(json.dumps(line_fit()))
    assert plant.load_fit(good).corner == "tt"


# ring and divider

def test_divider_edges_come_every_n_ring_cycles():
    fit = plant.parse_fit(line_fit())
    inputs = plant.Inputs(band=5, code=70, div_n=12)
    model = plant.Plant(fit, vc=fit.dac_vc[70])
    intervals = run_periods(model, inputs, 40)
    rises = [t for interval in intervals for t, level in interval.edges if level]
    f_ring = fit.code_frequency(5, 70)
    assert np.diff(rises)[5:] == pytest.approx(12 / f_ring, rel=1e-6)
    assert intervals[-1].frequency == pytest.approx(f_ring, rel=1e-6)
    falls = [t for interval in intervals for t, level in interval.edges if not level]
    after = [f - r for r in rises[5:-1] for f in falls if r < f < r + 12 / f_ring]
    assert after == pytest.approx([6 / f_ring] * len(after), rel=1e-6)


@pytest.mark.parametrize("n, periods", [(16, [4, 4, 4, 4]), (8, [4, 4]), (11, [4, 7]), (12, [4, 4, 4]),
                                        (15, [4, 4, 7]), (9, [4, 5])])
def test_tap_periods_follow_the_divider_cells(n, periods):
    fit = plant.parse_fit(line_fit())
    inputs = plant.Inputs(band=5, code=70, div_n=n)
    model = plant.Plant(fit, vc=fit.dac_vc[70])
    intervals = run_periods(model, inputs, 40)
    f_ring = fit.code_frequency(5, 70)
    rises = [t for interval in intervals for t, level in interval.edges if level]
    taps = [t for interval in intervals for t, level in interval.taps if level]
    # one divider period from a divider rise, whose own tap rise comes with it
    start = rises[5]
    cycles = np.diff([t for t in taps if start - 1e-13 <= t <= start + n / f_ring + 1e-13]) * f_ring
    assert cycles == pytest.approx(periods, abs=1e-6)
    assert len(taps) == pytest.approx(len(rises) * len(periods), abs=len(periods))


def test_tap_edges_stay_in_their_period_and_alternate():
    fit = plant.parse_fit(line_fit())
    model = plant.Plant(fit, vc=fit.dac_vc[70])
    for _ in range(30):
        stop = model.time + 1 / FREF
        interval = model.advance(stop, plant.Inputs(band=9, code=40, div_n=13))
        model.reference_edge(plant.Inputs())
        assert all(stop - 1 / FREF <= t < stop for t, _ in interval.taps)
        levels = [level for _, level in sorted(interval.taps)]
        assert all(a != b for a, b in zip(levels, levels[1:]))


def test_tap_offsets_refuse_a_garbled_n():
    assert plant.tap_offsets(20) == plant.tap_offsets(16)
    with pytest.raises((TypeError, ValueError)):
        plant.tap_offsets("x")
    with pytest.raises((TypeError, ValueError)):
        plant.tap_offsets(None)


def test_new_n_takes_effect_at_the_next_divider_cycle():
    fit = plant.parse_fit(line_fit())
    model = plant.Plant(fit, vc=fit.dac_vc[70])
    f_ring = fit.code_frequency(5, 70)
    run_periods(model, plant.Inputs(band=5, code=70, div_n=16), 10)
    intervals = run_periods(model, plant.Inputs(band=5, code=70, div_n=8), 10)
    rises = [t for interval in intervals for t, level in interval.edges if level]
    assert np.diff(rises)[-3:] == pytest.approx(8 / f_ring, rel=1e-6)


def test_vc_settles_to_the_code_through_r_l_c_p():
    fit = plant.parse_fit(line_fit())
    model = plant.Plant(fit, vc=fit.dac_vc[20])
    tau = fit.tau
    run_periods(model, plant.Inputs(band=5, code=90), 1, period=tau)
    expected = fit.dac_vc[90] + (fit.dac_vc[20] - fit.dac_vc[90]) * math.exp(-1)
    assert model.vc == pytest.approx(expected, rel=1e-9)


# PFD, flop and pump

@pytest.mark.parametrize("faster, leads", [(True, True), (False, False)])
def test_decisions_say_feedback_leads_when_the_ring_is_fast(faster, leads):
    fit = plant.parse_fit(line_fit())
    code = int(round(code_for(16 * FREF * (1.02 if faster else 0.98), band=10)))
    inputs = plant.Inputs(band=10, code=code, div_n=16)
    model = plant.Plant(fit, vc=fit.dac_vc[code])
    samples = []
    run_periods(model, inputs, 12, samples=samples)
    pfd, flop = zip(*samples)
    assert all(value == leads for value in pfd)
    assert flop[0] == leads


def test_flop_flips_past_half_a_feedback_period_and_the_pfd_does_not():
    fit = plant.parse_fit(line_fit())
    code, n = 80, 16
    f_ring = fit.code_frequency(10, code)
    inputs = plant.Inputs(band=10, code=code, div_n=n)
    samples = {}
    for late in (0.4, 0.6):
        # equal frequencies, the feedback edge a share late of each reference period
        model = plant.Plant(fit, vc=fit.dac_vc[code], first_rise=late * n)
        found = []
        model.reference_edge(inputs)
        run_periods(model, inputs, 4, period=n / f_ring, samples=found)
        samples[late] = found[-1]
    assert samples[0.4] == (False, False)
    assert samples[0.6] == (False, True)


@pytest.mark.parametrize("faster", [True, False])
def test_pump_corrects_the_phase_error(faster):
    fit = plant.parse_fit(line_fit())
    code = 64
    f_ring = fit.code_frequency(10, code)
    period = 16 / (f_ring * (1.01 if faster else 0.99))
    pump_on = plant.Inputs(band=10, code=code, div_n=16, pump_en=True, gain=4)
    pump_off = plant.Inputs(band=10, code=code, div_n=16)
    runs = {}
    for name, inputs in (("on", pump_on), ("off", pump_off)):
        model = plant.Plant(fit, vc=fit.dac_vc[code])
        run_periods(model, inputs, 30, period=period)
        runs[name] = model.vc
    # a fast reference (ring late) needs UP, which sinks from vc and speeds the ring
    if faster:
        assert runs["on"] < runs["off"] - 1e-3
    else:
        assert runs["on"] > runs["off"] + 1e-3


def test_pump_charge_is_current_times_error():
    fit = plant.parse_fit(line_fit())
    model = plant.Plant(fit, vc=fit.dac_vc[64], first_rise=15.5)
    inputs = plant.Inputs(band=10, code=64, div_n=16, pump_en=True, gain=4)
    model.reference_edge(inputs)
    model.advance(20e-12, inputs)
    # UP has run 20 ps: the kick is I*t/C_p less the relaxation, which is small over 20 ps
    up, _ = fit.pump_current(16, 4)
    assert fit.dac_vc[64] - model.vc == pytest.approx(up * 20e-12 / fit.c_p, rel=0.01)
    assert up == pytest.approx(16 * 0.1e-6)


def test_guard_cuts_a_long_pulse():
    fit = plant.parse_fit(line_fit())
    results = {}
    for guard in (False, True):
        model = plant.Plant(fit, vc=fit.dac_vc[64])
        inputs = plant.Inputs(band=10, code=64, div_n=16, pump_en=True, gain=4, guard=guard)
        model.reference_edge(inputs)
        model.advance(1e-9, inputs)
        results[guard] = fit.dac_vc[64] - model.vc
    up, _ = fit.pump_current(16, 4)
    # the 200 ps kick then relaxes for 0.8 ns
    kick = up * plant.GUARD_CUTOFF / fit.c_p * math.exp(-0.9e-9 / fit.tau)
    assert results[True] == pytest.approx(kick, rel=0.02)
    assert results[False] > 3 * results[True]


# gate

def test_gate_passes_whole_phases_and_reports_closed():
    fit = plant.parse_fit(line_fit())
    model = plant.Plant(fit, vc=fit.dac_vc[64])
    shut = plant.Inputs(band=10, code=64, gate_en=False)
    open_ = plant.Inputs(band=10, code=64, gate_en=True)
    intervals = run_periods(model, shut, 3)
    assert intervals[-1].gate_closed and intervals[-1].min_phase == math.inf
    intervals = run_periods(model, open_, 3)
    assert not intervals[-1].gate_closed
    f_ring = fit.code_frequency(10, 64)
    assert intervals[-1].min_phase == pytest.approx(0.48 / f_ring, rel=1e-6)
    intervals = run_periods(model, shut, 2)
    assert intervals[-1].gate_closed
