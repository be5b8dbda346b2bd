# bias_table: tp_bias's operating point at all 64 codes, with the replica and A2's inputs, at this corner and point

source [file join [file dirname [info script]] model_tables.tcl]

set replica @m.xbias.xreplica.xmrep.msky130_fd_pr__pfet_01v8_lvt
set vref $::env(SIGNOFF_VREF)
set ibias $::env(SIGNOFF_IBIAS)

# every code, then A2's floor with VREF raised until code 0 asks for a VB far below VSS
set text [tables::header "bias_table: tp_bias at every code"]
append text "\n.control\nset num_threads=1\n"
for {set code 0} {$code < 64} {incr code} {
    append text [tables::code_lines $code] \n
    append text "op\n"
    append text "let vb_now = v(vb)\nlet vr_now = v(xbias.vr)\nlet ir_now = $replica\[id\]\n"
    append text "let plus_now = v(xbias.plus)\nlet minus_now = v(minus)\nlet vrepb_now = v(vrepb)\n"
    append text "echo \"code $code \$&vb_now \$&vr_now \$&ir_now \$&plus_now \$&minus_now \$&vrepb_now\"\n"
    append text "destroy all\n"
}
append text [tables::code_lines 0] \n
append text "alter vreference dc = [expr {$vref + 0.6}]\nop\nlet floor = v(vb)\necho \"floor \$&floor\"\ndestroy all\n"
append text "alter vreference dc = $vref\n"

# the replica against the three corner values of IBIAS, at code 32
append text [tables::code_lines 32] \n
foreach current {0.8e-6 1.0e-6 1.2e-6} {
    append text "alter ibias dc = $current\nop\nlet vr_now = v(xbias.vr)\nlet ir_now = $replica\[id\]\n"
    append text "echo \"replica $current \$&vr_now \$&ir_now\"\ndestroy all\n"
}
append text ".endc\n.end\n"
set output [tables::ngspice bias_table $text code]

# rows and the figures of this point
set rows {}
for {set code 0} {$code < 64} {incr code} {
    if {![regexp -line "^code $code (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+)\$" $output -> vb vr ir plus minus vrepb]} {
        error "bias_table: no operating point at code $code"
    }
    foreach value [list $vb $vr $ir $plus $minus $vrepb] {
        if {![string is double -strict $value]} {
            error "bias_table: unreadable value '$value' at code $code"
        }
    }
    lappend rows [list $code $vb $vr $ir $plus $minus $vrepb]
}
if {![regexp -line {^floor (\S+)$} $output -> floor] || ![string is double -strict $floor]} {
    error "bias_table: no floor"
}
set replica_points {}
foreach current {0.8e-6 1.0e-6 1.2e-6} {
    if {![regexp -line "^replica $current (\\S+) (\\S+)\$" $output -> vr_at ir_at]} {
        error "bias_table: no replica point at $current A"
    }
    lappend replica_points $current $vr_at $ir_at
}
lassign [lindex $rows 32] - vb_mid vr_mid ir_mid

# Copy of the replica device, sized as in the netlist, source and well at its
# operating V_R and drain on VSS, with its gate swept. The peak gm/Id, deep in weak inversion, is 1/(n UT),
# and the inversion coefficient follows from the EKV interpolation
# gm/Id = 2 / (n UT (1 + sqrt(1 + 4 IC))).
set handle [open $::env(SIGNOFF_NETLIST)]
set netlist [read $handle]
close $handle
if {![regexp -line -nocase {^XMREP .* W=(\S+) nf=(\d+) } $netlist -> width fingers] || ![string is double -strict $width]} {
    error "bias_table: no replica device (XMREP with W and nf) in $::env(SIGNOFF_NETLIST)"
}
set finger [expr {$width / $fingers}]
set drain_area [expr {int(($fingers + 1) / 2) * $finger * 0.29}]
set source_area [expr {int(($fingers + 2) / 2) * $finger * 0.29}]
set drain_perimeter [expr {2 * int(($fingers + 1) / 2) * ($finger + 0.29)}]
set source_perimeter [expr {2 * int(($fingers + 2) / 2) * ($finger + 0.29)}]
set source_level [format %.4f $vr_mid]
set sweep [join [list \
    "* bias_table_gmid: gm/Id of a copy of the replica device" \
    ".include $::env(SIGNOFF_HEADER)" \
    ".include $::env(SIGNOFF_NETLIST)" \
    "vsource source 0 $source_level" \
    "vgate gate 0 0" \
    "xcopy 0 gate source source sky130_fd_pr__pfet_01v8_lvt L=4 W=$width nf=$fingers ad=$drain_area as=$source_area\
        pd=$drain_perimeter ps=$source_perimeter nrd=[expr {0.29 / $width}] nrs=[expr {0.29 / $width}] sa=0 sb=0 sd=0" \
    ".control" \
    "set num_threads=1" \
    "dc vgate $source_level [expr {$source_level - 0.9}] -0.5m" \
    "let current = -i(vsource)" \
    "let gmid = -deriv(ln(current))" \
    "let peak = maximum(gmid)" \
    "meas dc gmid_op find gmid when current=$ir_mid" \
    "echo \"gmid \$&peak \$&gmid_op\"" \
    ".endc" \
    ".end"] \n]
set sweep_output [tables::ngspice bias_table_gmid $sweep gmid]
if {![regexp -line {^gmid (\S+) (\S+)$} $sweep_output -> peak gmid_op]
        || ![string is double -strict $peak] || ![string is double -strict $gmid_op]} {
    error "bias_table_gmid: no gm/Id"
}
set thermal [expr {8.617333e-5 * ($::env(SIGNOFF_TEMP) + 273.15)}]
set slope [expr {1.0 / ($peak * $thermal)}]
set ratio [expr {$gmid_op / $peak}]
set inversion [expr {((2.0 / $ratio - 1) ** 2 - 1) / 4}]

# one file a point
set near 0
set handle [open [file join $::env(SIGNOFF_DIR) point.txt] w]
foreach row $rows {
    lassign $row code vb vr ir plus minus vrepb
    set flag [expr {$vb < $floor + 0.05}]
    incr near $flag
    puts $handle [format "%-3s %4g %4g %2d %.5f %.5f %.4f %.5f %.5f %.5f %.5f %d" $::env(SIGNOFF_CORNER) \
        $::env(SIGNOFF_TEMP) $::env(SIGNOFF_VDD) $code $vb $vr [expr {1e6 * $ir}] $plus $minus $vrepb $floor $flag]
}
close $handle
set handle [open [file join $::env(SIGNOFF_DIR) replica.txt] w]
foreach {current vr_at ir_at} $replica_points {
    puts $handle [format "%-3s %4g %4g %.2f %.5f %.4f" $::env(SIGNOFF_CORNER) $::env(SIGNOFF_TEMP) $::env(SIGNOFF_VDD) \
        [expr {1e6 * $current}] $vr_at [expr {1e6 * $ir_at}]]
}
puts $handle [format "# n %.3f gm/Id %.2f 1/V at %.4f uA, inversion coefficient %.3f" $slope $gmid_op [expr {1e6 * $ir_mid}] $inversion]
close $handle

set plus_levels {}
set minus_levels {}
foreach row $rows {
    lappend plus_levels [lindex $row 4]
    lappend minus_levels [lindex $row 5]
}
puts "vb_code0_v = [lindex $rows 0 1]"
puts "vb_code32_v = $vb_mid"
puts "vb_code63_v = [lindex $rows 63 1]"
puts "vr_v = $vr_mid"
puts "ir_ua = [expr {1e6 * $ir_mid}]"
puts "floor_v = $floor"
puts "near_floor_codes = $near"
puts "plus_min_v = [tcl::mathfunc::min {*}$plus_levels]"
puts "plus_max_v = [tcl::mathfunc::max {*}$plus_levels]"
puts "minus_min_v = [tcl::mathfunc::min {*}$minus_levels]"
puts "minus_max_v = [tcl::mathfunc::max {*}$minus_levels]"
foreach {current vr_at ir_at} $replica_points {
    puts "vr_at_[format %.0f [expr {1e9 * $current}]]na_v = $vr_at"
}
puts "slope_n = $slope"
puts "inversion_coefficient = $inversion"
