#!/usr/bin/env tclsh
# Phase pulses, runts, overlap, gaps and wake time of a two-phase clock across EN edges

set usage {usage: tclsh meas/enable.tcl FILE --vdd VOLTS [--settled FROM TO] [--wake SECONDS] [--end SECONDS]

FILE is ngspice wrdata output written with wr_singlescale and wr_vecnames:
a header line of names starting with time, then rows of numbers. Lines that
start with '#' may come before the header. Columns v(en), v(phi1) and
v(phi2) are required and others are ignored.

The settled window runs from the first row to EN's first crossing of 50%
VDD, or over the whole file if EN never crosses. --settled FROM TO sets it
in seconds. It must hold two whole pulses of each phase, and two PHI1 rises
when --wake is given. --end makes a file that stops short of that time fail.

Figures, one per line as "name = number":
  pulses1, pulses2     whole pulses of each phase, from a rise through 10% VDD
                       to the next fall through it; pulses cut by either end
                       of the file are left out
  width1_ns, width2_ns settled width of each phase at 50% VDD, the mean over
                       the whole pulses in the settled window
  period_ns            settled PHI1 period, from the first rise through 50%
                       VDD of each pulse to that of the next
  runts                whole pulses narrower at 50% VDD than 90% of their
                       phase's settled width; a pulse that crosses 10% but
                       not 50% has no width and is always a runt
  dips                 whole pulses that rise through 50% VDD more than once;
                       the longest stretch above 50% is their width
  shortest_pct         narrowest whole pulse against its phase's settled width
  overlap_ns           longest time both phases are above 10% VDD at once
  gap12_ns             least time from PHI1 falling through 10% VDD to PHI2
                       rising through it, over every PHI2 rise after a PHI1
                       fall; negative when PHI1 is still high, by the time
                       until it falls
  gap21_ns             the same from PHI2 falling to PHI1 rising
  gap_ns               the smaller of gap12_ns and gap21_ns
  wake_us              with --wake: from that time to the end of the first
                       PHI1 period (as period_ns) that is within
                       2% of the settled period and after which every period
                       is too, up to EN's next fall; two such periods at
                       least must follow the wake

Crossing times are interpolated linearly between samples. A fault in the
file or in the waveforms it holds ends the script with exit status 1 and a
message on stderr, and no figures are printed.}

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Arguments

set file ""
set vdd ""
set settled {}
set wake ""
set end ""
while {[llength $argv] > 0} {
    set argv [lassign $argv argument]
    switch -- $argument {
        --vdd {set argv [lassign $argv vdd]}
        --settled {
            if {[llength $argv] < 2} {
                fail "--settled needs two times, FROM and TO"
            }
            set argv [lassign $argv from to]
            set settled [list $from $to]
        }
        --wake {
            if {[llength $argv] < 1} {
                fail "--wake needs a time"
            }
            set argv [lassign $argv wake]
            if {![is_number $wake]} {
                fail "--wake must be a number of seconds, not '$wake'"
            }
        }
        --end {
            if {[llength $argv] < 1} {
                fail "--end needs a time"
            }
            set argv [lassign $argv end]
            if {![is_number $end]} {
                fail "--end must be a number of seconds, not '$end'"
            }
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
if {[llength $settled] == 2} {
    lassign $settled from to
    if {![is_number $from] || ![is_number $to] || $to <= $from} {
        fail "--settled needs two numbers of seconds, FROM before TO, not '$from' '$to'"
    }
}

# Read the file

set text [read_file $file]
if {[string trim $text] eq ""} {
    fail "empty file: $file"
}

set header ""
set times {}
set en {}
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
        foreach name {v(en) v(phi1) v(phi2)} {
            if {[lsearch -exact $header $name] < 0} {
                fail "line $number: header has no $name column"
            }
        }
        set column_en [lsearch -exact $header v(en)]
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
    lappend times $time
    lappend en [lindex $fields $column_en]
    lappend phi1 [lindex $fields $column1]
    lappend phi2 [lindex $fields $column2]
}
if {$header eq ""} {
    fail "no header line in $file"
}
if {[llength $times] < 2} {
    fail "fewer than two rows in $file"
}
set first [lindex $times 0]
set last [lindex $times end]
if {$end ne "" && $last < $end * (1 - 1e-9)} {
    fail "the file ends at $last s, short of --end $end s"
}

# Crossings

set low [expr {0.1 * $vdd}]
set half [expr {0.5 * $vdd}]
foreach phase {1 2} values [list $phi1 $phi2] {
    lassign [crossings $times $values $low] start rises falls
    if {[llength $rises] == 0} {
        fail "v(phi$phase) never rises through 10% of VDD ([format %g $low] V)"
    }
    set spans($phase) [high_spans $times $start $rises $falls]
    set rises10($phase) $rises
    set falls10($phase) $falls
    lassign [crossings $times $values $half] start rises falls
    set rises50($phase) $rises
    set falls50($phase) $falls
}
lassign [crossings $times $en $half] start en_rises en_falls
set en_edges [lsort -real [concat $en_rises $en_falls]]

# Pulses

# Each span above 10% that begins with a crossing is one pulse, and it is
# whole when it also ends with one. Its start is its first rise through 50%
# and its width the longest stretch above 50%, zero when it never gets
# there. A pulse that rises through 50% more than once has a dip.
proc pulses {spans rises falls} {
    set result {}
    foreach span $spans {
        lassign $span begin finish opened closed
        if {!$opened} {
            continue
        }
        set start ""
        set width 0.0
        set count 0
        foreach rise $rises {
            if {$rise <= $begin || $rise >= $finish} {
                continue
            }
            incr count
            if {$start eq ""} {
                set start $rise
            }
            set stop $finish
            foreach fall $falls {
                if {$fall > $rise} {
                    set stop [expr {min($fall, $finish)}]
                    break
                }
            }
            set width [expr {max($width, $stop - $rise)}]
        }
        lappend result [list $begin $finish $closed $start $width [expr {$count > 1}]]
    }
    return $result
}

foreach phase {1 2} {
    set pulse_list($phase) {}
    set starts($phase) {}
    foreach pulse [pulses $spans($phase) $rises50($phase) $falls50($phase)] {
        lassign $pulse begin finish closed start
        if {$closed} {
            lappend pulse_list($phase) $pulse
        }
        if {$start ne ""} {
            lappend starts($phase) $start
        }
    }
}

# Settled window

if {[llength $settled] == 2} {
    lassign $settled window_from window_to
} else {
    set window_from $first
    set window_to [expr {[llength $en_edges] > 0 ? [lindex $en_edges 0] : $last}]
}
foreach phase {1 2} {
    set widths {}
    foreach pulse $pulse_list($phase) {
        lassign $pulse begin finish closed start width
        if {$begin >= $window_from && $finish <= $window_to} {
            lappend widths $width
        }
    }
    if {[llength $widths] < 2} {
        fail "fewer than two whole pulses of v(phi$phase) in the settled window,\
            [format %g $window_from] s to [format %g $window_to] s"
    }
    set settled_width($phase) [expr {[tcl::mathop::+ {*}$widths] / [llength $widths]}]
    if {$settled_width($phase) <= 0} {
        fail "v(phi$phase) never reaches 50% of VDD in the settled window"
    }
}

set window_rises {}
foreach rise $starts(1) {
    if {$rise >= $window_from && $rise <= $window_to} {
        lappend window_rises $rise
    }
}
set period ""
if {[llength $window_rises] >= 2} {
    set period [expr {([lindex $window_rises end] - [lindex $window_rises 0]) / ([llength $window_rises] - 1)}]
}

# Runts

set runts 0
set dips 0
set shortest ""
foreach phase {1 2} {
    foreach pulse $pulse_list($phase) {
        lassign $pulse begin finish closed start width dip
        incr dips $dip
        set share [expr {$width / $settled_width($phase)}]
        if {$share < 0.9} {
            incr runts
        }
        if {$shortest eq "" || $share < $shortest} {
            set shortest $share
        }
    }
}

# Overlap

set overlap 0.0
set i 0
set j 0
while {$i < [llength $spans(1)] && $j < [llength $spans(2)]} {
    lassign [lindex $spans(1) $i] begin1 end1
    lassign [lindex $spans(2) $j] begin2 end2
    set overlap [expr {max($overlap, min($end1, $end2) - max($begin1, $begin2))}]
    if {$end1 < $end2} {
        incr i
    } else {
        incr j
    }
}

# Gaps

# Every rise of one phase after a fall of the other is a handover. When the
# other phase is high at that rise, the gap is minus the time until it falls.
proc least_gap {rises spans from to} {
    set least ""
    foreach rise $rises {
        set gap ""
        foreach span $spans {
            lassign $span begin finish
            if {$begin <= $rise && $rise < $finish} {
                set gap [expr {$rise - $finish}]
                break
            }
            if {$finish <= $rise} {
                set gap [expr {$rise - $finish}]
            }
        }
        if {$gap ne "" && ($least eq "" || $gap < $least)} {
            set least $gap
        }
    }
    if {$least eq ""} {
        fail "v(phi$to) never rises after v(phi$from) has fallen"
    }
    return $least
}

set gap12 [least_gap $rises10(2) $spans(1) 1 2]
set gap21 [least_gap $rises10(1) $spans(2) 2 1]

# Wake

if {$wake ne ""} {
    if {$period eq ""} {
        fail "fewer than two v(phi1) rises in the settled window, so no settled period"
    }
    if {$wake < $first || $wake > $last} {
        fail "--wake $wake s is outside the file, $first s to $last s"
    }
    set limit $last
    foreach fall $en_falls {
        if {$fall > $wake} {
            set limit $fall
            break
        }
    }
    set after {}
    foreach rise $starts(1) {
        if {$rise > $wake && $rise <= $limit} {
            lappend after $rise
        }
    }

    # the earliest period from which every period to the end is settled
    set settle ""
    for {set k [expr {[llength $after] - 2}]} {$k >= 0} {incr k -1} {
        set length [expr {[lindex $after $k+1] - [lindex $after $k]}]
        if {abs($length - $period) > 0.02 * $period} {
            break
        }
        set settle $k
    }
    if {$settle eq "" || [llength $after] - 1 - $settle < 2} {
        fail "fewer than two v(phi1) periods within 2% of the settled\
            [format %.6g [expr {$period * 1e9}]] ns follow the wake at $wake s"
    }
    set wake_time [expr {[lindex $after $settle+1] - $wake}]
}

# Figures

puts "pulses1 = [llength $pulse_list(1)]"
puts "pulses2 = [llength $pulse_list(2)]"
puts [format "width1_ns = %.4f" [expr {$settled_width(1) * 1e9}]]
puts [format "width2_ns = %.4f" [expr {$settled_width(2) * 1e9}]]
if {$period ne ""} {
    puts [format "period_ns = %.4f" [expr {$period * 1e9}]]
}
puts "runts = $runts"
puts "dips = $dips"
puts [format "shortest_pct = %.3f" [expr {$shortest * 100}]]
puts [format "overlap_ns = %.4f" [expr {$overlap * 1e9}]]
puts [format "gap12_ns = %.4f" [expr {$gap12 * 1e9}]]
puts [format "gap21_ns = %.4f" [expr {$gap21 * 1e9}]]
puts [format "gap_ns = %.4f" [expr {min($gap12, $gap21) * 1e9}]]
if {$wake ne ""} {
    puts [format "wake_us = %.5f" [expr {$wake_time * 1e6}]]
}
