#!/usr/bin/env tclsh
# trim_rtl: tp_trim's self-checking testbench around the ring model (tclsh benches/trim_rtl.tcl [TABLE])

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "trim_rtl.tcl: $message"
    exit 1
}

if {[llength $argv] > 1} {
    fail "usage: tclsh benches/trim_rtl.tcl \[TABLE\]"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build trim_rtl]
}
file mkdir $work

if {[llength $argv] == 1} {
    set table [file normalize [lindex $argv 0]]
} else {
    set table [file join $root tests cases model_tt.tab]
}
if {![file isfile $table]} {
    fail "no table $table"
}

set sources [list \
    [file join $root tb trim_rtl_tb.sv] \
    [file join $root rtl tp_trim.sv] \
    [file join $root model tp_ring_model.sv]]
set image [file join $work trim_rtl.vvp]
set log [file join $work trim_rtl.log]
file delete -force $image $log

if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
    puts $output
    fail "iverilog failed"
}
if {![file isfile $image]} {
    fail "iverilog wrote no $image"
}

cd $work
set failed [catch {exec vvp -n $image +tables=$table 2>@1} output]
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
if {![regexp -line {^failures = \d+$} $output]} {
    fail "no line \"failures = N\" in $log"
}
exit 0
