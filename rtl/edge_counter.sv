`timescale 1ps / 1ps

module edge_counter (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        div_rst_n,
    input  logic        enable,
    output logic [10:0] count
);

    logic        enable_div;
    logic [10:0] binary;
    logic [10:0] binary_next;
    logic [10:0] gray;
    logic [10:0] gray_ref;
    logic [10:0] decoded;

    // divider side

    synchroniser enable_sync (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     (enable),
        .q     (enable_div)
    );

    assign binary_next = binary + 11'd1;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else if (enable_div) begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

    // reference side

    synchroniser #(.WIDTH(11)) gray_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (gray),
        .q     (gray_ref)
    );

    for (genvar bit_index = 0; bit_index < 11; bit_index++) begin : decode
        assign decoded[bit_index] = ^gray_ref[10:bit_index];
    end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            count <= '0;
        else
            count <= decoded;

endmodule
