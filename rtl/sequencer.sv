`timescale 1ps / 1ps

module sequencer (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               gate_closed,
    input  logic               lor,
    input  logic               request,
    input  logic [4:0]         request_n,
    input  logic [10:0]        count,
    input  logic [6:0]         code,
    input  logic               lock_reached,
    input  logic               slipped,
    input  logic               tracking,
    input  logic [10:0]        search_low,
    input  logic signed [11:0] search_slope,
    input  logic               solver_busy,
    input  logic [6:0]         solver_code,
    output logic [3:0]         search_band,
    output logic               solver_start,
    output logic signed [19:0] solver_goal,
    output logic               table_store,
    output logic [3:0]         store_band,
    output logic               store_high,
    output logic [10:0]        store_count,
    output logic               table_correct,
    output logic signed [11:0] correction,
    output logic               count_enable,
    output logic [3:0]         band,
    output logic [4:0]         div_n,
    output logic [4:0]         n_target,
    output logic               integral_rst_n,
    output logic               integral_hold,
    output logic               integral_load,
    output logic [6:0]         integral_code,
    output logic               gears_run,
    output logic               gears_restart,
    output logic               gate_en,
    output logic               pump_run,
    output logic               guard,
    output logic               locked,
    output logic               error,
    output logic               table_done,
    output logic               lor_clear,
    output logic [7:0]         forecast,
    output logic               forecast_load,
    output logic               forecast_soon,
    output logic               search_failed,
    output logic [6:0]         confirm_count,
    output logic [1:0]         corrections,
    output logic [4:0]         state_code
);

    localparam logic [8:0] SETTLE_CYCLES  = 9'd16;
    localparam logic [8:0] TABLE_CYCLES   = 9'd400;
    localparam logic [8:0] CONFIRM_CYCLES = 9'd32;
    localparam logic [8:0] OPEN_CYCLES    = 9'd64;
    localparam logic [4:0] RAIL_CYCLES    = 5'd16;
    localparam logic [1:0] MAX_CORRECTIONS = 2'd3;
    localparam logic [4:0] TABLE_N        = 5'd16;
    localparam logic [13:0] ACQUIRE_LIMIT  = 14'h3fff;
    localparam logic [10:0] MONITOR_CYCLES = 11'd256;
    localparam logic [10:0] MONITOR_SLACK  = 11'd2;

    typedef enum logic [4:0] {
        WAIT_CLOSED,
        TABLE_SET,
        TABLE_SETTLE,
        TABLE_COUNT,
        SEARCH,
        SELECT,
        SELECTED,
        SOLVE,
        SOLVE_WAIT,
        APPLY,
        CONFIRM_SETTLE,
        CONFIRM_COUNT,
        CHECK,
        JUDGE,
        CORRECT,
        ACQUIRE_START,
        ACQUIRE,
        LOCKED,
        DRIFT,
        CLOSE,
        LOR,
        ERROR
    } state_t;

    typedef enum logic [1:0] {
        AFTER_CONFIRM,
        AFTER_ACQUIRE
    } solve_return_t;

    typedef enum logic [1:0] {
        BACK_TO_TABLE,
        BACK_TO_SEARCH,
        BACK_TO_ERROR
    } lor_return_t;

    state_t             state;
    solve_return_t      solve_return;
    lor_return_t        lor_return;
    logic [8:0]         timer;
    logic [10:0]        start_count;
    logic [3:0]         scan;
    logic [3:0]         best_band;
    logic [19:0]        best_distance;
    logic               best_valid;
    logic [3:0]         solve_band;
    logic signed [19:0] solve_goal;
    logic [6:0]         loaded_code;
    logic               neighbour_tried;
    logic [4:0]         rail_count;
    logic signed [22:0] mismatch;
    logic [10:0]        confirm_edges;
    logic               band_load;
    logic [3:0]         band_next;
    logic               running;
    logic [3:0]         table_band;
    logic               table_high;
    logic [10:0]        edges;
    logic [2:0]         shut_cycles;
    logic [13:0]        acquire_cycles;
    logic [7:0]         monitor_timer;
    logic               monitor_armed;
    logic [10:0]        monitor_start;
    logic [10:0]        monitor_edges;
    logic               monitor_lost;
    logic               gate_shut;
    logic [3:0]         correct_band;
    logic               correct_next;
    logic               search_again;
    logic               keep_band;
    logic               best_kept;
    logic               scan_kept;

    // frequencies in 1/64 table counts, a table count being 10 MHz of ring
    // frequency (400 cycles at N = 16)
    logic signed [19:0] goal_n;
    logic signed [19:0] scan_base;
    logic signed [19:0] scan_low_end;
    logic signed [19:0] scan_high_end;
    logic signed [19:0] scan_middle;
    logic [19:0]        scan_distance;
    logic               scan_reach;
    logic               scan_window;
    logic               scan_near;
    logic               scan_good;
    logic               best_good;
    logic signed [19:0] scan_code_step;
    logic signed [19:0] code_frequency;
    logic signed [22:0] measured;
    logic [22:0]        mismatch_size;
    logic [22:0]        mismatch_limit;
    logic signed [19:0] forecast_frequency;
    logic signed [25:0] forecast_scaled;
    logic [7:0]         forecast_solved;
    logic [17:0]        forecast_counted;
    logic [7:0]         forecast_table;
    logic               drift_up;
    logic               drift_down;
    logic               railed;
    logic               window_seen;
    logic               group_edge;
    logic               drift_hold;

    function automatic logic signed [11:0] table_shift(input logic signed [22:0] difference);
        logic signed [22:0] rounded;
        rounded = (difference + 23'sd32) >>> 6;
        if (rounded > 23'sd2047)
            return 12'sd2047;
        else if (rounded < -23'sd2047)
            return -12'sd2047;
        else
            return rounded[11:0];
    endfunction

    function automatic logic near_code(input logic signed [19:0] goal,
                                       input logic signed [19:0] mark,
                                       input logic signed [19:0] code_step);
        logic signed [20:0] gap;
        gap = 21'(goal) - 21'(mark);
        if (gap < 0)
            gap = -gap;
        return gap < 21'(code_step) * 21'sd3;
    endfunction

    assign goal_n = 20'sd1600 * $signed({15'd0, n_target});

    assign scan_base     = $signed({3'b0, search_low, 6'b0});
    assign scan_low_end  = scan_base - 20'(search_slope) * 20'sd32;
    assign scan_high_end = scan_base + 20'(search_slope) * 20'sd95;
    assign scan_middle   = scan_base + 20'(search_slope) * 20'sd32;
    assign scan_distance = (goal_n > scan_middle) ? 20'(goal_n - scan_middle) : 20'(scan_middle - goal_n);
    assign scan_reach    = (search_slope > 0) && (goal_n >= scan_low_end) && (goal_n <= scan_high_end);

    // preferred band: code for N from 24 to 104, clear of the drift steps,
    // and three codes or more from 32, 64 and 96, the dac's largest steps
    assign scan_code_step = 20'(search_slope);
    assign scan_window    = (goal_n >= scan_base - scan_code_step * 20'sd8)
                         && (goal_n <= scan_base + scan_code_step * 20'sd72);
    assign scan_near      = near_code(goal_n, scan_base, scan_code_step)
                         || near_code(goal_n, scan_middle, scan_code_step)
                         || near_code(goal_n, scan_base + scan_code_step * 20'sd64, scan_code_step);
    assign scan_good      = scan_reach && scan_window && !scan_near;

    // after a confirm correction the measured band is taken again while its
    // corrected line reaches N, since its own error is what the table was
    // moved by, and another band may carry an error of the other sign
    assign scan_kept      = keep_band && (scan == solve_band);

    // present band's frequency at the running code, for a drift step
    assign code_frequency = scan_base + 20'(search_slope) * 20'($signed({1'b0, code}) - 9'sd32);

    // confirm count c in 32 cycles at N is 50*c*N in the same units
    assign measured       = 23'sd50 * $signed({12'd0, confirm_edges}) * $signed({18'd0, div_n});
    assign mismatch_size  = mismatch[22] ? 23'(-mismatch) : 23'(mismatch);
    assign mismatch_limit = 23'd75 * 23'(div_n);

    assign drift_up   = code > 7'd111;
    assign drift_down = code < 7'd16;
    assign railed     = (code == 7'd0) || (code == 7'd127);
    assign group_edge = (drift_up && band[2:0] == 3'd7) || (drift_down && band[2:0] == 3'd0);

    // a lock outside 16 to 111 is held when no band lies beyond it: at band
    // 0 or 15, or at a group's edge until the code has been from 24 to 104
    // in this band, since the search that loaded the band chose it over the
    // other group and would choose it again. The narrower window keeps a
    // code that wanders across 16 or 111 from searching again.
    assign drift_hold = (drift_up && band == 4'd15) || (drift_down && band == 4'd0)
                     || (group_edge && !window_seen);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            window_seen <= 1'b0;
        else if (band_load)
            window_seen <= 1'b0;
        else if (state == LOCKED && code >= 7'd24 && code <= 7'd104)
            window_seen <= 1'b1;

    assign running = (state == ACQUIRE_START) || (state == ACQUIRE) || (state == LOCKED);

    always_comb
        case (state)
            SELECT:    search_band = scan;
            CORRECT:   search_band = correct_band;
            LOCKED:    search_band = band;
            TABLE_SET: search_band = table_high ? table_band : table_band - 4'd1;
            default:   search_band = solve_band;
        endcase

    // the watchdog's window for the band and code being loaded: 16 reference
    // periods of a tap at the ring over 4 hold 0.16 of a table count. For a
    // table step it is a count at code 32, which bounds the new ring from
    // below: the band's own for code 96, and the band below's for code 32,
    // since no count of the band exists yet. The solved band's window is
    // registered a cycle ahead of its load, since the product is long.
    assign forecast_frequency = scan_base + 20'(search_slope) * 20'($signed({1'b0, solver_code}) - 9'sd32);
    assign forecast_scaled    = 26'(forecast_frequency) * 26'sd41;
    assign forecast_counted   = 18'(search_low) * 18'd41;
    assign forecast_table     = (forecast_counted >= 18'd65536) ? 8'd255 : forecast_counted[15:8];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            forecast_solved <= '0;
        else
            forecast_solved <= (forecast_scaled < 0) ? 8'd0
                             : (forecast_scaled >= 26'sd4194304) ? 8'd255 : 8'(forecast_scaled >>> 14);

    assign forecast      = (state == TABLE_SET) ? forecast_table : forecast_solved;
    assign forecast_load = band_load && (forecast != 8'd0)
                        && !(state == TABLE_SET && !table_high && table_band == 4'd0);

    // a band load may follow within ten cycles, so the watchdog holds its own
    // window back and the load's forecast never meets it on the crossing
    assign forecast_soon = (state == TABLE_SET) || (state == SOLVE) || (state == SOLVE_WAIT) || (state == APPLY)
                        || (state == WAIT_CLOSED) || (state == LOR)
                        || (state == TABLE_COUNT && timer >= TABLE_CYCLES - 9'd12);

    assign solver_goal   = solve_goal;
    assign table_correct = state == CORRECT;
    assign count_enable = (state == TABLE_SET) || (state == TABLE_SETTLE) || (state == TABLE_COUNT)
                       || (state == APPLY) || (state == CONFIRM_SETTLE) || (state == CONFIRM_COUNT)
                       || (state == LOCKED);

    // lock is lost when the div_clk edges in 256 reference cycles are more
    // than two off (0.8 % in frequency, or three slipped cycles)
    assign monitor_edges = count - monitor_start;
    assign monitor_lost  = monitor_armed && (monitor_timer == 8'd255)
                        && ((monitor_edges > MONITOR_CYCLES + MONITOR_SLACK)
                            || (monitor_edges < MONITOR_CYCLES - MONITOR_SLACK));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            monitor_timer <= '0;
            monitor_armed <= 1'b0;
            monitor_start <= '0;
        end else if (state != LOCKED) begin
            monitor_timer <= '0;
            monitor_armed <= 1'b0;
        end else begin
            monitor_timer <= monitor_timer + 8'd1;
            if (monitor_timer == 8'd255) begin
                monitor_start <= count;
                monitor_armed <= 1'b1;
            end
        end
    assign edges        = count - start_count;
    assign state_code   = state;

    // the report of a closed gate is trusted only once gate_en has been low
    // for four cycles, so a report from before a short opening is not taken
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            shut_cycles <= 3'd4;
        else if (gate_en)
            shut_cycles <= '0;
        else if (shut_cycles != 3'd4)
            shut_cycles <= shut_cycles + 3'd1;

    assign gate_shut = gate_closed && (shut_cycles == 3'd4);

    // sequence

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state           <= WAIT_CLOSED;
            solve_return    <= AFTER_CONFIRM;
            lor_return      <= BACK_TO_TABLE;
            timer           <= '0;
            start_count     <= '0;
            scan            <= '0;
            best_band       <= '0;
            best_distance   <= '0;
            best_valid      <= 1'b0;
            best_good       <= 1'b0;
            solve_band      <= '0;
            solve_goal      <= '0;
            loaded_code     <= '0;
            neighbour_tried <= 1'b0;
            rail_count      <= '0;
            acquire_cycles  <= '0;
            mismatch        <= '0;
            confirm_edges   <= '0;
            table_band      <= '0;
            table_high      <= 1'b0;
            table_store     <= 1'b0;
            store_band      <= '0;
            store_high      <= 1'b0;
            store_count     <= '0;
            correct_band    <= '0;
            correct_next    <= 1'b0;
            search_again    <= 1'b0;
            keep_band       <= 1'b0;
            best_kept       <= 1'b0;
            correction      <= '0;
            table_done      <= 1'b0;
            div_n           <= TABLE_N;
            n_target        <= TABLE_N;
            solver_start    <= 1'b0;
            integral_load   <= 1'b0;
            integral_code   <= '0;
            gate_en         <= 1'b0;
            lor_clear       <= 1'b0;
            search_failed   <= 1'b0;
            confirm_count   <= '0;
            corrections     <= '0;
        end else begin
            table_store   <= 1'b0;
            solver_start  <= 1'b0;
            integral_load <= 1'b0;
            search_failed <= 1'b0;
            if (lor_clear && !lor)
                lor_clear <= 1'b0;


            case (state)
                WAIT_CLOSED:
                    if (gate_shut) begin
                        table_band <= '0;
                        table_high <= 1'b0;
                        state      <= TABLE_SET;
                    end

                // band table, every band at codes 32 and 96

                TABLE_SET:
                    if (gate_shut) begin
                        integral_code <= table_high ? 7'd96 : 7'd32;
                        integral_load <= 1'b1;
                        timer         <= '0;
                        state         <= TABLE_SETTLE;
                    end

                TABLE_SETTLE:
                    if (timer == SETTLE_CYCLES - 9'd1) begin
                        start_count <= count;
                        timer       <= '0;
                        state       <= TABLE_COUNT;
                    end else
                        timer <= timer + 9'd1;

                TABLE_COUNT:
                    if (timer == TABLE_CYCLES - 9'd1) begin
                        table_store <= 1'b1;
                        store_band  <= table_band;
                        store_high  <= table_high;
                        store_count <= edges;
                        state       <= TABLE_SET;
                        if (!table_high)
                            table_high <= 1'b1;
                        else if (table_band == 4'd15) begin
                            table_done <= 1'b1;
                            state      <= SEARCH;
                        end else begin
                            table_band <= table_band + 4'd1;
                            table_high <= 1'b0;
                        end
                    end else
                        timer <= timer + 9'd1;

                // band search for n_target

                SEARCH: begin
                    div_n           <= n_target;
                    corrections     <= '0;
                    neighbour_tried <= 1'b0;
                    scan            <= '0;
                    best_valid      <= 1'b0;
                    best_kept       <= 1'b0;
                    correct_band    <= '0;
                    correct_next    <= 1'b0;
                    keep_band       <= 1'b0;
                    if (correct_next)
                        state <= CORRECT;
                    else
                        state <= SELECT;
                end

                SELECT: begin
                    if (scan_reach && (!best_valid || scan_kept
                            || (!best_kept && ((scan_good && !best_good)
                                || (scan_good == best_good && scan_distance < best_distance))))) begin
                        best_band     <= scan;
                        best_kept     <= scan_kept;
                        best_distance <= scan_distance;
                        best_good     <= scan_good;
                        best_valid    <= 1'b1;
                    end
                    scan <= scan + 4'd1;
                    if (scan == 4'd15)
                        state <= SELECTED;
                end

                SELECTED:
                    if (!best_valid) begin
                        search_failed <= 1'b1;
                        state         <= ERROR;
                    end else begin
                        solve_band   <= best_band;
                        solve_goal   <= goal_n;
                        solve_return <= AFTER_CONFIRM;
                        state        <= SOLVE;
                    end

                SOLVE: begin
                    solver_start <= 1'b1;
                    state        <= SOLVE_WAIT;
                end

                SOLVE_WAIT:
                    if (!solver_busy && !solver_start)
                        state <= APPLY;

                APPLY:
                    if (gate_shut) begin
                        loaded_code   <= solver_code;
                        integral_code <= solver_code;
                        integral_load <= 1'b1;
                        timer         <= '0;
                        if (solve_return == AFTER_CONFIRM)
                            state <= CONFIRM_SETTLE;
                        else
                            state <= ACQUIRE_START;
                    end

                CONFIRM_SETTLE:
                    if (timer == SETTLE_CYCLES - 9'd1) begin
                        start_count <= count;
                        timer       <= '0;
                        state       <= CONFIRM_COUNT;
                    end else
                        timer <= timer + 9'd1;

                CONFIRM_COUNT:
                    if (timer == CONFIRM_CYCLES - 9'd1) begin
                        confirm_edges <= edges;
                        confirm_count <= (edges > 11'd127) ? 7'd127 : edges[6:0];
                        state         <= CHECK;
                    end else
                        timer <= timer + 9'd1;

                CHECK: begin
                    mismatch <= measured - 23'($signed(scan_base)
                                + 20'(search_slope) * 20'($signed({1'b0, loaded_code}) - 9'sd32));
                    state    <= JUDGE;
                end

                // a count off by more than its resolution moves the whole
                // table by the measured error before the band is chosen again
                JUDGE:
                    if (mismatch_size <= mismatch_limit)
                        state <= ACQUIRE_START;
                    else if (corrections == MAX_CORRECTIONS) begin
                        search_failed <= 1'b1;
                        state         <= ERROR;
                    end else begin
                        correction   <= table_shift(mismatch);
                        correct_band <= '0;
                        corrections  <= corrections + 2'd1;
                        keep_band    <= 1'b1;
                        state        <= CORRECT;
                    end

                CORRECT: begin
                    correct_band <= correct_band + 4'd1;
                    if (correct_band == 4'd15) begin
                        scan         <= '0;
                        best_valid   <= 1'b0;
                        best_kept    <= 1'b0;
                        search_again <= 1'b0;
                        if (search_again)
                            state <= SEARCH;
                        else
                            state <= SELECT;
                    end
                end

                // acquisition and lock

                ACQUIRE_START: begin
                    rail_count     <= '0;
                    acquire_cycles <= '0;
                    state         <= ACQUIRE;
                end

                ACQUIRE:
                    if (railed && rail_count == RAIL_CYCLES - 5'd1) begin
                        if (neighbour_tried || (code == 7'd127 && band == 4'd15)
                                || (code == 7'd0 && band == 4'd0)) begin
                            search_failed <= 1'b1;
                            state         <= ERROR;
                        end else begin
                            neighbour_tried <= 1'b1;
                            solve_band      <= (code == 7'd127) ? band + 4'd1 : band - 4'd1;
                            solve_goal      <= goal_n;
                            solve_return    <= AFTER_ACQUIRE;
                            state           <= SOLVE;
                        end
                    end else begin
                        rail_count     <= railed ? rail_count + 5'd1 : 5'd0;
                        acquire_cycles <= acquire_cycles + 14'd1;
                        if (lock_reached) begin
                            timer           <= '0;
                            rail_count      <= '0;
                            neighbour_tried <= 1'b0;
                            state           <= LOCKED;
                        end else if (acquire_cycles == ACQUIRE_LIMIT)
                            // a gear that cannot follow the ring never sees a
                            // sign change, so the band is searched again
                            state <= SEARCH;
                    end

                LOCKED: begin
                    // locked rises a cycle after the state, so the gate
                    // opens 64 cycles after locked
                    if (timer == OPEN_CYCLES)
                        gate_en <= 1'b1;
                    else
                        timer <= timer + 9'd1;

                    rail_count <= railed ? rail_count + 5'd1 : 5'd0;

                    // drift steps the trim inside its group with the gate closed,
                    // and a group edge searches again
                    if ((drift_up || drift_down) && !drift_hold) begin
                        gate_en <= 1'b0;
                        if (group_edge) begin
                            // the locked code measures the table's error at
                            // N*fref exactly, so the search corrects it first
                            correction   <= table_shift(23'(goal_n) - 23'(code_frequency));
                            correct_next <= 1'b1;
                            state        <= CLOSE;
                        end else begin
                            solve_band   <= drift_up ? band + 4'd1 : band - 4'd1;
                            solve_goal   <= code_frequency;
                            solve_return <= AFTER_ACQUIRE;
                            state        <= DRIFT;
                        end
                    end else if (railed && rail_count == RAIL_CYCLES - 5'd1) begin
                        // a held code at its rail is an error at band 0 or 15,
                        // and at a group's edge the table takes the railed
                        // code's error and the band is searched again
                        gate_en <= 1'b0;
                        if ((code == 7'd0 && band == 4'd0) || (code == 7'd127 && band == 4'd15)) begin
                            search_failed <= 1'b1;
                            state         <= ERROR;
                        end else begin
                            correction   <= table_shift(23'(goal_n) - 23'(code_frequency));
                            correct_next <= 1'b1;
                            state        <= CLOSE;
                        end
                    end else if (monitor_lost) begin
                        // a frequency off by this much is searched again, so
                        // the confirm count can correct the table
                        gate_en <= 1'b0;
                        state   <= CLOSE;
                    end else if (slipped) begin
                        gate_en <= 1'b0;
                        state   <= ACQUIRE_START;
                    end
                end

                DRIFT:
                    if (gate_shut)
                        state <= SOLVE;

                CLOSE: begin
                    gate_en <= 1'b0;
                    if (gate_shut)
                        state <= SEARCH;
                end

                // the flag is cleared only with the gate closed and the relock begun
                LOR: begin
                    gate_en <= 1'b0;
                    if (gate_shut) begin
                        lor_clear <= 1'b1;
                        case (lor_return)
                            BACK_TO_TABLE: begin
                                div_n      <= TABLE_N;
                                table_band <= '0;
                                table_high <= 1'b0;
                                state      <= TABLE_SET;
                            end
                            BACK_TO_ERROR: state <= ERROR;
                            default:       state <= SEARCH;
                        endcase
                    end
                end

                ERROR:
                    gate_en <= 1'b0;

                default:
                    state <= WAIT_CLOSED;
            endcase

            // a new N closes the gate and searches, except while the table is
            // built, which then searches for the last N asked
            // a correction runs to its end so that the table stays whole
            if (request) begin
                n_target <= request_n;
                if (state == LOR && lor_return == BACK_TO_ERROR)
                    lor_return <= BACK_TO_SEARCH;
                else if (state == CORRECT)
                    search_again <= 1'b1;
                else if (state != LOR && table_done && (request_n != n_target || state == ERROR)) begin
                    gate_en <= 1'b0;
                    state   <= CLOSE;
                end
            end

            // loss of reference overrides the rest
            if (lor && !lor_clear && state != WAIT_CLOSED && state != LOR && state != CORRECT) begin
                gate_en <= 1'b0;
                state   <= LOR;
                if (!table_done)
                    lor_return <= BACK_TO_TABLE;
                else if (state == ERROR)
                    lor_return <= BACK_TO_ERROR;
                else
                    lor_return <= BACK_TO_SEARCH;
            end
        end

    // status outputs, one cycle behind the state
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pump_run <= 1'b0;
            guard    <= 1'b0;
            locked   <= 1'b0;
            error    <= 1'b0;
        end else begin
            pump_run <= running;
            guard    <= (state == LOCKED) || (state == ACQUIRE && tracking);
            locked   <= state == LOCKED;
            error    <= state == ERROR;
        end

    assign gears_run     = running;
    assign gears_restart = state == ACQUIRE_START;
    assign integral_hold = !running;

    // band and the integral's reset change only with the gate closed, so
    // neither takes rst_n, and a reset under an open gate leaves the ring
    // alone until the gate reports closed
    assign band_load = gate_shut && ((state == TABLE_SET) || (state == APPLY));
    assign band_next = (state == TABLE_SET) ? table_band : solve_band;

    always_ff @(posedge clk) begin
        integral_rst_n <= !(state == WAIT_CLOSED && gate_shut);
        if (state == WAIT_CLOSED && gate_shut)
            band <= '0;
        else if (band_load)
            band <= band_next;
    end

endmodule
