#!/usr/bin/env tclsh
# Synthetic runs of the noise and noise_cell benches, in the files they write

set options {
    -vb-density 1e-6 -poly-share 0.36 -sum-error 0 -poly-ratio 1.0
    -ring-mhz 1.0 -slope -0.2 -vb 0.45
    -sensitivity 1e6 -current-density 1e-13 -flicker-corner 0
    -slow-points 11 -slow-span 100e-9 -fast-points 3 -fast-span 10e-9
    -drop {} -garble {} -log-error {} -drop-block {}
    -device m.xbias.xdiff.xm3.msky130_fd_pr__pfet_01v8_lvt
}

if {[llength $argv] < 1 || [llength $argv] % 2 != 1} {
    puts stderr "usage: tclsh noise_runs.tcl FOLDER ?-option value ...?"
    exit 1
}
set argv [lassign $argv folder]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "noise_runs.tcl: unknown option $name"
        exit 1
    }
    dict set options $name $value
}

proc option {name} {
    return [dict get $::options -$name]
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Sweeps of 10 points a decade, as the benches run them
proc sweep {low high} {
    set decades [expr {round(log10($high / $low))}]
    set frequencies {}
    for {set step 0} {$step <= 10 * $decades} {incr step} {
        lappend frequencies [expr {$low * pow(10, $step / 10.0)}]
    }
    return $frequencies
}

set bias [file join $folder bias]
set cell [file join $folder cell]

# Bias run: a flat VB density shared between one poly unit and one op-amp
# device, with the generator columns that ngspice writes beside them

write [file join $bias run.log] [join [list \
    "vb_v = [option vb]" \
    "unit_ohm = 1.5e+05" \
    "poly_noise_ratio = [option poly-ratio]" \
    "ring_f_low_mhz = [expr {[option ring-mhz] * 1.01}]" \
    "ring_f_high_mhz = [expr {[option ring-mhz] * 0.99}]" \
    "ring_f_mhz = [option ring-mhz]" \
    "ring_vb_step_mv = 8" \
    "ring_slope_pct_per_mv = [option slope]" \
    {*}[expr {[option log-error] ne "" ? [list [option log-error]] : {}}] \
    ""] \n]

set poly {onoise_r.xbias.xrsupply1.x0.rbody}
set opamp onoise.[option device]
set names [list frequency frequency inoise_spectrum $poly ${poly}_thermal ${poly}_1overf \
    $opamp $opamp.id $opamp.1overf onoise_spectrum]
set rows [list " [join $names "  "]"]
set total [option vb-density]
set poly_part [expr {$total * sqrt([option poly-share])}]
set opamp_part [expr {$total * sqrt(1 - [option poly-share]) * (1 + [option sum-error])}]
foreach f [sweep 10 1e8] {
    set row [list $f $f [expr {2 * $total}] $poly_part $poly_part 0 $opamp_part $opamp_part 0 $total]
    lappend rows " [join [lmap value $row {format %.10e $value}] "  "]"
}
write [file join $bias vb_noise.txt] "[join $rows \n]\n"

# Cell run: one sensitivity and one white density on X along evenly spaced
# points of each edge, nothing on the other nodes

write [file join $cell run.log] [join [list \
    "t_rise_ns = 80.0" \
    "t_fall_ns = 12.0" \
    {*}[expr {[option log-error] ne "" ? [list [option log-error]] : {}}] \
    ""] \n]

set held [list "edge point time in x trip mid out i_x i_trip i_mid i_out"]
set sensitivity [list "edge point node time shift_plus shift_minus charge"]
set blocks {x {} trip {} mid {} out {}}
set charge 5e-17
set shift [expr {[option sensitivity] * $charge}]
set point 0
foreach {edge count span start} [list fast [option fast-points] [option fast-span] 20e-9 \
        slow [option slow-points] [option slow-span] 500e-9] {
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$start + $k * $span / ($count - 1)}]
        lappend held "$edge $point $time 0 1.2 0.4 1.8 0 -3e-7 1e-9 0 0"
        foreach node {x trip mid out} {
            set plus [expr {$node eq "x" ? $shift : 0}]
            lappend sensitivity "$edge $point $node $time $plus [expr {-$plus}] $charge"
            set lines [list " frequency         onoise_spectrum"]
            foreach f [sweep 100 1e9] {
                set density [expr {$node eq "x" ? [option current-density] : 1e-15}]
                set corner [option flicker-corner]
                set density [expr {$density * sqrt(1 + $corner / $f)}]
                lappend lines [format " %.10e  %.10e" $f $density]
            }
            if {$point != [option drop-block] || $node ne "x"} {
                dict append blocks $node "[join $lines \n]\n"
            }
        }
        incr point
    }
}
write [file join $cell held.txt] "[join $held \n]\n"
write [file join $cell sensitivity.txt] "[join $sensitivity \n]\n"
foreach node {x trip mid out} {
    write [file join $cell held_$node.txt] [dict get $blocks $node]
}

# Faults: a file left out, or one number spoilt in the middle of a file

if {[option drop] ne ""} {
    file delete [file join $folder [option drop]]
}
if {[option garble] ne ""} {
    set path [file join $folder [option garble]]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set middle [expr {[llength $lines] / 2}]
    while {![regexp {[0-9]\.[0-9]+e} [lindex $lines $middle]]} {
        incr middle
    }
    lset lines $middle [regsub {[0-9]\.[0-9]+e} [lindex $lines $middle] {1.2.3e}]
    write $path [join $lines \n]
}
