#!/usr/bin/env tclsh
# Frequency, gaps, duty and overlap of a two-phase clock from ngspice wrdata

set usage {usage: tclsh meas/clock.tcl FILE --vdd VOLTS [--from SECONDS]

FILE is ngspice wrdata output written with wr_singlescale and wr_vecnames:
a header line of names starting with time, then rows of numbers. Lines that
start with '#' may come before the header. Columns v(phi1) and v(phi2) are
required and others are ignored. Rows earlier than --from are dropped.

Figures, one per line as "name = number":
  freq_hz     PHI1 rising through 50% VDD, averaged over whole cycles
  gap12_ns    least time from PHI1 falling through 10% VDD to PHI2 rising
              through 10% VDD, over every PHI1 cycle
  gap21_ns    the same from PHI2 falling to PHI1 rising
  gap_ns      the smaller of gap12_ns and gap21_ns
  duty1       fraction of the period that PHI1 spends above 50% VDD
  duty2       the same for PHI2, over its own cycles
  overlap_ns  longest time both phases are above 10% VDD at once, 0 if never

A gap is negative when the phases overlap at that edge: the rising phase
crosses 10% VDD before the falling one does, and the gap is minus that time.
Crossing times are interpolated linearly between samples. Any fault in the
file, or fewer than two whole cycles of either phase, ends the script with
exit status 1 and a message on stderr, and no figures are printed.}

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Arguments

set file ""
set vdd ""
set from ""
set from_given 0
while {[llength $argv] > 0} {
    set argv [lassign $argv argument]
    switch -- $argument {
        --vdd {set argv [lassign $argv vdd]}
        --from {
            set argv [lassign $argv from]
            set from_given 1
        }
        -h - --help {
            puts $usage
            exit 0
        }
        default {
            if {[string match -* $argument] || $file ne ""} {
                puts stderr $usage
                exit 1
            }
            set file $argument
        }
    }
}
if {$file eq "" || $vdd eq ""} {
    puts stderr $usage
    exit 1
}
if {![is_number $vdd] || $vdd <= 0} {
    fail "--vdd must be a positive number of volts, not '$vdd'"
}
# An empty --from, as from a missing file of the bench, must not read as no --from
if {$from_given && ![is_number $from]} {
    fail "--from must be a number of seconds, not '$from'"
}

# Read the file

set text [read_file $file]
if {[string trim $text] eq ""} {
    fail "empty file: $file"
}

set header ""
set times {}
set phi1 {}
set phi2 {}
set previous ""
set number 0
foreach line [split $text \n] {
    incr number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
        continue
    }

    if {$header eq ""} {
        if {[string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set header [string tolower $fields]
        if {[lindex $header 0] ne "time"} {
            fail "line $number: header must start with time, not '[lindex $fields 0]'"
        }
        foreach name {v(phi1) v(phi2)} {
            if {[lsearch -exact $header $name] < 0} {
                fail "line $number: header has no $name column"
            }
        }
        set column1 [lsearch -exact $header v(phi1)]
        set column2 [lsearch -exact $header v(phi2)]
        set width [llength $header]
        continue
    }

    if {[llength $fields] != $width} {
        fail "line $number: [llength $fields] columns where the header has $width"
    }
    foreach field $fields {
        if {![is_number $field]} {
            fail "line $number: '$field' is not a number"
        }
    }
    set time [lindex $fields 0]
    if {$previous ne "" && $time <= $previous} {
        fail "line $number: time $time does not increase"
    }
    set previous $time
    if {$from ne "" && $time < $from} {
        continue
    }
    lappend times $time
    lappend phi1 [lindex $fields $column1]
    lappend phi2 [lindex $fields $column2]
}
if {$header eq ""} {
    fail "no header line in $file"
}
if {[llength $times] < 2} {
    fail "fewer than two rows after --from in $file"
}

# Crossings

proc first_after {times limit} {
    foreach t $times {
        if {$t > $limit} {
            return $t
        }
    }
    return ""
}

set edges {}
foreach phase {1 2} values [list $phi1 $phi2] {
    foreach fraction {0.1 0.5} {
        set level [expr {$fraction * $vdd}]
        lassign [crossings $times $values $level] start rises falls
        set percent [expr {round($fraction * 100)}]
        if {[llength $rises] + [llength $falls] == 0} {
            fail "v(phi$phase) never crosses $percent% of VDD ([format %g $level] V)"
        }
        if {[llength $rises] < 3} {
            fail "fewer than two whole cycles of v(phi$phase) at $percent% of VDD"
        }
        dict set edges $phase $percent [list $start $rises $falls]
    }
}

# Frequency and duty

foreach phase {1 2} {
    lassign [dict get $edges $phase 50] start rises falls
    set high 0.0
    foreach rise [lrange $rises 0 end-1] {
        set high [expr {$high + [first_after $falls $rise] - $rise}]
    }
    set span [expr {[lindex $rises end] - [lindex $rises 0]}]
    set duty($phase) [expr {$high / $span}]
    if {$phase == 1} {
        set freq [expr {([llength $rises] - 1) / $span}]
    }
}

# Gaps

# Each handover is found inside one cycle of the falling phase: after it
# rises, it falls and the other phase rises once, in either order.
proc least_gap {edges from to} {
    lassign [dict get $edges $from 10] start rises falls
    set other [lindex [dict get $edges $to 10] 1]
    set least ""
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall [first_after $falls $rise]
        set handover [first_after $other $rise]
        if {$handover eq "" || $handover >= $next} {
            fail "v(phi$to) does not rise between the v(phi$from) rises at $rise s and $next s"
        }
        set gap [expr {$handover - $fall}]
        if {$least eq "" || $gap < $least} {
            set least $gap
        }
    }
    return $least
}

set gap12 [least_gap $edges 1 2]
set gap21 [least_gap $edges 2 1]

# Overlap

set spans1 [high_spans $times {*}[dict get $edges 1 10]]
set spans2 [high_spans $times {*}[dict get $edges 2 10]]
set overlap 0.0
set i 0
set j 0
while {$i < [llength $spans1] && $j < [llength $spans2]} {
    lassign [lindex $spans1 $i] begin1 end1
    lassign [lindex $spans2 $j] begin2 end2
    set overlap [expr {max($overlap, min($end1, $end2) - max($begin1, $begin2))}]
    if {$end1 < $end2} {
        incr i
    } else {
        incr j
    }
}

# Figures

puts [format "freq_hz = %.7g" $freq]
puts [format "gap12_ns = %.4f" [expr {$gap12 * 1e9}]]
puts [format "gap21_ns = %.4f" [expr {$gap21 * 1e9}]]
puts [format "gap_ns = %.4f" [expr {min($gap12, $gap21) * 1e9}]]
puts [format "duty1 = %.5f" $duty(1)]
puts [format "duty2 = %.5f" $duty(2)]
puts [format "overlap_ns = %.4f" [expr {$overlap * 1e9}]]
