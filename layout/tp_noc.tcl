# tp_noc with its phase driver tp_drv, placed on two drawn tp_dline with the drawn latch and phase gates

set pitch 0.7
set half  0.17

# Magic would read back a .mag left from an earlier run under the new drawing.
file delete -force tp_drv.mag tp_noc.mag
set read_only [glob -nocomplain *.mag]

drc off
snap internal

source [file join [file dirname [info script]] primitives.tcl]

# ---- tp_nor2 and tp_drv ----

# tp_nor2 comes from its own script. Its pins are read from its labels.
load tp_nor2
select top cell
set nor_width [expr {[lindex [cellname list property tp_nor2 FIXED_BBOX] 2] * 0.005}]
set nor_pins {}
foreach net {A Y B} {
    findlabel $net
    dict set nor_pins $net [expr {[lindex [box values] 0] * 0.005}]
}

# The driver's output stage has two fingers, each drawn as its own
# device, since the generator alternates the gate contacts of a
# two-finger 0.15 um device between top and bottom.
lassign [draw_leaf tp_drv 3.6 11.0 {A 0.35 B 6.8 C 16.0} {
        A,VSS 0 A,AB 1 A,Y 2  B,A 0 B,AB 1  C,AB 0 C,Y 1 C,VDD 4
    } {
        1.2 {nfet_01v8 0.6 0.15 {VSS A AB}} {pfet_01v8 1.5 0.15 {VDD A AB}}
        1.2 {nfet_01v8 1.2 0.15 {VSS AB Y}} {pfet_01v8 3 0.15 {VDD AB Y}}
        1.0 {nfet_01v8 1.2 0.15 {Y AB VSS}} {pfet_01v8 3 0.15 {Y AB VDD}}
        1.2 {} {}
    } {A 0 both  AB 1 none  Y 2 both}] drv_width drv_pins

puts "tp_nor2 [format %.2f $nor_width] um wide, tp_drv [format %.2f $drv_width] um wide"

# ---- tp_noc ----

proc place {cell x y {flip 0}} {
    lassign [cellname list property $cell FIXED_BBOX] llx lly urx ury
    set width [expr {($urx - $llx) * 0.005}]
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent [um [expr {$x + $width}]] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
    return $width
}

# The ports of the line and the inverter are read from their labels.
# Without a selection, findlabel leaves the box in another coordinate system.
load tp_inv
select top cell
set inverter_width [expr {[lindex [cellname list property tp_inv FIXED_BBOX] 2] * 0.005}]
set inverter_pins {}
foreach net {IN OUT} {
    findlabel $net
    dict set inverter_pins $net [expr {[lindex [box values] 0] * 0.005}]
}
load tp_dline
select top cell
foreach net {IN OUT S1 S2} {
    findlabel $net
    set line_pin($net) [expr {[lindex [box values] 0] * 0.005}]
}
set line_height [expr {[lindex [cellname list property tp_dline FIXED_BBOX] 3] * 0.005}]

# The lines are one drawing placed twice, line 1 below and line 2 above.
# Line 1 is wired from its upper edge through channel L, line 2 from its
# lower edge through channel U, and the core row sits between the two
# channels. The row is mirrored about the CK inverter, which sits on the
# lines' output column, with drive1, gate1, stop1 and go1 to its left and
# their mirror images to its right. gate1, stop1 and go1 are flipped, so
# go1's A input sits beside the CK inverter and gate1's beside stop1's
# output. The ENS inverter that both go gates share ends the row on the left.
array unset route
array set route {
    L,PHI1 0 L,late1 0 L,S1 1 L,S2 2 L,gate1 3 L,gate2 3
    U,ENS 0 U,stop1 0 U,go1 0 U,CK 0 U,CKB 0 U,go2 0 U,stop2 0
    U,ENSB 1 U,late2 2 U,S2 3 U,S1 4 U,PHI2 5
}
foreach channel {L U} {
    set tracks($channel) [expr {[tcl::mathfunc::max {*}[lmap {key index} [array get route $channel,*] {set index}]] + 1}]
}
set core_height 19.4
set base(L) [expr {$line_height + 0.8}]
set core_y [expr {$base(L) + ($tracks(L) - 1) * $pitch + 0.8}]
set base(U) [expr {$core_y + $core_height + 0.8}]
set line2_y [expr {$base(U) + ($tracks(U) - 1) * $pitch + 0.8}]

load tp_noc
reset_wiring
place tp_dline 0 0
place tp_dline 0 $line2_y

set half_core [expr {$drv_width + 2 * $nor_width + 1.5 * $inverter_width}]
set core_x [expr {$line_pin(OUT) - $half_core - $inverter_width}]
set pin_offsets [dict create tp_drv $drv_pins tp_nor2 $nor_pins tp_inv $inverter_pins]
set x $core_x
foreach {cell name flip} {
    tp_inv ensbar 0  tp_drv drive1 0  tp_nor2 gate1 1  tp_inv stop1 1  tp_nor2 go1 1
    tp_inv clockbar 0
    tp_nor2 go2 0  tp_inv stop2 0  tp_nor2 gate2 0  tp_drv drive2 1
} {
    set width [place $cell $x $core_y $flip]
    dict for {pin offset} [dict get $pin_offsets $cell] {
        set at($name.$pin) [expr {$flip ? $x + $width - $offset : $x + $offset}]
    }
    set x [expr {$x + $width}]
}
set core_right $x

# channel wiring: edge pins down or up to their tracks
set core_top [expr {$core_y + $core_height}]
proc edge {net channel x y} {
    riser $net $x $y [on_track $net $channel $x]
}
foreach {net pin} {PHI1 IN S1 S1 S2 S2 late1 OUT} {
    edge $net L $line_pin($pin) $line_height
}
foreach {net pin} {PHI2 IN S1 S1 S2 S2 late2 OUT} {
    edge $net U $line_pin($pin) $line2_y
}
foreach {net pin} {
    gate1 drive1.A PHI1 drive1.Y gate1 gate1.Y
    late1 gate2.B gate2 gate2.Y gate2 drive2.A
} {
    edge $net L $at($pin) $core_y
}

# tp_inv's IN and OUT reach only its upper edge, so every net of an
# inverter, the phase gate's among them, runs in channel U.
foreach {net pin} {
    ENS ensbar.IN ENSB ensbar.OUT
    late2 gate1.B stop1 gate1.A stop1 stop1.OUT go1 stop1.IN go1 go1.Y ENSB go1.B CK go1.A
    CK clockbar.IN CKB clockbar.OUT
    CKB go2.A ENSB go2.B go2 go2.Y go2 stop2.IN stop2 stop2.OUT stop2 gate2.A
    PHI2 drive2.Y
} {
    edge $net U $at($pin) $core_top
}

# the selects pass the core row on its left
set select_x(S1) [expr {$core_x - 1.1}]
set select_x(S2) [expr {$core_x - 0.5}]
foreach net {S1 S2} {
    set x $select_x($net)
    riser $net $x [on_track $net L $x] [on_track $net U $x]
    label_port $net m2 $x [expr {$core_y + 9.0}]
}

# ENS runs on past its riser to a label
set ens_x [expr {$at(ensbar.IN) + 1.5}]
on_track ENS U $ens_x 0

draw_tracks 0 {}

# Supply straps on the left join the rails of both lines and of the core
# row, which run out to them in m3.
set strap_x(VSS) -1.0
set strap_x(VB) -2.0
set strap_x(VDD) -3.0
foreach {net offset} {VSS 0.35 VB 9.55 VDD 18.8} {
    set x $strap_x($net)
    set ys {}
    foreach {row_y row_x} [list 0 0 $line2_y 0 $core_y $core_x] {
        set y [expr {$row_y + $offset}]
        rect m3 [expr {$x - $half}] [expr {$y - $half}] [expr {$row_x + 0.5}] [expr {$y + $half}]
        via2 $x $y
        lappend ys $y
    }
    rect m2 [expr {$x - 0.14}] [expr {[tcl::mathfunc::min {*}$ys] - 0.185}] \
        [expr {$x + 0.14}] [expr {[tcl::mathfunc::max {*}$ys] + 0.185}]
    label_port $net m3 [expr {$x + 0.5}] $offset
}

set ck_x [expr {($at(go1.A) + $at(clockbar.IN)) / 2.0}]
foreach {net channel x} [list PHI1 L 40 PHI2 U 40 CK U $ck_x ENS U [expr {$ens_x - 0.5}]] {
    label_port $net m3 $x [track_y $channel $route($channel,$net)]
}

select top cell
lassign [box values] left bottom right top
set width [expr {($right - $left) * 0.005}]
set height [expr {($top - $bottom) * 0.005}]
puts "tp_noc [format %.1f $width] x [format %.1f $height] um, core row [format %.1f [expr {$core_right - $core_x}]] um"

# only the cells drawn here, as in the line script
foreach name [concat [cellname list children tp_drv] tp_drv tp_noc] {
    if {"$name.mag" ni $read_only} {
        writeall force $name
    }
}
foreach name {tp_drv tp_noc} {
    load $name
    gds write $name
}
quit -noprompt
