`timescale 1ps / 1ps

module integral_path (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        decision,
    input  logic [3:0]  ki,
    input  logic [4:0]  n,
    input  logic        hold,
    input  logic        load,
    input  logic [18:0] load_value,
    output logic [18:0] code,
    output logic [6:0]  dac
);

    localparam logic [22:0] TOTAL_MAX = '1;

    // four bits below the code's fraction carry the step's n/16 share
    logic        decision_q;
    logic [3:0]  shift;
    logic [22:0] step;
    logic [22:0] total;
    logic [23:0] raised;
    logic [23:0] lowered;
    logic [11:0] residue;
    logic [12:0] modulator_sum;
    logic [7:0]  dac_next;

    assign code = total[22:4];

    // decision retimed

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            decision_q <= 1'b0;
        else
            decision_q <= decision;

    // accumulator

    // step is 2^-ki * n/16 lsb, so the integral zero keeps its place as n
    // moves, and gears above 12 are clamped to the finest step
    assign shift = (ki > 4'd12) ? 4'd0 : 4'd12 - ki;
    assign step  = 23'(n) << shift;

    assign raised  = {1'b0, total} + {1'b0, step};
    assign lowered = {1'b0, total} - {1'b0, step};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            total <= '0;
        else if (load)
            total <= {load_value, 4'd0};
        else if (!hold) begin
            if (decision_q)
                total <= lowered[23] ? '0 : lowered[22:0];
            else
                total <= raised[23] ? TOTAL_MAX : raised[22:0];
        end

    // first-order sigma-delta on the fraction

    assign modulator_sum = {1'b0, residue} + {1'b0, code[11:0]};
    assign dac_next      = {1'b0, code[18:12]} + {7'd0, modulator_sum[12]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            residue <= '0;
            dac     <= '0;
        end else begin
            residue <= modulator_sum[11:0];
            dac     <= dac_next[7] ? 7'd127 : dac_next[6:0];
        end

endmodule
