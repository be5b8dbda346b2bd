# Tests of meas/curves.tcl on synthetic model curves and noc logs

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] meas curves.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    tp_clkgen-curves-[pid]]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One folder of curves. At 27 C and 1.8 V the frequency falls by 0.02 MHz a
# code from f0 at code 0, and every other point scales that curve by its own
# factor, so the drift at any code is the factor less one.
proc folder {name f0 {temp_factors {0.8 0.9 1.0 1.05 1.1}} {supply_factors {0.95 0.98 1.0 1.01 1.02}}} {
    set base [file join $::scratch $name]
    foreach corner {tt ss ff} {
        foreach temp {-40 -10 27 55 85} factor $temp_factors {
            set text ""
            for {set code 0} {$code < 64} {incr code} {
                append text "$code [expr {$factor * ($f0 - 0.02 * $code)}]\n"
            }
            write [file join $base $corner t${temp}_v1.8.txt] $text
        }
        foreach vdd {1.62 1.71 1.89 1.98} factor [lreplace $supply_factors 2 2] {
            set text ""
            for {set code 0} {$code < 64} {incr code} {
                append text "$code [expr {$factor * ($f0 - 0.02 * $code)}]\n"
            }
            write [file join $base $corner t27_v${vdd}.txt] $text
        }
        set log ""
        for {set tap 0} {$tap < 4} {incr tap} {
            append log "gap12_tap${tap}_ns = [expr {20 * ($tap + 1)}]\n"
            append log "gap21_tap${tap}_ns = [expr {20 * ($tap + 1) - 3}]\n"
        }
        write [file join $base noc_$corner.log] $log
    }
    return $base
}

proc data {base} {
    set status [catch {exec [info nameofexecutable] $::script $base --data 2>@1} output]
    if {$status} {
        return -code error $output
    }
    return $output
}

proc field {output corner name} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $corner && [lindex $line 1] eq $name} {
            return [lrange $line 2 end]
        }
    }
    return -code error "no $corner $name"
}

proc refuses {base pattern} {
    set status [catch {exec [info nameofexecutable] $::script $base --data 2>@1} output]
    if {!$status} {
        return "exit 0 with: $output"
    }
    if {![string match $pattern $output]} {
        return "message: $output"
    }
    return refused
}

# Trimmed code and drift

test trimmed-below {1.000 MHz lies between codes 20 and 21, nearer 20} -body {
    # f = 1.405 - 0.02 code: 1.005 at 20, 0.985 at 21
    field [data [folder below 1.405]] tt code
} -result 20

test trimmed-above {the same spacing the other way, nearer 21} -body {
    # f = 1.415 - 0.02 code: 1.015 at 20, 0.995 at 21
    field [data [folder above 1.415]] ss code
} -result 21

test drift-temperature {drift is the factor less one, in percent, at each temperature} -body {
    field [data [folder temp 1.405]] ff drift_temp
} -result {-40 -20.00 -10 -10.00 27 0.00 55 5.00 85 10.00}

test drift-supply {drift over supply, a fall at both ends} -body {
    field [data [folder supply 1.405 {0.8 0.9 1.0 1.05 1.1} {0.9 0.97 1.0 1.01 0.85}]] tt drift_supply
} -result {1.62 -10.00 1.71 -3.00 1.8 0.00 1.89 1.00 1.98 -15.00}

test gaps {both edges at every tap, in tap order} -body {
    field [data [folder gaps 1.405]] ss gap
} -result {20 17 40 37 60 57 80 77}

# Missing and garbled input

test missing-point {a curve file missing fails} -body {
    set base [folder missing 1.405]
    file delete [file join $base ff t85_v1.8.txt]
    refuses $base "*no such file*t85_v1.8.txt*"
} -result refused

test short-curve {a curve of 63 codes fails} -body {
    set base [folder short 1.405]
    set path [file join $base tt t27_v1.8.txt]
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 0 62]
    close $channel
    write $path [join $lines \n]\n
    refuses $base "*63 codes, not 64*"
} -result refused

test garbled-curve {a letter in a frequency fails} -body {
    set base [folder garbled 1.405]
    write [file join $base ss t-10_v1.8.txt] "0 1.4\n1 1.3x8\n"
    refuses $base "*unreadable line*"
} -result refused

test missing-gap {a noc log without a tap's gap fails} -body {
    set base [folder nogap 1.405]
    write [file join $base noc_ff.log] "gap12_tap0_ns = 20\ngap21_tap0_ns = 17\n"
    refuses $base "*no gap12_tap1_ns*"
} -result refused

file delete -force $scratch
cleanupTests
