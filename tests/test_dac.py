import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dac  # noqa: E402


def line_curve(lsb=2e-3, top=0.6):
    return top - lsb * np.arange(128)


# steps

def test_steps_of_a_straight_line_are_one_lsb():
    steps = dac.steps_lsb(line_curve())
    assert steps.shape == (127,)
    assert np.allclose(steps, 1.0)


def test_a_doubled_carry_step_is_found_at_63_to_64():
    current = np.arange(128, dtype=float)
    current[64:] += 1.0
    vc = 0.6 - 1e-3 * current
    figures = dac.step_figures(vc)
    lsb = 128 / 127
    assert figures["step_64_lsb"] == pytest.approx(2 / lsb)
    assert figures["step_64_max_lsb"] == pytest.approx(2 / lsb)
    assert figures["step_32_max_lsb"] == pytest.approx(1 / lsb)
    assert figures["mid_step_max_lsb"] == pytest.approx(2 / lsb)
    assert figures["step_min_lsb"] == pytest.approx(1 / lsb)


def test_a_backward_step_is_negative():
    current = np.arange(128, dtype=float)
    current[96:] -= 1.5
    figures = dac.step_figures(0.6 - 1e-3 * current)
    assert figures["step_96_lsb"] < 0
    assert figures["step_min_lsb"] == figures["step_96_lsb"]
    assert figures["mid_step_min_lsb"] == figures["step_96_lsb"]


def test_a_step_outside_the_carry_windows_is_not_a_mid_step():
    current = np.arange(128, dtype=float)
    current[10:] += 2.0
    figures = dac.step_figures(0.6 - 1e-3 * current)
    assert figures["step_max_lsb"] > 2.5
    assert figures["mid_step_max_lsb"] < 1.1


def test_a_rising_curve_fails():
    with pytest.raises(ValueError):
        dac.steps_lsb(0.3 + 2e-3 * np.arange(128))


@pytest.mark.parametrize("curve", [np.zeros(127), np.full(128, np.nan), [["a"] * 128]])
def test_a_garbled_curve_fails(curve):
    with pytest.raises(ValueError):
        dac.steps_lsb(curve)


def test_worst_seed_in_both_orders():
    low = {"step_min_lsb": 0.2}
    high = {"step_min_lsb": 0.9}
    assert dac.worst_seed({1: low, 2: high}) == 1
    assert dac.worst_seed({1: high, 2: low}) == 2
    assert dac.worst_seed({2: dict(low), 1: dict(low)}) == 1
    with pytest.raises(ValueError):
        dac.worst_seed({})


# printed points

def points_text(curve, supply=0.7):
    lines = ["Circuit: dac transfer"]
    lines += [f"dac_point {code} {value:.6f}" for code, value in enumerate(curve)]
    lines.append(f"dac_point vdd {supply}")
    return "\n".join(lines)


def test_points_read_back_in_code_order():
    curve = line_curve()
    text = points_text(curve)
    shuffled = "\n".join(reversed(text.splitlines()))
    values, supply = dac.parse_points(shuffled)
    assert np.allclose(values, curve, atol=1e-6)
    assert supply == 0.7


def test_a_missing_code_fails():
    text = points_text(line_curve()).replace("dac_point 77 ", "dac_pointx 77 ")
    with pytest.raises(ValueError, match="missing"):
        dac.parse_points(text)


@pytest.mark.parametrize("bad", ["dac_point 5 nan", "dac_point 5 0.4q", "dac_point 5 0.1"])
def test_a_garbled_or_repeated_point_fails(bad):
    with pytest.raises(ValueError):
        dac.parse_points(points_text(line_curve()) + "\n" + bad)


def test_no_supply_fails():
    text = points_text(line_curve()).replace("dac_point vdd", "dac_point_vdd")
    with pytest.raises(ValueError, match="supply"):
        dac.parse_points(text)


# deck text

def test_the_transfer_deck_drives_the_inverted_code_bits():
    text = dac.transfer_deck("h.sp", "n.sp", 0.7)
    blocks = text.split("op\n")
    # block 5 holds the alters for code 5 (block 0 is before the first op)
    code5 = dict(re.findall(r"alter Vb(\d) dc = (\S+)", blocks[5]))
    assert code5 == {"0": "0", "1": "0.7", "2": "0", "3": "0.7", "4": "0.7", "5": "0.7", "6": "0.7"}
    code127 = dict(re.findall(r"alter Vb(\d) dc = (\S+)", blocks[127]))
    assert set(code127.values()) == {"0"}
    assert "Xi3 vss vdd b3 d3 INVx1_ASAP7_75t_R" in text
    assert "Xdac vdd vss d0 d1 d2 d3 d4 d5 d6 vref vc dac" in text
    assert 'echo "dac_point 127 $&vcode"' in text


def test_the_ripple_drive_starts_at_63_and_steps_to_64():
    for bit in range(7):
        points = dac.bit_pwl(bit).split("pwl(")[1].rstrip(")").split()
        levels = points[1::2]
        start = levels[0]
        after_step = levels[2]
        assert start == ("0" if bit < 6 else "{vdd}")
        assert after_step == ("{vdd}" if bit < 6 else "0")


def test_the_source_deck_holds_code_64_and_kicks_both_cells_alike():
    text = dac.source_deck("h.sp", "n.sp", 0.7)
    levels = dict(re.findall(r"^Vb(\d) b\d 0 (\S+)$", text, re.M))
    assert levels == {"0": "0.7", "1": "0.7", "2": "0.7", "3": "0.7", "4": "0.7", "5": "0.7", "6": "0"}
    kicks = dict(re.findall(r"^Ikick(\d) xdac\.s\d 0 pwl\(0 0 1n 0 1\.001n (\S+)\)$", text, re.M))
    assert set(kicks) == {"6", "0"}
    assert float(kicks["6"]) == pytest.approx(64 * float(kicks["0"]))
    assert "wrdata source.txt v(xdac.s6) v(xdac.s0)" in text


def test_every_deck_sets_chgtol():
    decks = [
        dac.transfer_deck("h.sp", "n.sp", 0.7),
        dac.ripple_deck("h.sp", "n.sp"),
        dac.source_deck("h.sp", "n.sp", 0.7),
    ]
    for text in decks:
        assert re.search(r"^\.options chgtol=1e-16$", text, re.M)


# mismatch

NETLIST = """* cells
.subckt other a b
Nx1 a b 0 0 nmos_lvt l=20n nfin=1
.ends
.subckt dac vdd vss vc
Rl vdd vc 10k
NMu0 vc g s vss nmos_lvt l=40n nfin=1
NMip0 db d vdd vdd pmos_rvt l=20n
+ nfin=4
.ends
"""


def test_every_dac_device_and_no_other_gets_a_shift():
    text, shifts = dac.with_mismatch(NETLIST, 3, 0.015)
    assert set(shifts) == {"NMu0", "NMip0"}
    assert "Nx1 a b 0 0 nmos_lvt l=20n nfin=1\n" in text
    assert re.search(r"NMip0 db d vdd vdd pmos_rvt l=20n nfin=4 delvtrand=\S+", text)
    assert dac.with_mismatch(NETLIST, 3, 0.015)[1] == shifts
    assert dac.with_mismatch(NETLIST, 4, 0.015)[1] != shifts


def test_the_shift_falls_with_the_square_root_of_the_fins():
    lines = [".subckt dac a"]
    lines += [f"N1f{i} a a 0 0 nmos_lvt l=20n nfin=1" for i in range(600)]
    lines += [f"N4f{i} a a 0 0 nmos_lvt l=20n nfin=4" for i in range(600)]
    lines.append(".ends")
    _, shifts = dac.with_mismatch("\n".join(lines), 1, 0.015)
    one = np.std([v for k, v in shifts.items() if k.startswith("N1f")])
    four = np.std([v for k, v in shifts.items() if k.startswith("N4f")])
    assert one == pytest.approx(0.015, rel=0.1)
    assert four == pytest.approx(0.0075, rel=0.1)


@pytest.mark.parametrize("netlist, sigma", [
    (NETLIST.replace(".subckt dac", ".subckt dacx"), 0.015),
    (NETLIST, 0.0),
    (NETLIST.replace("nfin=1\nNMip0", "\nNMip0"), 0.015),
    (NETLIST.replace("nfin=1\nNMip0", "nfin=1 delvtrand=0.01\nNMip0"), 0.015),
])
def test_a_netlist_that_cannot_take_the_shifts_fails(netlist, sigma):
    with pytest.raises(ValueError):
        dac.with_mismatch(netlist, 1, sigma)


# step response

def test_the_time_constant_of_a_known_settling():
    t = np.linspace(0, 40e-9, 4001)
    for tau in (3e-9, 6.5e-9):
        v = 0.45 - 2.4e-3 * np.exp(-t / tau)
        assert dac.step_tau(t, v, 3e-9, 40e-9) == pytest.approx(tau, rel=0.01)
        falling = 0.45 + 2.4e-3 * np.exp(-t / tau)
        assert dac.step_tau(t, falling, 3e-9, 40e-9) == pytest.approx(tau, rel=0.01)


def test_a_source_node_time_constant_inside_its_own_bounds():
    t = np.linspace(0, 3e-9, 1501)
    for tau in (0.03e-9, 0.17e-9):
        v = 0.153 + 30e-6 * np.exp(-np.clip(t - 1e-9, 0, None) / tau)
        assert dac.step_tau(t, v, 1e-9, 3e-9, shortest=5e-12, longest=2e-9) == pytest.approx(tau, rel=0.02)
    # 0.03 ns lies under the default bounds
    v = 0.153 + 30e-6 * np.exp(-np.clip(t - 1e-9, 0, None) / 0.03e-9)
    with pytest.raises(ValueError):
        dac.step_tau(t, v, 1e-9, 3e-9)
    with pytest.raises(ValueError):
        dac.step_tau(t, v, 1e-9, 3e-9, shortest=2e-9, longest=5e-12)


def test_a_flat_or_short_wave_has_no_time_constant():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(ValueError):
        dac.step_tau(t, np.full_like(t, 0.4), 3e-9, 40e-9)
    with pytest.raises(ValueError):
        dac.step_tau(t[:5], np.arange(5.0), 0, 1e-9)
    with pytest.raises(ValueError):
        dac.step_tau(t[::-1], np.exp(-t / 5e-9), 3e-9, 40e-9)


def test_peak_to_peak_inside_the_window_only():
    t = np.linspace(0, 10e-9, 1001)
    v = 1e-3 * np.sin(2 * math.pi * 1e9 * t)
    v[t < 2e-9] = 5.0
    assert dac.peak_to_peak(t, v, 3e-9, 10e-9) == pytest.approx(2e-3, rel=0.01)
    with pytest.raises(ValueError):
        dac.peak_to_peak(t, v, 11e-9, 12e-9)


# weighted netlist

def test_each_bit_is_one_cell_of_its_weight():
    text = (ROOT / "spice" / "dac.sp").read_text()
    for bit in range(7):
        weight = 2 ** bit
        ohms = 625e3 / weight
        sink = re.search(rf"^Mu{bit} t{bit} vbn s{bit} vss nmos_lvt l=640n nfin=(\d+)$", text, re.M)
        assert sink and int(sink.group(1)) == 16 * weight
        on = re.search(rf"^Mson{bit} vc d{bit} t{bit} vss nmos_lvt l=20n nfin=(\d+)$", text, re.M)
        off = re.search(rf"^Msoff{bit} vdd db{bit} t{bit} vss nmos_lvt l=20n nfin=(\d+)$", text, re.M)
        assert on and off and int(on.group(1)) == int(off.group(1)) == weight
        resistor = re.search(rf"^Ru{bit} s{bit} vss {{([\d.]+)k\*rscale}}$", text, re.M)
        assert resistor and float(resistor.group(1)) * 1e3 == pytest.approx(ohms, rel=1e-9)
        for net in ("t", "s", "d"):
            wire = re.search(rf"^Cw{net}{bit} \w+ vss {{(?:(\d+)\*)?cwire\*cscale}}$", text, re.M)
            assert wire and int(wire.group(1) or 1) == weight
    assert len(re.findall(r"^M\w+ ", text, re.M)) == 2 + 7 * 5
    assert "Cp vc vss {0.62p*cscale}" in text
    assert not re.search(r"\bm=", text)
