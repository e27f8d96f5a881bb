`timescale 1ps / 1ps

module code_solver (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic signed [19:0] goal,
    input  logic [10:0]        low,
    input  logic signed [11:0] slope,
    output logic               busy,
    output logic [6:0]         code
);

    // code = 32 + round((goal - 64*low)/slope), goal in 1/64 table counts
    logic signed [20:0] offset;
    logic [19:0]        offset_size;
    logic [19:0]        remainder;
    logic [19:0]        divisor;
    logic [8:0]         quotient;
    logic [3:0]         bit_index;
    logic               below;
    logic [19:0]        trial;
    logic signed [9:0]  signed_quotient;
    logic signed [10:0] unclamped;

    assign offset      = 21'(goal) - $signed({4'b0, low, 6'b0});
    assign offset_size = offset[20] ? 20'(-offset) : offset[19:0];
    assign trial       = divisor << bit_index;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy      <= 1'b0;
            remainder <= '0;
            divisor   <= '0;
            quotient  <= '0;
            bit_index <= '0;
            below     <= 1'b0;
        end else if (start) begin
            busy      <= 1'b1;
            below     <= offset[20];
            divisor   <= (slope > 0) ? 20'(slope) : 20'd1;
            remainder <= offset_size + ((slope > 0) ? 20'(slope >>> 1) : 20'd0);
            quotient  <= '0;
            bit_index <= 4'd8;
        end else if (busy) begin
            // quotients of 256 and more saturate, far outside the codes
            if (remainder >= trial) begin
                remainder <= remainder - trial;
                quotient[bit_index] <= 1'b1;
            end
            if (bit_index == 4'd0)
                busy <= 1'b0;
            else
                bit_index <= bit_index - 4'd1;
        end

    assign signed_quotient = below ? -$signed({1'b0, quotient}) : $signed({1'b0, quotient});
    assign unclamped       = 11'sd32 + 11'(signed_quotient);

    assign code  = (unclamped < 0) ? 7'd0 : (unclamped > 11'sd127) ? 7'd127 : unclamped[6:0];

endmodule
