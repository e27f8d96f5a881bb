`timescale 1ps / 1ps

module integral_path (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        decision,
    input  logic [3:0]  ki,
    input  logic        hold,
    input  logic        load,
    input  logic [18:0] load_value,
    output logic [18:0] code,
    output logic [6:0]  dac
);

    localparam logic [18:0] CODE_MAX = '1;

    logic        decision_q;
    logic [18:0] step;
    logic [19:0] raised;
    logic [19:0] lowered;
    logic [11:0] residue;
    logic [12:0] modulator_sum;
    logic [7:0]  dac_next;

    // decision retimed

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            decision_q <= 1'b0;
        else
            decision_q <= decision;

    // accumulator

    // gears above 12 are clamped to the finest step
    assign step = (ki > 4'd12) ? 19'd1 : (19'd1 << (4'd12 - ki));

    assign raised  = {1'b0, code} + {1'b0, step};
    assign lowered = {1'b0, code} - {1'b0, step};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            code <= '0;
        else if (load)
            code <= load_value;
        else if (!hold) begin
            if (decision_q)
                code <= lowered[19] ? '0 : lowered[18:0];
            else
                code <= raised[19] ? CODE_MAX : raised[18:0];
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
