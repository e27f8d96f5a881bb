`timescale 1ps / 1ps

module gear_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        restart,
    input  logic        pfd_dn,
    input  logic        bb_q,
    input  logic [63:0] schedule,
    input  logic [2:0]  last_gear,
    input  logic [7:0]  lock_changes,
    input  logic [3:0]  slip_cycles,
    output logic        decision,
    output logic [3:0]  ki,
    output logic        tracking,
    output logic [2:0]  gear,
    output logic        lock_reached,
    output logic        slipped
);

    logic [7:0] setting;
    logic [7:0] changes_to_advance;
    logic       pfd_sample;
    logic       pfd_last;
    logic       bb_sample;
    logic       bb_last;
    logic       sign_change;
    logic [7:0] changes;
    logic [1:0] fresh;
    logic [3:0] disagreements;

    // a gear is ki[3:0], source[4] (1: bb_q) and the sign changes that
    // advance it, 2^advance[7:5]
    assign setting            = schedule[8 * gear +: 8];
    assign ki                 = setting[3:0];
    assign tracking           = setting[4];
    assign changes_to_advance = 8'd1 << setting[7:5];

    assign decision = tracking ? bb_q : pfd_dn;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pfd_sample <= 1'b0;
            pfd_last   <= 1'b0;
            bb_sample  <= 1'b0;
            bb_last    <= 1'b0;
        end else begin
            pfd_sample <= pfd_dn;
            pfd_last   <= pfd_sample;
            bb_sample  <= bb_q;
            bb_last    <= bb_sample;
        end

    // a gear counts only the changes of decisions taken in it, so the
    // first two after a step are not compared
    assign sign_change = (fresh == 2'd2)
                      && (tracking ? (bb_sample != bb_last) : (pfd_sample != pfd_last));

    // gears

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gear         <= '0;
            changes      <= '0;
            fresh        <= '0;
            lock_reached <= 1'b0;
        end else if (restart || !run) begin
            gear         <= '0;
            changes      <= '0;
            fresh        <= '0;
            lock_reached <= 1'b0;
        end else if (fresh != 2'd2)
            fresh <= fresh + 2'd1;
        else if (gear >= last_gear) begin
            if (changes >= lock_changes)
                lock_reached <= 1'b1;
            else if (sign_change)
                changes <= changes + 8'd1;
        end else if (sign_change) begin
            if (changes + 8'd1 >= changes_to_advance) begin
                gear    <= gear + 3'd1;
                changes <= '0;
                fresh   <= '0;
            end else
                changes <= changes + 8'd1;
        end

    // the flop's sign flips past half a reference period and the pfd's does
    // not, so a run of disagreement means a slipped phase. bb_q comes from its
    // own flop a cycle behind pfd_dn, so pfd_last is its pair.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            disagreements <= '0;
        else if (!run || pfd_last == bb_sample)
            disagreements <= '0;
        else if (disagreements != 4'hf)
            disagreements <= disagreements + 4'd1;

    assign slipped = (slip_cycles != 4'd0) && (disagreements >= slip_cycles);

endmodule
