# tp_ring: the power-down gate and eleven stages in one row, folded, each stage with its tap inverter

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

# The NOR's pins are read from its labels. Without a selection,
# findlabel leaves the box in another coordinate system.
load tp_nor2
select top cell
foreach net {A B Y} {
    findlabel $net
    set nor_pin($net) [expr {[lindex [box values] 0] * 0.005}]
}

# Cells 1 to 11 are interleaved (1 11 2 10 3 9 4 8 5 7 6), so the return
# from stage 11 to stage 1 spans no more cells than the other stage wires.
set order {1 11 2 10 3 9 4 8 5 7 6}

file delete -force tp_ring.mag
load tp_ring
reset_wiring
set height 19.4

# The gate and its inverter sit between the left dummy and stage 1, so
# stage 1 has a tp_inv on either side like every other stage.
set x [place tp_cell_dummy 0]
set width [place tp_nor2 $x]
foreach {pin net} {A n11 B PD Y gate} {
    lappend pins($net) [expr {$x + $nor_pin($pin)}]
}
set x [expr {$x + $width}]
set inverter [place tp_inv $x]
lappend pins(gate) [expr {$x + 0.6}]
lappend pins(n0) [expr {$x + $inverter - 0.6}]
set x [expr {$x + $inverter}]

# stages and taps
foreach stage $order {
    if {$stage == 1} {
        set stage1 $x
    }
    set width [place tp_cell $x]
    lappend pins(n[expr {$stage - 1}]) [expr {$x + 0.6}]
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

# Tracks above the row, CK on the lowest. The short nets at the gate
# share the two lowest tracks with CK and ckb at the far end of the row.
set base(T) [expr {$height + 0.8}]
array unset route
array set route {T,CK 0 T,PD 0 T,n0 0 T,ckb 1 T,gate 1}
for {set stage 1} {$stage <= 11} {incr stage} {
    set route(T,n$stage) [expr {$stage + 1}]
}
foreach net [array names pins] {
    foreach column $pins($net) {
        riser $net $column [expr {$height - 0.2}] [on_track $net T $column]
    }
}

# CK and PD run on past their risers to a label
set ck_x [expr {[lindex $pins(CK) 0] + 1.5}]
set pd_x [expr {[lindex $pins(PD) 0] - 1.5}]
on_track CK T $ck_x 0
on_track PD T $pd_x 0
draw_tracks 0 {}
label_port CK m3 [expr {$ck_x - 0.5}] [track_y T $route(T,CK)]
label_port PD m3 [expr {$pd_x + 0.5}] [track_y T $route(T,PD)]

# rail ports on stage 1, on a piece of rail in the top cell
foreach {port y} {VSS 0.35 VB 9.55 VDD 18.8} {
    rect m3 [expr {$stage1 + 1.4}] [expr {$y - $half}] [expr {$stage1 + 3.4}] [expr {$y + $half}]
    label_port $port m3 [expr {$stage1 + 2.4}] $y
}

set tracks [expr {$route(T,n11) + 1}]
puts "tp_ring [format %.1f $x] x [format %.1f [expr {$height + 0.8 + $tracks * $pitch}]] um"
writeall force tp_ring
gds write tp_ring
quit -noprompt
