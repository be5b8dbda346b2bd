#!/usr/bin/env tclsh
# trim_search_run: tp_trim's search on the ring model with a given table
#
# usage: tclsh benches/trim_search_run.tcl TABLE [WORKDIR]
#    or: source benches/trim_search_run.tcl; trim_search_run TABLE WORKDIR
#
# Compiles tb/trim_search_tb.sv, rtl/tp_trim.sv and model/tp_ring_model.sv with
# iverilog -g2012 into WORKDIR ($SIGNOFF_DIR, else build/trim_search, when not
# given), with the table as the macro TRIM_TABLES, runs vvp there with
# +tables=TABLE and keeps the output in trim_search.log. Run as a script, it
# prints the lines
#   code = C
#   nearest = K
#   f_mhz = F
#   code_error = E
# and exits 1 with a message on stderr on a compile error, a run error or a
# missing line. The procedure returns those four lines and raises an error
# instead of exiting. The table format is tp_ring_model's: "codes 64", 64 VB
# lines, "points N", N lines "vb t_rise_ns t_fall_ns".

namespace eval ::trim_search {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc trim_search_run {table work} {
    set root $::trim_search::root
    set table [file normalize $table]
    if {![file isfile $table]} {
        error "no table $table"
    }
    if {[regexp {["\\]} $table]} {
        error "a table path with a quote or backslash cannot pass as a macro: $table"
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

    if {[catch {exec iverilog -g2012 -DTRIM_TABLES="$table" -o $image {*}$sources 2>@1} output]} {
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
