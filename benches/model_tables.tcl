# Model tables from block simulations: VB at each code, one loaded cell's edges against VB

namespace eval tables {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Runs one deck in the run folder and returns its log. Any ngspice error but a
# measure that the caller expects to miss, or a run that prints no line at all
# under the prefix asked for, stops the bench.
proc tables::ngspice {name text prefix {may_miss {}}} {
    set deck [file join $::env(SIGNOFF_DIR) $name.sp]
    set log [file join $::env(SIGNOFF_DIR) $name.log]
    set errors [file join $::env(SIGNOFF_DIR) $name.err]
    set handle [open $deck w]
    puts $handle $text
    close $handle

    # stderr apart, since its notes land in the middle of echoed lines
    if {[catch {exec ngspice -b $deck > $log 2> $errors} message]} {
        error "$name: ngspice failed ($message), see $log"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    set handle [open $errors]
    append output \n [read $handle]
    close $handle
    foreach line [split $output \n] {
        if {![regexp {^Error|[Ee]rror:|[Tt]imestep too small|singular matrix} $line]} {
            continue
        }
        set expected 0
        foreach measure $may_miss {
            if {[regexp "measure +$measure |\"$measure\\*1e9\" invalid|&${measure}_ns: no such variable" $line]} {
                set expected 1
            }
        }
        if {!$expected} {
            error "$name: ngspice reported \"$line\", see $log"
        }
    }
    if {![regexp -line "^$prefix " $output]} {
        error "$name: no $prefix lines in $log"
    }
    return $output
}

proc tables::header {title} {
    variable root
    return [join [list \
        "* $title" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include $root/spice/tp_dac.sp" \
        ".include $root/spice/tp_bias.sp" \
        ".param vdd=$::env(SIGNOFF_VDD) vref=$::env(SIGNOFF_VREF) ibias=$::env(SIGNOFF_IBIAS)" \
        "" \
        "* supply, reference and bias current through their source impedances" \
        "vsupply supply 0 {vdd}" \
        "rsupply supply vdd 2" \
        "vreference vref_source 0 {vref}" \
        "rreference vref_source vref 1k" \
        "ibias ibias 0 {ibias}" \
        "rbias ibias 0 100meg" \
        "cbias ibias 0 1p" \
        "" \
        "* code pins" \
        "vcode0 code0_source 0 0" \
        "vcode1 code1_source 0 0" \
        "vcode2 code2_source 0 0" \
        "vcode3 code3_source 0 0" \
        "vcode4 code4_source 0 0" \
        "vcode5 code5_source 0 0" \
        "rcode0 code0_source code0 1k" \
        "rcode1 code1_source code1 1k" \
        "rcode2 code2_source code2 1k" \
        "rcode3 code3_source code3 1k" \
        "rcode4 code4_source code4 1k" \
        "rcode5 code5_source code5 1k" \
        "rpowerdown pd 0 1k" \
        "xbias vref ibias code0 code1 code2 code3 code4 code5 pd vb vdd 0 vdacb vdacb vrepb vrepb minus minus tp_bias" \
        ""] \n]
}

# control lines that set the code pins
proc tables::code_lines {code} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? $::env(SIGNOFF_VDD) : 0}]
        lappend lines "alter vcode$bit dc = $level"
    }
    return [join $lines \n]
}

# VB on the buffered line at every code, from tp_bias's operating point
proc tables::bias {} {
    set text [tables::header "model_bias: VB of tp_bias at each code"]
    append text "\n.control\nset num_threads=1\n"
    for {set code 0} {$code < 64} {incr code} {
        append text [tables::code_lines $code] \n
        append text "op\nlet vb_now = v(vb)\necho \"vb_code $code \$&vb_now\"\ndestroy all\n"
    }
    append text ".endc\n.end\n"

    set output [tables::ngspice model_bias $text vb_code]
    set vbs {}
    for {set code 0} {$code < 64} {incr code} {
        if {![regexp -line "^vb_code $code (\\S+)\$" $output -> vb] || ![string is double -strict $vb]} {
            error "model_bias: no VB for code $code"
        }
        lappend vbs $vb
    }
    return $vbs
}

# Each edge runs from an IN crossing to the first OUT crossing after it. A
# measure that fails keeps the zero set before it, and a zero edge reads as no
# trip.
proc tables::edge_measures {half} {
    set text ""
    foreach {edge in_name in_count out_name out_direction} {
        t_rise in_fall fall=2 out_rise rise
        t_fall in_rise rise=3 out_fall fall
    } {
        append text "let ${edge}_ns = 0\nlet $in_name = 0\n"
        append text "meas tran $in_name when v(in)=$half $in_count\n"
        append text "if $in_name gt 0\n  let $out_name = 0\n"
        append text "  meas tran $out_name when v(out)=$half ${out_direction}=1 td=\$&$in_name\n"
        append text "  if $out_name gt 0\n    let ${edge}_ns = ($out_name - $in_name)*1e9\n  end\nend\n"
    }
    return $text
}

# One cell driven by another, as a ring stage is, and loaded like one (the
# next cell and a tap inverter), at each VB. The driving period is the ring's
# own at that VB, because the slow edge depends on how long X sat high. A VB
# at which X does not reach the trip point within the half period gives an
# edge pair of empty strings.
proc tables::edges {name points} {
    set text [join [list \
        "* $name: one loaded cell's slow and fast edges against VB" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".param vdd=$::env(SIGNOFF_VDD) period=1u" \
        "vsupply supply 0 {vdd}" \
        "rsupply supply vdd 1" \
        "vbsrc vbs 0 0.4" \
        "rbias vbs vb 1k" \
        "cbias vb vdd 36p" \
        "vin a_source 0 pulse(0 {vdd} 100n 2n 2n {period/2 - 2n} {period})" \
        "rin a_source a 1k" \
        "xdrive_inv a b vdd 0 tp_inv" \
        "xdrive b in vb vdd 0 tp_cell" \
        "xdrive_tap in in_tap vdd 0 tp_inv" \
        "xdut in out vb vdd 0 tp_cell" \
        "xnext out out2 vb vdd 0 tp_cell" \
        "xtap out tap vdd 0 tp_inv" \
        "" \
        ".control" \
        "set num_threads=1" \
        "save in out"] \n]
    append text \n
    set half [expr {0.5 * $::env(SIGNOFF_VDD)}]
    foreach point $points {
        lassign $point vb period_ns
        set stop [format %.1fn [expr {100.0 + 3.2 * $period_ns}]]
        append text "alter vbsrc dc = $vb\n"
        set width [format %.4e [expr {($period_ns / 2 - 2) * 1e-9}]]
        set period [format %.4e [expr {$period_ns * 1e-9}]]
        append text "alter @vin\[pulse\] = \[ 0 $::env(SIGNOFF_VDD) 100e-9 2e-9 2e-9 $width $period \]\n"
        append text "tran 0.5n $stop 0 2n\n"
        append text [tables::edge_measures $half]
        append text "echo \"edge $vb \$&t_rise_ns \$&t_fall_ns\"\ndestroy all\n"
    }
    append text ".endc\n.end\n"

    set output [tables::ngspice $name $text edge {in_fall in_rise out_rise out_fall}]
    set edges {}
    foreach point $points {
        lassign $point vb period_ns
        if {![regexp -line "^edge [string map {. \\.} $vb] ?(.*)\$" $output -> values]} {
            error "$name: no line for VB = $vb"
        }
        set rise [lindex $values 0]
        set fall [lindex $values 1]
        set numbers [expr {[llength $values] == 2 && [string is double -strict $rise]
            && [string is double -strict $fall]}]
        if {$numbers && $rise > 0 && $fall > 0 && $rise < $period_ns / 2} {
            lappend edges [list $vb $rise $fall]
        } elseif {$numbers && ($rise == 0 || $fall == 0 || $rise >= $period_ns / 2)} {
            lappend edges [list $vb {} {}]
        } else {
            error "$name: edges at VB = $vb unreadable: $values"
        }
    }
    return $edges
}

# edge grid over the codes' VB span, a little past each end
proc tables::grid {vbs points} {
    set low [tcl::mathfunc::min {*}$vbs]
    set high [tcl::mathfunc::max {*}$vbs]
    set low [expr {$low - 0.01}]
    set high [expr {$high + 0.01}]
    set grid {}
    for {set index 0} {$index < $points} {incr index} {
        lappend grid [format %.4f [expr {$low + ($high - $low) * $index / ($points - 1)}]]
    }
    return $grid
}

# The ring model stops above the last VB in the edge table.
proc tables::write {path vbs edges} {
    set handle [open $path w]
    puts $handle "# written by benches/model_tables.tcl at $::env(SIGNOFF_CORNER),\
        $::env(SIGNOFF_VDD) V, $::env(SIGNOFF_TEMP) C: VB by code, then VB, t_rise and t_fall in ns"
    puts $handle "codes 64"
    foreach vb $vbs {
        puts $handle [format %.6f $vb]
    }
    puts $handle "points [llength $edges]"
    foreach edge $edges {
        lassign $edge vb rise fall
        puts $handle [format "%.4f %.4f %.4f" $vb $rise $fall]
    }
    close $handle
}

# Both tables at the run's corner, written to model.tab in the run folder.
# The cell is first driven at 1 MHz. A VB at which it does not trip within
# that half period is tried again with a 12 us period, one VB at a time from
# the lowest up, and the first that still does not trip ends the table, since
# every VB above it is slower. Then every VB is driven again at the ring period
# that its first edges give.
proc tables::make {{count 14}} {
    set vbs [tables::bias]

    set points {}
    foreach vb [tables::grid $vbs $count] {
        lappend points [list $vb 1000.0]
    }
    set first {}
    set retry 0
    foreach edge [tables::edges model_edges_1mhz $points] {
        lassign $edge vb rise fall
        if {$rise eq ""} {
            set edge [lindex [tables::edges model_edges_retry[incr retry] [list [list $vb 12000.0]]] 0]
            lassign $edge vb rise fall
            if {$rise eq ""} {
                break
            }
        }
        lappend first $edge
    }
    if {[llength $first] < 2} {
        error "model: the cell trips at fewer than two VB points"
    }

    set points {}
    foreach edge $first {
        lassign $edge vb rise fall
        lappend points [list $vb [expr {11 * ($rise + $fall)}]]
    }
    # Near the tail the slow edge grows with the time X sat high, so a VB that
    # tripped at a shorter period can miss at its own ring period. The table
    # then ends there, as it does in the first pass.
    set edges {}
    foreach edge [tables::edges model_edges $points] {
        if {[lindex $edge 1] eq ""} {
            break
        }
        lappend edges $edge
    }
    if {[llength $edges] < 2} {
        error "model_edges: the cell trips at fewer than two VB points at the ring period"
    }

    set path [file join $::env(SIGNOFF_DIR) model.tab]
    tables::write $path $vbs $edges
    return $path
}

# The model's frequency at every code for TABLE, as a flat list of code and MHz,
# from model_tb compiled into the run folder as model_tb.vvp
proc tables::frequencies {table} {
    variable root
    set simulation [file join $::env(SIGNOFF_DIR) model_tb.vvp]
    exec iverilog -g2012 -o $simulation $root/tb/model_tb.sv $root/model/tp_ring_model.sv 2>@1
    set pairs {}
    foreach {- code f} [regexp -all -line -inline {^f_code (\d+) (\S+)$} [exec vvp -n $simulation +tables=$table 2>@1]] {
        lappend pairs $code $f
    }
    if {[llength $pairs] != 2 * 64} {
        error "model_tb gave [expr {[llength $pairs] / 2}] codes, not 64"
    }
    return $pairs
}
