#!/usr/bin/env tclsh
# trim_search_run: the search on the ring model for one table (tclsh benches/trim_search_run.tcl TABLE [FOLDER])

namespace eval ::trim_search {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc trim_search_run {table work} {
    set root $::trim_search::root
    set table [file normalize $table]
    if {![file isfile $table]} {
        error "no table $table"
    }
    set work [file normalize $work]
    file mkdir $work
    set sources [list \
        [file join $root tb trim_search_tb.sv] \
        [file join $root rtl tp_trim.sv] \
        [file join $root model tp_ring_model.sv]]
    set image [file join $work trim_search.vvp]
    set log [file join $work trim_search.log]
    file delete -force $image $log

    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
        error "iverilog failed: $output"
    }
    if {![file isfile $image]} {
        error "iverilog wrote no $image"
    }
    set failed [catch {exec vvp -n $image +tables=$table 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$failed} {
        error "vvp failed (see $log): [lindex [split $output \n] end]"
    }
    set lines {}
    foreach name {code nearest f_mhz code_error} {
        if {![regexp -line "^$name = \\S+\$" $output line]} {
            error "no line \"$name = ...\" in $log"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh benches/trim_search_run.tcl TABLE \[WORKDIR\]"
        exit 1
    }
    if {[llength $argv] == 2} {
        set work [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $::trim_search::root build trim_search]
    }
    if {[catch {trim_search_run [lindex $argv 0] $work} result]} {
        puts stderr "trim_search_run.tcl: $result"
        exit 1
    }
    puts $result
    exit 0
}
