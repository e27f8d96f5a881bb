# one corner a session, so no clock latency mixes two corners
set results $::env(RESULTS_DIR)
set corner $::env(FLOW_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)

read_db $results/6_final.odb
foreach library $libraries {
    read_liberty $library
}
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(FARIN_SDC)
set_propagated_clock [all_clocks]

# unclocked or unconstrained ends, and the worst paths, for the log
check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded

puts "corner $corner setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "corner $corner hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "corner $corner power_mw [format %.6f [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e3}]]"

# logic cells only: fill, decap and tap cells are left out
set area 0.0
set block [ord::get_db_block]
set dbu [expr {double([$block getDbUnitsPerMicron])}]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ni {CORE CORE_TIEHIGH CORE_TIELOW}} continue
    if {[string match {FILLER*} [$master getName]] || [string match {DECAP*} [$master getName]]} continue
    set area [expr {$area + [$master getWidth] * [$master getHeight] / ($dbu * $dbu)}]
}
puts "corner $corner area_um2 [format %.3f $area]"
