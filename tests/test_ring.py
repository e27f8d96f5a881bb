import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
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


# register bits

def test_band_bits_follow_the_register_index():
    assert ring.band_bits(0) == {"fast": 0, "slow": 1, "trim0": 0, "trim1": 0, "trim2": 0}
    assert ring.band_bits(5) == {"fast": 0, "slow": 1, "trim0": 1, "trim1": 0, "trim2": 1}
    assert ring.band_bits(8) == {"fast": 1, "slow": 0, "trim0": 0, "trim1": 0, "trim2": 0}
    assert ring.band_bits(14) == {"fast": 1, "slow": 0, "trim0": 0, "trim1": 1, "trim2": 1}


@pytest.mark.parametrize("band", [-1, 16, 3.0, "7", None, True])
def test_band_bits_of_a_garbled_index_raise(band):
    with pytest.raises(ValueError):
        ring.band_bits(band)


def test_group_lines_drive_each_bit_through_a_resistor():
    text = "\n".join(ring.group_lines(13))
    assert "Vfast fast_d 0 {1*vdd}" in text
    assert "Vslow slow_d 0 {0*vdd}" in text
    assert "Vtrim0 trim0_d 0 {1*vdd}" in text
    assert "Vtrim1 trim1_d 0 {0*vdd}" in text
    assert "Vtrim2 trim2_d 0 {1*vdd}" in text
    assert "Rtrim2 trim2_d trim2 {1k*rscale}" in text


def test_code_bits_put_the_lsb_first():
    assert ring.code_bits(1) == [1, 0, 0, 0, 0, 0, 0]
    assert ring.code_bits(96) == [0, 0, 0, 0, 0, 1, 1]
    assert ring.code_bits(127) == [1] * 7


@pytest.mark.parametrize("code", [-1, 128, 64.0, None])
def test_code_bits_of_a_garbled_code_raise(code):
    with pytest.raises(ValueError):
        ring.code_bits(code)


def test_deck_sets_the_dac_bits_of_its_code():
    text = ring.deck(9, 96, "h.sp", "n.sp", "vco.sp", False)
    for k, bit in enumerate([0, 0, 0, 0, 0, 1, 1]):
        assert f"Vd{k} dd{k} 0 {{{bit}*vdd}}" in text
    assert "Vfast fast_d 0 {1*vdd}" in text and "Vtrim0 trim0_d 0 {1*vdd}" in text
    assert "div23_cell" in text and "clock_gate" in text
    assert ".ic" not in text


def test_seeded_deck_sets_a_sixty_degree_pattern():
    text = ring.deck(3, 64, "h.sp", "n.sp", "vco.sp", False, seeded=True)
    assert ".ic " in text and "Ikick" not in text
    levels = ring.seed_levels(0.7)
    middle = 0.7 - 1.5 * ring.SEED_SWING_V
    assert levels["p3"] - middle == pytest.approx(ring.SEED_SWING_V * math.cos(math.radians(180)))
    assert levels["p1"] - middle == pytest.approx(ring.SEED_SWING_V * 0.5)
    assert levels["n1"] - middle == pytest.approx(-ring.SEED_SWING_V * 0.5)
    assert set(levels) >= {"outp", "outn"}


def test_seed_on_a_garbled_supply_raises():
    with pytest.raises(ValueError):
        ring.seed_levels(float("nan"))


# oscillator gain

def test_kvco_of_a_straight_line():
    codes = [0, 32, 64, 96, 127]
    vc = [0.60, 0.52, 0.45, 0.37, 0.30]
    f = [2.0e9 + 3e9 * (0.60 - v) for v in vc]
    assert ring.kvco_per_code(codes, f, vc) == pytest.approx([3e9] * 5)


def test_kvco_picks_the_local_slope_at_each_code():
    codes = [0, 32, 64]
    vc = [0.6, 0.5, 0.4]
    f = [2.0e9, 2.1e9, 2.5e9]
    assert ring.kvco_per_code(codes, f, vc) == pytest.approx([1e9, 2.5e9, 4e9])


def test_kvco_with_vc_rising_raises():
    with pytest.raises(ValueError):
        ring.kvco_per_code([0, 127], [2e9, 3e9], [0.3, 0.6])


def test_kvco_of_a_falling_frequency_is_negative():
    assert ring.kvco_per_code([0, 127], [3e9, 2e9], [0.6, 0.3]) == pytest.approx([-10e9 / 3] * 2)


def test_kvco_of_garbled_input_raises():
    with pytest.raises(ValueError):
        ring.kvco_per_code([0, 64], [2e9, float("nan")], [0.6, 0.4])
    with pytest.raises(ValueError):
        ring.kvco_per_code([0, 64, 127], [2e9, 3e9], [0.6, 0.4])


# lock windows

def test_window_margins_of_a_known_plan():
    # centres 0.5 GHz apart, windows 0.6 GHz wide around them
    centres = [2.2e9 + 0.5e9 * k for k in range(4)]
    windows = [(c - 0.3e9, c + 0.3e9) for c in centres]
    windows[-1] = (3.4e9, 4.1e9)
    margins = dict(ring.window_margins(windows, centres))
    assert margins["bottom"] == pytest.approx(0.1e9 / 0.5e9)
    assert margins["band0_to_1"] == pytest.approx(0.1e9 / 0.5e9)
    assert margins["top"] == pytest.approx(0.1e9 / 0.5e9)
    assert len(margins) == 5


def test_window_gap_is_negative_and_the_worst():
    centres = [2.0e9, 2.5e9, 3.0e9, 3.5e9, 4.0e9]
    windows = [(c - 0.3e9, c + 0.3e9) for c in centres]
    windows[2] = (2.9e9, 3.1e9)
    margins = ring.window_margins(windows, centres)
    worst = min(margins, key=lambda m: m[1])
    assert worst == ("band1_to_2", pytest.approx((2.8e9 - 2.9e9) / 0.5e9))
    # the same gap one pair up is found there too
    windows = [(c - 0.3e9, c + 0.3e9) for c in centres]
    windows[3] = (3.4e9, 3.6e9)
    worst = min(ring.window_margins(windows, centres), key=lambda m: m[1])
    assert worst[0] == "band2_to_3" and worst[1] == pytest.approx(-0.1e9 / 0.5e9)


def test_window_short_of_an_end_gives_a_negative_margin():
    centres = [2.4e9, 2.9e9, 3.4e9]
    windows = [(c - 0.3e9, c + 0.3e9) for c in centres]
    margins = dict(ring.window_margins(windows, centres))
    assert margins["bottom"] == pytest.approx(-0.1e9 / 0.5e9)
    assert margins["top"] == pytest.approx(-0.3e9 / 0.5e9)


def test_window_margins_out_of_band_order_raise():
    centres = [2.0e9, 2.5e9, 2.4e9]
    windows = [(c - 0.3e9, c + 0.3e9) for c in centres]
    with pytest.raises(ValueError):
        ring.window_margins(windows, centres)


def test_window_margins_of_garbled_windows_raise():
    with pytest.raises(ValueError):
        ring.window_margins([(2e9, 2.5e9), (float("nan"), 3e9)], [2.2e9, 2.7e9])
    with pytest.raises(ValueError):
        ring.window_margins([(2e9, 2.5e9), (3.2e9, 3.0e9)], [2.2e9, 2.7e9])
    with pytest.raises(ValueError):
        ring.window_margins([(2e9, 2.5e9)], [2.2e9])


def test_order_errors_count_falling_pairs():
    assert ring.order_errors([1.0, 2.0, 3.0]) == 0
    assert ring.order_errors([1.0, 3.0, 2.0, 4.0]) == 1
    with pytest.raises(ValueError):
        ring.order_errors([1.0, float("nan")])


# tail, power and mode

def test_window_mean_of_a_known_level():
    t = times()
    v = 0.2 + 0.05 * np.sin(2 * np.pi * 3e9 * t)
    assert ring.window_mean(t, v, 2e-9, 9e-9) == pytest.approx(0.2, abs=2e-3)


def test_window_mean_of_garbled_samples_raises():
    t = times()
    v = np.full(t.size, 0.2)
    v[5000] = np.nan
    with pytest.raises(ValueError):
        ring.window_mean(t, v, 2e-9, 9e-9)


def test_power_interpolates_between_codes():
    points = [(3.6e9, 2.0e-3), (4.4e9, 2.4e-3), (3.2e9, 1.8e-3)]
    assert ring.interpolate_power(points) == pytest.approx(2.2e-3)


def test_power_outside_the_band_raises():
    with pytest.raises(ValueError):
        ring.interpolate_power([(2.0e9, 1e-3), (3.0e9, 1.2e-3)])
    with pytest.raises(ValueError):
        ring.interpolate_power([(3.0e9, 1e-3), (5.0e9, float("nan"))])


@pytest.mark.parametrize("phase, error", [(20.0, False), (27.0, False), (13.0, False), (60.0, True), (340.0, True), (5.0, True)])
def test_mode_error_flags_phases_off_the_fundamental(phase, error):
    assert ring.is_mode_error(phase) is error


def run_values(t, out, stage=20.0, frequency=3e9):
    first = differential(t, frequency)
    second = differential(t, frequency, stage)
    vc = np.full(t.size, 0.45)
    tail = np.full(t.size, 0.18)
    current = np.full(t.size, -2e-3)
    return np.column_stack([out, first, second, vc, tail, current])


def test_figures_of_a_known_run():
    t = times(8e-9)
    out = VDD / 2 * (1 + differential(t, 3e9))
    figures = ring.figures_of(t, run_values(t, out), VDD)
    assert figures["f_hz"] == pytest.approx(3e9, rel=1e-3)
    assert figures["phase_deg"] == pytest.approx(20.0, abs=0.3)
    assert figures["tail_v"] == pytest.approx(0.18)
    assert figures["power_w"] == pytest.approx(2e-3 * VDD)
    assert figures["vc_v"] == pytest.approx(0.45)


def test_figures_skip_the_kick_edges():
    # two fast cycles after the kick, then 2 GHz
    t = times(6e-9)
    phase = np.where(t < 0.5e-9, 4e9 * t, 2 + 2e9 * (t - 0.5e-9))
    out = VDD / 2 * (1 - np.cos(2 * np.pi * phase))
    figures = ring.figures_of(t, run_values(t, out), VDD)
    assert figures["f_hz"] == pytest.approx(2e9, rel=1e-3)


def test_figures_of_a_run_short_of_its_window_raise():
    t = times(1.1e-9)
    out = VDD / 2 * (1 + differential(t, 3e9))
    with pytest.raises(ValueError):
        ring.figures_of(t, run_values(t, out), VDD)


def test_seeded_window_starts_later_than_the_rest_window():
    rest_first, rest_last = ring.window_edges()
    seed_first, seed_last = ring.window_edges(seeded=True)
    assert seed_first > rest_first
    assert rest_last - rest_first == seed_last - seed_first == ring.MIN_CYCLES


def test_window_mean_weights_time_not_samples():
    # dense samples at 1 V for 1 ns, sparse at 0 V for the next
    t = np.concatenate([np.linspace(0.0, 1e-9, 1001), np.linspace(1.1e-9, 2e-9, 10)])
    v = np.where(t <= 1e-9, 1.0, 0.0)
    assert ring.window_mean(t, v, 0.0, 2e-9) == pytest.approx(0.525, abs=0.01)


# time step and run length

def test_step_follows_the_period_under_its_ceiling(monkeypatch):
    monkeypatch.setattr(ring, "MAX_STEP", 1e-11)
    assert ring.time_step(250e-12) == pytest.approx(5e-12)
    assert ring.time_step(1e-9) == pytest.approx(1e-11)
    assert ring.time_step(None) == pytest.approx(1e-11)


def test_step_is_held_at_its_ceiling():
    assert ring.time_step(1.25e-9) == ring.MAX_STEP
    assert ring.time_step(100e-12) <= 100e-12 / ring.STEPS_PER_CYCLE


def test_seeded_runs_take_the_lower_ceiling():
    assert ring.SEEDED_MAX_STEP < ring.MAX_STEP
    assert ring.time_step(1.25e-9, seeded=True) == ring.SEEDED_MAX_STEP
    assert ring.time_step(None, seeded=True) == ring.SEEDED_MAX_STEP
    # a fast ring is held by its period, seeded or not
    assert ring.time_step(100e-12, seeded=True) == ring.time_step(100e-12) == pytest.approx(2e-12)


@pytest.mark.parametrize("period", [0.0, -1e-10, float("nan"), float("inf")])
def test_step_of_a_garbled_period_raises(period):
    with pytest.raises(ValueError):
        ring.time_step(period)


def test_ceiling_holds_the_window_at_the_floor_frequency():
    for seeded in (False, True):
        last = ring.window_edges(seeded)[1]
        assert ring.ceiling(seeded) >= last / ring.FLOOR_HZ
    assert ring.FLOOR_HZ < 0.8e9


def test_run_end_reads_the_measured_edge():
    assert ring.run_end("x\nlast_edge           =   4.21586e-09\n") == pytest.approx(4.21586e-9)
    assert ring.run_end("last_edge = failed\n") is None
    assert ring.run_end("no measure here") is None


def test_deck_sets_its_step_and_stops_at_the_last_edge():
    text = ring.deck(9, 96, "h.sp", "n.sp", "vco.sp", False, step=1.5e-12, vdd=0.7)
    assert f".tran 1.5e-12 {ring.ceiling():.4g} 0 1.5e-12" in text
    assert f"when v(out)=0.3500 rise={ring.window_edges()[1]}" in text
    assert "autostop" in text


@pytest.mark.parametrize("seeded", [False, True])
def test_deck_saves_every_vector_it_writes_and_no_other(seeded):
    text = ring.deck(9, 96, "h.sp", "n.sp", "vco.sp", False, seeded=seeded)
    (saved,) = re.findall(r"^\.save (.*)$", text, re.M)
    (written,) = re.findall(r"^wrdata \S+ (.*)$", text, re.M)
    used = re.findall(r"[vi]\([^()]+\)", written)
    assert len(used) == 8
    assert {name.lower() for name in saved.split()} == {name.lower() for name in used}
    # the measure that ends the run reads out, which must stay saved
    assert "v(out)" in saved.split()


# operating point and tolerances

RAW = """Title: ring operating point band 4 code 64
Date: Sat Dec 26 07:17:56  2026
Plotname: Operating Point
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tv(vc)\tvoltage
\t1\tv(xdiv.a)\tvoltage
\t2\tv(xvco.p1)\tvoltage
\t3\tv(n.xdiv.nmabn#di)\tvoltage
\t4\ti(vdd)\tcurrent
\t5\tv(vbn)\tvoltage
Values:
 0\t4.461000000000000e-01
\t3.321450000000000e-01
\t4.100000000000000e-01
\t7.814490000000000e-10
\t-1.387300000000000e-04
\t3.500000000000000e-01
"""

START = {"vc": 0.4461, "vbn": 0.35, "vref": 0.3, "xdiv.a": 0.332, "xbias.nb": 0.351, "xvco.p1": 0.41,
         "outp": 0.42, "xbuf.dum": 0.02, "fast": 0.0, "trim0": 0.7, "d3": 0.7}


def test_operating_point_of_a_known_raw_file(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    voltages = ring.read_operating_point(path)
    assert voltages == {"vc": pytest.approx(0.4461), "xdiv.a": pytest.approx(0.332145),
                        "xvco.p1": pytest.approx(0.41), "vbn": pytest.approx(0.35)}


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("Operating Point", "Transient Analysis"),
    lambda text: text.replace("No. Points: 1", "No. Points: 2"),
    lambda text: text.replace("No. Variables: 6", "No. Variables: 7"),
    lambda text: text.rsplit("\t", 1)[0],
    lambda text: text.replace("4.100000000000000e-01", "nan"),
    lambda text: text.replace("Values:", "Binary:"),
    lambda text: "",
])
def test_a_garbled_operating_point_raises(tmp_path, damage):
    path = tmp_path / "op.raw"
    path.write_text(damage(RAW))
    with pytest.raises(ValueError):
        ring.read_operating_point(path)


def test_reference_band_is_in_the_band_group():
    assert [ring.reference_band(band) for band in (0, 7, 8, 15)] == [4, 4, 12, 12]
    with pytest.raises(ValueError):
        ring.reference_band(16)


def test_start_holds_the_band_free_nodes_and_guesses_the_ring():
    ic, nodeset = [line for line in ring.start_lines(START) if not line.startswith("*")]
    held = dict(re.findall(r"v\(([^)]+)\)=(\S+)", ic))
    guessed = dict(re.findall(r"v\(([^)]+)\)=(\S+)", nodeset))
    assert ic.startswith(".ic ") and nodeset.startswith(".nodeset ")
    assert set(held) == {"vc", "vbn", "vref", "xdiv.a", "xbias.nb"}
    assert set(guessed) == {"xvco.p1", "outp", "xbuf.dum"}
    assert float(held["vc"]) == pytest.approx(0.4461)
    # band and code bits follow the deck's own sources
    assert not {"fast", "trim0", "d3"} & (set(held) | set(guessed))


def test_start_leaves_the_seeded_nodes_to_the_seed():
    lines = ring.start_lines(START, seeded_nodes=("xvco.p1", "outp"))
    nodeset = [line for line in lines if line.startswith(".nodeset")][0]
    assert "xvco.p1" not in nodeset and "outp" not in nodeset and "xbuf.dum" in nodeset
    only_seeded = {name: value for name, value in START.items() if name not in ("xbuf.dum", "outp")}
    lines = ring.start_lines(only_seeded, seeded_nodes=("xvco.p1",))
    assert not [line for line in lines if line.startswith(".nodeset")]


@pytest.mark.parametrize("damage", [
    lambda start: {name: value for name, value in start.items() if name != "vc"},
    lambda start: {name: value for name, value in start.items() if not name.startswith(("xvco", "xbuf", "out"))},
    lambda start: {**start, "xdiv.a": float("nan")},
])
def test_a_start_without_its_nodes_raises(damage):
    with pytest.raises(ValueError):
        ring.start_lines(damage(START))


@pytest.mark.parametrize("seeded", [False, True])
def test_deck_from_a_shared_start_holds_it_and_drops_the_bias_hint(seeded):
    text = ring.deck(9, 96, "h.sp", "n.sp", "vco.sp", False, seeded=seeded, start=START)
    assert "v(xdiv.a)=0.332" in text and ".nodeset v(vbn)=0.35 v(xbias.nb)" not in text
    assert "gminsteps" not in text and "uic" not in text
    (nodeset,) = re.findall(r"^\.nodeset (.*)$", text, re.M)
    ics = " ".join(re.findall(r"^\.ic (.*)$", text, re.M))
    assert not set(re.findall(r"v\(([^)]+)\)", nodeset)) & set(re.findall(r"v\(([^)]+)\)", ics))
    assert ("v(xvco.p1)=" in ics) == seeded


def test_deck_without_a_start_keeps_the_bias_hint():
    text = ring.deck(9, 96, "h.sp", "n.sp", "vco.sp", False)
    assert ".nodeset v(vbn)=0.35 v(xbias.nb)=0.35" in text and "gminsteps" not in text


def test_op_deck_solves_and_writes_one_operating_point():
    text = ring.op_deck(12, 96, "h.sp", "n.sp", "vco.sp", False)
    assert ".tran" not in text and "Ikick" not in text and ".ic" not in text
    assert re.search(r"^op$", text, re.M) and "write op_band12_code96.raw" in text
    assert "set filetype=ascii" in text
    assert "Vfast fast_d 0 {1*vdd}" in text and "Vd6 dd6 0 {1*vdd}" in text


@pytest.mark.parametrize("seeded", [False, True])
def test_every_deck_sets_a_charge_tolerance_of_a_light_node(seeded):
    text = ring.deck(9, 96, "h.sp", "n.sp", "vco.sp", False, seeded=seeded)
    (value,) = re.findall(r"^\.options? .*\bchgtol=(\S+)", text, re.M)
    # a 0.15 ff node at 0.7 v holds about 0.1 fc
    assert 1e-17 <= float(value) <= 1e-16


def test_buffer_dummy_output_carries_a_load_beyond_its_wire():
    text = (Path(__file__).resolve().parent.parent / "spice" / "vco_buffer.sp").read_text()
    loads = re.findall(r"^C\S+ dum vss \{(\d+(?:\.\d+)?)f\*cscale\}", text, re.M)
    assert loads and sum(float(x) for x in loads) >= 0.5


def fake_ngspice(monkeypatch, fails, stop_at=None, edge=True):
    """ngspice that writes a run, or an op deck's raw file, unless the deck's text is in fails.

    A run ends at stop_at when given, else at the deck's ceiling; with edge
    the log gives the last window edge at the run's end.
    """
    decks = []

    def run(argv, cwd, stdout):
        text = (Path(cwd) / argv[-1]).read_text()
        decks.append(text)
        if any(marker in text for marker in fails):
            return 1
        raw = re.search(r"^write (\S+)", text, re.M)
        if raw:
            (Path(cwd) / raw[1]).write_text(RAW.replace("No. Variables: 6", "No. Variables: 7").replace(
                "\t5\tv(vbn)\tvoltage", "\t5\tv(vbn)\tvoltage\n\t6\tv(vref)\tvoltage") + "\t3.0e-01\n")
            return 0
        end = stop_at or ring.ceiling("seed" in text)
        t = np.arange(0.0, end + 1e-13, 1e-12)
        columns = [t, 0.35 + 0.35 * np.sin(2 * np.pi * 3e9 * t)]
        for values in (differential(t, 3e9), differential(t, 3e9, 20.0), 0.5 + 0 * t, 0.2 + 0 * t, -1e-3 + 0 * t):
            columns += [t, values]
        name = re.search(r"wrdata (\S+)", text)[1]
        np.savetxt(Path(cwd) / name, np.column_stack(columns))
        if edge:
            stdout.write(f"last_edge           =   {t[-1] - 1e-13:.6e}\n")
        return 0

    # the machine-wide simulator slots are left out of these fake runs
    monkeypatch.setattr(ring.runs, "run", run)
    monkeypatch.setattr(ring, "shared_starts", {})
    return decks


def test_a_failed_run_raises_and_is_not_rerun(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [".tran"])
    with pytest.raises(RuntimeError, match="ngspice exit 1"):
        ring.simulate(tmp_path, 4, 64, ("h.sp", "n.sp", "vco.sp", False), start=START)
    assert len(decks) == 1


def test_a_run_ended_at_its_last_edge_is_taken(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [], stop_at=3e-9)
    t, values = ring.simulate(tmp_path, 4, 64, ("h.sp", "n.sp", "vco.sp", False), start=START)
    assert t[-1] == pytest.approx(3e-9) and len(decks) == 1
    assert values.shape[1] == 6 and "v(xdiv.a)=0.332" in decks[0]


def test_a_transient_that_stops_early_is_not_rerun(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [], stop_at=0.18e-9, edge=False)
    with pytest.raises(RuntimeError, match="stopped"):
        ring.simulate(tmp_path, 4, 64, ("h.sp", "n.sp", "vco.sp", False))
    assert len(decks) == 1


def test_operating_point_runs_once_and_reads_its_raw_file(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [])
    voltages = ring.operating_point(tmp_path, 12, 96, ("h.sp", "n.sp", "vco.sp", False))
    assert len(decks) == 1 and voltages["xdiv.a"] == pytest.approx(0.332145)


def test_an_operating_point_that_fails_raises(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, ["write op_"])
    with pytest.raises(RuntimeError, match="op_band12_code96"):
        ring.operating_point(tmp_path, 12, 96, ("h.sp", "n.sp", "vco.sp", False))
    assert len(decks) == 1


def test_measure_solves_each_shared_start_once(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [])
    netlist = tmp_path / "n.sp"
    netlist.write_text("* cells\n")
    jobs = [(0, 64), (3, 64), (9, 64), (9, 96)]
    result = ring.measure(tmp_path, "h.sp", netlist, jobs, VDD, workers=2)
    titles = [text.splitlines()[0] for text in decks]
    assert sorted(t for t in titles if "operating point" in t) == [
        "ring operating point band 12 code 64", "ring operating point band 12 code 96",
        "ring operating point band 4 code 64"]
    assert len(decks) == 7
    assert result[9, 96]["f_hz"] == pytest.approx(3e9, rel=1e-3)
    ring.measure(tmp_path, "h.sp", netlist, [(0, 64), (9, 64)], VDD, workers=2, seeded=True)
    assert len(decks) == 9 and all("seed" in text for text in decks[7:])
    # another corner's header solves its own
    ring.measure(tmp_path, "h2.sp", netlist, [(9, 64)], VDD, workers=2)
    assert len(decks) == 11 and "operating point band 12 code 64" in decks[9]


def test_measure_stops_when_a_shared_start_fails(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, ["write op_band4"])
    netlist = tmp_path / "n.sp"
    netlist.write_text("* cells\n")
    with pytest.raises(RuntimeError):
        ring.measure(tmp_path, "h.sp", netlist, [(0, 64), (1, 64)], VDD, workers=1)
    assert not any(text.startswith("ring band 0") or text.startswith("ring band 1") for text in decks)


# scheduling

def test_guide_is_the_band_below_at_the_same_code():
    jobs = [(0, 32), (1, 32), (1, 96), (3, 32)]
    assert ring.guide_of((1, 32), jobs) == (0, 32)
    assert ring.guide_of((1, 96), jobs) is None
    assert ring.guide_of((3, 32), jobs) is None


def test_measure_takes_each_step_from_the_band_below(monkeypatch, tmp_path):
    monkeypatch.setattr(ring, "MAX_STEP", 1e-10)
    steps = {}
    frequencies = {0: 1e9, 1: 2e9, 2: 4e9}

    def simulate(workdir, band, code, texts, seeded=False, step=None, vdd=0.7, start=None):
        steps[band, code] = step
        t = times(12e-9, 2e-12)
        out = VDD / 2 * (1 + differential(t, frequencies[band]))
        return t, run_values(t, out, frequency=frequencies[band])

    monkeypatch.setattr(ring, "simulate", simulate)
    monkeypatch.setattr(ring, "operating_point", lambda *args: dict(START))
    monkeypatch.setattr(ring, "shared_starts", {})
    netlist = tmp_path / "n.sp"
    netlist.write_text("* cells\n")
    jobs = [(2, 64), (0, 64), (1, 64)]
    result = ring.measure(tmp_path, "h.sp", netlist, jobs, VDD, workers=2)
    assert list(result) == jobs
    assert steps[0, 64] == pytest.approx(1e-10)
    assert steps[1, 64] == pytest.approx(1e-9 / ring.STEPS_PER_CYCLE)
    assert steps[2, 64] == pytest.approx(0.5e-9 / ring.STEPS_PER_CYCLE)
    assert result[2, 64]["f_hz"] == pytest.approx(4e9, rel=1e-3)


def test_measure_takes_a_given_period_first(monkeypatch, tmp_path):
    monkeypatch.setattr(ring, "MAX_STEP", 1e-10)
    monkeypatch.setattr(ring, "SEEDED_MAX_STEP", 1e-10)
    steps = {}

    def simulate(workdir, band, code, texts, seeded=False, step=None, vdd=0.7, start=None):
        steps[band, code] = step
        t = times(12e-9, 2e-12)
        return t, run_values(t, VDD / 2 * (1 + differential(t, 3e9)))

    monkeypatch.setattr(ring, "simulate", simulate)
    monkeypatch.setattr(ring, "operating_point", lambda *args: dict(START))
    monkeypatch.setattr(ring, "shared_starts", {})
    netlist = tmp_path / "n.sp"
    netlist.write_text("* cells\n")
    ring.measure(tmp_path, "h.sp", netlist, [(0, 64), (1, 64)], VDD, seeded=True, periods={(1, 64): 0.25e-9})
    assert steps[1, 64] == pytest.approx(0.25e-9 / ring.STEPS_PER_CYCLE)


def test_window_mean_takes_a_window_ending_a_rounding_past_the_run():
    t = np.linspace(0.0, 4.95e-9, 991)
    v = np.full_like(t, 0.4)
    assert ring.window_mean(t, v, 3.4e-9, 4.9500000000000005e-09) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        ring.window_mean(t, v, 3.4e-9, 5.0e-9)


def test_a_bench_without_its_netlist_fails_and_prints_its_cpu(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ring.py")], capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.returncode == 1
    assert re.search(r"^cpu_minutes = \d+\.\d\d$", result.stdout, re.M)
    assert "ring bench failed on its first error" in result.stderr
