# tp_ring: eleven stages in one row, folded, each with its tap inverter

drc off
snap internal

set pitch 0.7
set half  0.17

source [file join [file dirname [info script]] primitives.tcl]

# places a cell with its lower left corner at x and returns its width
proc place {cell x} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] 0
    lassign [cellname list property $cell FIXED_BBOX] llx lly urx ury
    return [expr {($urx - $llx) * 0.005}]
}

# Cells 1 to 11 are interleaved (1 11 2 10 3 9 4 8 5 7 6), so the return
# from stage 11 to stage 1 spans no more cells than the other stage wires.
set order {1 11 2 10 3 9 4 8 5 7 6}

file delete -force tp_ring.mag
load tp_ring
set x 0
set x [expr {$x + [place tp_cell_dummy $x]}]
foreach stage $order {
    set width [place tp_cell $x]
    set height 19.4
    lappend pins(n[expr {$stage == 1 ? 11 : $stage - 1}]) [expr {$x + 0.6}]
    lappend pins(n$stage) [expr {$x + $width - 1.6}]
    set x [expr {$x + $width}]
    set inverter [place tp_inv $x]
    lappend pins(n$stage) [expr {$x + 0.6}]
    if {$stage == 11} {
        lappend pins(ckb) [expr {$x + $inverter - 0.6}]
        set x [expr {$x + $inverter}]
        set inverter [place tp_inv $x]
        lappend pins(ckb) [expr {$x + 0.6}]
        lappend pins(CK) [expr {$x + $inverter - 0.6}]
    }
    set x [expr {$x + $inverter}]
}
set x [expr {$x + [place tp_cell_dummy $x]}]

# one track each above the row, CK on the lowest
set nets {CK ckb n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11}
set index 0
foreach net $nets {
    set y [expr {$height + 0.8 + $index * $pitch}]
    set xs $pins($net)
    foreach column $xs {
        rect m2 [expr {$column - 0.13}] [expr {$height - 0.2}] [expr {$column + 0.13}] $y
        via2 $column $y
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$y + $half}]
    if {$net eq "CK"} {
        set column [lindex $xs 0]
        rect m3 $column [expr {$y - $half}] [expr {$column + 1.5}] [expr {$y + $half}]
        box values [um [expr {$column + 1.0}]] [um $y] [um [expr {$column + 1.0}]] [um $y]
        label CK center m3
    }
    incr index
}

# rail ports on the first stage, on a piece of rail in the top cell
foreach {port y} {VSS 0.35 VB 9.55 VDD 18.8} {
    rect m3 31 [expr {$y - $half}] 33 [expr {$y + $half}]
    box values [um 32] [um $y] [um 32] [um $y]
    label $port center m3
}

puts "tp_ring [format %.1f $x] x [format %.1f [expr {$height + 0.8 + [llength $nets] * $pitch}]] um"
writeall force tp_ring
gds write tp_ring
quit -noprompt
