`timescale 1ps / 1ps

// farin_logic for the cocotb bench. The divider tap toggles from a schedule
// written once a reference period, since an edge for each cocotb write would
// make the long cases several times slower.
module logic_cosim_top (
    input  logic         ref_clk,
    input  logic         rst_n,
    input  logic         div_clk,
    input  logic         pfd_dn,
    input  logic         bb_q,
    input  logic         gate_closed,
    input  logic         dvfs_req,
    input  logic [4:0]   dvfs_n,
    output logic         dvfs_ack,
    output logic         dvfs_nack,
    input  logic [3:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_we,
    output logic [15:0]  reg_rdata,
    output logic         locked,
    output logic         error,
    output logic         lor,
    output logic         reject,
    output logic         gate_en,
    output logic         fast,
    output logic         slow,
    output logic [2:0]   trim,
    output logic [4:0]   div_n,
    output logic [2:0]   pump_gain,
    output logic [6:0]   dac,
    output logic         pump_en,
    output logic         guard,
    input  logic [511:0] tap_edges,
    input  logic [5:0]   tap_count,
    input  logic         tap_start,
    output logic [63:0]  lor_time
);

    logic tap_clk = 1'b0;

    farin_logic dut (.*);

    // each edge is 15 bits of ps after tap_start and the level in the top bit
    always @(tap_start) begin : taps
        int unsigned last;
        last = 0;
        for (int index = 0; index < 32; index++)
            if (index < int'(tap_count)) begin
                #(tap_edges[16 * index +: 15] - last);
                last    = tap_edges[16 * index +: 15];
                tap_clk = tap_edges[16 * index + 15];
            end
    end

    initial lor_time = '0;

    always @(posedge lor)
        lor_time = $time;

endmodule
