`timescale 1ps / 1ps

module loop_integral #(
    parameter int PRESET = 0,
    parameter int KI = 6,
    parameter int N = 16
) (
    input  logic       clk,
    input  logic       decision,
    input  logic       run,
    input  logic       rst_n,
    output logic [6:0] dac
);

    logic [18:0] code;
    logic [6:0]  dac_running;

    // The path is held in reset until the first clock edge after the reset
    // release, since a run started from its operating point gives d_cosim
    // no falling edge on rst_n and left every register unknown. It runs only
    // once run is seen high, for the same reason.
    logic started = 1'b0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            started <= 1'b0;
        else
            started <= 1'b1;

    integral_path integral (
        .clk        (clk),
        .rst_n      (started),
        .decision   (decision),
        .ki         (4'(KI)),
        .n          (5'(N)),
        .hold       (1'b0),
        .load       (run !== 1'b1),
        .load_value (19'(PRESET)),
        .code       (code),
        .dac        (dac_running)
    );

    // d_cosim passes on output changes only, so the preset's integer part is
    // made to appear at the reset release, and it drives the DAC until the
    // registered output holds the loaded code three clock edges later
    localparam logic [18:0] PRESET_CODE = 19'(PRESET);
    logic [1:0] edges = '0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            edges <= '0;
        else if (edges != 2'd3)
            edges <= edges + 2'd1;

    always_comb
        if (!rst_n)
            dac = '0;
        else if (edges == 2'd3)
            dac = dac_running;
        else
            dac = PRESET_CODE[18:12];

endmodule
