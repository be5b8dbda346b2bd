# Tests of meas/bias_table.tcl on synthetic bias_table points

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] meas bias_table.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    tp_clkgen-bias-table-[pid]]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One run folder of 45 points. V_R falls by exactly 2 mV/K from 0.4 V at 27 C,
# and VB climbs 9.5 mV a code from 0.1 V, or from 0.01 V at ss, where codes 0
# to 4 then lie within 50 mV of the 5 mV floor.
proc folder {name} {
    set base [file join $::scratch $name]
    foreach corner {tt ss ff sf fs} {
        foreach temp {-40 27 85} {
            foreach vdd {1.62 1.8 1.98} {
                set vr [expr {0.4 - 0.002 * ($temp - 27)}]
                set start [expr {$corner eq "ss" ? 0.01 : 0.1}]
                set text ""
                for {set code 0} {$code < 64} {incr code} {
                    set vb [expr {$start + 0.0095 * $code}]
                    set flag [expr {$vb < 0.055}]
                    append text [format "%-3s %4g %4g %2d %.5f %.5f %.4f %.5f %.5f %.5f %.5f %d\n" \
                        $corner $temp $vdd $code $vb $vr 1.0 0.35 0.35 $vr 0.005 $flag]
                }
                set point [file join $base ${corner}_${temp}_${vdd}]
                write [file join $point point.txt] $text
                set text ""
                foreach current {0.80 1.00 1.20} offset {-0.012 0 0.010} {
                    append text [format "%-3s %4g %4g %.2f %.5f %.4f\n" $corner $temp $vdd $current \
                        [expr {$vr + $offset}] $current]
                }
                append text "# n 1.430 gm/Id 18.00 1/V at 1.0000 uA, inversion coefficient 0.700\n"
                write [file join $point replica.txt] $text
            }
        }
    }
    return $base
}

proc summary {base} {
    set status [catch {exec [info nameofexecutable] $::script $base [file join $base table.txt] 2>@1} output]
    if {$status} {
        return -code error $output
    }
    return $output
}

proc refuses {base pattern} {
    set status [catch {exec [info nameofexecutable] $::script $base [file join $base table.txt] 2>@1} output]
    if {!$status} {
        return "exit 0 with: $output"
    }
    if {![string match $pattern $output]} {
        return "message: $output"
    }
    return refused
}

proc line_of {output pattern} {
    foreach line [split $output \n] {
        if {[string match $pattern $line]} {
            return $line
        }
    }
    return -code error "no line like $pattern"
}

# Known answers

test tempco {V_R and its tempco below and above 27 C at one corner and supply} -body {
    lrange [line_of [summary [folder tempco]] "ff *1.8 *"] 2 end
} -result {0.5340 0.4000 0.2840 1.000 1.000 1.000 -2.00 -2.00}

test ibias {V_R at the three IBIAS values in order} -body {
    lrange [line_of [summary [folder ibias]] "sf *0.3880 *"] 1 end
} -result {0.3880 0.4000 0.4100}

test near-floor {codes within 50 mV of the floor, counted at each corner's own point} -body {
    set output [summary [folder floor]]
    list [lindex [line_of $output "ss *-40 *1.62 *"] end] [lindex [line_of $output "tt *27 *1.8 *"] end]
} -result {5 0}

test table-rows {one row a point and code, under a header} -body {
    set base [folder rows]
    summary $base
    set channel [open [file join $base table.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [string index [lindex $lines 0] 0]
} -result {2881 #}

# Missing and garbled input

test missing-point {a point folder missing fails} -body {
    set base [folder missing]
    file delete -force [file join $base fs_85_1.98]
    refuses $base "*44 points*not 45*"
} -result refused

test short-point {a point of 63 codes fails} -body {
    set base [folder short]
    set path [file join $base tt_27_1.8 point.txt]
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 0 62]
    close $channel
    write $path [join $lines \n]\n
    refuses $base "*63 codes, not 64*"
} -result refused

test garbled-point {a letter in a VB fails} -body {
    set base [folder garbled]
    write [file join $base ss_-40_1.62 point.txt] "ss -40 1.62 0 0.1x000 0.5 1.0 0.35 0.35 0.5 0.005 0\n"
    refuses $base "*unreadable line*"
} -result refused

test missing-replica {a point without its replica file fails} -body {
    set base [folder noreplica]
    file delete [file join $base ff_85_1.98 replica.txt]
    refuses $base "*no such file*replica.txt*"
} -result refused

file delete -force $scratch
cleanupTests
