`timescale 1ps / 1ps

module farin_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        tap_clk,
    input  logic        pfd_dn,
    input  logic        bb_q,
    input  logic        gate_closed,
    input  logic        dvfs_req,
    input  logic [4:0]  dvfs_n,
    output logic        dvfs_ack,
    output logic        dvfs_nack,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        locked,
    output logic        error,
    output logic        lor,
    output logic        reject,
    output logic        gate_en,
    output logic        fast,
    output logic        slow,
    output logic [2:0]  trim,
    output logic [4:0]  div_n,
    output logic [2:0]  pump_gain,
    output logic [6:0]  dac,
    output logic        pump_en,
    output logic        guard
);

    logic               div_rst_n;
    logic               gate_closed_first;
    logic               gate_closed_ref;
    logic               lor_ref;
    logic               lor_clear;
    logic [7:0]         forecast;
    logic               forecast_load;
    logic               forecast_soon;
    logic               count_enable;
    logic [10:0]        count;
    logic [3:0]         band;
    logic [4:0]         n_target;
    logic               table_done;
    logic               pump_run;
    logic               search_failed;
    logic [6:0]         confirm_count;
    logic [1:0]         corrections;
    logic [4:0]         state_code;

    logic               port_request;
    logic [4:0]         port_n;
    logic               port_reject;
    logic               register_request;
    logic [4:0]         register_n;

    logic               table_store;
    logic [3:0]         store_band;
    logic               store_high;
    logic [10:0]        store_count;
    logic               table_correct;
    logic signed [11:0] correction;
    logic [3:0]         search_band;
    logic [10:0]        search_low;
    logic signed [11:0] search_slope;
    logic [3:0]         read_band;
    logic [10:0]        read_low;
    logic [10:0]        read_high;
    logic signed [11:0] read_slope;
    logic [2:0]         present_gain;
    logic [7:0]         gain_target;

    logic               solver_start;
    logic signed [19:0] solver_goal;
    logic               solver_busy;
    logic [6:0]         solver_code;

    logic [63:0]        schedule;
    logic [2:0]         last_gear;
    logic [7:0]         lock_changes;
    logic [3:0]         slip_cycles;
    logic               gears_run;
    logic               gears_restart;
    logic               decision;
    logic [3:0]         ki;
    logic               tracking;
    logic [2:0]         gear;
    logic               lock_reached;
    logic               slipped;

    logic               integral_rst_n;
    logic               integral_hold;
    logic               integral_load;
    logic [6:0]         integral_code;
    // the fraction stays inside the integral path
    /* verilator lint_off UNUSEDSIGNAL */
    logic [18:0]        code;
    /* verilator lint_on UNUSEDSIGNAL */

    // divider clock reset, released on div_clk

    synchroniser div_reset_sync (
        .clk   (div_clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (div_rst_n)
    );

    // the gate report has no reset, so that band and code can take their
    // reset values under a closed gate while rst_n is still low
    always_ff @(posedge ref_clk) begin
        gate_closed_first <= gate_closed;
        gate_closed_ref   <= gate_closed_first;
    end

    edge_counter counter (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .enable    (count_enable),
        .count     (count)
    );

    reference_watchdog watchdog (
        .ref_clk         (ref_clk),
        .rst_n           (rst_n),
        .tap_clk         (tap_clk),
        .clear           (lor_clear),
        .forecast        (forecast),
        .forecast_load   (forecast_load),
        .forecast_soon   (forecast_soon),
        .lor             (lor),
        .lor_ref         (lor_ref)
    );

    band_table band_counts (
        .clk          (ref_clk),
        .rst_n        (rst_n),
        .store        (table_store),
        .store_band   (store_band),
        .store_high   (store_high),
        .store_count  (store_count),
        .correct      (table_correct),
        .correction   (correction),
        .search_band  (search_band),
        .search_low   (search_low),
        .search_slope (search_slope),
        .present_band (band),
        .read_band    (read_band),
        .read_low     (read_low),
        .read_high    (read_high),
        .read_slope   (read_slope),
        .gain_target  (gain_target),
        .present_gain (present_gain)
    );

    code_solver solver (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .start (solver_start),
        .goal  (solver_goal),
        .low   (search_low),
        .slope (search_slope),
        .busy  (solver_busy),
        .code  (solver_code)
    );

    gear_control gears (
        .clk          (ref_clk),
        .rst_n        (rst_n),
        .run          (gears_run),
        .restart      (gears_restart),
        .pfd_dn       (pfd_dn),
        .bb_q         (bb_q),
        .schedule     (schedule),
        .last_gear    (last_gear),
        .lock_changes (lock_changes),
        .slip_cycles  (slip_cycles),
        .decision     (decision),
        .ki           (ki),
        .tracking     (tracking),
        .gear         (gear),
        .lock_reached (lock_reached),
        .slipped      (slipped)
    );

    // the port wins over a register write of N in the same cycle
    sequencer control (
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .gate_closed    (gate_closed_ref),
        .lor            (lor_ref),
        .request        (port_request || register_request),
        .request_n      (port_request ? port_n : register_n),
        .count          (count),
        .code           (code[18:12]),
        .lock_reached   (lock_reached),
        .slipped        (slipped),
        .tracking       (tracking),
        .search_low     (search_low),
        .search_slope   (search_slope),
        .solver_busy    (solver_busy),
        .solver_code    (solver_code),
        .search_band    (search_band),
        .solver_start   (solver_start),
        .solver_goal    (solver_goal),
        .table_store    (table_store),
        .store_band     (store_band),
        .store_high     (store_high),
        .store_count    (store_count),
        .table_correct  (table_correct),
        .correction     (correction),
        .count_enable   (count_enable),
        .band           (band),
        .div_n          (div_n),
        .n_target       (n_target),
        .integral_rst_n (integral_rst_n),
        .integral_hold  (integral_hold),
        .integral_load  (integral_load),
        .integral_code  (integral_code),
        .gears_run      (gears_run),
        .gears_restart  (gears_restart),
        .gate_en        (gate_en),
        .pump_run       (pump_run),
        .guard          (guard),
        .locked         (locked),
        .error          (error),
        .table_done     (table_done),
        .lor_clear      (lor_clear),
        .forecast       (forecast),
        .forecast_load  (forecast_load),
        .forecast_soon  (forecast_soon),
        .search_failed  (search_failed),
        .confirm_count  (confirm_count),
        .corrections    (corrections),
        .state_code     (state_code)
    );

    // the lor flag freezes the code and tri-states the pump without ref_clk.
    // It changes only while the reference is missing or on the sequencer's
    // clear, so it is not synchronised here.
    integral_path integral (
        .clk        (ref_clk),
        .rst_n      (integral_rst_n),
        .decision   (decision),
        .ki         (ki),
        .n          (div_n),
        .hold       (integral_hold || lor),
        .load       (integral_load),
        .load_value ({integral_code, 12'd0}),
        .code       (code),
        .dac        (dac)
    );

    assign pump_en = pump_run && !lor;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            pump_gain <= 3'd4;
        else
            pump_gain <= present_gain;

    assign fast = band[3];
    assign slow = !band[3];
    assign trim = band[2:0];

    dvfs_handler dvfs (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .dvfs_req      (dvfs_req),
        .dvfs_n        (dvfs_n),
        .locked        (locked),
        .gate_en       (gate_en),
        .div_n         (div_n),
        .search_failed (search_failed),
        .request       (port_request),
        .request_n     (port_n),
        .reject        (port_reject),
        .dvfs_ack      (dvfs_ack),
        .dvfs_nack     (dvfs_nack)
    );

    register_block registers (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .request       (register_request),
        .request_n     (register_n),
        .port_reject   (port_reject),
        .reject        (reject),
        .lor           (lor_ref),
        .gain_target   (gain_target),
        .schedule      (schedule),
        .last_gear     (last_gear),
        .lock_changes  (lock_changes),
        .slip_cycles   (slip_cycles),
        .read_band     (read_band),
        .read_low      (read_low),
        .read_high     (read_high),
        .read_slope    (read_slope),
        .div_n         (div_n),
        .n_target      (n_target),
        .locked        (locked),
        .error         (error),
        .gate_en       (gate_en),
        .guard         (guard),
        .pump_en       (pump_en),
        .table_done    (table_done),
        .dvfs_nack     (dvfs_nack),
        .gear          (gear),
        .band          (band),
        .dac           (dac),
        .pump_gain     (pump_gain),
        .confirm_count (confirm_count),
        .corrections   (corrections),
        .state_code    (state_code),
        .correction    (correction)
    );

endmodule
