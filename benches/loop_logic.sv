`timescale 1ps / 1ps

module loop_logic #(
    parameter int PRESET = 0,
    parameter int BAND = 0,
    parameter int KI = 12,
    parameter int N = 16,
    parameter int GAIN = 4,
    parameter int LOW_COUNT = 0,
    parameter int HIGH_COUNT = 0,
    parameter bit HOLD = 1'b0
) (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       pfd_dn,
    input  logic       bb_q,
    input  logic       gate_closed,
    input  logic       rst_n,
    input  logic       run,
    output logic [6:0] dac,
    output logic       fast,
    output logic       slow,
    output logic [2:0] trim,
    output logic [4:0] div_n,
    output logic [2:0] pump_gain,
    output logic       pump_en,
    output logic       guard,
    output logic       gate_en
);

    localparam logic [18:0] PRESET_CODE = 19'(PRESET);
    localparam int OPEN_CYCLES = 64;

    logic       logic_rst_n;
    logic [6:0] logic_dac;
    logic       logic_fast;
    logic       logic_slow;
    logic [2:0] logic_trim;
    logic [4:0] logic_div_n;
    logic [2:0] logic_pump_gain;
    logic       logic_pump_en;
    logic       logic_guard;
    logic       logic_gate_en;

    farin_logic dut (
        .ref_clk     (ref_clk),
        .rst_n       (logic_rst_n),
        .div_clk     (div_clk),
        .pfd_dn      (pfd_dn),
        .bb_q        (bb_q),
        .gate_closed (gate_closed),
        .dvfs_req    (1'b0),
        .dvfs_n      (5'd16),
        .dvfs_ack    (),
        .dvfs_nack   (),
        .reg_addr    (4'd0),
        .reg_wdata   (16'd0),
        .reg_we      (1'b0),
        .reg_rdata   (),
        .locked      (),
        .error       (),
        .lor         (),
        .reject      (),
        .gate_en     (logic_gate_en),
        .fast        (logic_fast),
        .slow        (logic_slow),
        .trim        (logic_trim),
        .div_n       (logic_div_n),
        .pump_gain   (logic_pump_gain),
        .dac         (logic_dac),
        .pump_en     (logic_pump_en),
        .guard       (logic_guard)
    );

    // reset from time zero, whatever level the simulator gives rst_n first
    initial logic_rst_n = 1'b0;

    // the state at the reset release: either locked in the last gear with
    // the gate open and the guard asserted, or with HOLD at the start of
    // acquisition with the pump on and the integral held at the preset
    // until run. Both have the lock band and code loaded and the watchdog
    // reset and not yet armed.
    always @(posedge rst_n) begin
        dut.div_reset_sync.first      = 1'b1;
        dut.div_reset_sync.q          = 1'b1;
        dut.gate_closed_first         = HOLD;
        dut.gate_closed_ref           = HOLD;

        dut.band_counts.low[BAND]     = 11'(LOW_COUNT);
        dut.band_counts.high[BAND]    = 11'(HIGH_COUNT);

        dut.control.state             = HOLD ? dut.control.ACQUIRE_START : dut.control.LOCKED;
        dut.control.timer             = HOLD ? 9'd0 : 9'(OPEN_CYCLES);
        dut.control.band              = 4'(BAND);
        dut.control.solve_band        = 4'(BAND);
        dut.control.div_n             = 5'(N);
        dut.control.n_target          = 5'(N);
        dut.control.integral_code     = PRESET_CODE[18:12];
        dut.control.loaded_code       = PRESET_CODE[18:12];
        dut.control.integral_rst_n    = 1'b1;
        dut.control.table_done        = 1'b1;
        dut.control.gate_en           = !HOLD;
        dut.control.shut_cycles       = HOLD ? 3'd4 : 3'd0;
        dut.control.pump_run          = 1'b1;
        dut.control.guard             = !HOLD;
        dut.control.locked            = !HOLD;

        dut.gears.gear                = HOLD ? 3'd0 : dut.last_gear;
        dut.gears.fresh               = HOLD ? 2'd0 : 2'd2;
        dut.gears.changes             = HOLD ? 8'd0 : dut.lock_changes;
        dut.gears.lock_reached        = !HOLD;

        dut.integral.decision_q       = 1'b0;
        dut.integral.total            = {PRESET_CODE, 4'd0};
        dut.integral.residue          = '0;
        dut.integral.dac              = PRESET_CODE[18:12];

        dut.pump_gain                 = 3'(GAIN);
        logic_rst_n                   = 1'b1;

        #0;
        if (!HOLD && (dut.ki != 4'(KI) || !dut.tracking))
            $fatal(1, "the last gear runs at KI %0d, not %0d, or not on the flop", dut.ki, KI);
        if (HOLD && dut.schedule[8 * dut.last_gear +: 4] != 4'(KI))
            $fatal(1, "the last gear runs at KI %0d, not %0d", dut.schedule[8 * dut.last_gear +: 4], KI);
        if (dut.present_gain != 3'(GAIN))
            $fatal(1, "the band's counts give pump gain %0d, not %0d", dut.present_gain, GAIN);
    end

    // the hold restarts the gears and loads the fractional preset every
    // cycle, while the modulator dithers it, until run releases the loop
    initial
        if (HOLD) begin
            force dut.control.state = dut.control.ACQUIRE_START;
            force dut.integral.load = 1'b1;
            force dut.integral.load_value = PRESET_CODE;
            force dut.integral.decision_q = 1'b0;
            wait (run === 1'b1);
            release dut.control.state;
            release dut.integral.load;
            release dut.integral.load_value;
            release dut.integral.decision_q;
        end

    // gear changes for the bench's log, by reference edge from run's first
    int edges = 0;
    logic [2:0] gear_seen = '0;
    logic lock_seen = 1'b0;

    always @(posedge ref_clk)
        if (HOLD && run === 1'b1) begin
            #1;
            if (dut.gear != gear_seen)
                $display("loop_logic gear %0d ki %0d from edge %0d", dut.gear, dut.ki, edges);
            if (dut.lock_reached && !lock_seen)
                $display("loop_logic lock reached at edge %0d", edges);
            gear_seen = dut.gear;
            lock_seen = dut.lock_reached;
            edges = edges + 1;
        end

    // d_cosim passes on output changes only, so the outputs are held low
    // until the reset release and the preset appears with it. The pump waits
    // for run, the loop enable, while the logic and its modulator run from
    // the release as the integral path did in its load.
    always_comb
        if (!rst_n) begin
            dac       = '0;
            fast      = 1'b0;
            slow      = 1'b0;
            trim      = '0;
            div_n     = '0;
            pump_gain = '0;
            pump_en   = 1'b0;
            guard     = 1'b0;
            gate_en   = 1'b0;
        end else begin
            dac       = logic_dac;
            fast      = logic_fast;
            slow      = logic_slow;
            trim      = logic_trim;
            div_n     = logic_div_n;
            pump_gain = logic_pump_gain;
            pump_en   = logic_pump_en && (HOLD || run);
            guard     = logic_guard;
            gate_en   = logic_gate_en;
        end

endmodule
