#!/usr/bin/env tclsh
# trim_reset: the reset test of tp_trim in Icarus

source [file join [file dirname [info script]] icarus.tcl]

if {[catch {icarus::run trim_reset [icarus::folder trim_reset] \
        {tb/trim_reset_tb.sv rtl/tp_trim.sv} unknown_outputs} output]} {
    puts stderr "trim_reset.tcl: $output"
    exit 1
}
icarus::show $output
