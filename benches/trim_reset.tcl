#!/usr/bin/env tclsh
# trim_reset: the reset test of tp_trim in Icarus

source [file join [file dirname [info script]] icarus.tcl]

# Writes the registers of tp_trim, as Yosys finds them after proc, into
# WORK/flops.vh as the macros that the testbench reads, and returns their
# number. The list comes from the design, so that a register added later is
# probed too, and an empty or garbled list is an error rather than a pass.
proc write_flop_list {work} {
    set work [file normalize $work]
    file mkdir $work
    set found [file join $work flops.txt]
    file delete -force $found
    set script [join [list \
        "read_slang [file join $icarus::root rtl tp_trim.sv] --top tp_trim" \
        proc \
        "select -write $found t:\$*dff* t:\$*dlatch* %u %x:+\[Q\] t:\$*dff* t:\$*dlatch* %u %d"] "; "]
    if {[catch {exec yosys -q -p $script 2>@1} output]} {
        error "yosys failed: $output"
    }
    if {![file isfile $found]} {
        error "yosys wrote no $found"
    }
    set channel [open $found]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set names {}
    foreach line $lines {
        if {![regexp {^tp_trim/([A-Za-z_][A-Za-z0-9_]*)$} $line -> name]} {
            error "not a register of tp_trim in $found: \"$line\""
        }
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "yosys found no register in tp_trim"
    }

    set text "// registers of tp_trim, listed by Yosys after proc\n"
    append text "`define TRIM_FLOP_COUNT [llength $names]\n`define TRIM_FLOPS \\\n"
    set index 0
    foreach name $names {
        append text "    `TRIM_FLOP($index, $name) \\\n"
        incr index
    }
    append text "\n"
    set channel [open [file join $work flops.vh] w]
    puts -nonewline $channel $text
    close $channel
    return [llength $names]
}

set work [icarus::folder trim_reset]
if {[catch {
    set count [write_flop_list $work]
    icarus::run trim_reset $work [list [file join [file normalize $work] flops.vh] \
        tb/trim_reset_tb.sv rtl/tp_trim.sv] {unknown_outputs unknown_flops}
} output]} {
    puts stderr "trim_reset.tcl: $output"
    exit 1
}
puts "registers listed by Yosys: $count"
icarus::show $output
