#!/usr/bin/env tclsh
# Row predictions from the model's curves: trimmed code, trim spare, drift and the whole box

set usage {usage: tclsh meas/predict.tcl FOLDER [--corners "tt ss ff sf fs"]}

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set folder ""
set corners {tt ss ff sf fs}
while {[llength $argv] > 0} {
    set argv [lassign $argv argument]
    switch -- $argument {
        --corners {set argv [lassign $argv corners]}
        default {
            if {$folder ne "" || [string match -* $argument]} {
                fail "unexpected argument $argument\n$usage"
            }
            set folder $argument
        }
    }
}
if {$folder eq "" || [llength $corners] == 0} {
    fail $usage
}

set temperatures {-40 27 85}
set supplies {1.62 1.8 1.98}

# FOLDER/CORNER/tTEMP_vVDD.txt holds one model curve
proc curve {corner temp vdd} {
    global folder
    return [read_curve [file join $folder $corner t${temp}_v${vdd}.txt]]
}

proc percent {f reference} {
    return [format %+.2f [expr {100.0 * ($f / $reference - 1.0)}]]
}

# A stalled model ring reads 0 MHz, which counts as -100 %.
puts [format "%-6s %4s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s" corner code trim_% \
    spare4_% spare59_% t-40_% t85_% v1.62_% v1.98_% box_min_% box_max_% worst_at]
foreach corner $corners {
    set nominal [curve $corner 27 1.8]
    set code [trimmed $nominal]
    set reference [lindex $nominal $code]
    if {$reference <= 0} {
        fail "$corner: the model ring stands at code $code at 27 C and 1.8 V"
    }
    set trim [percent $reference 1.0]

    # 10 % of f to spare means code 4 at 1.1 MHz or more and code 59 at 0.9 MHz or less
    set spare_low [percent [lindex $nominal 4] 1.1]
    set spare_high [format %+.2f [expr {-100.0 * ([lindex $nominal 59] / 0.9 - 1.0)}]]

    set low 0.0
    set high 0.0
    set worst "27/1.8"
    foreach temp $temperatures {
        foreach vdd $supplies {
            set drift [percent [lindex [curve $corner $temp $vdd] $code] $reference]
            set at($temp,$vdd) $drift
            if {$drift < $low} {
                set low $drift
            }
            if {$drift > $high} {
                set high $drift
            }
            if {abs($drift) >= abs($low) && abs($drift) >= abs($high)} {
                set worst "$temp/$vdd"
            }
        }
    }
    puts [format "%-6s %4d %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s" $corner $code $trim \
        $spare_low $spare_high $at(-40,1.8) $at(85,1.8) $at(27,1.62) $at(27,1.98) \
        [format %+.2f $low] [format %+.2f $high] $worst]
}
