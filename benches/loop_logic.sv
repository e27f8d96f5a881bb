`timescale 1ps / 1ps

module loop_logic #(
    parameter int PRESET = 0,
    parameter int BAND = 0,
    parameter int KI = 12,
    parameter int N = 16,
    parameter int GAIN = 4,
    parameter int LOW_COUNT = 0,
    parameter int HIGH_COUNT = 0
) (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       tap_clk,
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
        .tap_clk     (tap_clk),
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

    // tracking state at the reset release: locked in the last gear, gate
    // open, guard asserted and the lock band and code loaded. The watchdog
    // leaves its reset on the tap's own edges and arms on the first
    // reference edge that crosses to the tap.
    always @(posedge rst_n) begin
        dut.div_reset_sync.first      = 1'b1;
        dut.div_reset_sync.q          = 1'b1;
        dut.gate_closed_first         = 1'b0;
        dut.gate_closed_ref           = 1'b0;

        dut.band_counts.low[BAND]     = 11'(LOW_COUNT);
        dut.band_counts.high[BAND]    = 11'(HIGH_COUNT);

        dut.control.state             = dut.control.LOCKED;
        dut.control.timer             = 9'(OPEN_CYCLES);
        dut.control.band              = 4'(BAND);
        dut.control.solve_band        = 4'(BAND);
        dut.control.div_n             = 5'(N);
        dut.control.n_target          = 5'(N);
        dut.control.integral_code     = PRESET_CODE[18:12];
        dut.control.loaded_code       = PRESET_CODE[18:12];
        dut.control.integral_rst_n    = 1'b1;
        dut.control.table_done        = 1'b1;
        dut.control.gate_en           = 1'b1;
        dut.control.shut_cycles       = 3'd0;
        dut.control.pump_run          = 1'b1;
        dut.control.guard             = 1'b1;
        dut.control.locked            = 1'b1;

        dut.gears.gear                = dut.last_gear;
        dut.gears.fresh               = 2'd2;
        dut.gears.changes             = dut.lock_changes;
        dut.gears.lock_reached        = 1'b1;

        dut.integral.decision_q       = 1'b0;
        dut.integral.total            = {PRESET_CODE, 4'd0};
        dut.integral.residue          = '0;
        dut.integral.dac              = PRESET_CODE[18:12];

        dut.pump_gain                 = 3'(GAIN);
        logic_rst_n                   = 1'b1;

        #0;
        if (dut.ki != 4'(KI) || !dut.tracking)
            $fatal(1, "the last gear runs at KI %0d, not %0d, or not on the flop", dut.ki, KI);
        if (dut.present_gain != 3'(GAIN))
            $fatal(1, "the band's counts give pump gain %0d, not %0d", dut.present_gain, GAIN);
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
            pump_en   = logic_pump_en && run;
            guard     = logic_guard;
            gate_en   = logic_gate_en;
        end

endmodule
