#!/usr/bin/env tclsh
# trim_rtl: tp_trim's self-checking testbench around the ring model (tclsh benches/trim_rtl.tcl [TABLE])

source [file join [file dirname [info script]] icarus.tcl]

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh benches/trim_rtl.tcl \[TABLE\]"
    exit 1
}
set table [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "$icarus::root/tests/cases/model_tt.tab"}]]
if {![file isfile $table]} {
    puts stderr "trim_rtl.tcl: no table $table"
    exit 1
}

if {[catch {icarus::run trim_rtl [icarus::folder trim_rtl] \
        {tb/trim_rtl_tb.sv rtl/tp_trim.sv model/tp_ring_model.sv} failures +tables=$table} output]} {
    puts stderr "trim_rtl.tcl: $output"
    exit 1
}
icarus::show $output
