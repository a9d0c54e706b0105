# routed logic at one corner, from flow.tcl

set corner $env(FLOW_CORNER)
read_liberty $env(FLOW_LIBERTY)
read_db $env(FLOW_ODB)

# parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(FLOW_RCX_RULES)
set spef [file join $env(FLOW_WORK) route_$corner.spef]
write_spef $spef
read_spef $spef

set ::clock_tree_built 1
read_sdc $env(FLOW_SDC)
# 5% derate again, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every endpoint timed; check_setup returns 1 when clean
if {![check_setup -verbose]} { error "check_setup found problems at $corner" }

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# standard cells, without fillers
set count 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[string match sg13g2_fill_* [$master getName]]} continue
    incr count
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "cells: $count standard cells, [format %.1f $area] um2"

puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
