# Tests of meas/clock.tcl on synthetic waveforms

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join [file dirname $here] meas clock.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    tp_clkgen-clock-[pid]]
file mkdir $scratch

# Helpers

# Every input is rewritten by the generator before it is read, so the
# committed copies in tests/cases always match their first lines.
proc generate {name args} {
    set path [file join $::cases $name.txt]
    exec [info nameofexecutable] [file join $::cases phases.tcl] $path {*}$args
    return $path
}

proc run {args} {
    lassign [chan pipe] reader writer
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@ $writer} output options]
    close $writer
    set errors [read $reader]
    close $reader
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -code error $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output $errors]
}

# Returns "ok" when the figures are exactly the seven expected names, in
# order, each within its tolerance, and otherwise what differed.
proc measure {path expected args} {
    lassign [run $path --vdd 1.8 {*}$args] code output errors
    if {$code != 0} {
        return "exit $code: $errors"
    }
    set names {}
    set problems {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return "unreadable line '$line'"
        }
        lappend names $name
        set figures($name) $value
    }
    if {$names ne {freq_hz gap12_ns gap21_ns gap_ns duty1 duty2 overlap_ns}} {
        return "figures printed: $names"
    }
    foreach {name value} $expected {
        switch -glob -- $name {
            freq_hz {set tolerance [expr {$value * 1e-6}]}
            *_ns {set tolerance 1e-3}
            duty* {set tolerance 1e-4}
        }
        if {abs($figures($name) - $value) > $tolerance} {
            lappend problems "$name = $figures($name), expected $value"
        }
    }
    if {[llength $problems] > 0} {
        return [join $problems "; "]
    }
    return ok
}

# Returns "refused" when the script exits non-zero, prints no figure and
# gives a message on stderr that matches the pattern.
proc refuses {path pattern args} {
    lassign [run $path {*}$args] code output errors
    if {$code == 0} {
        return "exit 0 with: $output"
    }
    if {[string trim $output] ne ""} {
        return "figures printed: $output"
    }
    if {![string match $pattern $errors]} {
        return "message: $errors"
    }
    return refused
}

# Frequency and gaps

# Generator defaults: 1 MHz, PHI1 430 ns wide at 50%, gap12 40 ns, gap21
# 90 ns, 4 ns ramps. PHI2's width is then 1000 - 430 - 40 - 90 - 0.8 * 8
# = 433.6 ns.
test clock-1.1 {1 MHz with gap12 the smaller gap} -body {
    measure [generate mhz_gap12_small] {
        freq_hz 1e6 gap12_ns 40 gap21_ns 90 gap_ns 40
        duty1 0.43 duty2 0.4336 overlap_ns 0
    }
} -result ok

test clock-1.2 {1 MHz with gap21 the smaller gap} -body {
    measure [generate mhz_gap21_small -gap12 90 -gap21 40] {
        freq_hz 1e6 gap12_ns 90 gap21_ns 40 gap_ns 40
        duty1 0.43 duty2 0.4336 overlap_ns 0
    }
} -result ok

# PHI2 width: 4000 - 1500 - 120 - 300 - 0.8 * 21 = 2063.2 ns
test clock-1.3 {250 kHz with unequal duty and unequal edges} -body {
    measure [generate khz250 -period 4000 -high1 1500 -gap12 120 -gap21 300 \
            -rise 6 -fall 15 -stop 17700 -step 40] {
        freq_hz 250e3 gap12_ns 120 gap21_ns 300 gap_ns 120
        duty1 0.375 duty2 0.5158 overlap_ns 0
    }
} -result ok

# Phases and columns

test clock-2.1 {swapped phases swap the gaps and the duties} -body {
    measure [generate mhz_swapped -swap 1] {
        freq_hz 1e6 gap12_ns 90 gap21_ns 40 gap_ns 40
        duty1 0.4336 duty2 0.43 overlap_ns 0
    }
} -result ok

test clock-2.2 {columns are found by name in any order} -body {
    measure [generate mhz_columns -columns {time v(ck) v(phi2) v(phi1)}] {
        freq_hz 1e6 gap12_ns 40 gap21_ns 90 gap_ns 40
        duty1 0.43 duty2 0.4336 overlap_ns 0
    }
} -result ok

# Slow edges put the 10% and 50% points 4 ns and 10 ns from the ramp
# ends. PHI2 width: 1000 - 430 - 130 - 0.8 * 35 = 412 ns.
test clock-3.1 {gaps at 10% and duty at 50% of slow unequal edges} -body {
    measure [generate mhz_slow_edges -rise 10 -fall 25] {
        freq_hz 1e6 gap12_ns 40 gap21_ns 90 gap_ns 40
        duty1 0.43 duty2 0.412 overlap_ns 0
    }
} -result ok

# Overlap

# PHI2 width: 1000 - 480 + 15 - 60 - 6.4 = 468.6 ns
test clock-4.1 {overlap at the PHI1 to PHI2 edge gives a negative gap12} -body {
    measure [generate mhz_overlap12 -high1 480 -gap12 -15 -gap21 60] {
        freq_hz 1e6 gap12_ns -15 gap21_ns 60 gap_ns -15
        duty1 0.48 duty2 0.4686 overlap_ns 15
    }
} -result ok

# PHI2 width: 1000 - 480 + 15 + 25 - 6.4 = 553.6 ns
test clock-4.2 {overlap at both edges, the larger at PHI2 to PHI1} -body {
    measure [generate mhz_overlap_both -high1 480 -gap12 -15 -gap21 -25] {
        freq_hz 1e6 gap12_ns -15 gap21_ns -25 gap_ns -25
        duty1 0.48 duty2 0.5536 overlap_ns 25
    }
} -result ok

# Window and format

# Three 2 us cycles with 100 ns of overlap come first, and the 1 MHz
# clock starts at 6.05 us.
test clock-5.1 {rows before --from are ignored} -body {
    measure [generate mhz_startup -offset 50 -startup {2000 900 -100 200 3} \
            -stop 10350] {
        freq_hz 1e6 gap12_ns 40 gap21_ns 90 gap_ns 40
        duty1 0.43 duty2 0.4336 overlap_ns 0
    } --from 6e-6
} -result ok

test clock-5.2 {without --from the start-up cycles count} -body {
    measure [generate mhz_startup -offset 50 -startup {2000 900 -100 200 3} \
            -stop 10350] {gap12_ns -100 gap_ns -100 overlap_ns 100}
} -result ok

test clock-5.3 {a file that starts with its header, as ngspice writes it} -body {
    set source [open [generate mhz_gap12_small]]
    set text [read $source]
    close $source
    set path [file join $scratch plain.txt]
    set target [open $path w]
    puts -nonewline $target [regsub -all -line {^#.*\n} $text {}]
    close $target
    measure $path {freq_hz 1e6 gap12_ns 40 gap21_ns 90}
} -result ok

# Faults

test clock-6.1 {missing file} -body {
    refuses [file join $cases no_such_file.txt] {*no such file*} --vdd 1.8
} -result refused

test clock-6.2 {empty file} -body {
    close [open [file join $scratch empty.txt] w]
    refuses [file join $scratch empty.txt] {*empty file*} --vdd 1.8
} -result refused

test clock-6.3 {file cut in the middle of a row} -body {
    refuses [generate cut_mid_row -cut-row 100] {*line 102: 2 columns*} --vdd 1.8
} -result refused

test clock-6.4 {file cut to under two cycles} -body {
    refuses [generate cut_short -stop 1800] {*fewer than two whole cycles*} --vdd 1.8
} -result refused

test clock-6.5 {garbled number} -body {
    refuses [generate garbled_letter -garble {120 1.8O0e+00}] \
        {*line 122: '1.8O0e+00' is not a number*} --vdd 1.8
} -result refused

test clock-6.6 {nan in a row} -body {
    refuses [generate garbled_nan -garble {120 nan}] {*'nan' is not a number*} --vdd 1.8
} -result refused

test clock-6.7 {header without v(phi2)} -body {
    refuses [generate missing_phi2 -columns {time v(phi1) v(ck)}] \
        {*no v(phi2) column*} --vdd 1.8
} -result refused

test clock-6.8 {time that does not increase} -body {
    refuses [generate repeated_time -repeat-time 90] {*does not increase*} --vdd 1.8
} -result refused

test clock-6.9 {PHI2 stuck low} -body {
    refuses [generate phi2_stuck -stuck2 0] {*v(phi2) never crosses*} --vdd 1.8
} -result refused

test clock-6.10 {PHI2 never falls through 10% VDD} -body {
    refuses [generate phi2_high_low -low2 0.5] {*v(phi2) never crosses 10%*} --vdd 1.8
} -result refused

test clock-6.11 {no --vdd} -body {
    refuses [generate mhz_gap12_small] {usage:*}
} -result refused

test clock-6.12 {--from past every cycle} -body {
    refuses [generate mhz_gap12_small] {*fewer than two*} --vdd 1.8 --from 2.5e-6
} -result refused

test clock-6.13 {empty --from} -body {
    refuses [generate mhz_gap12_small] {*--from must be a number*} --vdd 1.8 --from ""
} -result refused

file delete -force $scratch
cleanupTests
