`timescale 1ps / 1ps

module loop_wrapper #(
    parameter int PRESET = 'h40800,
    parameter int KI = 2,
    parameter int N = 16
) (
    input  logic       clk,
    input  logic       decision,
    output logic [6:0] dac
);

    logic        rst_n;
    logic [1:0]  power_on;
    logic [18:0] code;

    // power-on reset pulse, started high so that the flops see a falling edge
    initial begin
        rst_n = 1'b1;
        #5 rst_n = 1'b0;
        #10 rst_n = 1'b1;
    end

    // load the preset for the first two clocks
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            power_on <= '0;
        else if (power_on != 2'd2)
            power_on <= power_on + 2'd1;

    integral_path integral (
        .clk        (clk),
        .rst_n      (rst_n),
        .decision   (decision),
        .ki         (4'(KI)),
        .n          (5'(N)),
        .hold       (1'b0),
        .load       (power_on != 2'd2),
        .load_value (19'(PRESET)),
        .code       (code),
        .dac        (dac)
    );

endmodule
