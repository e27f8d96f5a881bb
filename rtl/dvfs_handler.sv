`timescale 1ps / 1ps

module dvfs_handler (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dvfs_req,
    input  logic [4:0] dvfs_n,
    input  logic       locked,
    input  logic       gate_en,
    input  logic [4:0] div_n,
    input  logic       search_failed,
    output logic       request,
    output logic [4:0] request_n,
    output logic       reject,
    output logic       dvfs_ack,
    output logic       dvfs_nack
);

    logic       req_sync;
    logic [4:0] n_sync;
    logic [4:0] n_last;
    logic       taken;
    logic [4:0] taken_n;
    logic       pending;
    logic       nack;
    logic       event_seen;
    logic       in_range;

    synchroniser #(.WIDTH(6)) input_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     ({dvfs_req, dvfs_n}),
        .q     ({req_sync, n_sync})
    );

    // a request is a rising dvfs_req, or a new dvfs_n held for two cycles
    // while dvfs_req stays high
    assign event_seen = req_sync && (n_sync == n_last) && (!taken || n_sync != taken_n);
    assign in_range   = (n_sync >= 5'd8) && (n_sync <= 5'd16);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            n_last    <= '0;
            taken     <= 1'b0;
            taken_n   <= '0;
            pending   <= 1'b0;
            nack      <= 1'b0;
            request   <= 1'b0;
            request_n <= 5'd16;
            reject    <= 1'b0;
        end else begin
            n_last  <= n_sync;
            request <= 1'b0;
            reject  <= 1'b0;
            if (!req_sync) begin
                taken   <= 1'b0;
                pending <= 1'b0;
                nack    <= 1'b0;
            end else if (event_seen) begin
                taken   <= 1'b1;
                taken_n <= n_sync;
                if (in_range) begin
                    request   <= 1'b1;
                    request_n <= n_sync;
                    pending   <= 1'b1;
                end else begin
                    reject  <= 1'b1;
                    pending <= 1'b0;
                    nack    <= 1'b1;
                end
            end else if (pending && search_failed) begin
                pending <= 1'b0;
                nack    <= 1'b1;
            end
        end

    // both answers fall with dvfs_req itself, without waiting for the
    // synchroniser, so neither is seen against a request already withdrawn
    assign dvfs_ack  = dvfs_req && locked && gate_en && (div_n == dvfs_n);
    assign dvfs_nack = dvfs_req && nack;

endmodule
