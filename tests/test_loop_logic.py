import importlib.util
import random
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import edge_loop

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [str(ROOT / "benches" / "loop_logic.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

# the tracking bench's counts give gain 7 at the target of 64, so its passing case takes a slope of 64
TRACKING_COUNTS = (".HIGH_COUNT (415)", ".HIGH_COUNT (444)")
SCHEDULE = (0x00, 0x02, 0x34, 0x36, 0x38, 0x3A, 0x1C, 0x1C)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run_source(tmp_path, text, top):
    bench = tmp_path / f"{top}.sv"
    bench.write_text(text)
    image = tmp_path / f"{top}.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image), str(bench), *SOURCES],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=120)


def tracking_bench():
    bench = (ROOT / "tests" / "loop_logic_tb.sv").read_text()
    assert TRACKING_COUNTS[0] in bench
    return bench.replace(*TRACKING_COUNTS)


def test_wrapper_presets_the_tracking_state(tmp_path):
    run = run_source(tmp_path, tracking_bench(), "loop_logic_tb")
    assert run.returncode == 0, run.stdout + run.stderr
    tally = re.search(r"^loop_logic_failures = (\d+)$", run.stdout, re.M)
    assert tally, run.stdout
    assert tally.group(1) == "0", run.stdout


def test_wrapper_checks_gear_and_gain(tmp_path):
    bench = tracking_bench()
    for old, new in ((".KI         (12)", ".KI         (10)"), (".HIGH_COUNT (444)", ".HIGH_COUNT (405)")):
        assert old in bench
        run = run_source(tmp_path, bench.replace(old, new), "loop_logic_tb")
        assert run.returncode != 0, run.stdout
        assert "loop_logic_failures = 0" not in run.stdout


HOLD_BENCH = """`timescale 1ps / 1ps

module hold_tb;

    localparam int PRESET = 251155;
    localparam int PERIOD = 4000;
    localparam logic [EDGES - 1:0] LEADS = LEAD_BITS;

    logic       ref_clk = 1'b0;
    logic       div_clk = 1'b0;
    logic       pfd_dn = 1'b0;
    logic       bb_q = 1'b0;
    logic       rst_n = 1'b0;
    logic       run = 1'b0;
    logic [6:0] dac;
    logic       fast, slow;
    logic [2:0] trim;
    logic [4:0] div_n;
    logic [2:0] pump_gain;
    logic       pump_en, guard, gate_en;

    loop_logic #(
        .PRESET     (PRESET),
        .BAND       (11),
        .KI         (KI_VALUE),
        .GAIN       (GAIN_VALUE),
        .LOW_COUNT  (385),
        .HIGH_COUNT (435),
        .HOLD       (1'b1)
    ) wrapper (
        .ref_clk (ref_clk), .div_clk (div_clk), .pfd_dn (pfd_dn), .bb_q (bb_q), .gate_closed (1'b1),
        .rst_n (rst_n), .run (run), .dac (dac), .fast (fast), .slow (slow), .trim (trim), .div_n (div_n),
        .pump_gain (pump_gain), .pump_en (pump_en), .guard (guard), .gate_en (gate_en)
    );

    always #(PERIOD / 2) ref_clk = !ref_clk;
    always @(ref_clk) div_clk <= #300 ref_clk;

    initial begin
        #20;
        rst_n = 1'b1;
        #1;
        $display("release dac %0d gain %0d pump_en %0d guard %0d gate_en %0d", dac, pump_gain, pump_en, guard,
                 gate_en);
        repeat (5) @(posedge ref_clk);
        #1;
        $display("held code %0d gear %0d dac %0d", wrapper.dut.code, wrapper.dut.gear, dac);
        #(PERIOD / 2);
        run = 1'b1;
        // the decision of edge k on pfd_dn before it, and on bb_q one edge later
        for (int k = 0; k < EDGES; k++) begin
            pfd_dn = LEADS[k];
            bb_q = (k == 0) ? 1'b0 : LEADS[k - 1];
            @(posedge ref_clk);
            #2;
            $display("edge %0d code %0d dac %0d gear %0d", k, wrapper.dut.code, dac, wrapper.dut.gear);
        end
        $finish;
    end

endmodule
"""


def hold_bench(leads, ki=12, gain_code=6):
    bits = "".join(str(bit) for bit in reversed(leads))
    return (HOLD_BENCH.replace("EDGES", str(len(leads))).replace("LEAD_BITS", f"{len(leads)}'b{bits}")
            .replace("KI_VALUE", str(ki)).replace("GAIN_VALUE", str(gain_code)))


def lead_sequence(count, seed):
    # runs of one decision long enough to advance the gears, then dither
    draw = random.Random(seed)
    leads, level = [], 0
    while len(leads) < count:
        leads += [level] * draw.choice((1, 1, 2, 3, 6))
        level ^= 1
    return leads[:count]


def test_hold_then_run_through_the_gears(tmp_path):
    leads = [0, 0, 0, 0, 1, 1, 1, 1, 1, 1]
    run = run_source(tmp_path, hold_bench(leads), "hold_tb")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "release dac 61 gain 6 pump_en 1 guard 0 gate_en 0" in run.stdout
    # the preset's fraction is held and dithered until run
    assert "held code 251155 gear 0" in run.stdout
    rows = {int(k): (int(code), int(gear)) for k, code, gear in
            re.findall(r"^edge (\d+) code (\d+) dac \d+ gear (\d+)$", run.stdout, re.M)}
    # gear 0 raises one code an edge on a lagging feedback, from the held decision at the step's edge
    assert rows[3] == (251155 + 4 * 4096, 0)
    # the decision's change at edge 4 is its first sign change, counted at edge 5
    assert rows[4][1] == 0 and rows[5][1] == 1
    assert "loop_logic gear 1 ki 2 from edge 5" in run.stdout


def test_hold_checks_gain_and_tracking_gear(tmp_path):
    for case in ({"gain_code": 5}, {"ki": 10}):
        run = run_source(tmp_path, hold_bench([0, 1], **case), "hold_tb")
        assert run.returncode != 0, run.stdout
        assert "edge 0" not in run.stdout


@pytest.mark.parametrize("seed", [3, 11])
def test_model_gears_follow_the_logic(tmp_path, seed):
    leads = lead_sequence(400, seed)
    run = run_source(tmp_path, hold_bench(leads), "hold_tb")
    assert run.returncode == 0, run.stdout + run.stderr
    rows = [tuple(int(value) for value in row) for row in
            re.findall(r"^edge (\d+) code (\d+) dac (\d+) gear (\d+)$", run.stdout, re.M)]
    assert len(rows) == len(leads)
    params = edge_loop.LoopParams(schedule=SCHEDULE, last_gear=6, lock_changes=16)
    gears = edge_loop.LogicGears(params, 251155 / 4096)
    # the modulator ran on the held fraction for the five edges before run
    gears.residue = 5 * (251155 % 4096) % 4096
    seen = []
    for k, lead in enumerate(leads):
        dac = gears.edge(lead, leads[k - 1] if k else 0)
        seen.append((k, int(round(gears.code() * 4096)), dac, gears.gear))
    assert max(row[3] for row in rows) >= 4
    assert seen == rows


def test_model_gears_garbled():
    for kwargs in ({"schedule": SCHEDULE[:7]}, {"schedule": SCHEDULE, "last_gear": 8},
                   {"schedule": SCHEDULE[:7] + (256,)}):
        with pytest.raises(ValueError):
            edge_loop.LoopParams(**kwargs)


def register_block(tmp_path, text):
    path = tmp_path / "register_block.sv"
    path.write_text(text)
    return path


REGISTERS = """
    localparam logic [63:0] SCHEDULE_RESET = {8'h1c, 8'h19, 8'h3a, 8'h38, 8'h36, 8'h34, 8'h02, 8'h00};
            gain_target  <= 8'd64;
            last_gear    <= 3'd5;
            lock_changes <= 8'd12;
"""


def test_logic_settings_known_and_garbled(tmp_path):
    settings = loop.logic_settings(register_block(tmp_path, REGISTERS))
    assert settings == {"schedule": (0x00, 0x02, 0x34, 0x36, 0x38, 0x3A, 0x19, 0x1C), "last_gear": 5,
                        "lock_changes": 12}
    assert loop.tracking_ki(settings) == 10
    assert loop.tracking_ki({**settings, "last_gear": 6}) == 9
    for garbled in (REGISTERS.replace("8'h19, ", ""), REGISTERS.replace("last_gear", "final_gear"),
                    REGISTERS.replace("lock_changes <=", "lock_count <=")):
        with pytest.raises(loop.BenchError):
            loop.logic_settings(register_block(tmp_path, garbled))
    with pytest.raises(loop.BenchError):
        loop.logic_settings(tmp_path / "absent.sv")


def tt_params(**changes):
    values = {"kvco": 1.864e9, "iu_rl": 6.0e-3, "lsb_hz": 4.41e6, "tau": 6.28e-9, "gain": 10 / 7,
              "schedule": SCHEDULE, "last_gear": 6, "lock_changes": 16}
    return edge_loop.LoopParams(**{**values, **changes})


def test_settling_length_from_the_worst_start():
    params = tt_params()
    cycles, worst = loop.settling_length(params, 100e-12)
    settles = [edge_loop.settle_time(edge_loop.run(params, step, 100e-12, loop.MODEL_CYCLES), loop.SETTLE_BAND)
               for step in loop.STEP_STARTS]
    assert worst == max(settles)
    settle_cycles = int(np.ceil(worst * loop.FREF - 1e-9))
    assert cycles == settle_cycles + int(np.ceil(loop.SETTLE_MARGIN * settle_cycles)) + loop.LOCK_CYCLES


def test_settling_length_refuses_a_loop_that_does_not_settle(monkeypatch):
    # a tracking gear of one code a cycle holds a limit cycle far outside the band
    with pytest.raises(loop.BenchError):
        loop.settling_length(tt_params(schedule=(0x00,) * 8, last_gear=0), 100e-12)
    monkeypatch.setattr(loop, "MAX_SETTLE_CYCLES", 50)
    with pytest.raises(loop.BenchError):
        loop.settling_length(tt_params(), 100e-12)


def test_logic_gears_read_from_the_log(tmp_path):
    log = tmp_path / "settling.log"
    log.write_text("Circuit: settling run\nloop_logic gear 1 ki 2 from edge 9\nnoise\n"
                   "loop_logic gear 2 ki 4 from edge 57\nloop_logic lock reached at edge 900\n")
    assert loop.logic_gears(log) == [(1, 2, 9), (2, 4, 57)]
    log.write_text("Circuit: settling run\n")
    assert loop.logic_gears(log) == []
    with pytest.raises(loop.BenchError):
        loop.logic_gears(tmp_path / "absent.log")


def test_gear_starts():
    assert loop.gear_starts([0, 0, 1, 1, 1, 2, 3]) == [(0, 0), (1, 2), (2, 5), (3, 6)]
    assert loop.gear_starts([]) == []


def test_hold_levels_known():
    levels = loop.hold_levels(61, 6)
    assert [levels[f"d{bit}"] for bit in reversed(range(7))] == [0, 1, 1, 1, 1, 0, 1]
    assert [levels[f"g{bit}"] for bit in reversed(range(3))] == [1, 1, 0]
    assert (levels["pump_en"], levels["guard"]) == (1, 0)
    assert set(levels) == {f"d{bit}" for bit in range(7)} | {"g0", "g1", "g2", "pump_en", "guard"}


def test_settling_cycles_read_code_charge_and_guard():
    time = np.arange(0.0, 3 * loop.PERIOD + 1e-12, 1e-12)
    edges = np.array([0.5, 1.5]) * loop.PERIOD
    values = {f"v(d{bit})": np.zeros_like(time) for bit in range(7)}
    # code 5 in the first cycle, 96 in the second
    change = 1.5 * loop.PERIOD + 50e-12
    values["v(d0)"] = np.where(time < change, 0.7, 0.0)
    values["v(d2)"] = np.where(time < change, 0.7, 0.0)
    values["v(d5)"] = np.where(time > change, 0.7, 0.0)
    values["v(d6)"] = np.where(time > change, 0.7, 0.0)
    values["v(guard)"] = np.where(time > change, 0.7, 0.0)
    # 1 uA for 100 ps in the first cycle, -2 uA for 100 ps in the second
    values["i(vpump_meter)"] = (np.where((time > 0.6 * loop.PERIOD) & (time < 0.6 * loop.PERIOD + 100e-12), 1e-6, 0)
                                - np.where((time > 1.6 * loop.PERIOD) & (time < 1.6 * loop.PERIOD + 100e-12), 2e-6, 0))
    codes, charges, guarded = loop.settling_cycles(values, time, edges, 0.7)
    assert codes.tolist() == [5, 96]
    assert charges == pytest.approx([1e-16, -2e-16], rel=0.02)
    assert guarded.tolist() == [False, True]
    del values["v(d3)"]
    with pytest.raises(KeyError):
        loop.settling_cycles(values, time, edges, 0.7)


def test_pump_fit_logs_the_ratio(capsys):
    params = tt_params()
    icp = params.n * params.gain * params.iu_rl / params.r_l
    errors = np.linspace(-35e-12, 35e-12, 8)
    # the loop's pump at half the model's current, with the guard high
    loop.pump_fit(errors, -0.5 * icp * errors, np.ones(8, dtype=bool), params)
    text = capsys.readouterr().err
    assert "guard high, |error| 0 to 40 ps (8 cycles)" in text
    assert "(0.500 of the model's)" in text
    assert "guard low" not in text
