`timescale 1ps / 1ps

module band_table (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               store,
    input  logic [3:0]         store_band,
    input  logic               store_high,
    input  logic [10:0]        store_count,
    input  logic               correct,
    input  logic signed [11:0] correction,
    input  logic [3:0]         search_band,
    output logic [10:0]        search_low,
    output logic signed [11:0] search_slope,
    input  logic [3:0]         present_band,
    input  logic [3:0]         read_band,
    output logic [10:0]        read_low,
    output logic [10:0]        read_high,
    output logic signed [11:0] read_slope,
    input  logic [7:0]         gain_target,
    output logic [2:0]         present_gain
);

    logic [10:0] search_high;

    // counts of div_clk edges in 400 reference cycles at N = 16, codes 32 and 96
    logic [10:0] low  [16];
    logic [10:0] high [16];

    // gain g gives Icp = N*Iu*(3+g)/7. Counting the midpoints slope*(3+g+1/2)
    // under 7*target gives the g whose slope*(3+g)/7 is nearest the target.
    // A band without a positive slope keeps the middle gain.
    function automatic logic [2:0] gain_for(input logic signed [11:0] slope,
                                            input logic [7:0] target);
        logic [15:0] goal;
        logic [15:0] midpoint;
        logic [2:0]  passed;
        goal   = 16'(target) * 16'd14;
        passed = '0;
        for (int gain = 0; gain < 7; gain++) begin
            midpoint = 16'(slope) * 16'(2 * gain + 7);
            if (goal > midpoint)
                passed = passed + 3'd1;
        end
        return (slope > 0) ? passed : 3'd4;
    endfunction

    function automatic logic [10:0] shifted(input logic [10:0] count,
                                            input logic signed [11:0] offset);
        logic signed [12:0] sum;
        sum = $signed({2'b00, count}) + 13'(offset);
        if (sum < 0)
            return '0;
        else if (sum > 13'sd2047)
            return '1;
        else
            return sum[10:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int band = 0; band < 16; band++) begin
                low[band]  <= '0;
                high[band] <= '0;
            end
        end else if (correct) begin
            low[search_band]  <= shifted(search_low, correction);
            high[search_band] <= shifted(search_high, correction);
        end else if (store) begin
            if (store_high)
                high[store_band] <= store_count;
            else
                low[store_band] <= store_count;
        end

    // the search port also serves the correction, one band a cycle
    assign search_low   = low[search_band];
    assign search_high  = high[search_band];
    assign search_slope = $signed({1'b0, search_high}) - $signed({1'b0, search_low});

    assign read_low   = low[read_band];
    assign read_high  = high[read_band];
    assign read_slope = $signed({1'b0, read_high}) - $signed({1'b0, read_low});

    assign present_gain = gain_for($signed({1'b0, high[present_band]}) - $signed({1'b0, low[present_band]}),
                                   gain_target);

endmodule
