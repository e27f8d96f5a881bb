`timescale 1ps / 1ps

module reference_watchdog (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       tap_clk,
    input  logic       clear,
    input  logic [7:0] forecast,
    input  logic       forecast_load,
    input  logic       forecast_soon,
    output logic       lor,
    output logic       lor_ref
);

    localparam int         LIMIT_MAX    = 45;
    localparam logic [7:0] WINDOW_FULL  = 8'd255;
    localparam logic [7:0] WINDOW_SMALL = 8'd14;
    localparam logic [3:0] SEND_GAP     = 4'd8;

    // tap side
    logic                 tap_rst_n;
    logic [4:0]           gray_tap;
    logic [4:0]           gray_last;
    logic                 clear_tap;
    logic                 send_tap;
    logic                 send_last;
    logic                 edge_seen;
    logic                 edge_tap;
    logic [LIMIT_MAX-1:0] seen_history;
    logic [LIMIT_MAX-1:0] quiet_mask;
    logic [LIMIT_MAX-1:0] group_mask;
    logic [4:0]           seen_groups;
    logic                 armed;
    logic [3:0]           tap_count;
    logic [3:0]           tap_gray;

    // reference side
    logic [4:0]           ref_count;
    logic [4:0]           ref_gray;
    logic [3:0]           tap_gray_ref;
    logic [3:0]           tap_binary;
    logic [3:0]           tap_last;
    logic [3:0]           tap_step;
    logic [7:0]           taps;
    logic [3:0]           cycle;
    logic                 first;
    logic                 started;
    logic [9:0]           window_sum;
    logic [7:0]           window;
    logic [7:0]           measured;
    logic                 measured_ready;
    logic [11:0]          scaled;
    logic [6:0]           slow_bound;
    logic [5:0]           fast_bound;
    logic [5:0]           limit;
    logic [LIMIT_MAX-1:0] mask_ref;
    logic                 send;
    logic                 pending;
    logic [3:0]           since_send;

    synchroniser tap_reset_sync (
        .clk   (tap_clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (tap_rst_n)
    );

    // reference edges in gray code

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

    synchroniser send_sync (
        .clk   (tap_clk),
        .rst_n (tap_rst_n),
        .d     (send),
        .q     (send_tap)
    );

    assign edge_seen = gray_tap != gray_last;

    // the compare is registered before the history and the flag, since
    // the synchroniser's output through the compare into lor missed setup at
    // the tap's top rate; the flag is a tap cycle later for it
    always_ff @(posedge tap_clk or negedge tap_rst_n)
        if (!tap_rst_n)
            edge_tap <= 1'b0;
        else
            edge_tap <= edge_seen;

    // tap side: a shift register of seen edges against a mask of limit ones,
    // with no carry chain, since the tap runs up to 2.5 GHz. The mask is held
    // for eight reference cycles or more after its toggle, so it is taken
    // without a synchroniser once the toggle has crossed.
    always_ff @(posedge tap_clk or negedge tap_rst_n)
        if (!tap_rst_n) begin
            gray_last    <= '0;
            send_last    <= 1'b0;
            seen_history <= '0;
            quiet_mask   <= '1;
            tap_count    <= '0;
            tap_gray     <= '0;
        end else begin
            gray_last    <= gray_tap;
            send_last    <= send_tap;
            seen_history <= {seen_history[LIMIT_MAX-2:0], edge_tap};
            if (send_tap != send_last)
                quiet_mask <= mask_ref;
            tap_count    <= tap_count + 4'd1;
            tap_gray     <= (tap_count + 4'd1) ^ ((tap_count + 4'd1) >> 1);
        end

    // the synchroniser and the registered compare hide the last two reference
    // edges, so the flag rises limit + 4 to limit + 5 tap cycles after the
    // last edge. Counting starts at the first edge seen after reset or a
    // clear. The masked history is reduced in groups of nine a cycle ahead, so the
    // groups cover the edges two to limit cycles back and the last cycle's
    // edge is taken directly
    assign group_mask = quiet_mask >> 1;

    always_ff @(posedge tap_clk or negedge tap_rst_n)
        if (!tap_rst_n)
            seen_groups <= '0;
        else
            for (int group = 0; group < 5; group++)
                seen_groups[group] <= |(seen_history[9 * group +: 9] & group_mask[9 * group +: 9]);

    always_ff @(posedge tap_clk or negedge tap_rst_n)
        if (!tap_rst_n) begin
            armed <= 1'b0;
            lor   <= 1'b0;
        end else if (clear_tap) begin
            armed <= 1'b0;
            lor   <= 1'b0;
        end else if (edge_tap)
            armed <= 1'b1;
        else if (armed && !seen_history[0] && seen_groups == '0)
            lor <= 1'b1;

    // reference side: tap cycles in sixteen reference periods, from a gray
    // count of the tap. The first window, once the tap runs after reset, is
    // four periods long and scaled, a window over an outage is dropped, and a band load's forecast
    // replaces the window at once.
    synchroniser #(.WIDTH(4)) tap_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (tap_gray),
        .q     (tap_gray_ref)
    );

    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : decode
        assign tap_binary[bit_index] = ^tap_gray_ref[3:bit_index];
    end

    assign tap_step   = tap_binary - tap_last;
    assign window_sum = 10'(taps) + 10'(tap_step);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            tap_last       <= '0;
            taps           <= '0;
            cycle          <= '0;
            first          <= 1'b1;
            started        <= 1'b0;
            measured       <= '0;
            measured_ready <= 1'b0;
        end else begin
            tap_last       <= tap_binary;
            measured_ready <= 1'b0;
            if (!started)
                // the tap side leaves its reset later, and its first step is partial
                started <= tap_step != 4'd0;
            else if (forecast_load || lor_ref) begin
                taps  <= '0;
                cycle <= '0;
                first <= 1'b0;
            end else if (cycle == (first ? 4'd3 : 4'd15)) begin
                taps           <= '0;
                cycle          <= '0;
                first          <= 1'b0;
                measured_ready <= 1'b1;
                if (first)
                    measured <= (window_sum > 10'd64) ? WINDOW_FULL
                              : (window_sum == 10'd0) ? 8'd0 : 8'(4 * window_sum - 2);
                else
                    measured <= (window_sum > 10'd255) ? WINDOW_FULL : window_sum[7:0];
            end else begin
                taps  <= (window_sum > 10'd255) ? WINDOW_FULL : window_sum[7:0];
                cycle <= cycle + 4'd1;
            end
        end

    // quiet limit in tap cycles: about 2.75 reference periods at the window's
    // rate, cut to (window - 12)/2 so that the flag stays within eight periods
    // when the window reads two cycles high, and never under one. A limit of
    // one still asks for two quiet tap cycles, over two reference periods
    // below 14 taps a window.
    assign window     = forecast_load ? forecast : measured;
    assign scaled     = (12'(window) + 12'd2) * 12'd11;
    assign slow_bound = 7'((window - 8'd12) >> 1);
    assign fast_bound = 6'((scaled + 12'd63) >> 6);
    assign limit      = (window < WINDOW_SMALL) ? 6'd1
                      : (slow_bound < 7'(fast_bound)) ? slow_bound[5:0] : fast_bound;

    // a window waits while a forecast may follow, so two sends are at least
    // eight reference cycles apart
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            mask_ref   <= '1;
            send       <= 1'b0;
            pending    <= 1'b0;
            since_send <= SEND_GAP;
        end else begin
            if (forecast_load || (pending && !forecast_soon && since_send == SEND_GAP)) begin
                mask_ref   <= LIMIT_MAX'((64'd1 << limit) - 64'd1);
                send       <= !send;
                since_send <= '0;
            end else if (since_send != SEND_GAP)
                since_send <= since_send + 4'd1;

            if (measured_ready)
                pending <= 1'b1;
            else if (forecast_load || (!forecast_soon && since_send == SEND_GAP))
                pending <= 1'b0;
        end

    synchroniser lor_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (lor),
        .q     (lor_ref)
    );

endmodule
