import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("pump_bench", Path(__file__).resolve().parent.parent / "benches" / "pump.py")
pump = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump)

FREF = 250e6


# tone and spur

def vc_wave(amplitude, t):
    drift = 0.45 + 2e3 * t
    return drift + amplitude * np.sin(2 * np.pi * FREF * t + 0.7) + 3e-3 * np.sign(np.sin(np.pi * FREF * t))


def test_tone_amplitude_of_a_known_sinusoid():
    t = np.linspace(0, 40e-9, 40001)
    assert pump.tone_amplitude(t, vc_wave(1e-3, t), FREF, 8e-9, 4) == pytest.approx(1e-3, rel=0.02)


def test_tone_amplitude_doubles_with_the_sinusoid():
    t = np.linspace(0, 40e-9, 40001)
    small = pump.tone_amplitude(t, vc_wave(1e-3, t), FREF, 8e-9, 4)
    large = pump.tone_amplitude(t, vc_wave(2e-3, t), FREF, 8e-9, 4)
    assert large / small == pytest.approx(2.0, rel=0.02)


def test_tone_amplitude_ignores_the_second_harmonic():
    t = np.linspace(0, 40e-9, 40001)
    v = 0.4 + 1e-3 * np.sin(4 * np.pi * FREF * t)
    assert pump.tone_amplitude(t, v, FREF, 8e-9, 4) < 1e-6


def test_tone_window_past_the_data_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(ValueError):
        pump.tone_amplitude(t, vc_wave(1e-3, t), FREF, 8e-9, 4)


def test_spur_of_a_known_tone():
    # beta = 3e9 * 1e-3 / 250e6 = 0.012
    assert pump.spur_dbc(3e9, 1e-3, FREF) == pytest.approx(20 * math.log10(0.006), abs=1e-9)


def test_spur_rises_6_db_for_twice_the_gain_or_tone():
    base = pump.spur_dbc(3e9, 1e-3)
    assert pump.spur_dbc(6e9, 1e-3) - base == pytest.approx(6.0206, abs=1e-3)
    assert pump.spur_dbc(3e9, 2e-3) - base == pytest.approx(6.0206, abs=1e-3)
    assert pump.spur_dbc(-3e9, 1e-3) == pytest.approx(base)


@pytest.mark.parametrize("v1", [0.0, float("nan"), -1e-3])
def test_spur_of_no_tone_fails(v1):
    with pytest.raises(ValueError):
        pump.spur_dbc(3e9, v1)


@pytest.mark.parametrize("values", [[-50.0, -40.0, -45.0], [-40.0, -50.0, -45.0], [-45.0, -50.0, -40.0]])
def test_worst_spur_in_any_order(values):
    assert pump.worst(values) == -40.0


@pytest.mark.parametrize("values", [[], [-40.0, float("nan")]])
def test_worst_of_missing_values_fails(values):
    with pytest.raises(ValueError):
        pump.worst(values)


# charge

def test_net_charge_of_a_rectangular_pulse():
    t = np.array([0, 1e-9, 1.001e-9, 1.101e-9, 1.102e-9, 4e-9])
    i = np.array([0, 0, 10e-6, 10e-6, 0, 0])
    assert pump.net_charge(t, i, 0.5e-9, 3e-9) == pytest.approx(1.01e-15, rel=0.01)
    assert pump.net_charge(t, -i, 0.5e-9, 3e-9) == pytest.approx(-1.01e-15, rel=0.01)


def test_net_charge_interpolates_the_window_ends():
    t = np.array([0.0, 2e-9])
    i = np.array([1e-6, 1e-6])
    assert pump.net_charge(t, i, 0.5e-9, 1.5e-9) == pytest.approx(1e-15)


def test_net_charge_window_outside_the_data_fails():
    t = np.linspace(0, 4e-9, 100)
    with pytest.raises(ValueError):
        pump.net_charge(t, np.zeros_like(t), 1e-9, 5e-9)


# guard cut-off

def guard_wave(cut, on=10e-6, spikes=True):
    t = np.arange(0, 3e-9, 1e-12)
    control = np.where(t >= 1.0e-9, 0.7, 0.0)
    current = np.where((t >= 1.02e-9) & (t < 1.0e-9 + cut), on, 0.0)
    if spikes:
        current[(t >= 1.02e-9) & (t < 1.03e-9)] = 2 * on
        off = int(round((1.0e-9 + cut) / 1e-12))
        current[off - 15:off - 5] = 0.3 * on
    return t, control, current


@pytest.mark.parametrize("cut", [80e-12, 150e-12, 300e-12])
def test_cutoff_of_a_known_pulse(cut):
    t, control, current = guard_wave(cut)
    assert pump.pulse_cutoff(t, control, current, 0.35, 0.5e-9, 2.5e-9) == pytest.approx(cut, abs=2e-12)


def test_cutoff_of_a_sinking_pulse_with_its_sign_turned():
    t, control, current = guard_wave(150e-12)
    assert pump.pulse_cutoff(t, control, -(-current), 0.35, 0.5e-9, 2.5e-9) == pytest.approx(150e-12, abs=2e-12)
    with pytest.raises(ValueError):
        pump.pulse_cutoff(t, control, -current, 0.35, 0.5e-9, 2.5e-9)


def test_cutoff_of_a_pulse_never_cut_fails():
    t, control, current = guard_wave(2.5e-9, spikes=False)
    with pytest.raises(ValueError):
        pump.pulse_cutoff(t, control, current, 0.35, 0.5e-9, 2.5e-9)


def test_cutoff_without_an_edge_fails():
    t, _, current = guard_wave(150e-12)
    with pytest.raises(ValueError):
        pump.pulse_cutoff(t, np.zeros_like(t), current, 0.35, 0.5e-9, 2.5e-9)


# stopped reference

def test_frequency_error_of_a_known_excursion():
    # 3 GHz/V and 1 mV give 3 MHz at 4 GHz
    assert pump.frequency_error_pct(3e9, 1e-3, 4e9) == pytest.approx(0.075)
    assert pump.frequency_error_pct(3e9, -2e-3, 4e9) == pytest.approx(0.15)


def test_largest_excursion_either_side():
    t = np.linspace(0, 10e-9, 1001)
    v = np.full_like(t, 0.45)
    v[400] = 0.452
    v[600] = 0.447
    assert pump.largest_excursion(t, v, 0.45, 2e-9, 8e-9) == pytest.approx(3e-3)
    with pytest.raises(ValueError):
        pump.largest_excursion(t, v, 0.45, 2e-9, 12e-9)


# printed figures

def test_parse_figures_reads_every_name():
    text = "noise\nup_top = 1.5\n dn_top = -2e-6 \nother = 3\n"
    assert pump.parse_figures(text, ["up_top", "dn_top"]) == {"up_top": 1.5, "dn_top": -2e-6}


@pytest.mark.parametrize("text", [
    "up_top = 1.5\n",
    "up_top = 1.5\ndn_top = garbled\n",
    "up_top = 1.5\ndn_top = nan\n",
    "up_top = 1.5\ndn_top = 1\ndn_top = 2\n",
])
def test_parse_figures_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        pump.parse_figures(text, ["up_top", "dn_top"])


# netlists

NETLIST = """.subckt dac vdd vss d0 vbn vc
Rl vdd vc {10k*rscale}
NMa vc d0 t vss nmos_lvt l=20n nfin=1
.ends
.subckt pfd vdd vss ref fb up dn
NMb up ref vss vss nmos_rvt l=20n
+ nfin=2
NMc dn fb vdd vdd pmos_rvt l=20n nfin=2
.ends pfd
.subckt bias vdd vss vbn
NMd vbn vbn vss vss nmos_lvt l=20n nfin=2
.ends
"""


def test_load_resistance_from_the_dac():
    assert pump.load_resistance(NETLIST, 1.15) == pytest.approx(11.5e3)


def test_load_resistance_missing_fails():
    with pytest.raises(ValueError):
        pump.load_resistance(NETLIST.replace("Rl vdd vc", "Rl vdd vx"), 1.0)
    with pytest.raises(ValueError):
        pump.load_resistance(NETLIST.replace("subckt dac", "subckt dak"), 1.0)


def test_seeded_netlist_draws_every_device_of_the_cells_only():
    text = pump.seeded_netlist(NETLIST, ("pfd", "dac"), 3, 0.015)
    lines = [line for line in text.splitlines() if line.startswith("NM")]
    drawn = {line.split()[0]: "delvtrand=" in line for line in lines}
    assert drawn == {"NMa": True, "NMb": True, "NMc": True, "NMd": False}
    assert "nfin=2 delvtrand=" in text


def test_seeded_netlist_is_fixed_by_its_seed():
    assert pump.seeded_netlist(NETLIST, ("pfd",), 3, 0.015) == pump.seeded_netlist(NETLIST, ("pfd",), 3, 0.015)
    assert pump.seeded_netlist(NETLIST, ("pfd",), 3, 0.015) != pump.seeded_netlist(NETLIST, ("pfd",), 4, 0.015)


def test_seeded_netlist_spread_is_sigma():
    body = "".join(f"NM{k} a b c d nmos_lvt l=20n nfin=1\n" for k in range(4000))
    text = pump.seeded_netlist(f".subckt pfd a b\n{body}.ends\n", ("pfd",), 1, 0.015)
    values = [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]
    assert np.std(values) == pytest.approx(0.015, rel=0.05)


def test_seeded_netlist_spread_falls_with_fins_in_the_dac_only():
    # a 16-fin dac device draws a quarter of sigma, a 16-fin pfd device all of it
    for cell, spread in (("dac", 0.015 / 4), ("pfd", 0.015)):
        body = "".join(f"NM{k} a b c d nmos_lvt l=20n nfin=16\n" for k in range(4000))
        text = pump.seeded_netlist(f".subckt {cell} a b\n{body}.ends\n", (cell,), 1, 0.015)
        values = [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]
        assert np.std(values) == pytest.approx(spread, rel=0.05)


def test_seeded_netlist_dac_device_without_fins_fails():
    with pytest.raises(ValueError):
        pump.seeded_netlist(NETLIST.replace("l=20n nfin=1", "l=20n"), ("dac",), 1, 0.015)


def test_seeded_netlist_missing_cell_fails():
    with pytest.raises(ValueError):
        pump.seeded_netlist(NETLIST, ("pfd", "charge_pump"), 1, 0.015)


# lock band

def fake_ring(band, code):
    return 2.0e9 + 0.3e9 * band + 0.6e9 * code / 127


class FakeRing:
    def __init__(self, step=0.3e9):
        self.step = step
        self.runs = []

    def __call__(self, band, codes):
        self.runs += [(band, code) for code in codes]
        return tuple(2.0e9 + self.step * band + 0.6e9 * code / 127 for code in codes)


@pytest.mark.parametrize("first", [3, 11, 15])
def test_lock_band_found_from_either_side(first):
    band, low, high = pump.find_lock_band(FakeRing(), first, 4.0e9)
    assert low <= 4.0e9 <= high
    assert band == 6
    assert pump.lock_code(low, high, 4.0e9) == pytest.approx((4.0e9 - 2.0e9 - 0.3e9 * 6) / 0.6e9 * 127)


def test_lock_band_search_measures_one_end_of_a_band_passed():
    # band 6 holds 4.0 GHz; from 3 upward the search strides to 4 and 6, from
    # 11 downward to 10, 8 and 4, then halves the gap to 6
    ring = FakeRing()
    pump.find_lock_band(ring, 3, 4.0e9)
    assert ring.runs == [(3, 32), (3, 96), (4, 96), (6, 96), (6, 32)]
    ring = FakeRing()
    pump.find_lock_band(ring, 11, 4.0e9)
    assert ring.runs == [(11, 32), (11, 96), (10, 32), (8, 32), (4, 32), (4, 96), (6, 96), (6, 32)]


def test_lock_band_search_halves_the_gap_after_passing_it():
    # band 13 holds 5.65 GHz; from 0 the strides reach 1, 3, 7 and 15, then
    # the search halves 7 to 15 down to 11, 13
    ring = FakeRing()
    target = 2.0e9 + 0.3e9 * 13 + 0.6e9 * 64 / 127
    assert pump.find_lock_band(ring, 0, target)[0] == 13
    assert ring.runs[:2] == [(0, 32), (0, 96)]
    assert [band for band, _ in ring.runs][2:] == [1, 3, 7, 15, 15, 11, 11, 13, 13]


def test_lock_band_found_at_the_first_band_in_one_pair():
    ring = FakeRing()
    assert pump.find_lock_band(ring, 6, 4.0e9)[0] == 6
    assert ring.runs == [(6, 32), (6, 96)]


def test_lock_band_gap_between_bands_fails():
    # bands 0.8 GHz apart leave 3.9 to 3.95 GHz between band 2's top and band 3's bottom
    with pytest.raises(ValueError):
        pump.find_lock_band(FakeRing(step=0.8e9), 0, 2.0e9 + 0.8e9 * 2 + 0.6e9 * 96 / 127 + 0.1e9)
    with pytest.raises(ValueError):
        pump.find_lock_band(FakeRing(step=0.8e9), 6, 2.0e9 + 0.8e9 * 2 + 0.6e9 * 96 / 127 + 0.1e9)


def test_lock_band_out_of_range_fails():
    with pytest.raises(pump.SlowRing):
        pump.find_lock_band(FakeRing(), 11, 9.0e9)
    with pytest.raises(ValueError):
        pump.find_lock_band(FakeRing(), 3, 1.0e9)
    try:
        pump.find_lock_band(FakeRing(), 3, 1.0e9)
    except pump.SlowRing:
        pytest.fail("a ring too fast is not a slow ring")
    except ValueError:
        pass


def test_lock_point_of_a_ring_that_reaches_4_ghz():
    ring = FakeRing()
    targets = []
    band, low, high, n = pump.search_lock_point(ring, targets.append)
    assert (band, n, targets) == (6, 16, [16])
    assert low <= 4.0e9 <= high


def test_lock_point_of_a_slow_ring_moves_to_the_largest_n_reached():
    # band 15 tops at 3.07 GHz, so N = 12 and 3.0 GHz, found in band 15 again
    class Slow(FakeRing):
        def __call__(self, band, codes):
            return tuple(f * 3.07e9 / (2.0e9 + 0.3e9 * 15 + 0.6e9 * 96 / 127) for f in super().__call__(band, codes))
    ring = Slow()
    targets = []
    band, low, high, n = pump.search_lock_point(ring, targets.append)
    assert (n, targets) == (12, [16, 12])
    assert low <= 3.0e9 <= high
    # the bench caches its ring runs, so the repeats of code 96 cost nothing
    assert ring.runs[-3:] == [(15, 96), (15, 32), (15, 96)]


def test_lock_point_of_a_ring_below_n_8_fails():
    class Slower(FakeRing):
        def __call__(self, band, codes):
            return tuple(f / 4 for f in super().__call__(band, codes))
    with pytest.raises(ValueError):
        pump.search_lock_point(Slower())


def test_reachable_n_of_a_slow_ring():
    # 3.07 GHz reaches N = 12 at 250 MHz, exactly 3.0 GHz reaches 12 too
    assert pump.reachable_n(3.07e9) == 12
    assert pump.reachable_n(3.0e9) == 12
    assert pump.reachable_n(2.99e9) == 11
    assert pump.reachable_n(5.0e9) == 16


@pytest.mark.parametrize("top", [1.9e9, 0.0, float("nan")])
def test_reachable_n_below_the_range_fails(top):
    with pytest.raises(ValueError):
        pump.reachable_n(top)


def test_lock_band_that_falls_with_code_fails():
    def falling(band, codes):
        return tuple(6.0e9 - 0.01e9 * code for code in codes)
    with pytest.raises(ValueError):
        pump.find_lock_band(falling, 11, 5.5e9)


def test_ring_window_follows_the_target_period():
    assert pump.ring_window(4.0e9) == pytest.approx((1e-9, 3e-9))
    assert pump.ring_window(2.0e9) == pytest.approx((2e-9, 6e-9))


def test_with_stop_changes_only_the_stop_time():
    text = "ring\n.tran 2e-12 5e-09 0 2e-12\n.end\n"
    assert pump.with_stop(text, 3e-9) == "ring\n.tran 2e-12 3e-09 0 2e-12\n.end\n"


@pytest.mark.parametrize("text", ["ring\n.end\n", ".tran 2e-12 5e-09 0 2e-12\n.tran 2e-12 5e-09 0 2e-12\n"])
def test_with_stop_needs_one_transient(text):
    with pytest.raises(ValueError):
        pump.with_stop(text, 3e-9)


def test_ring_conductance_from_its_drop():
    # 10 mV below 0.5 V through 10 kOhm is 1 uA at 0.49 V
    assert pump.ring_conductance(0.50, 0.49, 10e3) == pytest.approx(1e-6 / 0.49)
    assert pump.ring_conductance(0.49, 0.50, 10e3) == pytest.approx(-1e-6 / 0.50)
    with pytest.raises(ValueError):
        pump.ring_conductance(0.50, 0.49, 0.0)


# solution failures

@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.825e-10, timestep = 6.25e-24: trouble with node \"xbias.nb\"",
    "run simulation(s) aborted",
    "Warning: no convergence in transient",
])
def test_failed_solution_is_found(line):
    assert pump.failed_solution(f"Note: Starting dynamic gmin stepping\n{line}\nngspice-45 done\n") == line


def test_clean_log_has_no_failed_solution():
    assert pump.failed_solution("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 1719\n") is None


# start state

OPERATING_POINT = """d0 = 1.106658e-07
vdd = 7.000000e-01
vc = 4.992349e-01
vbn = 3.468e-01
vref = 3.47e-01
up = 1.139665e-07
dn = 1.139665e-07
xcp.vbl = 2.2e-01
n.xcp.mu0#di = 1.749319e-01
vsup#branch = -1.2e-05
xup_low.inner = 3.0e-01
"""


def test_operating_point_keeps_nodes_and_drops_inner_and_held_nodes():
    voltages = pump.read_operating_point(OPERATING_POINT)
    assert voltages["vc"] == pytest.approx(0.4992349)
    assert voltages["xcp.vbl"] == pytest.approx(0.22)
    assert not any("#" in node or node.startswith("xup_low.") for node in voltages)
    assert len(voltages) == 8


@pytest.mark.parametrize("text", [
    OPERATING_POINT.replace("vc = 4.992349e-01\n", ""),
    OPERATING_POINT.replace("vdd = 7.000000e-01\n", ""),
    OPERATING_POINT + "xcp.vx = nan\n",
    OPERATING_POINT + "xcp.vx 0.3\n",
    OPERATING_POINT + "xcp.vx = garbled\n",
    "",
])
def test_operating_point_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        pump.read_operating_point(text)


def test_initial_conditions_put_the_pfd_in_reset_at_the_supply():
    voltages = pump.read_operating_point(OPERATING_POINT.replace("vdd = 7.000000e-01", "vdd = 6.650000e-01"))
    lines = pump.initial_conditions(voltages)
    values = {line.split("v(")[1].split(")")[0]: float(line.split("=")[1]) for line in lines}
    assert values["xpfd.upb"] == pytest.approx(0.665) and values["xpfd.dnb"] == pytest.approx(0.665)
    assert values["xpfd.rst"] == 0 and values["xpfd.rd1"] == 0 and values["xpfd.rd2"] == pytest.approx(0.665)
    assert values["vc"] == pytest.approx(0.4992349) and values["vdd"] == pytest.approx(0.665)
    assert all(line.startswith(".ic v(") for line in lines)


def test_spur_decks_hold_the_pfd_out_of_the_operating_point_only():
    held = pump.spur_deck("h.spice", "n.spice", 48, 16, 20e-15, 1e-6, False)
    assert "xpfd " not in held and "xup_low 0 vdd vdd up" in held and "xdn_low 0 vdd vdd dn" in held
    assert "print all > " + pump.OP_TABLE in held and ".tran" not in held
    run = pump.spur_deck("h.spice", "n.spice", 48, 12, 20e-15, 1e-6, False, pump.read_operating_point(OPERATING_POINT), "s.txt")
    assert "xpfd vdd 0 ref fb up dn pfd" in run and "xup_low" not in run
    assert ".ic v(xpfd.upb)=7.000000e-01" in run and ".ic v(vc)=4.992349e-01" in run
    assert " uic" not in run and "wrdata s.txt" in run
    # n = 12 drives bits 2 and 3 high, so their inverters' inputs sit at zero
    assert "Vn2 n2i 0 {0*vdd}" in run and "Vn3 n3i 0 {0*vdd}" in run and "Vn4 n4i 0 {1*vdd}" in run
    assert f".tran 1p {1e-9 + 6 * 4e-9:.6g} 0 2e-12" in run


def test_with_stop_runs_the_ring_deck_to_its_stop():
    ring_spec = importlib.util.spec_from_file_location("ring_for_pump", Path(__file__).resolve().parent.parent / "benches" / "ring.py")
    ring = importlib.util.module_from_spec(ring_spec)
    ring_spec.loader.exec_module(ring)
    text = pump.with_stop(ring.deck(11, 32, "h.spice", "n.spice", "vco.sp", False), 3e-9)
    assert "autostop" not in text
    assert ".meas" not in text
    assert "\n.tran 2e-12 3e-09 0 2e-12\n" in text
    assert "\n.options method=trap\n" in text


def test_ring_runs_start_from_one_shared_operating_point_a_group_and_code(monkeypatch, tmp_path):
    solved, decks = [], {}
    start = {"vbn": 0.35, "vc": 0.4, "vref": 0.38, "xvco.p1": 0.3}

    def operating_point(workdir, band, code, texts):
        solved.append((band, code))
        return dict(start, vc=0.4 + code / 1000)

    def run_transient(workdir, name, text, data, stop):
        decks[name] = text
        t = np.linspace(0, stop, 4001)
        out = 0.35 * (1 + np.sin(2 * math.pi * 3e9 * t))
        zeros = np.zeros_like(t)
        return t, np.column_stack([out, zeros, zeros, np.full_like(t, 0.4), zeros, zeros])

    monkeypatch.setattr(pump.ring, "operating_point", operating_point)
    monkeypatch.setattr(pump.ring, "shared_starts", {})
    monkeypatch.setattr(pump, "run_transient", run_transient)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    jobs = [(11, 96), (10, 96), (11, 32), (3, 96)]
    found = pump.ring_frequencies(tmp_path, "header.spice", str(netlist), 0.7, jobs, 3e9)
    # bands 10 and 11 share the fast group's op at code 96, band 3 takes the slow group's
    assert sorted(solved) == [(4, 96), (12, 32), (12, 96)]
    assert found[11, 96]["f_hz"] == pytest.approx(3e9, rel=1e-3)
    assert "v(vc)=0.496" in decks["band11_code96"] and "v(vc)=0.432" in decks["band11_code32"]
    # a second call in the same folder solves nothing again
    pump.ring_frequencies(tmp_path, "header.spice", str(netlist), 0.7, [(12, 96)], 3e9)
    assert len(solved) == 3


def test_ring_runs_stop_when_a_shared_operating_point_fails(monkeypatch, tmp_path):
    def operating_point(workdir, band, code, texts):
        raise RuntimeError("op_band12_code96: no operating point written")

    monkeypatch.setattr(pump.ring, "operating_point", operating_point)
    monkeypatch.setattr(pump.ring, "shared_starts", {})
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(RuntimeError, match="no operating point"):
        pump.ring_frequencies(tmp_path, "header.spice", str(netlist), 0.7, [(11, 96)], 3e9)
