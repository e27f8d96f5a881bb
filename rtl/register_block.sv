`timescale 1ps / 1ps

module register_block (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [3:0]         reg_addr,
    input  logic [15:0]        reg_wdata,
    input  logic               reg_we,
    output logic [15:0]        reg_rdata,
    output logic               request,
    output logic [4:0]         request_n,
    input  logic               port_reject,
    output logic               reject,
    input  logic               lor,
    output logic [7:0]         gain_target,
    output logic [63:0]        schedule,
    output logic [2:0]         last_gear,
    output logic [7:0]         lock_changes,
    output logic [3:0]         slip_cycles,
    output logic [3:0]         read_band,
    input  logic [10:0]        read_low,
    input  logic [10:0]        read_high,
    input  logic signed [11:0] read_slope,
    input  logic [4:0]         div_n,
    input  logic [4:0]         n_target,
    input  logic               locked,
    input  logic               error,
    input  logic               gate_en,
    input  logic               guard,
    input  logic               pump_en,
    input  logic               table_done,
    input  logic               dvfs_nack,
    input  logic [2:0]         gear,
    input  logic [3:0]         band,
    input  logic [6:0]         dac,
    input  logic [2:0]         pump_gain,
    input  logic [6:0]         confirm_count,
    input  logic [1:0]         corrections,
    input  logic [4:0]         state_code,
    input  logic signed [11:0] correction
);

    localparam logic [3:0] N_ADDRESS      = 4'h0;
    localparam logic [3:0] STATUS_ADDRESS = 4'h1;
    localparam logic [3:0] LOOP_ADDRESS   = 4'h2;
    localparam logic [3:0] INDEX_ADDRESS  = 4'h3;
    localparam logic [3:0] LOW_ADDRESS    = 4'h4;
    localparam logic [3:0] HIGH_ADDRESS   = 4'h5;
    localparam logic [3:0] SLOPE_ADDRESS  = 4'h6;
    localparam logic [3:0] TARGET_ADDRESS = 4'h7;
    localparam logic [3:0] GEARS_ADDRESS  = 4'h8;
    localparam logic [3:0] LOCK_ADDRESS   = 4'hc;
    localparam logic [3:0] SEARCH_ADDRESS = 4'hd;
    localparam logic [3:0] SHIFT_ADDRESS  = 4'he;

    // gears: ki, source (1: bb_q) and 2^advance sign changes each
    localparam logic [63:0] SCHEDULE_RESET = {8'h1c, 8'h1c, 8'h3a, 8'h38, 8'h36, 8'h34, 8'h02, 8'h00};

    logic lor_last;
    logic lor_seen;
    logic write_n;
    logic write_status;

    logic n_in_range;

    assign write_n      = reg_we && (reg_addr == N_ADDRESS);
    assign n_in_range   = (reg_wdata >= 16'd8) && (reg_wdata <= 16'd16);
    assign write_status = reg_we && (reg_addr == STATUS_ADDRESS);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            request      <= 1'b0;
            request_n    <= 5'd16;
            reject       <= 1'b0;
            lor_last     <= 1'b0;
            lor_seen     <= 1'b0;
            // slope*g in counts for a 4 MHz crossover: 2*pi*4 MHz*64*(I_lsb/Iu)/10 MHz,
            // with I_lsb/Iu = 2.40 mV/6.04 mV at g = 1
            gain_target  <= 8'd64;
            schedule     <= SCHEDULE_RESET;
            last_gear    <= 3'd6;
            lock_changes <= 8'd16;
            // slip check off, since a noiseless loop can settle with the pfd
            // and flop decisions apart and would lose lock at once
            slip_cycles  <= 4'd0;
            read_band    <= '0;
        end else begin
            request  <= 1'b0;
            lor_last <= lor;

            // N, same rule as the scaling port
            if (write_n && n_in_range) begin
                request   <= 1'b1;
                request_n <= reg_wdata[4:0];
            end

            // sticky bits clear on a written one, a new event wins
            if (write_status && reg_wdata[3])
                reject <= 1'b0;
            if (write_status && reg_wdata[4])
                lor_seen <= 1'b0;
            if (port_reject || (write_n && !n_in_range))
                reject <= 1'b1;
            if (lor && !lor_last)
                lor_seen <= 1'b1;

            if (reg_we)
                case (reg_addr)
                    INDEX_ADDRESS:         read_band   <= reg_wdata[3:0];
                    TARGET_ADDRESS:        gain_target <= reg_wdata[7:0];
                    GEARS_ADDRESS:         schedule[15:0]  <= reg_wdata;
                    GEARS_ADDRESS + 4'd1:  schedule[31:16] <= reg_wdata;
                    GEARS_ADDRESS + 4'd2:  schedule[47:32] <= reg_wdata;
                    GEARS_ADDRESS + 4'd3:  schedule[63:48] <= reg_wdata;
                    LOCK_ADDRESS: begin
                        last_gear    <= reg_wdata[2:0];
                        slip_cycles  <= reg_wdata[7:4];
                        lock_changes <= reg_wdata[15:8];
                    end
                    default: ;
                endcase
        end

    logic [15:0] readings [16];

    assign readings[N_ADDRESS]            = {3'd0, n_target, 3'd0, div_n};
    assign readings[STATUS_ADDRESS]       = {3'd0, gear, dvfs_nack, table_done, pump_en, guard,
                                             gate_en, lor_seen, reject, lor, error, locked};
    assign readings[LOOP_ADDRESS]         = {2'd0, pump_gain, dac, band};
    assign readings[INDEX_ADDRESS]        = {12'd0, read_band};
    assign readings[LOW_ADDRESS]          = {5'd0, read_low};
    assign readings[HIGH_ADDRESS]         = {5'd0, read_high};
    assign readings[SLOPE_ADDRESS]        = {{4{read_slope[11]}}, read_slope};
    assign readings[TARGET_ADDRESS]       = {8'd0, gain_target};
    assign readings[GEARS_ADDRESS]        = schedule[15:0];
    assign readings[GEARS_ADDRESS + 4'd1] = schedule[31:16];
    assign readings[GEARS_ADDRESS + 4'd2] = schedule[47:32];
    assign readings[GEARS_ADDRESS + 4'd3] = schedule[63:48];
    assign readings[LOCK_ADDRESS]         = {lock_changes, slip_cycles, 1'b0, last_gear};
    assign readings[SEARCH_ADDRESS]       = {2'd0, state_code, corrections, confirm_count};
    assign readings[SHIFT_ADDRESS]        = {{4{correction[11]}}, correction};
    assign readings[4'hf]                 = '0;

    assign reg_rdata = readings[reg_addr];

endmodule
