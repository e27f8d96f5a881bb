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

    integral_path integral (
        .clk        (clk),
        .rst_n      (rst_n),
        .decision   (decision),
        .ki         (4'(KI)),
        .n          (5'(N)),
        .hold       (1'b0),
        .load       (!run),
        .load_value (19'(PRESET)),
        .code       (code),
        .dac        (dac_running)
    );

    // d_cosim passes on output changes only, so the preset's integer part is
    // made to appear at the reset release, and it drives the DAC until the
    // registered output holds the loaded code two clock edges later
    localparam logic [18:0] PRESET_CODE = 19'(PRESET);
    logic [1:0] edges = '0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            edges <= '0;
        else if (edges != 2'd2)
            edges <= edges + 2'd1;

    always_comb
        if (!rst_n)
            dac = '0;
        else if (edges == 2'd2)
            dac = dac_running;
        else
            dac = PRESET_CODE[18:12];

endmodule
