#!/usr/bin/env tclsh
# Ring cell delay against pass-gate bias, beside the published trend

set usage {usage: tclsh meas/trend.tcl LOG --vtp VOLTS --label TEXT [--vdd VOLTS]
       [--table FILE] [--output PNG] [--data]

LOG is the ring bench's log. Each line of the form
  sweep vb=0.100 f_hz=1.234e+06 t_rise_ns=80.1 t_fall_ns=5.2
gives one bias point, and every other line is ignored. The cell delay
t_rise_ns + t_fall_ns is plotted against VB beside two curves:
  - the non-overlap period of Table II of Todani, Mal and Maji, "Low
    Frequency Ring Oscillator and Its Use in Non Overlapping Clock
    Generation" (typed into tests/fixtures/todani_table2.txt);
  - the square-law delay of that paper's equations (1) and (2) with the
    pass gate's overdrive reduced by VB, 1/(VDD - VB - |Vtp|)^2, for the
    given --vtp and --vdd (1.8 V unless given).
Every curve is normalised to its own value at its lowest VB and the delay
axis is logarithmic. --label names the run in the plot's footnote. The PNG
(640x420) goes to doc/plots/ring_trend.png unless --output is given. --data
prints the normalised points as "curve vb value" lines instead of plotting.
A garbled sweep line, a log with fewer than two bias points or a failed
plot ends the script with exit status 1 and a message on stderr.}

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Arguments

set log ""
set vtp ""
set label ""
set vdd 1.8
set table [file join $root tests fixtures todani_table2.txt]
set output [file join $root doc plots ring_trend.png]
set data_only 0
while {[llength $argv] > 0} {
    set argv [lassign $argv argument]
    switch -- $argument {
        --vtp {set argv [lassign $argv vtp]}
        --label {set argv [lassign $argv label]}
        --vdd {set argv [lassign $argv vdd]}
        --table {set argv [lassign $argv table]}
        --output {set argv [lassign $argv output]}
        --data {set data_only 1}
        -h - --help {
            puts $usage
            exit 0
        }
        default {
            if {[string match -* $argument] || $log ne ""} {
                puts stderr $usage
                exit 1
            }
            set log $argument
        }
    }
}
if {$log eq "" || $vtp eq "" || [string trim $label] eq ""} {
    puts stderr $usage
    exit 1
}
foreach {name value} [list --vtp $vtp --vdd $vdd] {
    if {![is_number $value] || $value <= 0} {
        fail "$name must be a positive number of volts, not '$value'"
    }
}

# Ring sweep

set number 0
set ring {}
foreach line [split [read_file $log] \n] {
    incr number
    set line [string trim $line]
    if {[lindex [split $line] 0] ne "sweep"} {
        continue
    }
    set pattern {^sweep vb=(\S+) f_hz=(\S+) t_rise_ns=(\S+) t_fall_ns=(\S+)$}
    if {![regexp $pattern $line -> vb freq rise fall]} {
        fail "$log line $number: garbled sweep line '$line'"
    }
    foreach value [list $vb $freq $rise $fall] {
        if {![is_number $value]} {
            fail "$log line $number: '$value' is not a number"
        }
    }
    if {$freq <= 0 || $rise <= 0 || $fall <= 0} {
        fail "$log line $number: frequency and delays must be positive"
    }
    set vb [expr {double($vb)}]
    if {[dict exists $ring $vb]} {
        fail "$log line $number: VB $vb appears twice"
    }
    dict set ring $vb [expr {$rise + $fall}]
}
if {[dict size $ring] < 2} {
    fail "$log has [dict size $ring] sweep lines, and a trend needs two or more"
}

# Table II

set published {}
foreach line [split [read_file $table] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lassign $line vb period unit
    if {[llength $line] != 3 || ![is_number $vb] || ![is_number $period]
            || $unit ni {ns us}} {
        fail "$table: unreadable row '$line'"
    }
    dict set published $vb [expr {$period * [dict get {ns 1 us 1e3} $unit]}]
}
if {[dict size $published] < 2} {
    fail "$table has fewer than two rows"
}

# Normalised curves

proc normalise {points} {
    set points [lsort -real -stride 2 -index 0 $points]
    set first [lindex $points 1]
    set result {}
    foreach {vb value} $points {
        lappend result $vb [expr {$value / $first}]
    }
    return $result
}

set ring [normalise $ring]
set published [normalise $published]

set low [expr {min([lindex $ring 0], [lindex $published 0])}]
set high [expr {max([lindex $ring end-1], [lindex $published end-1])}]
if {$vdd - $high - $vtp <= 0} {
    fail "the square law has no overdrive left at VB = $high V with |Vtp| = $vtp V"
}
set square {}
set steps 40
for {set k 0} {$k <= $steps} {incr k} {
    set vb [expr {$low + ($high - $low) * $k / $steps}]
    lappend square $vb [expr {1.0 / ($vdd - $vb - $vtp) ** 2}]
}
set square [normalise $square]

if {$data_only} {
    foreach curve {ring published square} {
        foreach {vb value} [set $curve] {
            puts [format "%s %.4f %.6g" $curve $vb $value]
        }
    }
    exit 0
}

# Plot

# gnuplot's enhanced text would read the underscores in the legend and the
# run label as subscripts, so it is turned off.
set script "set terminal pngcairo size 640,420 noenhanced font 'sans,9'\n"
append script "set output [quoted $output]\n"
append script [block ring $ring] [block published $published] [block square $square]
append script [string map [list @LABEL@ [quoted "run: $label"] @VTP@ $vtp @VDD@ $vdd] {
set title 'Cell delay against pass-gate bias, normalised at the lowest VB'
set label 1 @LABEL@ at screen 0.01, screen 0.03
set bmargin 5
set xlabel 'VB (V)'
set ylabel 'delay / delay at lowest VB'
set logscale y
set format y '%g'
set grid
set key top left Left reverse
plot $ring with linespoints pointtype 7 title 'ring cell, t_rise + t_fall', \
     $published with linespoints pointtype 4 title 'Todani, Mal and Maji, Table II (non-overlap period)', \
     $square with lines dashtype 2 title 'square law, |Vtp| = @VTP@ V, VDD = @VDD@ V'
}]

file mkdir [file dirname $output]
file delete $output
if {[catch {exec -ignorestderr gnuplot << $script 2>@ stderr} message]} {
    fail "gnuplot failed: $message"
}
if {![file isfile $output] || [file size $output] == 0} {
    fail "gnuplot wrote no $output"
}
