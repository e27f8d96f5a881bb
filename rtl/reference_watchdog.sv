`timescale 1ps / 1ps

module reference_watchdog (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic div_clk,
    input  logic div_rst_n,
    input  logic clear,
    output logic lor,
    output logic lor_ref
);

    localparam logic [2:0] QUIET_LIMIT = 3'd3;

    logic [3:0] ref_count;
    logic [3:0] ref_gray;
    logic [3:0] gray_div;
    logic [3:0] gray_last;
    logic       clear_div;
    logic       edge_seen;
    logic [2:0] quiet;
    logic       armed;

    // reference edges in gray code, since a single toggle aliases when
    // div_clk runs at an even fraction of fref, as it can at N = 16
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_count + 4'd1;
            ref_gray  <= (ref_count + 4'd1) ^ ((ref_count + 4'd1) >> 1);
        end

    synchroniser #(.WIDTH(4)) gray_sync (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     (ref_gray),
        .q     (gray_div)
    );

    synchroniser clear_sync (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     (clear),
        .q     (clear_div)
    );

    assign edge_seen = gray_div != gray_last;

    // the synchroniser hides the last two reference edges, so the flag rises
    // on the fourth quiet count, six div_clk cycles after the first missing
    // edge at fref. Counting starts at the first edge seen after reset or a
    // clear. A div_clk above about three times fref would raise it falsely.
    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            gray_last <= '0;
            quiet     <= '0;
            armed     <= 1'b0;
            lor       <= 1'b0;
        end else begin
            gray_last <= gray_div;
            if (clear_div) begin
                quiet <= '0;
                armed <= 1'b0;
                lor   <= 1'b0;
            end else if (edge_seen) begin
                quiet <= '0;
                armed <= 1'b1;
            end else if (!armed)
                quiet <= '0;
            else if (quiet == QUIET_LIMIT)
                lor <= 1'b1;
            else
                quiet <= quiet + 3'd1;
        end

    synchroniser lor_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (lor),
        .q     (lor_ref)
    );

endmodule
