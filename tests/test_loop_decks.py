import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from model import gain

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)


def tied(lines):
    """Net and level of each tie in the deck lines."""
    text = "\n".join(lines)
    return {name: int(level) for name, level in re.findall(r"Vtie_(\w+) \w+ 0 \{(\d)\*vdd\}", text)}


def test_band_bits_known():
    assert loop.band_bits(0) == {"fast": 0, "slow": 1, "trim0": 0, "trim1": 0, "trim2": 0}
    assert loop.band_bits(6) == {"fast": 0, "slow": 1, "trim0": 0, "trim1": 1, "trim2": 1}
    assert loop.band_bits(11) == {"fast": 1, "slow": 0, "trim0": 1, "trim1": 1, "trim2": 0}
    assert loop.band_bits(12) == {"fast": 1, "slow": 0, "trim0": 0, "trim1": 0, "trim2": 1}


def test_divider_bits_known():
    assert loop.divider_bits(16) == {"n0": 0, "n1": 0, "n2": 0, "n3": 0, "n4": 1}
    assert loop.divider_bits(11) == {"n0": 1, "n1": 1, "n2": 0, "n3": 1, "n4": 0}


def test_code_bits_known_and_range():
    assert loop.code_bits(1) == {f"d{bit}": int(bit == 0) for bit in range(7)}
    assert loop.code_bits(64) == {f"d{bit}": int(bit == 6) for bit in range(7)}
    assert loop.code_bits(45) == {"d0": 1, "d1": 0, "d2": 1, "d3": 1, "d4": 0, "d5": 1, "d6": 0}
    for code in (-1, 128):
        with pytest.raises(loop.BenchError):
            loop.code_bits(code)


def test_gain_bits_tie_four():
    assert loop.gain_bits(loop.PUMP_GAIN) == {"g0": 0, "g1": 0, "g2": 1}


def test_static_ties_group_lines():
    ports = loop.top_ports()
    levels = tied(loop.static_ties(11, 16, ports))
    assert {key: levels[key] for key in ("fast", "slow", "trim0", "trim1", "trim2")} == loop.band_bits(11)
    assert {f"n{bit}": levels[f"n{bit}"] for bit in range(5)} == loop.divider_bits(16)
    assert ("g2" in levels) == ("g0" in ports)
    if "g0" in ports:
        assert (levels["g0"], levels["g1"], levels["g2"]) == (0, 0, 1)


def test_tie_goes_through_a_resistor():
    lines = loop.tie("fast", 1).splitlines()
    assert lines[0] == "Vtie_fast fast_source 0 {1*vdd}"
    assert lines[1] == "Rtie_fast fast_source fast {1k*rscale}"


def test_cosim_bits_most_significant_first():
    assert loop.msb_first("dd", 7) == "dd6 dd5 dd4 dd3 dd2 dd1 dd0"
    lines = loop.integral_lines(Path("/x/integral.vvp"), 12e-9, 1, code=61)
    adut = next(line for line in lines if line.startswith("Adut"))
    assert adut.endswith("[dd6 dd5 dd4 dd3 dd2 dd1 dd0] integral_rtl")
    bridge = next(line for line in lines if line.startswith("Abits"))
    assert bridge == "Abits [dd0 dd1 dd2 dd3 dd4 dd5 dd6] [r_db0 r_db1 r_db2 r_db3 r_db4 r_db5 r_db6] bridge_out"
    # each DAC bit through two inverters onto its own pin, at the preset from the start
    for bit in range(7):
        assert f"Xbit{bit}b 0 vddl dn{bit} d{bit} INVx2_ASAP7_75t_R" in lines
    levels = check_masks(lines)
    assert [levels[f"d{bit}"] for bit in reversed(range(7))] == [0, 1, 1, 1, 1, 0, 1]
    assert tied(lines) == {"guard": 1}


def test_top_instance_maps_ports_by_name():
    ports = ["vdd", "vss", "ref", "n4", "g0", "g1", "g2", "vc"]
    assert loop.instance_line("Xpll", ports, "farin_analog") == "Xpll vdd 0 ref n4 g0 g1 g2 vc farin_analog"
    assert loop.instance_line("Xpll", ports, "top", ["pump_out"]).endswith("vc pump_out top")


def test_top_ports_from_the_netlist():
    ports = loop.top_ports()
    assert ports[:3] == ["vdd", "vss", "ref"]
    assert ports.index("n4") < ports.index("d0")
    assert ports[-1] == "vc"


def test_subckt_joins_continuations():
    text = "* c\n.subckt a x y\n+ z\nR1 x y 1\n* skip\nR2 y\n+ z 2\n.ends a\n"
    ports, body = loop.subckt(text, "a")
    assert ports == ["x", "y", "z"]
    assert body == ["R1 x y 1", "R2 y z 2"]
    with pytest.raises(loop.BenchError):
        loop.subckt(text, "b")
    with pytest.raises(loop.BenchError):
        loop.subckt(".subckt a x\nR1 x 0 1\n", "a")


def test_probed_top_moves_the_pump_pin_only():
    ports = loop.top_ports()
    lines = loop.probed_top("probed", ports)
    pump = next(line for line in lines if line.endswith("charge_pump"))
    fields = pump.split()
    assert "pump_out" in fields and "vc" not in fields
    dac = next(line for line in lines if line.endswith(" dac"))
    assert dac.split()[-2] == "vc"
    assert lines[0].endswith(" vc pump_out")
    kept = loop.probed_top("bare", ports, drop=loop.BEHAVIOURAL)
    cells = {line.split()[-1] for line in kept[1:-1] if not line.startswith("C")}
    assert cells == {"bias", "pfd", "charge_pump", "dac", "bbpd", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"}


def test_fit_and_curve_known():
    vc = np.array([0.50, 0.51, 0.52, 0.53])
    f = 4e9 - 2e9 * (vc - 0.515) + 5e9 * (vc - 0.515) ** 2
    fit = loop.fit_curve(vc, f)
    assert loop.curve_value(fit, 0.515) == pytest.approx(4e9, rel=1e-9)
    assert loop.curve_slope(fit, 0.515) == pytest.approx(-2e9, rel=1e-6)
    assert fit["residual_hz"] < 1.0
    vc_lock = loop.bisect_vc(fit, 0.5, -2.5e-3)
    assert vc_lock == pytest.approx(0.515, abs=1e-6)
    with pytest.raises(loop.BenchError):
        loop.fit_curve([0.5, 0.51], [4e9, 4.1e9])


def test_curve_expression_evaluates_like_the_fit():
    fit = {"centre": 0.5, "a0": 4e9, "a1": -2e9, "a2": 1e9}
    expression = loop.curve_expression(fit, "v")
    assert eval(expression, {"v": 0.52}) == pytest.approx(loop.curve_value(fit, 0.52))


def test_bracket_code():
    frequencies = {40: 3.98e9, 43: 3.995e9, 44: 4.003e9, 96: 4.3e9}
    assert loop.bracket_code(sorted(frequencies), frequencies, 4.0e9) == pytest.approx(43.625)
    with pytest.raises(loop.BenchError):
        loop.bracket_code([40, 43], {40: 3.98e9, 43: 3.99e9}, 4.0e9)
    with pytest.raises(loop.BenchError):
        loop.bracket_code([40, 43], {40: 4.01e9, 43: 3.99e9}, 4.0e9)


def test_settling_reference_steps_once():
    offset = 0.3
    corners, enable = loop.settling_reference(offset, 100e-9, 100e-12)
    rises = np.array([time for time, level in corners[1:] if level == 0][0::2])
    aligned = offset / loop.F_TARGET + loop.FEEDBACK_INVERTER - loop.REFERENCE_LAG - 10e-12
    period = loop.PERIOD
    before = rises[rises < enable]
    after = rises[rises > enable]
    assert np.allclose((before - aligned) / period, np.round((before - aligned) / period), atol=1e-6)
    assert np.allclose((after + 100e-12 - aligned) / period, np.round((after + 100e-12 - aligned) / period), atol=1e-6)
    assert after[0] - enable == pytest.approx(period / 2)
    assert after[0] > loop.SETTLE_ENABLE - 100e-12
    # a shift moves every edge later
    shifted, _ = loop.settling_reference(offset, 100e-9, 100e-12, 5e-12)
    assert shifted[1][0] - corners[1][0] == pytest.approx(5e-12)


def test_pump_instance_read_from_the_top():
    line = loop.pump_instance(loop.top_ports())
    assert line.startswith("Xpump ") and line.endswith(" charge_pump")


def pulses(time, edges, width, high=0.7):
    index = np.searchsorted(edges, time, side="right") - 1
    inside = (index >= 0) & (time - edges[np.clip(index, 0, None)] < width)
    return np.where(inside, high, 0.0)


def pair_waves(errors, charge_sign=1.0, count=16):
    period = loop.PERIOD
    time = np.arange(0, loop.T_ENABLE + 12.5 * period, 1e-12)
    ref = loop.T_ENABLE + 1e-9 + period * np.arange(12)
    fb = ref + np.resize(errors, ref.size)
    fb = np.concatenate(([fb[0] - period], fb, [fb[-1] + period]))
    ring = np.concatenate([np.linspace(start, stop, count, endpoint=False) for start, stop in zip(fb, fb[1:])]
                          + [fb[-1:] + np.arange(4) * period / count])
    current = np.zeros_like(time)
    for edge, error in zip(ref, fb[1:-1] - ref):
        current += np.where((time >= edge) & (time < edge + 100e-12), -charge_sign * 1e-4 * error / 1e-9, 0.0)
    leads = (fb[1:-1] - ref) < 0
    q = np.zeros_like(time)
    for edge, lead in zip(ref, leads):
        q = np.where((time >= edge + 50e-12) & (time < edge + period), 0.7 * lead, q)
    values = {
        "v(ref)": pulses(time, ref, period / 2),
        "v(fb)": pulses(time, fb, period / 2),
        "v(xpll.ring_clk)": pulses(time, ring, (fb[1] - fb[0]) / count / 2),
        "v(q)": q,
        "i(vdd)": np.full_like(time, -10e-3),
        "i(vpump_meter)": current,
    }
    return values, time


def test_judge_pair_run_known_answers():
    late = 40e-12 * 0.9 ** np.arange(12)
    values, time = pair_waves(late)
    result = loop.judge_pair_run(values, time, 0.7)
    assert result["errors"].size >= 10
    assert result["errors"][:3] * 1e12 == pytest.approx([40, 36, 32.4], abs=0.5)
    assert np.all(result["counts"] == 16)
    assert not result["decisions"].any()
    assert result["power"] == pytest.approx(7e-3, rel=1e-3)
    assert np.all(result["charge"] < 0)
    early, _ = pair_waves(-late)
    other = loop.judge_pair_run(early, time, 0.7)
    assert other["decisions"].all()
    difference = result["errors"] - other["errors"]
    assert not loop.measure.correction_wrong(difference, result["charge"] - other["charge"]).any()


def test_judge_pair_run_catches_count_and_sign():
    late = 40e-12 * 0.9 ** np.arange(12)
    values, time = pair_waves(late, count=17)
    assert np.all(loop.judge_pair_run(values, time, 0.7)["counts"] == 17)
    wrong, _ = pair_waves(late, charge_sign=-1.0)
    early, _ = pair_waves(-late, charge_sign=-1.0)
    one = loop.judge_pair_run(wrong, time, 0.7)
    two = loop.judge_pair_run(early, time, 0.7)
    assert loop.measure.correction_wrong(one["errors"] - two["errors"], one["charge"] - two["charge"]).all()


def test_pair_stop_judges_exactly_the_least_cycles():
    # late and early starts, one drifting a further 150 ps late over the run
    for errors in (40e-12 + 15e-12 * np.arange(12), -40e-12 * 0.9 ** np.arange(12)):
        values, time = pair_waves(errors)
        first_edge = loop.T_ENABLE + 1e-9 + errors[0]
        keep = time <= loop.pair_stop(first_edge)
        result = loop.judge_pair_run({name: wave[keep] for name, wave in values.items()}, time[keep], 0.7)
        assert result["errors"].size == loop.MIN_CYCLES
    values, time = pair_waves(40e-12 * np.ones(12))
    keep = time <= loop.pair_stop(loop.T_ENABLE + 1e-9) - loop.PERIOD
    assert loop.judge_pair_run({name: wave[keep] for name, wave in values.items()}, time[keep], 0.7)["errors"].size \
        == loop.MIN_CYCLES - 1


def test_start_at_known_and_garbled():
    assert loop.start_at({"vdd": 1, "ref": 0}) == ".ic v(vdd)={1*vdd} v(ref)={0*vdd}"
    for levels in ({}, {"vdd": 0.5}, {"vdd": -1}, {"vdd": "1"}):
        with pytest.raises(loop.BenchError):
            loop.start_at(levels)


def test_tie_starts_at_its_level():
    assert loop.tie("slow", 0).splitlines()[2] == ".ic v(slow_source)={0*vdd} v(slow)={0*vdd}"
    assert loop.tie("fast", 1).splitlines()[2] == ".ic v(fast_source)={1*vdd} v(fast)={1*vdd}"


def test_divider_start_known():
    # the edge expression at time zero: low half of the sine gives a high edge
    assert loop.divider_start(0.3) == 1
    assert loop.divider_start(8.3) == 0
    assert loop.divider_start(16.3) == 1


ENV = {"header": "/x/header.spice", "netlist": "/x/cells.spice", "vdd": 0.7}


def start_levels(text):
    """Fraction of vdd that each net starts at under the deck's .ic lines."""
    levels = {}
    for net, level in re.findall(r"v\(([\w.]+)\)=\{(\d)\*vdd\}", text):
        assert net not in levels, f"{net} has two start levels"
        levels[net] = int(level)
    return levels


def source_start(line):
    """Level at time zero of a V source's value, as a fraction of vdd."""
    value = line.split(None, 3)[3]
    if value.startswith("{"):
        return int(value[1])
    first = re.match(r"(pulse|pwl)\(\{?(\w+)\}?", value)
    return {"vdd": 1, "0": 0}[first.group(2)]


def check_start_state(text):
    levels = start_levels(text)
    assert levels["vdd"] == 1 and levels["vddl"] == 1
    inside = False
    for line in text.splitlines():
        fields = line.split()
        # a copy of the top's body names its own nets, checked through the instance
        if fields[:1] in ([".subckt"], [".ends"]):
            inside = fields[0] == ".subckt"
            continue
        if inside:
            continue
        if line.startswith("V") and fields[2] == "0" and fields[1] not in ("vdd", "vddl"):
            if "meter" in fields[0]:
                continue
            assert levels[fields[1]] == source_start(line), line
        if line.startswith("R") and fields[0].startswith("Rtie_"):
            assert levels[fields[1]] == levels[fields[2]], line
        if line.startswith("X") and fields[-1].startswith("INVx"):
            assert levels[fields[4]] == 1 - levels[fields[3]], line
    check_masks(text.splitlines())
    return levels


def check_masks(lines):
    """Each masked bridge net starts at the level its mask holds, and hands over after the bridge settles."""
    levels = start_levels("\n".join(lines))
    masks = [line for line in lines if line.startswith("Bmask_")]
    assert masks
    for line in masks:
        net = line.split()[1]
        level = re.search(r"v=\{(\d)\*vdd\}\*\(1-u\(time-([\d.e+-]+)\)\)\+v\(r_" + re.escape(net) + r"\)", line)
        assert level, line
        assert levels[net] == int(level.group(1)), line
        assert float(level.group(2)) == loop.BRIDGE_MASK
    return levels


def test_loop_deck_starts_every_driven_net(tmp_path):
    ports = loop.top_ports()
    deck = tmp_path / "pair_late.cir"
    loop.loop_deck(ENV, 11, 61, tmp_path / "pair.vvp", 1e-9, 60e-9, deck, ["v(ref)"], {"vc": 0.5}, ports,
                   guard=1, probed=True)
    levels = check_start_state(deck.read_text())
    assert (levels["ref"], levels["pump_en"], levels["guard"], levels["d6"], levels["d0"]) == (0, 0, 1, 0, 1)
    # the top's port buffers start in step with dn, the tap and the gate latch at 0 V
    assert (levels["xpll.dnb"], levels["pfd_dn"], levels["xpll.xdivider.tapb"], levels["tap_clk"],
            levels["xpll.xgate.closedb"], levels["gate_closed"]) == (1, 0, 1, 0, 1, 0)


def test_settling_deck_starts_every_driven_net(tmp_path):
    ports = loop.top_ports()
    fit = {"centre": 0.5, "a0": 4e9, "a1": -2e9, "a2": 1e9}
    deck = tmp_path / "settling.cir"
    for offset, edge in ((0.3, 1), (8.3, 0)):
        reference, enable = loop.settling_reference(offset, 100e-9, 100e-12)
        loop.settling_deck(ENV, 11, 61, tmp_path / "settling.vvp", reference, enable, 100e-9, deck,
                           {"vc": 0.5}, ports, fit, 1e-15, offset)
        text = deck.read_text()
        levels = check_start_state(text)
        assert (levels["fb_edge"], levels["fb"]) == (edge, 1 - edge)
        assert (levels["pump_en"], levels["integral_run"], levels["gate_en"]) == (1, 0, 0)
        # the divider and gate are left out, so their ports hang on resistors and only dn's buffer starts
        assert (levels["xpll.dnb"], levels["pfd_dn"]) == (1, 0)
        assert "xpll.xdivider.tapb" not in levels and "xpll.xgate.closedb" not in levels
        for net in ("tap_clk", "gate_closed", "clk_out"):
            assert f"R{net} {net} 0 1meg" in text.splitlines()


def test_held_frequency_averages_the_hold():
    fit = {"centre": 0.45, "a0": 4e9, "a1": -2e9, "a2": 0.0}
    time = np.arange(0, 40e-9, 1e-12)
    enable = 38e-9
    vc = np.full_like(time, 0.45)
    assert loop.held_frequency(time, vc, enable, fit) == pytest.approx(4e9)
    # a 1 mV step one period before the enable counts a quarter
    stepped = np.where(time > enable - loop.PERIOD, 0.451, 0.45)
    assert loop.held_frequency(time, stepped, enable, fit) == pytest.approx(4e9 - 2e9 * 1e-3 / loop.HOLD_PERIODS, rel=1e-6)
    # vc after the enable is not read
    later = np.where(time > enable, 0.5, 0.45)
    assert loop.held_frequency(time, later, enable, fit) == pytest.approx(4e9)
    with pytest.raises(loop.BenchError):
        loop.held_frequency(time[:5], vc[:5], enable, fit)


def test_logic_pins_most_significant_first():
    assert loop.logic_pins() == [
        "d6", "d5", "d4", "d3", "d2", "d1", "d0", "fast", "slow", "trim2", "trim1", "trim0",
        "n4", "n3", "n2", "n1", "n0", "g2", "g1", "g0", "pump_en", "guard", "gate_en"]


def test_logic_lines_bridge_every_bus_in_order():
    lines = loop.logic_lines(Path("/x/logic.vvp"), 11.96e-9, loop.top_ports(), loop.preset_levels(11, 61))
    inputs = next(line for line in lines if line.startswith("Ainputs"))
    assert inputs == ("Ainputs [ref fb tap_clk pfd_dn q gate_closed reset_n logic_run] "
                      "[l_0 l_1 l_2 l_3 l_4 l_5 l_6 l_7] bridge_in")
    assert not any("xpll." in net for net in loop.LOGIC_INPUTS)
    cosim = next(line for line in lines if line.startswith("Alogic"))
    assert cosim == ("Alogic [l_0 l_1 l_2 l_3 l_4 l_5 l_6 l_7] [l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0 "
                     "l_fast l_slow l_trim2 l_trim1 l_trim0 l_n4 l_n3 l_n2 l_n1 l_n0 l_g2 l_g1 l_g0 "
                     "l_pump_en l_guard l_gate_en] logic_rtl")
    bridge = next(line for line in lines if line.startswith("Aoutputs")).split("] [")
    assert bridge[0].split()[1:4] == ["[l_d6", "l_d5", "l_d4"]
    assert bridge[1].split()[:3] == ["r_b_d6", "r_b_d5", "r_b_d4"]
    assert bridge[1].endswith("r_b_gate_en] bridge_out")
    # each pin through two inverters, starting at its preset level
    for pin in ("d0", "trim2", "n4", "g2", "pump_en", "guard", "gate_en"):
        assert f"Xbuf_{pin}a 0 vddl b_{pin} m_{pin} INVx1_ASAP7_75t_R" in lines
        assert f"Xbuf_{pin}b 0 vddl m_{pin} {pin} INVx2_ASAP7_75t_R" in lines
    levels = check_masks(lines)
    assert (levels["b_g2"], levels["m_g2"], levels["g2"]) == (1, 0, 1)
    assert (levels["fast"], levels["trim1"], levels["n4"], levels["pump_en"], levels["guard"]) == (1, 1, 1, 0, 1)
    assert "Vrun run_source 0 pulse({vdd} 0 1.196000e-08 20p 20p 1 2)" in lines
    assert tied(lines) == {}


def test_logic_lines_need_every_pin():
    ports = [port for port in loop.top_ports() if port != "g1"]
    with pytest.raises(loop.BenchError):
        loop.logic_lines(Path("/x/logic.vvp"), 12e-9, ports, loop.preset_levels(11, 61))
    levels = loop.preset_levels(11, 61)
    del levels["gate_en"]
    with pytest.raises(loop.BenchError):
        loop.logic_lines(Path("/x/logic.vvp"), 12e-9, loop.top_ports(), levels)


def test_logic_deck_ties_nothing_the_logic_drives(tmp_path):
    ports = loop.top_ports()
    deck = tmp_path / "pair_late.cir"
    loop.logic_deck(ENV, 11, 61, tmp_path / "pair.vvp", 1e-9, 60e-9, deck, ["v(ref)"], {"vc": 0.5}, ports,
                    probed=True)
    text = deck.read_text()
    levels = check_start_state(text)
    assert tied(text.splitlines()) == {}
    assert (levels["ref"], levels["pump_en"], levels["guard"], levels["d6"], levels["fast"]) == (0, 0, 1, 0, 1)
    # the run edge leads the enable by the logic's extra delay
    run = next(line for line in text.splitlines() if line.startswith("Vrun"))
    assert f"{loop.T_ENABLE - loop.LOGIC_LEAD:.6e}" in run


def test_preset_levels_known():
    levels = loop.preset_levels(11, 61)
    assert set(levels) == set(loop.logic_pins())
    assert [levels[f"d{bit}"] for bit in reversed(range(7))] == [0, 1, 1, 1, 1, 0, 1]
    assert (levels["fast"], levels["slow"], levels["trim2"], levels["trim1"], levels["trim0"]) == (1, 0, 0, 1, 1)
    assert [levels[f"n{bit}"] for bit in reversed(range(5))] == [1, 0, 0, 0, 0]
    assert [levels[f"g{bit}"] for bit in reversed(range(3))] == [1, 0, 0]
    assert (levels["pump_en"], levels["guard"], levels["gate_en"]) == (0, 1, 1)
    assert loop.preset_levels(4, 0)["slow"] == 1
    with pytest.raises(loop.BenchError):
        loop.preset_levels(11, 128)


def test_table_counts_give_the_pump_gain():
    assert loop.table_counts(3.8e9) == (380, 444)
    assert loop.table_counts(2.344e9) == (234, 298)
    low, high = loop.table_counts(3.8e9)
    assert gain.gain_for(high - low, gain.GAIN_TARGET) == loop.PUMP_GAIN
    for garbled in (0.0, -1e9, float("nan"), 3e10):
        with pytest.raises(loop.BenchError):
            loop.table_counts(garbled)


def test_pump_enable_delay_known_and_wrong():
    time = np.linspace(0, 2 * loop.T_ENABLE, 200001)

    def step(at):
        return np.where(time > at, 0.7, 0.0)

    assert loop.pump_enable_delay(time, step(loop.T_ENABLE + 15e-12), 0.35) == pytest.approx(15e-12, abs=0.3e-12)
    # the start's kick is left out
    kicked = step(loop.T_ENABLE + 15e-12) + step(2e-12) - step(20e-12)
    assert loop.pump_enable_delay(time, kicked, 0.35) == pytest.approx(15e-12, abs=0.3e-12)
    for wrong in (step(loop.T_ENABLE - 10e-12), step(loop.T_ENABLE + 15e-12) + step(2e-9) - step(2.1e-9), step(loop.T_ENABLE + 80e-12), np.zeros_like(time),
                  step(loop.T_ENABLE + 5e-12) - step(loop.T_ENABLE + 1e-9) + step(loop.T_ENABLE + 2e-9)):
        with pytest.raises((loop.BenchError, ValueError)):
            loop.pump_enable_delay(time, wrong, 0.35)


# settling trials

def test_trial_code_on_a_known_line():
    codes = [61.5, 62.0, 62.5]
    steps = [1.2 * (code - 61.9) - 0.15 for code in codes]
    code, slope = loop.trial_code(codes, steps, -0.15)
    assert code == pytest.approx(61.9) and slope == pytest.approx(1.2)


def test_trial_code_takes_the_trials_in_any_order():
    codes = [62.5, 61.5, 62.0]
    steps = [0.8 * (code - 62.2) for code in codes]
    assert loop.trial_code(codes, steps, 0.0)[0] == pytest.approx(62.2)
    assert loop.trial_code(codes[::-1], steps[::-1], 0.4)[0] == pytest.approx(62.7)


@pytest.mark.parametrize("codes, steps", [
    ([62.0], [0.1]),
    ([62.0, 62.5], [0.1]),
    ([62.0, 62.0], [0.1, 0.2]),
    ([62.0, 62.5], [0.3, -0.2]),
    ([62.0, float("nan")], [0.1, 0.2]),
])
def test_trial_code_refuses_a_garbled_or_falling_set(codes, steps):
    with pytest.raises(loop.BenchError):
        loop.trial_code(codes, steps, -0.15)


def fake_ring(scale):
    calls = []

    def points(env, jobs):
        calls.extend(jobs)
        return {(band, code): {"f_hz": scale * 2.3e9 * 1.05 ** band * (1 + 0.0016 * (code - 64))}
                for band, code in jobs}
    return points, calls


def test_ring_band_from_a_bisection_of_the_curve(monkeypatch):
    # the lowest band at or above N*fref at code 64 brackets it at 12, 15 and 0
    for scale, band in ((1.0, 12), (0.8, 15), (1.8, 0)):
        points, calls = fake_ring(scale)
        monkeypatch.setattr(loop, "ring_points", points)
        found, low, high = loop.ring_band({})
        assert low <= loop.F_TARGET <= high
        assert found == band
        assert len(calls) == 6


def test_ring_band_fails_plainly_out_of_range(monkeypatch, capsys):
    for scale, end in ((0.7, "band 15 at code 127"), (2.5, "band 0 at code 0")):
        points, calls = fake_ring(scale)
        monkeypatch.setattr(loop, "ring_points", points)
        with pytest.raises(loop.BenchError, match=end):
            loop.ring_band({})
        assert "no lock window" in capsys.readouterr().err


def test_homotopy_cleared_keeps_a_singular_matrix_that_was_not_solved():
    solved = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.x#t\n"
              "Note: Dynamic gmin stepping completed\nInitial Transient Solution\n")
    assert "singular matrix" not in loop.homotopy_cleared(solved)
    failed = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.x#t\nWarning: Dynamic gmin stepping failed\n"
    assert "singular matrix" in loop.homotopy_cleared(failed)
    assert "singular matrix" in loop.homotopy_cleared(solved + "Warning: singular matrix: check node vc\n")


# dac carries

def carry_wave(codes, charges, tau=6e-9, step_v=-2.4e-3, r_eff=1e4, dt=2e-12):
    """vc of a first-order DAC stepping through codes, each carry adding its charge."""
    time = np.arange(0, len(codes) * loop.CARRY_DWELL + dt / 2, dt)
    c = tau / r_eff
    vc = np.empty_like(time)
    level = 0.45
    index = 0
    for k, now in enumerate(time):
        held = min(int(now / loop.CARRY_DWELL), len(codes) - 1)
        if held != index:
            level += charges[min(codes[held], codes[index])] / c
            index = held
        target = 0.45 + step_v * (codes[index] - codes[0])
        level = target + (level - target) * np.exp(-dt / tau)
        vc[k] = level
    return time, vc


def test_carry_fit_known_charges():
    codes = [62 + step for step in loop.CARRY_STEPS]
    charges = {61: 0.05e-15, 62: 0.2e-15, 63: 0.65e-15}
    time, vc = carry_wave(codes, charges)
    found, areas = loop.carry_fit(time, vc, codes, 1e4)
    assert sorted(found) == [61, 62, 63]
    for lower, charge in charges.items():
        assert found[lower] == pytest.approx(charge, abs=0.01e-15)
    # the step's own decay has opposite signs up and down
    assert areas[62][0] > 0 > areas[62][1]
    # a glitch that pulls vc down reads negative
    time, vc = carry_wave(codes, {key: -value for key, value in charges.items()})
    assert loop.carry_fit(time, vc, codes, 1e4)[0][63] == pytest.approx(-0.65e-15, abs=0.01e-15)


def test_carry_fit_refuses_garbled_steps():
    time, vc = carry_wave([62, 63, 64], {62: 0.1e-15, 63: 0.1e-15})
    with pytest.raises(loop.BenchError):
        loop.carry_fit(time, vc, [62, 63, 64], 1e4)
    with pytest.raises(loop.BenchError):
        loop.carry_fit(time, vc, [62, 64, 62], 1e4)
    with pytest.raises(loop.BenchError):
        loop.carry_fit(time[:10], vc[:10], [62, 63, 62], 1e4)


def test_carry_deck_steps_every_bit(tmp_path):
    deck = tmp_path / "dac_carries.cir"
    codes = loop.carry_deck(ENV, 11, 63, loop.top_ports(), 1e-15, deck)
    assert codes == [62, 63, 64, 65, 64, 63, 62]
    text = deck.read_text()
    for bit in range(7):
        line = re.search(rf"^Vbit{bit} db{bit} 0 pwl\((.*)\)$", text, re.M).group(1)
        levels = [int(level) for level in re.findall(r"\{(\d)\*vdd\}", line)]
        # the first level, then each step's from and to levels
        assert levels[0] == (62 >> bit) & 1
        assert levels[2::2] == [(code >> bit) & 1 for code in codes[1:]]
    assert "chgtol=1e-16" in text and " uic" not in text


def test_held_modulator_known():
    edges = 0.112e-9 + 4e-9 * np.arange(1, 10)
    enable = 38e-9
    # a fraction of 215/4096 sums to 1505 over seven held edges, then 1720
    held, residue, first = loop.held_modulator(63 * 4096 + 215, edges, enable)
    assert held == pytest.approx(63.0)
    assert residue == pytest.approx(1720 / 4096) and first == 0
    # 1070/4096 carries at the fourth sum, inside the held periods, and at the first edge run
    held, residue, first = loop.held_modulator(38 * 4096 + 1070, edges, enable)
    assert held == pytest.approx(38.25)
    assert residue == pytest.approx(368 / 4096) and first == 1
    with pytest.raises(loop.BenchError):
        loop.held_modulator(63 * 4096, edges[:2], enable)


def test_closed_loop_corners():
    assert loop.runs_at("tt", {})
    assert not loop.runs_at("ff_hot", {})
    assert not loop.runs_at("ss_hot", {"LOOP_ALL_CORNERS": "0"})
    assert loop.runs_at("ff_hot", {"LOOP_ALL_CORNERS": "1"})


def fake_ngspice(monkeypatch, text):
    def run(command, folder, handle):
        handle.write(text)
        return 0
    monkeypatch.setattr(loop.runs, "run", run)


def test_unloaded_logic_stops_the_run(tmp_path, monkeypatch):
    deck = tmp_path / "loop_start.cir"
    deck.write_text("title\n.end\n")
    fake_ngspice(monkeypatch, "Circuit: closed loop\nNo. of Data Rows : 10\nngspice-45 done\n")
    assert loop.run_spice(deck) == tmp_path / "loop_start.dat"
    fake_ngspice(monkeypatch, "build/loop/pair_logic.vvp: Unable to open input file.\nNo. of Data Rows : 10\n")
    with pytest.raises(loop.BenchError, match="Unable to open"):
        loop.run_spice(deck)
    fake_ngspice(monkeypatch, "Warning: mismatched XSPICE/co-simulator input counts: 7/0.\n")
    with pytest.raises(loop.BenchError, match="mismatched"):
        loop.run_spice(deck)
