#!/usr/bin/env tclsh
# trim_search_run: the search on the ring model for one table (tclsh benches/trim_search_run.tcl TABLE [FOLDER])

source [file join [file dirname [info script]] icarus.tcl]

# the figure lines of one search on the model with TABLE, run in WORK
proc trim_search_run {table work} {
    set table [file normalize $table]
    if {![file isfile $table]} {
        error "no table $table"
    }
    set output [icarus::run trim_search $work {tb/trim_search_tb.sv rtl/tp_trim.sv model/tp_ring_model.sv} \
        {code nearest f_mhz code_error} +tables=$table]
    set lines {}
    foreach name {code nearest f_mhz code_error} {
        regexp -line "^$name = \\S+\$" $output line
        lappend lines $line
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh benches/trim_search_run.tcl TABLE \[FOLDER\]"
        exit 1
    }
    set work [expr {[llength $argv] == 2 ? [lindex $argv 1] : [icarus::folder trim_search]}]
    if {[catch {trim_search_run [lindex $argv 0] $work} result]} {
        puts stderr "trim_search_run.tcl: $result"
        exit 1
    }
    puts $result
}
