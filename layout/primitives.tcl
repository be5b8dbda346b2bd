# Drawing primitives, m2/m3 wiring and the two-row leaf for the cell, line, core and ring scripts

proc um {value} {
    return "[expr {round($value / 0.005)}]i"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# The m1 around a via1 is stretched along the strip it sits on, so that
# it keeps 0.03 um on two sides without widening a narrow source or drain.
proc via1 {x y along} {
    square via1 $x $y 0.26
    if {$along eq "y"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    square via2 $x $y 0.28
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square m3 $x $y 0.34
}

proc label_port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
}

# A transistor in its own guard ring, lower left corner of the ring at x, y.
# Returns its source and drain contacts far from the gate and near it, its
# gate contact and its ring's extent.
proc device {model w l nets x y gate_up} {
    lassign [expr {$gate_up ? {1 0} : {0 1}}] top bottom
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 guard 1 \
        topc $top botc $bottom viagl 100 viagr 100]
    set p [string match p* $model]
    set hx [expr {$l / 2.0 + 0.715}]
    set hy [expr {$w / 2.0 + ($p ? 0.655 : 0.63)}]
    set cx [expr {$x + $hx}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $cx] [um [expr {$y + $hy}]]
    set sd [expr {$l / 2.0 + 0.145}]
    set offset [expr {$p ? 0.32 : 0.275}]
    if {$gate_up} {
        set bottom_of_diff [expr {$y + 0.475}]
        set sd_y [expr {$bottom_of_diff + 0.16}]
        set gate_y [expr {$bottom_of_diff + $w + $offset}]
    } else {
        set bottom_of_diff [expr {$y + ($p ? 0.835 : 0.785)}]
        set sd_y [expr {$bottom_of_diff + $w - 0.16}]
        set gate_y [expr {$bottom_of_diff - $offset}]
    }
    if {$gate_up} {
        set near_y [expr {$bottom_of_diff + $w - 0.16}]
    } else {
        set near_y [expr {$bottom_of_diff + 0.16}]
    }
    lassign $nets left gate right
    return [dict create left [list $left [expr {$cx - $sd}] $sd_y] \
        gate [list $gate $cx $gate_y] right [list $right [expr {$cx + $sd}] $sd_y] \
        left_near [list $left [expr {$cx - $sd}] $near_y] \
        right_near [list $right [expr {$cx + $sd}] $near_y] \
        gate_up $gate_up x0 $x x1 [expr {$x + 2 * $hx}] y0 $y y1 [expr {$y + 2 * $hy}] cx $cx]
}

# ---- wiring: m2 risers to m3 tracks, checked for shorts ----

proc reset_wiring {} {
    global risers spans
    set risers {}
    array unset spans
}

proc track_y {channel index} {
    global base pitch
    return [expr {$base($channel) + $index * $pitch}]
}

proc riser {net x y1 y2} {
    global risers
    lappend risers [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.16}]
}

# A MIM's plate meets its track through a via3 of its own, so it asks for no via2.
proc on_track {net channel x {via 1}} {
    global route spans
    set key "$channel,$net"
    if {![info exists route($key)]} {
        error "no track for $net in channel $channel"
    }
    set y [track_y $channel $route($key)]
    if {$via} {
        via2 $x $y
    }
    lappend spans($key) $x
    return $y
}

proc terminal {pin channel along} {
    lassign $pin net x y
    riser $net $x $y [on_track $net $channel $x]
    via1 $x $y $along
}

proc spine {net x {top ""}} {
    global route
    set ys $top
    foreach key [array names route *,$net] {
        lappend ys [on_track $net [lindex [split $key ,] 0] $x]
    }
    riser $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Draws every track over its span and stops on two risers or two tracks
# of different nets that would touch, since a short is no DRC error.
proc draw_tracks {width rails} {
    global spans route half risers
    set tracks {}
    foreach key [array names spans] {
        lassign [split $key ,] channel net
        set xs $spans($key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
        if {$key in $rails} {
            set x1 0
            set x2 $width
        }
        set y [track_y $channel $route($key)]
        rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        lappend tracks [list $net $channel $route($key) $x1 $x2]
    }
    foreach a $risers {
        foreach b $risers {
            lassign $a net1 x1 low1 high1
            lassign $b net2 x2 low2 high2
            if {$net1 ne $net2 && abs($x1 - $x2) < 0.42 && $low1 < $high2 + 0.46 && $low2 < $high1 + 0.46} {
                error "risers of $net1 and $net2 cross at x $x1 and $x2"
            }
        }
    }
    foreach a $tracks {
        foreach b $tracks {
            lassign $a net1 channel1 index1 left1 right1
            lassign $b net2 channel2 index2 left2 right2
            if {$net1 ne $net2 && $channel1 eq $channel2 && $index1 == $index2 && $left1 < $right2 + 0.3 && $left2 < $right1 + 0.3} {
                error "tracks of $net1 and $net2 overlap in channel $channel1"
            }
        }
    }
}

# ---- two-row leaf ----

# Columns of an NMOS under a PMOS at the cell's height, with the VSS, VB
# and VDD rails where tp_cell has them. Gates are taken to channel B,
# sources and drains to A and C. A net on more than one channel is joined
# by a spine in the gap before a column, and the pins run on to both edges.
proc draw_leaf {name row_n row_p channels route_table columns spines} {
    global base route
    load $name
    reset_wiring
    array set base $channels
    array unset route
    array set route $route_table

    set x 0
    set placed {}
    set gaps {}
    foreach {gap n_spec p_spec} $columns {
        lappend gaps [expr {$x + $gap / 2.0}]
        if {$n_spec eq ""} {
            break
        }
        set x [expr {$x + $gap}]
        lassign $n_spec model w l nets
        set n [device $model $w $l $nets $x $row_n 1]
        lassign $p_spec model w l nets
        set p [device $model $w $l $nets $x $row_p 0]
        foreach d [list $n $p] outer {A C} {
            terminal [dict get $d left] $outer y
            terminal [dict get $d right] $outer y
            terminal [dict get $d gate] B x
        }
        lappend placed $n $p
        set x [expr {max([dict get $n x1], [dict get $p x1])}]
    }
    set width [expr {$x + $gap}]
    set height [expr {$base(C) + 4 * 0.7 + 0.6}]

    set first [lindex $placed 0]
    set last [lindex $placed end]
    terminal [list VSS [dict get $first x0] [expr {$row_n + 0.4}]] A y
    terminal [list VDD [dict get $last x1] [expr {$row_p + 0.4}]] C y
    set pmos [lmap {n p} $placed {set p}]
    rect nwell [expr {[dict get [lindex $pmos 0] x0] - 0.38}] [expr {$row_p - 0.38}] \
        [expr {[dict get [lindex $pmos end] x1] + 0.38}] \
        [expr {[tcl::mathfunc::max {*}[lmap d $pmos {dict get $d y1}]] + 0.38}]

    set pins {}
    foreach {net gap ends} $spines {
        set x [lindex $gaps $gap]
        if {$ends eq "both"} {
            spine $net $x [list 0.16 [expr {$height - 0.16}]]
            label_port $net m2 $x [expr {$height - 0.2}]
            dict set pins $net $x
        } else {
            spine $net $x
        }
    }

    draw_tracks $width {A,VSS C,VDD}
    rect m3 0 [expr {9.55 - $::half}] $width [expr {9.55 + $::half}]
    property FIXED_BBOX "0 0 [expr {round($width / 0.005)}] [expr {round($height / 0.005)}]"
    label_port VSS m3 0.3 [track_y A 0]
    label_port VDD m3 0.3 [track_y C 4]
    return [list $width $pins]
}
