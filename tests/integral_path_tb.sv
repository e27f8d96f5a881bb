`timescale 1ps / 1ps

module integral_path_tb;

    localparam int PERIOD = 4000;
    localparam logic [18:0] CODE_MAX = '1;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        decision = 1'b0;
    logic [3:0]  ki = 4'd0;
    logic [4:0]  n = 5'd16;
    logic        hold = 1'b0;
    logic        load = 1'b0;
    logic [18:0] load_value = '0;
    logic [18:0] code;
    logic [6:0]  dac;

    int checks = 0;
    int failures = 0;

    integral_path dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s (code %h dac %0d at %0t)", what, code, dac, $time);
        end
    endtask

    // inputs change away from the active edge
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic preset(input logic [18:0] value);
        cycles(1);
        load = 1'b1;
        load_value = value;
        cycles(1);
        load = 1'b0;
    endtask

    function automatic logic [18:0] fixed(input int integer_part, input int fraction);
        return {integer_part[6:0], fraction[11:0]};
    endfunction

    // unknowns after reset
    always @(posedge clk)
        if (rst_n && (^{code, dac} === 1'bx)) begin
            failures++;
            $display("FAIL unknown output at %0t", $time);
        end

    // code counts of five steps, 5 * 2^(12 - ki) * n/16
    task automatic step_check(input int gear, input bit down, input int ratio = 16);
        int expected;
        logic [18:0] start;
        ki = gear[3:0];
        n = ratio[4:0];
        hold = 1'b1;
        preset(fixed(64, 0));
        decision = down;
        cycles(2);
        hold = 1'b0;
        start = code;
        cycles(5);
        expected = 5 * (1 << (12 - gear)) * ratio / 16;
        if (down)
            check(int'(start) - int'(code) == expected,
                  $sformatf("step down at ki %0d n %0d", gear, ratio));
        else
            check(int'(code) - int'(start) == expected,
                  $sformatf("step up at ki %0d n %0d", gear, ratio));
        n = 5'd16;
    endtask

    // sixteen steps of the finest gear, which fall below the code's fraction
    task automatic fine_check(input int ratio);
        logic [18:0] start;
        ki = 4'd12;
        n = ratio[4:0];
        hold = 1'b1;
        preset(fixed(64, 0));
        decision = 1'b0;
        cycles(2);
        hold = 1'b0;
        start = code;
        cycles(16);
        check(int'(code) - int'(start) == ratio,
              $sformatf("sixteen fine steps at n %0d", ratio));
        n = 5'd16;
    endtask

    task automatic mean_check(input int integer_part, input int fraction);
        int total;
        hold = 1'b1;
        preset(fixed(integer_part, fraction));
        cycles(4);
        total = 0;
        repeat (4096) begin
            @(posedge clk);
            #1 total += dac;
        end
        check(total - 4096 * integer_part >= fraction - 1 &&
              total - 4096 * integer_part <= fraction + 1,
              $sformatf("sigma-delta mean %0d.%0d gave sum %0d", integer_part, fraction, total));
    endtask

    initial begin
        // reset with everything else known
        cycles(3);
        check(code === '0 && dac === '0, "reset value");
        rst_n = 1'b1;
        cycles(3);
        check(^{code, dac} !== 1'bx, "known after reset");

        // step size in both directions
        step_check(0, 1'b0);
        step_check(0, 1'b1);
        step_check(3, 1'b0);
        step_check(3, 1'b1);
        step_check(7, 1'b0);
        step_check(7, 1'b1);
        step_check(12, 1'b0);
        step_check(12, 1'b1);

        // step scaled with n
        step_check(0, 1'b0, 8);
        step_check(0, 1'b1, 8);
        step_check(5, 1'b0, 12);
        step_check(5, 1'b1, 12);
        step_check(8, 1'b0, 8);
        step_check(8, 1'b1, 13);
        fine_check(8);
        fine_check(11);
        fine_check(16);

        // gear beyond 12 takes the finest step
        ki = 4'd15;
        hold = 1'b1;
        preset(fixed(10, 0));
        decision = 1'b0;
        cycles(2);
        hold = 1'b0;
        cycles(1);
        check(code == fixed(10, 1), "ki 15 steps by one count");

        // saturation at the top
        ki = 4'd0;
        hold = 1'b1;
        preset(fixed(125, 4000));
        decision = 1'b0;
        cycles(2);
        hold = 1'b0;
        cycles(6);
        check(code == CODE_MAX, "saturates at the top");
        cycles(2);
        check(dac == 7'd127, "dac at the top");

        // saturation at the bottom
        hold = 1'b1;
        preset(fixed(2, 100));
        decision = 1'b1;
        cycles(2);
        hold = 1'b0;
        cycles(6);
        check(code == '0, "saturates at zero");
        cycles(2);
        check(dac == 7'd0, "dac at zero");

        // hold freezes
        ki = 4'd2;
        hold = 1'b1;
        preset(fixed(50, 17));
        decision = 1'b0;
        cycles(10);
        check(code == fixed(50, 17), "hold freezes the code");

        // load wins over hold and over a running accumulator
        load = 1'b1;
        load_value = fixed(99, 1234);
        cycles(1);
        check(code == fixed(99, 1234), "load under hold");
        hold = 1'b0;
        decision = 1'b1;
        cycles(3);
        check(code == fixed(99, 1234), "load over a running accumulator");
        load = 1'b0;
        cycles(1);
        check(code == fixed(99, 1234) - (19'd1 << 10), "runs again after load");

        // sigma-delta mean over one modulator period
        mean_check(37, 0);
        mean_check(37, 1);
        mean_check(37, 1365);
        mean_check(37, 2048);
        mean_check(37, 4095);
        mean_check(0, 3001);
        mean_check(126, 77);

        // asynchronous reset mid-cycle
        #(PERIOD / 4) rst_n = 1'b0;
        #1 check(code === '0 && dac === '0, "asynchronous reset");

        $display("%0d passed, %0d failed", checks - failures, failures);
        if (failures != 0)
            $fatal(1, "integral_path failed");
        $finish;
    end

endmodule
