# Tests of meas/enable.tcl on synthetic waveforms

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join [file dirname $here] meas enable.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    tp_clkgen-enable-[pid]]
file mkdir $scratch

# Helpers

# Every input is rewritten by the generator before it is read, so the
# committed copies in tests/cases always match their first lines.
proc generate {name args} {
    set path [file join $::cases enable_$name.txt]
    exec [info nameofexecutable] [file join $::cases enable_waves.tcl] $path {*}$args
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

# Returns "ok" when the script prints the expected names in order and each
# expected figure within its tolerance, and otherwise what differed.
proc measure {path expected args} {
    lassign [run $path --vdd 1.8 {*}$args] code output errors
    if {$code != 0} {
        return "exit $code: $errors"
    }
    set names {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return "unreadable line '$line'"
        }
        lappend names $name
        set figures($name) $value
    }
    set order {pulses1 pulses2 width1_ns width2_ns period_ns runts dips shortest_pct
        overlap_ns gap12_ns gap21_ns gap_ns}
    if {"--wake" in $args} {
        lappend order wake_us
    }
    if {$names ne [lrange $order 0 end]} {
        return "figures printed: $names"
    }
    set problems {}
    foreach {name value} $expected {
        switch -glob -- $name {
            pulses* - runts - dips {set tolerance 0}
            *_ns {set tolerance 1e-3}
            *_us {set tolerance 1e-5}
            *_pct {set tolerance 1e-3}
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

# The generator's defaults give PHI1 430 ns wide at 50% VDD every 1000 ns,
# gap12 40 ns, gap21 90 ns and 4 ns ramps, so PHI2 is 1000 - 430 - 40 - 90
# - 0.8 * 8 = 433.6 ns wide. Eight cycles start at -300 ns, so the first
# PHI1 pulse is cut by the start of the file. The settled window of 0 to
# 2.7 us holds two PHI1 and three PHI2 pulses of the default shape.
set base {-cycles 8}
set window {--settled 0 2.7e-6}

# Steady clock

test enable-1.1 {steady clock, settled over the whole file} -body {
    measure [generate steady {*}$base] {
        pulses1 7 pulses2 8 width1_ns 430 width2_ns 433.6 period_ns 1000
        runts 0 dips 0 shortest_pct 100 overlap_ns 0
        gap12_ns 40 gap21_ns 90 gap_ns 40
    }
} -result ok

test enable-1.2 {swapped phases swap the gaps, widths and counts} -body {
    measure [generate swapped {*}$base -swap 1] {
        pulses1 8 pulses2 7 width1_ns 433.6 width2_ns 430 period_ns 1000
        runts 0 overlap_ns 0 gap12_ns 90 gap21_ns 40 gap_ns 40
    }
} -result ok

test enable-1.3 {columns are found by name in any order} -body {
    measure [generate columns {*}$base -columns {time v(phi2) v(en) v(phi1)}] {
        pulses1 7 pulses2 8 width1_ns 430 width2_ns 433.6
        gap12_ns 40 gap21_ns 90
    }
} -result ok

# Runts

# PHI1 is 380 ns wide in cycle 4 and 390 ns in cycle 6, either side of 90%
# of 430 ns (387 ns).
test enable-2.1 {a PHI1 pulse under 90% of the settled width is a runt} -body {
    measure [generate runt_narrow {*}$base -width1 {4 380 6 390}] {
        width1_ns 430 runts 1 shortest_pct 88.372
    } {*}$window
} -result ok

test enable-2.2 {the same pulses in the other order} -body {
    measure [generate runt_order {*}$base -width1 {4 390 6 380}] {
        width1_ns 430 runts 1 shortest_pct 88.372
    } {*}$window
} -result ok

test enable-2.3 {a pulse that crosses 10% but never 50% is a runt} -body {
    measure [generate runt_low {*}$base -peak1 {5 0.6}] {
        pulses1 7 runts 1 shortest_pct 0
    } {*}$window
} -result ok

test enable-2.4 {a pulse under 10% is no pulse} -body {
    measure [generate runt_tiny {*}$base -peak1 {5 0.15}] {
        pulses1 6 runts 0 shortest_pct 100
    } {*}$window
} -result ok

# PHI2 is 300 ns wide in cycle 3: 300 / 433.6 = 69.188%
test enable-2.5 {a runt of PHI2} -body {
    measure [generate runt_phi2 {*}$base -width2 {3 300}] {
        width2_ns 433.6 runts 1 shortest_pct 69.188
    } {*}$window
} -result ok

# EN falls at 2.9 us. Three later PHI1 pulses of 380 ns would pull the mean
# over the whole file down to 408.6 ns, and 90% of that is under 380 ns.
test enable-2.6 {the settled width comes from before the first EN edge} -body {
    measure [generate settled_en {*}$base -en {0 1.8 2898 1.8 2902 0}\
            -width1 {4 380 5 380 6 380}] {
        width1_ns 430 runts 3
    }
} -result ok

# From 3.5 us: 380, 380, 380 and 430 ns, 392.5 ns on average
test enable-2.7 {--settled sets the window} -body {
    measure [generate settled_en {*}$base -en {0 1.8 2898 1.8 2902 0}\
            -width1 {4 380 5 380 6 380}] {
        width1_ns 392.5 runts 0
    } --settled 3.5e-6 7.7e-6
} -result ok

# Gaps and overlap

test enable-3.1 {gap21 the smaller, in cycle 5} -body {
    measure [generate gaps_late {*}$base -gap12at {2 30} -gap21at {5 20}] {
        overlap_ns 0 gap12_ns 30 gap21_ns 20 gap_ns 20
    } {*}$window
} -result ok

test enable-3.2 {gap21 the smaller, in cycle 2} -body {
    measure [generate gaps_early {*}$base -gap21at {2 20} -gap12at {5 30}] {
        overlap_ns 0 gap12_ns 30 gap21_ns 20 gap_ns 20
    } {*}$window
} -result ok

test enable-3.3 {PHI2 rising before PHI1 falls gives a negative gap12} -body {
    measure [generate overlap12 {*}$base -gap12at {3 -15}] {
        overlap_ns 15 gap12_ns -15 gap21_ns 90 gap_ns -15
    } {*}$window
} -result ok

test enable-3.4 {PHI1 rising before PHI2 falls gives a negative gap21} -body {
    measure [generate overlap21 {*}$base -gap21at {4 -25}] {
        overlap_ns 25 gap12_ns 40 gap21_ns -25 gap_ns -25
    } {*}$window
} -result ok

# Wake

# EN is low from 3 us to 6 us and the cycle from 3.7 us has no pulses. The
# clock starts again at 8 us with periods of 1500, 1200, 1050, 1015 and then
# 1000 ns. The 1015 ns period is the first within 2%, so the wake ends at
# its end, 12.767 us (PHI1 crosses 50% 2 ns after its ramp starts).
set wake_en {0 1.8 2998 1.8 3002 0 5998 0 6002 1.8}
set wake_starts {-300 700 1700 2700 3700 8000 9500 10700 11750 12765 13765 14765 15765}

test enable-4.1 {wake to the first settled period} -body {
    measure [generate wake -starts $wake_starts -en $wake_en -drop1 4 -drop2 4] {
        pulses1 11 pulses2 12 width1_ns 430 width2_ns 433.6 period_ns 1000
        runts 0 wake_us 6.767
    } --wake 6e-6
} -result ok

# A 1030 ns period after the 1015 ns one moves the wake to the end of the
# next, 14.797 us.
test enable-4.2 {every period after the wake must be settled} -body {
    measure [generate wake_late -starts {-300 700 1700 2700 3700 8000 9500 10700
            11750 12765 13795 14795 15795} -en $wake_en -drop1 4 -drop2 4] {
        runts 0 wake_us 8.797
    } --wake 6e-6
} -result ok

test enable-4.3 {EN falling again ends the wake's periods} -body {
    measure [generate wake_again -starts $wake_starts -en [concat $wake_en\
            {14200 1.8 14204 0}] -drop1 {4 11 12} -drop2 {4 11 12}] {
        wake_us 6.767
    } --wake 6e-6
} -result ok

# Faults

test enable-5.1 {missing file} -body {
    refuses [file join $cases no_such_file.txt] {*no such file*} --vdd 1.8
} -result refused

test enable-5.2 {empty file} -body {
    close [open [file join $scratch empty.txt] w]
    refuses [file join $scratch empty.txt] {*empty file*} --vdd 1.8
} -result refused

test enable-5.3 {file cut in the middle of a row} -body {
    refuses [generate cut_mid_row {*}$base -cut-row 100] {*line 102: 2 columns*} --vdd 1.8
} -result refused

test enable-5.4 {file cut at a row, short of --end} -body {
    refuses [generate cut_short {*}$base -stop 6000] {*short of --end*} \
        --vdd 1.8 --end 7.7e-6
} -result refused

test enable-5.5 {the whole file reaches --end} -body {
    measure [generate steady {*}$base] {runts 0} --end 7.7e-6
} -result ok

test enable-5.6 {garbled number} -body {
    refuses [generate garbled_letter {*}$base -garble {120 1.8O0e+00}] \
        {*line 122: '1.8O0e+00' is not a number*} --vdd 1.8
} -result refused

test enable-5.7 {nan in a row} -body {
    refuses [generate garbled_nan {*}$base -garble {120 nan}] {*'nan' is not a number*} --vdd 1.8
} -result refused

test enable-5.8 {header without v(en)} -body {
    refuses [generate missing_en {*}$base -columns {time v(phi1) v(phi2)}] \
        {*no v(en) column*} --vdd 1.8
} -result refused

test enable-5.9 {time that does not increase} -body {
    refuses [generate repeated_time {*}$base -repeat-time 90] {*does not increase*} --vdd 1.8
} -result refused

test enable-5.10 {PHI2 never rises} -body {
    refuses [generate phi2_dead {*}$base -drop2 {0 1 2 3 4 5 6 7}] \
        {*v(phi2) never rises*} --vdd 1.8
} -result refused

test enable-5.11 {a settled window with one PHI1 pulse} -body {
    refuses [generate steady {*}$base] {*fewer than two whole pulses of v(phi1)*} \
        --vdd 1.8 --settled 0 1.6e-6
} -result refused

# The file ends at 13 us, after the 1015 ns period alone
test enable-5.12 {a wake with one settled period} -body {
    refuses [generate wake_short -starts [lrange $wake_starts 0 9] -en $wake_en \
            -drop1 4 -drop2 4 -stop 13000] {*fewer than two v(phi1) periods*} \
        --vdd 1.8 --wake 6e-6
} -result refused

test enable-5.13 {a wake time outside the file} -body {
    refuses [generate steady {*}$base] {*outside the file*} --vdd 1.8 --wake 9e-6
} -result refused

test enable-5.14 {no --vdd} -body {
    refuses [generate steady {*}$base] {usage:*}
} -result refused

test enable-5.15 {an unknown option} -body {
    refuses [generate steady {*}$base] {usage:*} --vdd 1.8 --from 0
} -result refused

test enable-5.16 {empty --wake} -body {
    refuses [generate steady {*}$base] {*--wake must be a number*} --vdd 1.8 --wake ""
} -result refused

file delete -force $scratch
cleanupTests
