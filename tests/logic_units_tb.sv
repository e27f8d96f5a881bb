`timescale 1ps / 1ps

module logic_units_tb;

    localparam int REF_PERIOD = 4000;

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n = 1'b1;
    logic div_rst_n = 1'b1;
    bit   ref_running = 1'b1;
    int   div_half = 2000;

    int checks = 0;
    int failures = 0;

    always #(REF_PERIOD / 2) ref_clk = ref_running ? !ref_clk : 1'b0;

    initial begin
        #700;
        forever #(div_half) div_clk = !div_clk;
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge ref_clk);
    endtask

    // band table

    logic               store = 1'b0;
    logic [3:0]         store_band = '0;
    logic               store_high = 1'b0;
    logic [10:0]        store_count = '0;
    logic               correct = 1'b0;
    logic signed [11:0] correction = '0;
    logic [3:0]         search_band = '0;
    logic [10:0]        search_low;
    logic signed [11:0] search_slope;
    logic [3:0]         present_band = '0;
    logic [3:0]         read_band = '0;
    logic [10:0]        read_low;
    logic [10:0]        read_high;
    logic signed [11:0] read_slope;
    logic [7:0]         gain_target = 8'd35;
    logic [2:0]         present_gain;

    band_table table_dut (
        .clk (ref_clk), .rst_n (rst_n), .store, .store_band, .store_high, .store_count,
        .correct, .correction, .search_band, .search_low, .search_slope, .present_band,
        .read_band, .read_low, .read_high, .read_slope, .gain_target, .present_gain
    );

    task automatic store_entry(input int band, input int low, input int high);
        cycles(1);
        store = 1'b1;
        store_band = 4'(band);
        store_high = 1'b0;
        store_count = 11'(low);
        cycles(1);
        store_high = 1'b1;
        store_count = 11'(high);
        cycles(1);
        store = 1'b0;
    endtask

    // gain for a slope at the target, nearest slope*(3+g)/7, the lower on a tie
    task automatic gain_check(input int slope, input int target, input int expected);
        store_entry(5, 300, 300 + slope);
        present_band = 4'd5;
        gain_target = 8'(target);
        #1 check(present_gain == 3'(expected),
                 $sformatf("gain %0d for slope %0d target %0d (got %0d)", expected, slope, target, present_gain));
    endtask

    // code solver

    logic               solver_start = 1'b0;
    logic signed [19:0] goal = '0;
    logic [10:0]        solver_low = '0;
    logic signed [11:0] solver_slope = '0;
    logic               solver_busy;
    logic [6:0]         solver_code;

    code_solver solver_dut (
        .clk (ref_clk), .rst_n (rst_n), .start (solver_start), .goal, .low (solver_low),
        .slope (solver_slope), .busy (solver_busy), .code (solver_code)
    );

    task automatic solve_check(input int low, input int slope, input int target64, input int expected);
        cycles(1);
        solver_low = 11'(low);
        solver_slope = 12'(slope);
        goal = 20'(target64);
        solver_start = 1'b1;
        cycles(1);
        solver_start = 1'b0;
        cycles(12);
        check(!solver_busy && solver_code == 7'(expected),
              $sformatf("code %0d for low %0d slope %0d goal %0d (got %0d)",
                        expected, low, slope, target64, solver_code));
    endtask

    // edge counter

    logic        count_enable = 1'b0;
    logic [10:0] count;

    edge_counter counter_dut (
        .ref_clk, .rst_n, .div_clk, .div_rst_n, .enable (count_enable), .count
    );

    task automatic count_check(input int half, input int window, input int expected);
        logic [10:0] start;
        div_half = half;
        count_enable = 1'b1;
        cycles(16);
        start = count;
        cycles(window);
        check(11'(count - start) >= 11'(expected - 1) && 11'(count - start) <= 11'(expected + 1),
              $sformatf("%0d edges in %0d cycles for div half period %0d (got %0d)",
                        expected, window, half, 11'(count - start)));
        count_enable = 1'b0;
    endtask

    // watchdog

    logic       tap_clk = 1'b0;
    real        tap_half = 2000.0;
    logic       clear = 1'b0;
    logic [7:0] forecast = '0;
    logic       forecast_load = 1'b0;
    logic       forecast_soon = 1'b0;
    logic       lor;
    logic       lor_ref;
    logic       lor_seen_early = 1'b0;

    initial begin
        #300;
        forever #(tap_half) tap_clk = !tap_clk;
    end

    reference_watchdog watchdog_dut (
        .ref_clk, .rst_n, .tap_clk, .clear, .forecast, .forecast_load, .forecast_soon, .lor, .lor_ref
    );

    // reference periods from the last reference edge to the flag, with the
    // tap at taps cycles a period from that edge on
    task automatic stop_reference(input real taps, input bit load, output real periods);
        realtime last_edge;
        @(negedge ref_clk);
        forecast      = 8'($rtoi(16.0 * taps));
        forecast_load = load;
        @(posedge ref_clk);
        last_edge = $realtime;
        tap_half = REF_PERIOD / taps / 2.0;
        #1 forecast_load = 1'b0;
        #(REF_PERIOD / 4) ref_running = 1'b0;
        @(posedge lor);
        periods = ($realtime - last_edge) / REF_PERIOD;
    endtask

    // a band load: the tap's new rate and its forecast on one reference edge
    task automatic retune(input real taps);
        @(negedge ref_clk);
        forecast      = 8'($rtoi(16.0 * taps));
        forecast_load = 1'b1;
        @(posedge ref_clk);
        tap_half = REF_PERIOD / taps / 2.0;
        #1 forecast_load = 1'b0;
    endtask

    task automatic restart_reference();
        ref_running = 1'b1;
        cycles(4);
        clear = 1'b1;
        wait (!lor_ref);
        cycles(1);
        clear = 1'b0;
    endtask

    // scaling port

    logic       dvfs_req = 1'b0;
    logic [4:0] dvfs_n = 5'd16;
    logic       locked = 1'b0;
    logic       gate_en = 1'b0;
    logic [4:0] div_n = 5'd16;
    logic       search_failed = 1'b0;
    logic       request;
    logic [4:0] request_n;
    logic       reject;
    logic       dvfs_ack;
    logic       dvfs_nack;
    int         requests = 0;
    int         rejects = 0;
    logic [4:0] last_request = '0;

    dvfs_handler dvfs_dut (
        .clk (ref_clk), .rst_n, .dvfs_req, .dvfs_n, .locked, .gate_en, .div_n, .search_failed,
        .request, .request_n, .reject, .dvfs_ack, .dvfs_nack
    );

    always @(posedge ref_clk) begin
        if (request) begin
            requests++;
            last_request <= request_n;
        end
        if (reject)
            rejects++;
    end

    task automatic port_check(input int n, input bit valid);
        int requests_before = requests;
        int rejects_before = rejects;
        dvfs_n = 5'(n);
        dvfs_req = 1'b1;
        cycles(8);
        if (valid)
            check(requests == requests_before + 1 && rejects == rejects_before
                  && last_request == 5'(n) && !dvfs_nack,
                  $sformatf("port takes N = %0d", n));
        else
            check(requests == requests_before && rejects == rejects_before + 1 && dvfs_nack,
                  $sformatf("port rejects N = %0d with dvfs_nack", n));
        dvfs_req = 1'b0;
        #1 check(!dvfs_nack, $sformatf("dvfs_nack falls with dvfs_req after N = %0d", n));
        cycles(4);
    endtask

    // register block

    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic        register_request;
    logic [4:0]  register_n;
    logic        port_reject = 1'b0;
    logic        register_reject;
    logic        lor_in = 1'b0;
    logic [7:0]  target_out;
    logic [63:0] schedule;
    logic [2:0]  last_gear;
    logic [7:0]  lock_changes;
    logic [3:0]  slip_cycles;
    logic [3:0]  index_out;
    int          register_requests = 0;

    register_block registers_dut (
        .clk (ref_clk), .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .request (register_request), .request_n (register_n), .port_reject,
        .reject (register_reject), .lor (lor_in), .gain_target (target_out), .schedule,
        .last_gear, .lock_changes, .slip_cycles, .read_band (index_out),
        .read_low (11'd0), .read_high (11'd0), .read_slope (12'sd0), .div_n (5'd16),
        .n_target (5'd16), .locked (1'b0), .error (1'b0), .gate_en (1'b0), .guard (1'b0),
        .pump_en (1'b0), .table_done (1'b0), .dvfs_nack (1'b0), .gear (3'd0), .band (4'd0),
        .dac (7'd0), .pump_gain (3'd4), .confirm_count (7'd0), .corrections (2'd0),
        .state_code (5'd0), .correction (12'sd0)
    );

    always @(posedge ref_clk)
        if (register_request)
            register_requests++;

    function automatic logic [15:0] register_reset(input int address);
        case (address)
            0:       return 16'h1010;
            2:       return 16'h2000;
            7:       return 16'h0040;
            8:       return 16'h0200;
            9:       return 16'h3634;
            10:      return 16'h3a38;
            11:      return 16'h1c1c;
            12:      return 16'h1006;
            default: return 16'h0000;
        endcase
    endfunction

    task automatic write(input int address, input int value);
        cycles(1);
        reg_addr = 4'(address);
        reg_wdata = 16'(value);
        reg_we = 1'b1;
        cycles(1);
        reg_we = 1'b0;
    endtask

    task automatic register_n_check(input int n, input bit valid);
        int earlier = register_requests;
        write(4'h1, 16'h0008);
        write(4'h0, n);
        cycles(2);
        if (valid)
            check(register_requests == earlier + 1 && register_n == 5'(n) && !register_reject,
                  $sformatf("register takes N = %0d", n));
        else
            check(register_requests == earlier && register_reject,
                  $sformatf("register rejects N = %0d", n));
    endtask

    initial begin
        #1 rst_n = 1'b0;
        div_rst_n = 1'b0;
        #(4 * REF_PERIOD);
        rst_n = 1'b1;
        div_rst_n = 1'b1;

        // register reset values, then the sticky reject
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1 check(reg_rdata == register_reset(address),
                     $sformatf("register %0h resets to %h (got %h)", address, register_reset(address), reg_rdata));
        end
        register_n_check(8, 1);
        register_n_check(16, 1);
        register_n_check(7, 0);
        register_n_check(17, 0);
        register_n_check(0, 0);
        register_n_check(31, 0);
        register_n_check(16'h0108, 0);
        write(4'h1, 16'h0000);
        check(register_reject, "reject holds without a written one");
        write(4'h1, 16'h0008);
        check(!register_reject, "a written one clears reject");

        // pump gain
        gain_check(25, 35, 7);
        gain_check(35, 35, 4);
        gain_check(49, 35, 2);
        gain_check(82, 35, 0);
        gain_check(70, 35, 0);
        gain_check(40, 35, 3);
        gain_check(1, 35, 7);
        gain_check(0, 35, 4);
        gain_check(-5, 35, 4);
        gain_check(35, 70, 7);
        gain_check(35, 10, 0);

        // table correction and readback
        store_entry(3, 200, 240);
        read_band = 4'd3;
        #1 check(read_low == 11'd200 && read_high == 11'd240 && read_slope == 12'sd40, "table readback");
        cycles(1);
        search_band = 4'd3;
        correction = -12'sd250;
        correct = 1'b1;
        cycles(1);
        correct = 1'b0;
        #1 check(read_low == 11'd0 && read_high == 11'd0, "correction stops at zero");
        store_entry(3, 2000, 2040);
        cycles(1);
        correction = 12'sd30;
        correct = 1'b1;
        cycles(1);
        correct = 1'b0;
        #1 check(read_low == 11'd2030 && read_high == 11'd2047, "correction stops at 2047");

        // code solver, 32 + round((goal - 64*low)/slope)
        solve_check(370, 42, 64 * 400, 78);
        solve_check(370, 42, 64 * 350, 2);
        solve_check(370, 42, 64 * 370, 32);
        solve_check(370, 42, 64 * 370 + 64 * 42, 96);
        solve_check(370, 42, 64 * 370 + 21, 33);
        solve_check(370, 42, 64 * 370 + 20, 32);
        solve_check(370, 42, 64 * 600, 127);
        solve_check(370, 42, 64 * 100, 0);
        solve_check(370, 0, 64 * 400, 127);

        // edge counter, 400 cycles at 4 ns
        count_check(2000, 400, 400);
        count_check(1000, 400, 800);
        count_check(5333, 400, 150);
        count_check(1500, 32, 43);

        // scaling port
        port_check(8, 1);
        port_check(16, 1);
        port_check(12, 1);
        port_check(7, 0);
        port_check(17, 0);
        port_check(0, 0);
        port_check(31, 0);

        // a second N while dvfs_req stays high is a second request
        begin
            int earlier;
            earlier = requests;
            dvfs_n = 5'd16;
            dvfs_req = 1'b1;
            cycles(6);
            dvfs_n = 5'd8;
            cycles(6);
            check(requests == earlier + 2 && last_request == 5'd8, "second N during a request");
        end

        // ack only for the N in use, with lock, gate and request
        div_n = 5'd8;
        locked = 1'b1;
        gate_en = 1'b1;
        #1 check(dvfs_ack, "ack with lock, gate and matching N");
        dvfs_n = 5'd9;
        #1 check(!dvfs_ack, "no ack for another N");
        dvfs_n = 5'd8;
        gate_en = 1'b0;
        #1 check(!dvfs_ack, "no ack with the gate closed");
        gate_en = 1'b1;
        dvfs_req = 1'b0;
        #1 check(!dvfs_ack, "no ack without the request");
        locked = 1'b0;
        cycles(4);

        // failed search raises dvfs_nack until dvfs_req falls
        dvfs_n = 5'd10;
        dvfs_req = 1'b1;
        cycles(6);
        search_failed = 1'b1;
        cycles(1);
        search_failed = 1'b0;
        cycles(20);
        check(dvfs_nack, "dvfs_nack held after a failed search");
        dvfs_req = 1'b0;
        #1 check(!dvfs_nack, "dvfs_nack falls with dvfs_req");
        cycles(4);

        // watchdog: no flag with the tap from 0.8 to 10 cycles a reference
        // period, nor after a step up of 2.7 or 2.5 times without a forecast
        begin
            real periods;
            tap_half = 2500.0;
            cycles(200);
            tap_half = 1333.3;
            cycles(200);
            tap_half = 500.0;
            cycles(200);
            tap_half = 200.0;
            cycles(200);
            check(!lor && !lor_seen_early, "no flag with the reference running");

            // at 0.8 tap cycles a period the limit is one, so the flag comes
            // after five to six tap cycles; at 10 it is 28, 32 to 33 cycles
            stop_reference(10.0, 1'b0, periods);
            check(periods >= 3.0 && periods <= 3.3, $sformatf("flag %0.2f periods after the last edge at 10 taps a period", periods));
            #(20 * REF_PERIOD);
            check(lor, "flag holds while the reference is away");
            ref_running = 1'b1;
            cycles(20);
            check(lor && lor_ref, "flag holds after the reference returns");
            restart_reference();
            cycles(50);
            check(!lor, "flag cleared and stays clear");

            tap_half = 2500.0;
            cycles(60);
            stop_reference(0.8, 1'b0, periods);
            check(periods >= 6.0 && periods <= 7.6, $sformatf("flag %0.2f periods after the last edge at 0.8 taps a period", periods));
            restart_reference();

            // a forecast with the band load that slows the tap from 10 to 0.8
            retune(10.0);
            cycles(60);
            check(!lor, "no flag after a forecast from 0.8 to 10 taps a period");
            stop_reference(0.8, 1'b1, periods);
            check(periods <= 8.0, $sformatf("flag %0.2f periods after a forecast for 0.8 taps a period", periods));
            restart_reference();

            retune(1.5);
            cycles(60);
            tap_half = 500.0;
            cycles(60);
            tap_half = 200.0;
            cycles(60);
            check(!lor && !lor_seen_early, "no flag after the tap steps up");

            // a loss soon after reset, judged on the first four-period window
            tap_half = 2500.0;
            rst_n = 1'b0;
            cycles(4);
            rst_n = 1'b1;
            cycles(13);
            stop_reference(0.8, 1'b0, periods);
            check(periods <= 8.0, $sformatf("flag %0.2f periods after a loss 14 periods after reset", periods));
            ref_running = 1'b1;
            cycles(4);
        end

        $display("%0d passed, %0d failed", checks - failures, failures);
        if (failures != 0)
            $fatal(1, "logic units failed");
        $finish;
    end

    always @(posedge lor)
        if (ref_running)
            lor_seen_early = 1'b1;

endmodule
