#!/usr/bin/env tclsh
# trim_reset: the reset test of tp_trim in Icarus
#
# usage: tclsh benches/trim_reset.tcl
#
# A signoff command bench (no corners): compiles tb/trim_reset_tb.sv and
# rtl/tp_trim.sv with iverilog -g2012 into $SIGNOFF_DIR (build/trim_reset when it
# is unset), runs vvp there, keeps the whole output in trim_reset.log and prints
# its summary lines and the figure line "unknown_outputs = N". Exits 1 with a
# message on stderr on a compile error, a run error or a missing figure line.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "trim_reset.tcl: $message"
    exit 1
}

if {[llength $argv] != 0} {
    fail "usage: tclsh benches/trim_reset.tcl"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build trim_reset]
}
file mkdir $work

set sources [list \
    [file join $root tb trim_reset_tb.sv] \
    [file join $root rtl tp_trim.sv]]
set image [file join $work trim_reset.vvp]
set log [file join $work trim_reset.log]
file delete -force $image $log

if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
    puts $output
    fail "iverilog failed"
}
if {![file isfile $image]} {
    fail "iverilog wrote no $image"
}

cd $work
set failed [catch {exec vvp -n $image 2>@1} output]
set channel [open $log w]
puts $channel $output
close $channel
foreach line [split $output \n] {
    if {![string match {*$finish called*} $line]} {
        puts $line
    }
}
if {$failed} {
    fail "vvp failed: [lindex [split $output \n] end]"
}
if {![regexp -line {^unknown_outputs = \d+$} $output]} {
    fail "no line \"unknown_outputs = N\" in $log"
}
exit 0
