`timescale 1ps / 1ps

module loop_logic_tb;

    localparam int PRESET = 251155;
    localparam int PERIOD = 4000;

    logic       ref_clk = 1'b0;
    logic       div_clk = 1'b0;
    logic       tap_clk = 1'b0;
    logic       ref_on = 1'b1;
    logic       bb_q = 1'b1;
    logic       rst_n = 1'b0;
    logic       run = 1'b0;
    logic [6:0] dac;
    logic       fast;
    logic       slow;
    logic [2:0] trim;
    logic [4:0] div_n;
    logic [2:0] pump_gain;
    logic       pump_en;
    logic       guard;
    logic       gate_en;
    int         failures = 0;

    loop_logic #(
        .PRESET     (PRESET),
        .BAND       (11),
        .KI         (12),
        .LOW_COUNT  (351),
        .HIGH_COUNT (415)
    ) wrapper (
        .ref_clk     (ref_clk),
        .div_clk     (div_clk),
        .tap_clk     (tap_clk),
        .pfd_dn      (1'b0),
        .bb_q        (bb_q),
        .gate_closed (1'b0),
        .rst_n       (rst_n),
        .run         (run),
        .dac         (dac),
        .fast        (fast),
        .slow        (slow),
        .trim        (trim),
        .div_n       (div_n),
        .pump_gain   (pump_gain),
        .pump_en     (pump_en),
        .guard       (guard),
        .gate_en     (gate_en)
    );

    always #(PERIOD / 2) if (ref_on) ref_clk = !ref_clk;

    // the divider's tap, 4 ring cycles at N = 16
    always #(PERIOD / 8) tap_clk = !tap_clk;

    // feedback 300 ps behind the reference
    always @(ref_clk) div_clk <= #300 ref_clk;

    task automatic expect_value(input string name, input logic [31:0] value, input logic [31:0] wanted);
        if (value !== wanted) begin
            $display("mismatch %s = %0d, expected %0d", name, value, wanted);
            failures++;
        end
    endtask

    task automatic expect_outputs(input string phase, input int code, input int enable);
        expect_value({phase, " dac"}, dac, code);
        expect_value({phase, " band"}, {fast, trim}, 11);
        expect_value({phase, " slow"}, slow, 0);
        expect_value({phase, " div_n"}, div_n, 16);
        expect_value({phase, " pump_gain"}, pump_gain, 4);
        expect_value({phase, " pump_en"}, pump_en, enable);
        expect_value({phase, " guard"}, guard, 1);
        expect_value({phase, " gate_en"}, gate_en, 1);
    endtask

    task automatic dithered(input logic [6:0] value, input int code);
        if (value !== 7'(code) && value !== 7'(code + 1)) begin
            $display("mismatch dac = %0d, expected %0d or %0d", value, code, code + 1);
            failures++;
        end
    endtask

    initial begin
        #20;
        expect_value("dac in reset", dac, 0);
        expect_value("guard in reset", guard, 0);
        rst_n = 1'b1;
        #1;
        expect_outputs("at release", PRESET >> 12, 0);
        expect_value("state", wrapper.dut.control.state_code, 17);
        expect_value("gear", wrapper.dut.gear, 6);
        expect_value("code", wrapper.dut.code, PRESET);

        // the pump waits for run while the modulator dithers the preset
        // code and bb_q high lowers it by one fraction step a cycle
        repeat (3) begin
            @(posedge ref_clk);
            #1;
            dithered(dac, PRESET >> 12);
            expect_value("pump_en before run", pump_en, 0);
        end
        expect_value("code before run", wrapper.dut.code, PRESET + 1 - 2);

        run = 1'b1;
        #1;
        expect_value("pump_en at run", pump_en, 1);
        repeat (10) @(posedge ref_clk);
        #1;
        dithered(dac, PRESET >> 12);
        expect_outputs("after ten cycles", dac, 1);
        expect_value("state after ten cycles", wrapper.dut.control.state_code, 17);
        expect_value("lor", wrapper.dut.lor, 0);
        expect_value("code after ten cycles", wrapper.dut.code, PRESET + 1 - 12);

        // a reference stopped low for 20 periods raises the flag and stops the pump
        @(negedge ref_clk);
        ref_on = 1'b0;
        #(20 * PERIOD);
        expect_value("lor without the reference", wrapper.dut.lor, 1);
        expect_value("pump_en without the reference", pump_en, 0);

        $display("loop_logic_failures = %0d", failures);
        $finish;
    end

endmodule
