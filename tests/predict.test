# Tests of meas/predict.tcl on synthetic model curves

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] meas predict.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    tp_clkgen-predict-[pid]]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One folder of curves for CORNERS. At 27 C and 1.8 V the frequency falls by
# 0.02 MHz a code from f0 at code 0, and every other point scales that curve by
# its own factor from FACTORS (temperature by supply, -40 27 85 by 1.62 1.8
# 1.98), so the drift at any code is the factor less one.
proc folder {name f0 {factors {0.7 0.8 0.9 0.95 1.0 1.05 1.1 1.2 1.3}} {corners {tt ss ff sf fs}}} {
    set base [file join $::scratch $name]
    foreach corner $corners {
        set index 0
        foreach temp {-40 27 85} {
            foreach vdd {1.62 1.8 1.98} {
                set factor [lindex $factors $index]
                incr index
                set text ""
                for {set code 0} {$code < 64} {incr code} {
                    append text "$code [expr {$factor * ($f0 - 0.02 * $code)}]\n"
                }
                write [file join $base $corner t${temp}_v${vdd}.txt] $text
            }
        }
    }
    return $base
}

proc predict {base args} {
    set status [catch {exec [info nameofexecutable] $::script $base {*}$args 2>@1} output]
    if {$status} {
        return -code error $output
    }
    return $output
}

# the columns of CORNER's row
proc row {output corner} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $corner} {
            return [lrange $line 1 end]
        }
    }
    return -code error "no row for $corner"
}

proc column {output corner name} {
    set names {code trim spare4 spare59 t-40 t85 v1.62 v1.98 box_min box_max worst_at}
    return [lindex [row $output $corner] [lsearch -exact $names $name]]
}

proc refuses {base pattern args} {
    set status [catch {exec [info nameofexecutable] $::script $base {*}$args 2>@1} output]
    if {!$status} {
        return "exit 0 with: $output"
    }
    if {![string match $pattern $output]} {
        return "message: $output"
    }
    return refused
}

# Trimmed code, trim error and spare

test trimmed-below {1.000 MHz lies between codes 20 and 21, nearer 20} -body {
    # f = 1.405 - 0.02 code: 1.005 at 20, 0.985 at 21
    set output [predict [folder below 1.405]]
    list [column $output tt code] [column $output tt trim]
} -result {20 +0.50}

test trimmed-above {the same spacing the other way, nearer 21} -body {
    # f = 1.415 - 0.02 code: 1.015 at 20, 0.995 at 21
    set output [predict [folder above 1.415]]
    list [column $output fs code] [column $output fs trim]
} -result {21 -0.50}

test spare {code 4 against 1.1 MHz and code 59 against 0.9 MHz} -body {
    # f = 1.405 - 0.02 code: 1.325 at code 4, 0.225 at code 59
    set output [predict [folder spare 1.405]]
    list [column $output ss spare4] [column $output ss spare59]
} -result {+20.45 +75.00}

test spare-short {code 59 above 0.9 MHz leaves a negative spare} -body {
    # f = 2.205 - 0.02 code: 1.025 at code 59, trimmed to code 60
    set output [predict [folder short 2.205]]
    list [column $output ff code] [column $output ff spare59]
} -result {60 -13.89}

# Drift and the whole box

test drift-rows {both drift rows at the trimmed code, in percent} -body {
    set output [predict [folder drift 1.405]]
    list [column $output sf t-40] [column $output sf t85] [column $output sf v1.62] [column $output sf v1.98]
} -result {-20.00 +20.00 -5.00 +5.00}

test box-low-worst {a cold, low-supply fall larger than the hot, high-supply rise} -body {
    set output [predict [folder boxlow 1.405 {0.6 0.8 0.9 0.95 1.0 1.05 1.1 1.2 1.3}]]
    list [column $output tt box_min] [column $output tt box_max] [column $output tt worst_at]
} -result {-40.00 +30.00 -40/1.62}

test box-high-worst {the same with the rise the larger} -body {
    set output [predict [folder boxhigh 1.405 {0.8 0.8 0.9 0.95 1.0 1.05 1.1 1.2 1.45}]]
    list [column $output tt box_min] [column $output tt box_max] [column $output tt worst_at]
} -result {-20.00 +45.00 85/1.98}

test corners-option {only the corners asked for are read} -body {
    set output [predict [folder three 1.405 {0.7 0.8 0.9 0.95 1.0 1.05 1.1 1.2 1.3} {tt ss ff}] --corners {tt ss ff}]
    llength [lrange [split [string trim $output] \n] 1 end]
} -result 3

# Missing and garbled input

test missing-corner {a corner asked for without curves fails} -body {
    refuses [folder nofs 1.405 {0.7 0.8 0.9 0.95 1.0 1.05 1.1 1.2 1.3} {tt ss ff sf}] "*no such file*fs*"
} -result refused

test missing-point {a curve file missing fails} -body {
    set base [folder missing 1.405]
    file delete [file join $base ff t85_v1.62.txt]
    refuses $base "*no such file*t85_v1.62.txt*"
} -result refused

test short-curve {a curve of 63 codes fails} -body {
    set base [folder shortfile 1.405]
    set path [file join $base tt t27_v1.8.txt]
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 0 62]
    close $channel
    write $path [join $lines \n]\n
    refuses $base "*63 codes, not 64*"
} -result refused

test garbled-curve {a letter in a frequency fails} -body {
    set base [folder garbled 1.405]
    write [file join $base ss t-40_v1.98.txt] "0 1.4\n1 1.3x8\n"
    refuses $base "*unreadable line*"
} -result refused

test stalled-reference {a model ring standing at the trimmed code fails} -body {
    set base [folder stalled 1.405]
    set text ""
    for {set code 0} {$code < 64} {incr code} {
        append text "$code 0\n"
    }
    write [file join $base sf t27_v1.8.txt] $text
    refuses $base "*sf: the model ring stands*"
} -result refused

file delete -force $scratch
cleanupTests
