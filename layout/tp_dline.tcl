# tp_dline and its tap select tp_mux4, placed on the drawn tp_cell and tp_inv

# device sizes, W and L in um, from the tp_mux4 schematic
set size(N) {0.42 0.15}
set size(P) {0.84 0.15}

set pitch 0.7
set half  0.17

# Magic would read back a .mag left from an earlier run under the new drawing.
file delete -force tp_mux4.mag tp_dline.mag
set read_only [glob -nocomplain *.mag]

drc off
snap internal

source [file join [file dirname [info script]] primitives.tcl]

# ---- tp_mux4 ----

# Eight columns of an NMOS under a PMOS at the cell's height, with the
# VSS, VB and VDD rails where tp_cell has them. The select inverters take
# their gates from channel B and their outputs to A and C. The
# transmission gates take their gates from A and C and their sources and
# drains to B. Inputs, output and selects rise on spines in the gaps
# between columns.
proc draw_mux {} {
    global size route base pitch mux_pins

    load tp_mux4
    reset_wiring
    set base(A) 0.35
    set row_n 3.6
    set base(B) 6.0
    set row_p 12.9
    set base(C) 16.0

    array unset route
    array set route {
        A,VSS 0 A,S1 1 A,S1B 2 A,S2 3 A,S2B 4
        B,S1 0 B,S2 0 B,lo 0 B,hi 0 B,Y 1 B,A0 1 B,A1 1 B,A2 1 B,A3 1
        C,S1 0 C,S1B 1 C,S2 2 C,S2B 3 C,VDD 4
    }

    # gap before the column, NMOS and PMOS nets, gate toward channel B
    set columns {
        1.3 {VSS S1 S1B}  {VDD S1 S1B}  1
        1.4 {VSS S2 S2B}  {VDD S2 S2B}  1
        1.4 {A0 S1B lo}   {A0 S1 lo}    0
        0.6 {lo S1 A1}    {lo S1B A1}   0
        1.0 {lo S2B Y}    {lo S2 Y}     0
        1.0 {Y S2 hi}     {Y S2B hi}    0
        0.6 {hi S1B A2}   {hi S1 A2}    0
        1.0 {hi S1 A3}    {hi S1B A3}   0
    }

    set x 0
    set placed {}
    set gaps {}
    foreach {gap n_nets p_nets inward} $columns {
        lappend gaps [expr {$x + $gap / 2.0}]
        set x [expr {$x + $gap}]
        lassign $size(N) w l
        set n [device nfet_01v8 $w $l $n_nets $x $row_n $inward]
        lassign $size(P) w l
        set p [device pfet_01v8 $w $l $p_nets $x $row_p [expr {!$inward}]]
        lappend placed $n $p
        foreach d [list $n $p] outer {A C} {
            set sd_channel [expr {$inward ? $outer : "B"}]
            terminal [dict get $d left] $sd_channel y
            terminal [dict get $d right] $sd_channel y
            terminal [dict get $d gate] [expr {$inward ? "B" : $outer}] x
        }
        set x [dict get $n x1]
    }
    lappend gaps [expr {$x + 0.5}]
    set width [expr {$x + 1.0}]
    set height [expr {$base(C) + 4 * $pitch + 0.6}]

    # bulk ties, one for the substrate and one for the shared well
    set first [lindex $placed 0]
    set last [lindex $placed end]
    terminal [list VSS [dict get $first x0] [expr {$row_n + 0.4}]] A y
    terminal [list VDD [dict get $last x1] [expr {$row_p + 0.4}]] C y
    set wells [lmap d $placed {expr {[dict get $d y0] > $row_n ? $d : [continue]}}]
    rect nwell [expr {[dict get [lindex $wells 0] x0] - 0.38}] [expr {$row_p - 0.38}] \
        [expr {[dict get [lindex $wells end] x1] + 0.38}] [expr {[dict get [lindex $wells 0] y1] + 0.38}]

    # Spines, two 0.6 um apart in the wider gaps. The selects and the
    # output also reach the lower edge, for a line that is wired from below.
    lassign $gaps g0 g1 g2 g3 g4 g5 g6 g7 g8
    foreach {net x ends} [list \
        S1 $g0 both  S1B [expr {$g1 - 0.3}] {}  S2 [expr {$g1 + 0.3}] both \
        S2B [expr {$g2 - 0.3}] {}  A0 [expr {$g2 + 0.3}] top  A1 $g4 top \
        Y $g5 both  A2 $g7 top  A3 $g8 top] {
        set edges [dict get {both {0.16 -0.16} top -0.16 {} {}} $ends]
        spine $net $x [lmap edge $edges {expr {$edge < 0 ? $height + $edge : $edge}}]
        if {$ends ne ""} {
            label_port $net m2 $x [expr {$height - 0.2}]
            dict set mux_pins $net $x
        }
    }

    # VB passes through on its rail, so that the line's rails all end at the mux's edge
    draw_tracks $width {A,VSS C,VDD}
    rect m3 0 [expr {9.55 - 0.17}] $width [expr {9.55 + 0.17}]
    property FIXED_BBOX "0 0 [expr {round($width / 0.005)}] [expr {round($height / 0.005)}]"
    label_port VSS m3 0.3 [track_y A 0]
    label_port VDD m3 0.3 [track_y C 4]
    return $width
}

# ---- tp_dline ----

# places a cell with its lower left corner at x and returns its width
proc place {cell x} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] 0
    lassign [cellname list property $cell FIXED_BBOX] llx lly urx ury
    return [expr {($urx - $llx) * 0.005}]
}

set mux_width [draw_mux]

# One row: a dummy, four sections of cell and inverter, a dummy and the
# mux. The nets run on m3 tracks above the row, the short cell-to-inverter
# runs all on the lowest.
load tp_dline
set row_height 19.4
set x 0
set x [expr {$x + [place tp_cell_dummy $x]}]
lappend pins(IN) [expr {$x + 0.6}]
for {set k 1} {$k <= 4} {incr k} {
    set width [place tp_cell $x]
    lappend pins(slow$k) [expr {$x + $width - 1.6}]
    set x [expr {$x + $width}]
    set width [place tp_inv $x]
    lappend pins(slow$k) [expr {$x + 0.6}]
    set tap tap[expr {$k - 1}]
    lappend pins($tap) [expr {$x + $width - 0.6}]
    if {$k < 4} {
        lappend pins($tap) [expr {$x + $width + 0.6}]
    }
    set x [expr {$x + $width}]
}
set x [expr {$x + [place tp_cell_dummy $x]}]
place tp_mux4 $x
foreach {net pin} {tap0 A0 tap1 A1 tap2 A2 tap3 A3 S1 S1 S2 S2 OUT Y} {
    lappend pins($net) [expr {$x + [dict get $mux_pins $pin]}]
}
set width [expr {$x + $mux_width}]

set tracks {slow1 0 slow2 0 slow3 0 slow4 0 tap0 1 tap1 2 tap2 3 tap3 4}
set height [expr {$row_height + 0.8 + 4 * $pitch + 0.6}]
foreach {net index} $tracks {
    set y [expr {$row_height + 0.8 + $index * $pitch}]
    set xs $pins($net)
    foreach column $xs {
        rect m2 [expr {$column - 0.13}] [expr {$row_height - 0.2}] [expr {$column + 0.13}] $y
        via2 $column $y
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$y + $half}]
}

# Signal ports at the top edge. IN is also taken down to the lower edge,
# where the selects and OUT already end, for a line wired from below.
foreach net {IN S1 S2 OUT} {
    set column $pins($net)
    rect m2 [expr {$column - 0.13}] [expr {$row_height - 0.2}] [expr {$column + 0.13}] $height
    label_port $net m2 $column [expr {$height - 0.2}]
}
rect m2 [expr {$pins(IN) - 0.13}] 0 [expr {$pins(IN) + 0.13}] 1.2
foreach {port y} {VSS 0.35 VB 9.55 VDD 18.8} {
    rect m3 31 [expr {$y - $half}] 33 [expr {$y + $half}]
    label_port $port m3 32 $y
}
property FIXED_BBOX "0 0 [expr {round($width / 0.005)}] [expr {round($height / 0.005)}]"

puts "tp_mux4 [format %.1f $mux_width] x $row_height um, tp_dline [format %.1f $width] x [format %.1f $height] um"

# Only the cells drawn here are written: Magic rescales its grid while
# drawing, and a rewritten tp_cell.mag no longer reads back as drawn.
foreach name [concat [cellname list children tp_mux4] tp_mux4 tp_dline] {
    if {"$name.mag" ni $read_only} {
        writeall force $name
    }
}
foreach name {tp_mux4 tp_dline} {
    load $name
    gds write $name
}
quit -noprompt
