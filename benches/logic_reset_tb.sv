`timescale 1ps / 1ps

module logic_reset_tb;

    localparam int REF_HALF    = 2000;
    localparam int DIV_HALF    = 1900;
    localparam int TAP_HALF    = 475;
    localparam int RESET_CYCLES = 4;
    localparam int AFTER_CYCLES = 200;
    localparam int WIDTH        = 45;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        tap_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pfd_dn = 1'b0;
    logic        bb_q = 1'b0;
    logic        gate_closed = 1'b1;
    logic        dvfs_req = 1'b0;
    logic [4:0]  dvfs_n = 5'd16;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;

    logic        dvfs_ack;
    logic        dvfs_nack;
    logic [15:0] reg_rdata;
    logic        locked;
    logic        error;
    logic        lor;
    logic        reject;
    logic        gate_en;
    logic        fast;
    logic        slow;
    logic [2:0]  trim;
    logic [4:0]  div_n;
    logic [2:0]  pump_gain;
    logic [6:0]  dac;
    logic        pump_en;
    logic        guard;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    int               unknowns;

    farin_logic dut (.*);

    always #(REF_HALF) ref_clk = !ref_clk;
    always #(DIV_HALF) div_clk = !div_clk;
    always #(TAP_HALF) tap_clk = !tap_clk;

    assign outputs = {dvfs_ack, dvfs_nack, reg_rdata, locked, error, lor, reject, gate_en,
                      fast, slow, trim, div_n, pump_gain, dac, pump_en, guard};

    // every output bit, bit by bit
    task automatic look();
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown[bit_index] = 1'b1;
    endtask

    initial begin
        #(2 * REF_HALF * RESET_CYCLES);
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1;
            look();
        end
        reg_addr = 4'd0;
        rst_n    = 1'b1;

        // the register read port is walked over every address
        for (int cycle = 0; cycle < AFTER_CYCLES; cycle++) begin
            @(negedge ref_clk);
            reg_addr = 4'(cycle);
            #1;
            look();
        end

        unknowns = 0;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            unknowns += int'(unknown[bit_index]);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
