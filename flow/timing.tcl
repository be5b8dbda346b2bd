# Routed tp_trim at one corner (TIMING_CORNER, TIMING_LIB, TIMING_RESULTS), 5% derate

set corner  $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)

# the resets are timed too: recovery with setup, removal with hold
set sta_recovery_removal_checks_enabled 1

read_liberty $::env(TIMING_LIB)
read_db $results/6_final.odb
read_sdc flow/tp_trim.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# no unclocked register, unconstrained endpoint, loop or clock that matches nothing
sta::redirect_string_begin
check_setup -verbose
set issues [string trim [sta::redirect_string_end]]
if {$issues ne ""} { puts $issues; error "check_setup at $corner" }

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every net with a load has its parasitics from the route (the rest are unused
# outputs: tie cells' spare pins, adders' spare sums, the tree's dummy loads)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers} $annotation]} {
    error "no parasitic annotation report at $corner"
}
set missing 0
foreach line [lrange [split $annotation "\n"] 1 end] {
    if {[string match "Found *" $line]} break
    set pin [get_pins [string trim $line]]
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq ""} continue
    set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
                      [get_ports -quiet -of_objects $net -filter "direction == output"]]
    if {[llength $loads]} { puts "unannotated: [string trim $line]"; incr missing }
}
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
    puts $annotation
    error "partly annotated nets at $corner"
}

report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
if {abs($setup) > 1e20 || abs($hold) > 1e20} { error "no constrained path at $corner" }
if {$missing} { error "$missing loaded nets without parasitics at $corner" }
puts [format "%s_setup_slack_ns = %.3f" $corner [expr {$setup * 1e9}]]
puts [format "%s_hold_slack_ns = %.3f" $corner [expr {$hold * 1e9}]]
