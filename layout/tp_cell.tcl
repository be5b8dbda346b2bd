# tp_cell, its end-of-row dummy and tp_inv, drawn from the kit's device generators

# device sizes, W and L in um, from the schematics
set size(MPASS)  {0.42 4}
set size(MWIN)   {0.42 0.5}
set size(MWX)    {0.42 0.5}
set size(MKEEP)  {1 0.15}
set size(MLIM)   {0.42 16}
set size(MTRIPP) {2 0.5}
set size(MTRIPN) {3.5 1}
set size(MFOOT)  {3.5 1}
set size(MMIDP)  {0.42 0.15}
set size(MMIDN)  {0.42 0.5}
set size(MOUTP)  {1 0.15}
set size(MOUTN)  {0.42 0.15}
set size(INVP)   {1 1}
set size(INVN)   {0.5 1}

# MIM sides in um
set cx_side    4
set cwell_side 3

# grid in um; guard rings are kept apart, since two that overlap put their contacts too close
set pitch 0.7
set half  0.17
set ring_gap 0.6

# A .mag left from an earlier run would be read back under the new drawing.
foreach old [glob -nocomplain *.mag] {
    file delete $old
}

drc off
snap internal

source [file join [file dirname [info script]] primitives.tcl]

# ---- MIM via and n-well ----

proc via3 {x y} {
    square via3 $x $y 0.32
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    square m4 $x $y 0.34
}

proc nwell_over {devices} {
    set x0 [tcl::mathfunc::min {*}[lmap d $devices {dict get $d x0}]]
    set x1 [tcl::mathfunc::max {*}[lmap d $devices {dict get $d x1}]]
    set y0 [tcl::mathfunc::min {*}[lmap d $devices {dict get $d y0}]]
    set y1 [tcl::mathfunc::max {*}[lmap d $devices {dict get $d y1}]]
    rect nwell [expr {$x0 - 0.38}] [expr {$y0 - 0.38}] [expr {$x1 + 0.38}] [expr {$y1 + 0.38}]
}

# ---- tp_cell ----

# Devices are placed in signal order, and each terminal is taken to the
# channel that holds its net: X, TRIP and MID stay in channel B between
# the rows. A source or drain may rise on the gate's side only where L is
# 1 um or more, or where the gate via is moved 0.05 um clear of it.
# IN crosses row N on MWIN's source to reach MKEEP from channel B. Channel
# A below row N holds IN, WELL, FOOT, OUT and VSS, channel C above row P
# holds LIM, OUT and VDD. C_X and the well MIM sit over row N.
proc draw_cell {dummy} {
    global size route base pitch cx_side cwell_side ring_gap

    set name [expr {$dummy ? "tp_cell_dummy" : "tp_cell"}]
    load $name
    reset_wiring

    set base(A) 0.35
    set row_n 3.3
    set base(B) 9.55
    set row_p 12.9
    set base(C) 16.7

    # name, model, nets, gate toward channel B, left and right ends, gate via shift
    set rows {
        n {
            MPASS  pfet_01v8_lvt {IN VB X}        1 far near 0
            MWX    pfet_01v8_lvt {X IN WELL}      0 far near -0.05
            MWIN   pfet_01v8_lvt {WELL MID IN}    1 far both -0.05
            gap    1.4 {} {} {} {} {}
            MKEEP  nfet_01v8     {IN OUT X}       0 far far 0
            MFOOT  nfet_01v8     {VSS FOOT FOOT}  0 near near 0
            MTRIPN nfet_01v8     {FOOT X TRIP}    1 far near -0.4
            MMIDN  nfet_01v8     {VSS TRIP MID}   1 far near -0.05
            MOUTN  nfet_01v8     {VSS MID OUT}    1 far far 0
        }
        p {
            MLIM   pfet_01v8     {VDD VSS LIM}    1 far far 0
            MTRIPP pfet_01v8_lvt {LIM IN TRIP}    1 far near -0.05
            MMIDP  pfet_01v8     {VDD TRIP MID}   1 far near -0.25
            MOUTP  pfet_01v8     {VDD MID OUT}    1 far far 0
        }
    }

    set placed {}
    set ends {}
    foreach {row list} $rows {
        set x 2.2
        foreach {dev model nets inward left_end right_end shift} $list {
            if {$dev eq "gap"} {
                set x [expr {$x + $model}]
                continue
            }
            if {$dummy} {
                set tie [expr {[string match p* $model] ? "VDD" : "VSS"}]
                set nets [list $tie $tie $tie]
            }
            lassign $size($dev) w l
            if {$row eq "n"} {
                set d [device $model $w $l $nets $x [expr {$row_n + [lindex $size(MTRIPN) 0] - $w}] $inward]
            } else {
                set d [device $model $w $l $nets $x $row_p [expr {!$inward}]]
            }
            dict set placed $dev $d
            dict set ends $dev [list $row $inward $left_end $right_end $shift]
            set x [expr {[dict get $d x1] + $ring_gap}]
        }
        set end($row) $x
    }

    # tracks, by channel and net
    array unset route
    if {$dummy} {
        array set route {A,VSS 0 A,VDD 1 B,VB 0 B,VSS 1 B,VDD 2 C,VDD 3}
    } else {
        array set route {
            A,VSS 0 A,IN 1 A,FOOT 1 A,WELL 2 A,OUT 3
            B,VB 0 B,IN 1 B,TRIP 3 B,X 2 B,MID 4
            C,LIM 0 C,OUT 1 C,VDD 3
        }
    }

    # terminals; the limiter's gate is reached by the VSS spine
    set lim_gate [dict get [dict get $placed MLIM] gate]
    dict for {dev d} $placed {
        lassign [dict get $ends $dev] row inward left_end right_end shift
        set outer [expr {$row eq "n" ? "A" : "C"}]
        set gate_channel [expr {$inward ? "B" : $outer}]
        foreach side {left right} which [list $left_end $right_end] {
            foreach toward_gate [dict get {far 0 near 1 both {0 1}} $which] {
                set channel [expr {$toward_gate == $inward ? "B" : $outer}]
                set pin [dict get $d [expr {$toward_gate ? "${side}_near" : $side}]]
                terminal $pin $channel y
            }
        }
        if {$dev eq "MLIM" && !$dummy} {
            continue
        }
        lassign [dict get $d gate] net gx gy
        terminal [list $net [expr {$gx + $shift}] $gy] $gate_channel x
    }

    # bulk ties on the outer ring sides
    set well_group [lmap dev {MPASS MWX MWIN} {dict get $placed $dev}]
    set bulk_well [expr {$dummy ? "VDD" : "WELL"}]
    set pass [dict get $placed MPASS]
    set last [dict get $placed MOUTN]
    terminal [list $bulk_well [dict get $pass x0] [expr {[dict get $pass y0] + 0.4}]] A y
    terminal [list VSS [dict get $last x1] [expr {[dict get $last y0] + 0.4}]] A y
    terminal [list VDD [dict get [dict get $placed MLIM] x0] [expr {$row_p + 0.4}]] C y
    nwell_over $well_group
    nwell_over [lmap dev {MLIM MTRIPP MMIDP MOUTP} {dict get $placed $dev}]

    # spines; IN and OUT run on up to the top edge for the wiring above the row
    set height [expr {$base(C) + 3 * $pitch + 0.6}]
    set gap [expr {[dict get [dict get $placed MWIN] x1] + 0.7}]
    set right [expr {max($end(n), $end(p)) + 0.4}]
    if {$dummy} {
        spine VSS $gap
        spine VDD $right
    } else {
        lassign $lim_gate net gx gy
        spine VSS $gap $gy
        via1 $gap $gy x
        rect m1 $gap [expr {$gy - 0.13}] [expr {$gx}] [expr {$gy + 0.13}]
        spine IN 0.6 $height
        spine OUT $right $height
    }
    set width [expr {$right + 1.6}]

    # MIMs over row N; X reaches both from channel B in m4, over the VB rail
    set mim_y [expr {$row_n + 0.7}]
    set cwell_x 3.0
    set cx_x [expr {$cwell_x + $cwell_side + 3.0}]
    if {$dummy} {
        mim $cwell_x $mim_y $cwell_side VSS A VSS B
        mim $cx_x $mim_y $cx_side VSS B VSS A
    } else {
        mim $cwell_x $mim_y $cwell_side WELL A X B
        mim $cx_x $mim_y $cx_side X B VSS A
    }

    rails $width
    outline $width $height
    if {!$dummy} {
        label_port IN m2 0.6 [expr {$height - 0.2}]
        label_port OUT m2 $right [expr {$height - 0.2}]
    }
    return [list $width $height]
}

proc rails {width} {
    global spans
    foreach key {A,VSS B,VB C,VDD} {
        lappend spans($key) 1.0
    }
    draw_tracks $width {A,VSS B,VB C,VDD}
}

proc outline {width height} {
    global base
    property FIXED_BBOX "0 0 [expr {round($width / 0.005)}] [expr {round($height / 0.005)}]"
    label_port VSS m3 0.3 [track_y A 0]
    label_port VB m3 0.3 [track_y B 0]
    label_port VDD m3 0.3 [track_y C 3]
}

# A MIM whose mimcap has its lower left corner at x, y. The top plate and
# the bottom plate's via3 column are each taken in m4 to a track of their
# nets, down to channel A or up to channel B.
proc mim {x y side top top_channel bottom bottom_channel} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    # the generator centres the mimcap 0.73 um left of the cell's origin, with the via3 column to its right
    set cx [expr {$x + $side / 2.0 + 0.73}]
    set cy [expr {$y + $side / 2.0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $cx] [um $cy]
    set plate_x [expr {$x + $side / 2.0}]
    set column_x [expr {$x + $side + 1.4}]
    foreach net [list $top $bottom] channel [list $top_channel $bottom_channel] \
        column [list $plate_x $column_x] inset {1.0 0.5} {
        set ty [on_track $net $channel $column 0]
        if {$channel eq "A"} {
            rect m4 [expr {$column - 0.2}] $ty [expr {$column + 0.2}] [expr {$y + $inset}]
        } else {
            rect m4 [expr {$column - 0.2}] [expr {$y + $side - $inset}] [expr {$column + 0.2}] $ty
        }
        via3 $column $ty
    }
}

# ---- tp_inv ----

# The same rails and height as tp_cell, so that it abuts a stage.
proc draw_inverter {} {
    global size route base pitch
    load tp_inv
    reset_wiring
    set base(A) 0.35
    set base(B) 9.55
    set base(C) 16.7
    array unset route
    array set route {A,VSS 0 A,OUT 1 B,VB 0 B,IN 1 C,OUT 1 C,VDD 3}

    lassign $size(INVN) w l
    set n [device nfet_01v8 $w $l {VSS IN OUT} 1.2 3.3 1]
    lassign $size(INVP) w l
    set p [device pfet_01v8 $w $l {VDD IN OUT} 1.2 12.9 0]
    foreach side {left right} {
        terminal [dict get $n $side] A y
        terminal [dict get $p $side] C y
    }
    terminal [dict get $n gate] B x
    terminal [dict get $p gate] B x
    terminal [list VSS [dict get $n x0] 3.7] A y
    terminal [list VDD [dict get $p x0] 13.3] C y
    nwell_over [list $p]

    set height [expr {$base(C) + 3 * $pitch + 0.6}]
    set right [expr {max([dict get $n x1], [dict get $p x1]) + 0.5}]
    spine IN 0.6 $height
    spine OUT $right $height
    set width [expr {$right + 0.6}]
    rails $width
    outline $width $height
    label_port IN m2 0.6 [expr {$height - 0.2}]
    label_port OUT m2 $right [expr {$height - 0.2}]
    return [list $width $height]
}

lassign [draw_cell 0] cell_width cell_height
draw_cell 1
lassign [draw_inverter] inverter_width
puts "tp_cell $cell_width x $cell_height um, tp_inv $inverter_width um wide"

foreach name {tp_cell tp_cell_dummy tp_inv} {
    load $name
    writeall force
    gds write $name
}
quit -noprompt
