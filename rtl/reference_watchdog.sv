`timescale 1ps / 1ps

module reference_watchdog (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       tap_clk,
    input  logic       clear,
    input  logic [7:0] forecast,
    input  logic       forecast_toggle,
    output logic       lor,
    output logic       lor_ref
);

    localparam logic [7:0] SPAN_FULL     = 8'd255;
    localparam logic [5:0] LIMIT_FLOOR   = 6'd2;
    localparam logic [5:0] LIMIT_START   = 6'd45;
    localparam logic [7:0] WINDOW_SMALL  = 8'd14;

    logic        tap_rst_n;
    logic [4:0]  ref_count;
    logic [4:0]  ref_gray;
    logic [4:0]  gray_tap;
    logic [4:0]  gray_last;
    logic        clear_tap;
    logic        toggle_tap;
    logic        toggle_last;
    logic        edge_seen;
    logic        window_end;
    logic        forecast_seen;
    logic        overdue;
    logic [7:0]  span;
    logic [7:0]  window;
    logic        stale;
    logic        first;
    logic        primed;
    logic [11:0] scaled;
    logic [6:0]  slow_bound;
    logic [5:0]  fast_bound;
    logic [5:0]  limit;
    logic [5:0]  quiet;
    logic        armed;

    synchroniser tap_reset_sync (
        .clk   (tap_clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (tap_rst_n)
    );

    // reference edges in gray code; the top bit turns every sixteen edges
    // and marks the measuring window
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_count + 5'd1;
            ref_gray  <= (ref_count + 5'd1) ^ ((ref_count + 5'd1) >> 1);
        end

    synchroniser #(.WIDTH(5)) gray_sync (
        .clk   (tap_clk),
        .rst_n (tap_rst_n),
        .d     (ref_gray),
        .q     (gray_tap)
    );

    synchroniser clear_sync (
        .clk   (tap_clk),
        .rst_n (tap_rst_n),
        .d     (clear),
        .q     (clear_tap)
    );

    // forecast is held from its toggle until the next band load, so it is
    // taken without a synchroniser once the toggle has crossed
    synchroniser toggle_sync (
        .clk   (tap_clk),
        .rst_n (tap_rst_n),
        .d     (forecast_toggle),
        .q     (toggle_tap)
    );

    assign edge_seen     = gray_tap != gray_last;
    assign window_end    = first ? gray_tap[1] != gray_last[1] : gray_tap[4] != gray_last[4];
    assign forecast_seen = toggle_tap != toggle_last;
    assign overdue       = armed && !edge_seen && quiet >= limit;

    // tap cycles in sixteen reference periods. A forecast for a new band
    // replaces it, and the window that spans the load or an outage is dropped.
    // After reset a first window of four edges, from one turn of gray bit 1 to
    // the next, is scaled by four, so that the limit of the fastest tap is not
    // kept for the first sixteen periods.
    always_ff @(posedge tap_clk or negedge tap_rst_n)
        if (!tap_rst_n) begin
            gray_last   <= '0;
            toggle_last <= 1'b0;
            span        <= '0;
            window      <= SPAN_FULL;
            stale       <= 1'b0;
            first       <= 1'b1;
            primed      <= 1'b0;
        end else begin
            gray_last   <= gray_tap;
            toggle_last <= toggle_tap;
            if (forecast_seen) begin
                window <= forecast;
                span   <= '0;
                stale  <= 1'b1;
                first  <= 1'b0;
            end else if (window_end) begin
                if (first && primed)
                    window <= (span > 8'd62) ? SPAN_FULL : {span[5:0] + 6'd1, 2'b00};
                else if (!first && !stale)
                    window <= span + 8'd1;
                span   <= '0;
                stale  <= first && primed;
                first  <= first && !primed;
                primed <= 1'b1;
            end else begin
                if (span != SPAN_FULL - 8'd1)
                    span <= span + 8'd1;
                if (overdue)
                    stale <= 1'b1;
            end
        end

    // quiet limit in tap cycles: about 2.75 reference periods at the window's
    // rate, cut to (window - 10)/2 so that the flag stays within eight periods
    // when the window reads two cycles high, and never under two
    assign slow_bound = 7'((window - 8'd10) >> 1);
    assign fast_bound = 6'((scaled + 12'd63) >> 6);

    always_ff @(posedge tap_clk or negedge tap_rst_n)
        if (!tap_rst_n) begin
            scaled <= 12'(11 * 257);
            limit  <= LIMIT_START;
        end else begin
            scaled <= (12'(window) + 12'd2) * 12'd11;
            if (window < WINDOW_SMALL)
                limit <= LIMIT_FLOOR;
            else if (slow_bound < 7'(fast_bound))
                limit <= slow_bound[5:0];
            else
                limit <= fast_bound;
        end

    // the synchroniser hides the last two reference edges, so the flag rises
    // limit + 3 to limit + 4 tap cycles after the last edge. Counting starts
    // at the first edge seen after reset or a clear.
    always_ff @(posedge tap_clk or negedge tap_rst_n)
        if (!tap_rst_n) begin
            quiet <= '0;
            armed <= 1'b0;
            lor   <= 1'b0;
        end else if (clear_tap) begin
            quiet <= '0;
            armed <= 1'b0;
            lor   <= 1'b0;
        end else if (edge_seen) begin
            quiet <= '0;
            armed <= 1'b1;
        end else if (!armed)
            quiet <= '0;
        else if (overdue)
            lor <= 1'b1;
        else
            quiet <= quiet + 6'd1;

    synchroniser lor_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (lor),
        .q     (lor_ref)
    );

endmodule
