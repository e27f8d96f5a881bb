set ref_period 4000
set div_period 2000
# the divider tap at the ring's top frequency with margin, 9.8 GHz over 4
set tap_period 400

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
create_clock -name tap_clk -period $tap_period [get_ports tap_clk]

# crossings
# the divider's outputs have no phase relation to the reference, so no hold
# check applies between the clocks; every crossing must arrive within one
# period of the faster clock, so the bits of a gray count reach their
# synchronisers in the same capturing cycle
foreach {from to limit} [list ref_clk div_clk $div_period div_clk ref_clk $div_period \
                             ref_clk tap_clk $tap_period tap_clk ref_clk $tap_period] {
    set_max_delay $limit -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
# the lor flag leaves on the lor and pump_en ports, which no ref_clk flop
# outside captures, and rst_n reaches the tap side only at its reset
# synchroniser; both are single bits, so they get a divider period like the
# div_clk crossings
set_max_delay $div_period -ignore_clock_latency -from [get_clocks tap_clk] -to [all_outputs]
set_max_delay $div_period -from [get_ports rst_n] -to [get_clocks tap_clk]
set_clock_uncertainty 20 [all_clocks]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 2 [all_outputs]

# port budgets count from the mean clock arrival at the registers once the
# tree is built, so the flow sources this file again after the tree
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max [expr {0.2 * $ref_period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $ref_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
