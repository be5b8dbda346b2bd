#!/usr/bin/env tclsh
# Datasheet curves: frequency against code, drift at the trimmed code, gap at every tap

set usage {usage: tclsh meas/curves.tcl FOLDER --label TEXT [--output FOLDER] [--data]}

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# arguments
set folder ""
set label ""
set output [file join [file dirname [file dirname [file normalize [info script]]]] doc plots]
set data_only 0
while {[llength $argv] > 0} {
    set argv [lassign $argv argument]
    switch -- $argument {
        --label {set argv [lassign $argv label]}
        --output {set argv [lassign $argv output]}
        --data {set data_only 1}
        default {
            if {$folder ne "" || [string match -* $argument]} {
                fail "unexpected argument $argument\n$usage"
            }
            set folder $argument
        }
    }
}
if {$folder eq "" || (!$data_only && $label eq "")} {
    fail $usage
}

set corners {tt ss ff}
set temperatures {-40 -10 27 55 85}
set supplies {1.62 1.71 1.8 1.89 1.98}

# FOLDER/CORNER/tTEMP_vVDD.txt holds one model curve
proc curve {corner temp vdd} {
    global folder
    return [read_curve [file join $folder $corner t${temp}_v${vdd}.txt]]
}

# FOLDER/noc_CORNER.log holds the noc bench's gap12_tapN_ns and gap21_tapN_ns,
# as the bench prints them or as signoff sim sums them up (name=value)
proc gaps {corner} {
    global folder
    set path [file join $folder noc_$corner.log]
    set text [read_file $path]
    set result {}
    for {set tap 0} {$tap < 4} {incr tap} {
        foreach edge {12 21} {
            if {![regexp "gap${edge}_tap${tap}_ns ?= ?(\[-+0-9.eE\]+)" $text -> value] || ![is_number $value]} {
                fail "$path: no gap${edge}_tap${tap}_ns"
            }
            lappend result $value
        }
    }
    return $result
}

foreach corner $corners {
    set nominal($corner) [curve $corner 27 1.8]
    set code($corner) [trimmed $nominal($corner)]
    set reference [lindex $nominal($corner) $code($corner)]
    foreach temp $temperatures {
        set f [lindex [curve $corner $temp 1.8] $code($corner)]
        lappend drift_temp($corner) $temp [format %.2f [expr {100.0 * ($f / $reference - 1.0)}]]
    }
    foreach vdd $supplies {
        set f [lindex [curve $corner 27 $vdd] $code($corner)]
        lappend drift_supply($corner) $vdd [format %.2f [expr {100.0 * ($f / $reference - 1.0)}]]
    }
    set gap($corner) [gaps $corner]
}

if {$data_only} {
    foreach corner $corners {
        puts "$corner code $code($corner)"
        puts "$corner drift_temp $drift_temp($corner)"
        puts "$corner drift_supply $drift_supply($corner)"
        puts "$corner gap $gap($corner)"
    }
    exit 0
}

# plots
proc plot {path title xlabel ylabel body data} {
    global label
    set script "set terminal pngcairo size 640,420 noenhanced font 'sans,9'\n"
    append script "set output [quoted $path]\n" $data
    append script "set title [quoted $title]\n"
    append script "set label 1 [quoted "run: $label"] at screen 0.01, screen 0.03\n"
    append script "set bmargin 5\nset grid\nset xlabel [quoted $xlabel]\nset ylabel [quoted $ylabel]\n"
    append script $body
    file delete $path
    if {[catch {exec -ignorestderr gnuplot << $script 2>@ stderr} message]} {
        fail "gnuplot failed: $message"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        fail "gnuplot wrote no $path"
    }
}

file mkdir $output

set data ""
foreach corner $corners {
    set pairs {}
    for {set index 0} {$index < 64} {incr index} {
        lappend pairs $index [lindex $nominal($corner) $index]
    }
    append data [block $corner $pairs]
}
plot [file join $output f_code.png] \
    "Ring frequency against code, 27 C, 1.8 V (model)" "CODE" "f (MHz)" \
    "set key top right\nset arrow from 4, graph 0 to 4, graph 1 nohead dashtype 2\nset arrow from 59, graph 0 to 59, graph 1 nohead dashtype 2\nplot \$tt with lines linewidth 2 title 'tt', \$ss with lines linewidth 2 title 'ss', \$ff with lines linewidth 2 title 'ff', 1.0 with lines dashtype 3 title '1.000 MHz'\n" \
    $data

set data ""
foreach corner $corners {
    append data [block $corner $drift_temp($corner)]
}
plot [file join $output drift_temperature.png] \
    "Drift at the trimmed code against temperature, 1.8 V (model)" "temperature (C)" "f against 27 C (%)" \
    "set key top left\nset yrange \[-30:30\]\nplot \$tt with linespoints pointtype 7 title 'tt, code $code(tt)', \$ss with linespoints pointtype 5 title 'ss, code $code(ss)', \$ff with linespoints pointtype 9 title 'ff, code $code(ff)', 25 with lines dashtype 2 title 'limit', -25 with lines dashtype 2 notitle\n" \
    $data

set data ""
foreach corner $corners {
    append data [block $corner $drift_supply($corner)]
}
plot [file join $output drift_supply.png] \
    "Drift at the trimmed code against supply, 27 C (model)" "VDD (V)" "f against 1.8 V (%)" \
    "set key top left\nset yrange \[-25:25\]\nplot \$tt with linespoints pointtype 7 title 'tt, code $code(tt)', \$ss with linespoints pointtype 5 title 'ss, code $code(ss)', \$ff with linespoints pointtype 9 title 'ff, code $code(ff)', 15 with lines dashtype 2 title 'limit', -15 with lines dashtype 2 notitle\n" \
    $data

set data ""
foreach corner $corners {
    set pairs {}
    for {set tap 0} {$tap < 4} {incr tap} {
        lappend pairs $tap [tcl::mathfunc::min {*}[lrange $gap($corner) [expr {2 * $tap}] [expr {2 * $tap + 1}]]]
    }
    append data [block $corner $pairs]
}
plot [file join $output gap_taps.png] \
    "Smaller non-overlap gap of the two edges at each tap (extracted core, noc bench)" "tap (S2 S1)" "gap (ns)" \
    "set key top left\nset xtics ('00' 0, '01' 1, '10' 2, '11' 3)\nset xrange \[-0.3:3.3\]\nset yrange \[0:*\]\nplot \$tt with linespoints pointtype 7 title 'tt', \$ss with linespoints pointtype 5 title 'ss', \$ff with linespoints pointtype 9 title 'ff', 10 with lines dashtype 2 title '10 ns limit'\n" \
    $data
