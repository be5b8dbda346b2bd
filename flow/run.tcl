# trim_flow: tp_trim through the stock OpenROAD flow, then timed at slow and fast

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# lines 'name = number' from a file or a string
proc figures {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

cd [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(FLOW_HOME)]} { set env(FLOW_HOME) /opt/orfs/flow }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }

set work build/flow
set results $work/results/sky130hd/tp_trim/base
set logs $work/logs/sky130hd/tp_trim/base
set lib $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
# the corners of flow/config.mk
set corners [list slow $lib/sky130_fd_sc_hd__ss_100C_1v60.lib fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib]

# every run starts afresh: make can't see a change of the flow's variables
file delete -force $work
file mkdir $work

puts "flow: ORFS on flow/config.mk, log in $work/flow.log"
if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=$work \
                 finish > $work/flow.log 2>@1} message]} {
    puts stderr [exec tail -n 40 $work/flow.log]
    fail "the flow failed: $message"
}
foreach file {6_final.odb 6_final.spef} {
    if {![file isfile $results/$file]} { fail "the flow left no $results/$file" }
}

# violations left by the detailed router, from its metrics; its report must be there too
if {![file isfile $work/reports/sky130hd/tp_trim/base/5_route_drc.rpt]} { fail "the router left no report" }
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} [read_text $logs/5_2_route.json] -> violations]} {
    fail "no detailedroute__route__drc_errors in $logs/5_2_route.json"
}

set setup {}
set hold {}
foreach {corner liberty} $corners {
    if {![file isfile $liberty]} { fail "no Liberty $liberty" }
    set env(TIMING_CORNER) $corner
    set env(TIMING_LIB) $liberty
    set env(TIMING_RESULTS) $results
    set log $work/timing_$corner.log
    if {[catch {exec openroad -no_init -exit flow/timing.tcl > $log 2>@1} message]} {
        puts stderr [exec tail -n 20 $log]
        fail "timing at $corner failed: $message"
    }
    set found [figures [read_text $log]]
    foreach kind {setup hold} {
        set name ${corner}_${kind}_slack_ns
        if {![dict exists $found $name]} { fail "no $name in $log" }
        lappend $kind [dict get $found $name]
    }
}

puts "route_violations = $violations"
foreach {corner liberty} $corners setup_ns $setup hold_ns $hold {
    puts "${corner}_setup_slack_ns = $setup_ns"
    puts "${corner}_hold_slack_ns = $hold_ns"
}
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
