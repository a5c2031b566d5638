set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

proc require {path} {
    if {![file exists $path]} {
        puts stderr "counter_flow: missing $path"
        exit 1
    }
    return $path
}

# ROUTED BLOCK AT THE SLOW, FAST AND TYPICAL CORNERS
# Slack is judged at the slow and fast corners; the typical one gives the power.
define_corners slow fast typical
foreach corner {slow fast typical} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner [require $lib]
    }
}
read_db [require $results/6_final.odb]
read_sdc [require $results/6_final.sdc]
read_spef [require $results/6_final.spef]
set_propagated_clock [all_clocks]

# SLACK
set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [worst_slack -max -corner $corner]
    lappend hold [worst_slack -min -corner $corner]
    puts [format "counter_flow: %s corner, setup %.3f ns, hold %.3f ns" $corner \
        [lindex $setup end] [lindex $hold end]]
}

# VIOLATIONS
set route_drc 0
set report [open [require $reports/5_route_drc.rpt]]
foreach line [split [read $report] "\n"] {
    if {[string match "*violation type*" $line]} {
        incr route_drc
    }
}
close $report

set report [open [require $reports/6_drc_count.rpt]]
set layout_drc [string trim [read $report]]
close $report
if {![string is integer -strict $layout_drc]} {
    puts stderr "counter_flow: unreadable KLayout DRC count '$layout_drc'"
    exit 1
}

check_antennas
set antenna [ant::antenna_violation_count]

# report_check_types comes first because a bare capacitance count crashed OpenROAD.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count]}]

# POWER AT 1 MHZ
# The TEST pins and RST are static in use. BIT toggles every period at a density of zero, its
# busiest pattern, and the counter's own nodes follow by propagation.
set_power_activity -input -activity 0
set_power_activity -input_ports bitstream -activity 1 -duty 0.5
set power [lindex [sta::design_power [sta::find_scene typical]] 3]
if {![string is double -strict $power] || $power <= 0} {
    puts stderr "counter_flow: unreadable power '$power'"
    exit 1
}
report_power -scene typical

set placement [catch {check_placement -verbose} message]
if {$placement} {
    puts "counter_flow: $message"
}

puts "route_drc = $route_drc"
puts "layout_drc = $layout_drc"
puts "antenna = $antenna"
puts "electrical = $electrical"
puts "placement = $placement"
puts [format "power_uw = %.3f" [expr {1e6 * $power}]]
puts [format "supply_ua = %.3f" [expr {1e6 * $power / $::env(TYPICAL_VOLTS)}]]
puts [format "setup_slack = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "violations = [expr {$route_drc + $layout_drc + $antenna + $electrical + $placement}]"
