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

    localparam logic [5:0] LIMIT_MAX    = 6'd45;
    localparam logic [7:0] WINDOW_FULL  = 8'd255;
    localparam logic [7:0] WINDOW_SMALL = 8'd14;
    localparam logic [3:0] LOAD_GAP     = 4'd8;

    // tap side
    logic        tap_rst_n;
    logic        toggle_tap;
    logic        toggle_last;
    logic        clear_tap;
    logic        edge_tap;
    logic [5:0]  quiet;
    logic        quiet_long;
    logic        quiet_near;
    logic        reached;
    logic        armed;
    logic [3:0]  tap_gray;
    logic [3:0]  tap_gray_binary;
    logic [3:0]  tap_next;

    // reference side
    logic        toggle;
    logic [3:0]  tap_gray_ref;
    logic [3:0]  tap_binary;
    logic [3:0]  tap_last;
    logic [3:0]  tap_step;
    logic [7:0]  taps;
    logic [3:0]  cycle;
    logic        first;
    logic        started;
    logic [9:0]  window_sum;
    logic [7:0]  window;
    logic [7:0]  measured;
    logic        measured_ready;
    logic [11:0] scaled;
    logic [6:0]  slow_bound;
    logic [5:0]  fast_bound;
    logic [5:0]  limit;
    logic [5:0]  limit_ref;
    logic        pending;
    logic [3:0]  since_load;

    synchroniser tap_reset_sync (
        .clk   (tap_clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (tap_rst_n)
    );

    // reference edges as a toggle

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            toggle <= 1'b0;
        else
            toggle <= !toggle;

    synchroniser toggle_sync (
        .clk   (tap_clk),
        .rst_n (tap_rst_n),
        .d     (toggle),
        .q     (toggle_tap)
    );

    synchroniser clear_sync (
        .clk   (tap_clk),
        .rst_n (tap_rst_n),
        .d     (clear),
        .q     (clear_tap)
    );

    // tap side: a saturating count of tap cycles since the last edge, against
    // a limit held on ref_clk. Only this handful of flops runs on the tap,
    // which reaches 2.5 GHz.
    always_ff @(posedge tap_clk or negedge tap_rst_n)
        if (!tap_rst_n) begin
            toggle_last <= 1'b0;
            edge_tap    <= 1'b0;
            quiet       <= '0;
        end else begin
            toggle_last <= toggle_tap;
            edge_tap    <= toggle_tap != toggle_last;
            if (edge_tap)
                quiet <= '0;
            else if (quiet != '1)
                quiet <= quiet + 6'd1;
        end

    // limit_ref is read without a synchroniser. It changes at most once in
    // eight reference cycles and settles within a tap period, so one tap
    // cycle may read a mix of old and new bits. The flag therefore also needs
    // the cycle before to have read the count one short of the limit with no
    // edge, so one of the two reads is settled and either one alone implies
    // the count reached its limit. The synchroniser and the registered edge
    // hide the last edge, so the flag rises limit + 4 to limit + 5 tap cycles
    // after it. Counting starts at the first edge seen after reset or a clear.
    assign quiet_long = quiet >= limit_ref;
    assign quiet_near = !edge_tap && 7'(quiet) + 7'd1 >= 7'(limit_ref);

    always_ff @(posedge tap_clk or negedge tap_rst_n)
        if (!tap_rst_n) begin
            reached <= 1'b0;
            armed   <= 1'b0;
            lor     <= 1'b0;
        end else begin
            reached <= quiet_near;
            if (clear_tap) begin
                armed <= 1'b0;
                lor   <= 1'b0;
            end else if (edge_tap)
                armed <= 1'b1;
            else if (armed && reached && quiet_long)
                lor <= 1'b1;
        end

    // tap count for the reference side, in gray code on four flops
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : tap_decode
        assign tap_gray_binary[bit_index] = ^tap_gray[3:bit_index];
    end

    assign tap_next = tap_gray_binary + 4'd1;

    always_ff @(posedge tap_clk or negedge tap_rst_n)
        if (!tap_rst_n)
            tap_gray <= '0;
        else
            tap_gray <= tap_next ^ (tap_next >> 1);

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

    // a window waits while a forecast may follow, so two loads are at least
    // eight reference cycles apart
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            limit_ref  <= LIMIT_MAX;
            pending    <= 1'b0;
            since_load <= LOAD_GAP;
        end else begin
            if (forecast_load || (pending && !forecast_soon && since_load == LOAD_GAP)) begin
                limit_ref  <= limit;
                since_load <= '0;
            end else if (since_load != LOAD_GAP)
                since_load <= since_load + 4'd1;

            if (measured_ready)
                pending <= 1'b1;
            else if (forecast_load || (!forecast_soon && since_load == LOAD_GAP))
                pending <= 1'b0;
        end

    synchroniser lor_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (lor),
        .q     (lor_ref)
    );

endmodule
