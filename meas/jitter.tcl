#!/usr/bin/env tclsh
# Period jitter of the trimmed ring, estimated from the noise and noise_cell benches

set usage {usage: tclsh meas/jitter.tcl BIAS_RUN CELL_RUN [--low HZ] [--high HZ] [--stages N]
       [--label TEXT]

BIAS_RUN is the folder of one run of the noise bench (run.log, vb_noise.txt),
CELL_RUN the folder of one run of the noise_cell bench (run.log, held.txt,
held_x.txt, held_trip.txt, held_mid.txt, held_out.txt, sensitivity.txt).
The band (1 kHz to 10 MHz unless given) bounds the VB noise and the part of
the cell's noise above its white floor, and --stages (11) is the ring's length. Every figure is
printed as "name = number" with what it is. A missing or garbled file, a
failed analysis in either log, or a poly resistor without thermal noise ends
the script with exit status 1 and a message on stderr.}

set nodes {x trip mid out}
set pi [expr {acos(-1)}]

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Figures printed as "name = number" in a log, the last of each name. Every
# name asked for must be there with a number.
proc log_figures {path names} {
    set figures {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$path: no $name"
        }
        if {![is_number [dict get $figures $name]]} {
            fail "$path: $name is not a number: [dict get $figures $name]"
        }
    }
    return $figures
}

# ngspice goes on after a failed analysis with the vectors of the one before,
# so its own complaints end the estimate here
proc check_log {path} {
    foreach line [split [read_file $path] \n] {
        if {[regexp {^(Error|doAnalyses)|simulation\(s\) aborted|Transient op started} $line]} {
            fail "$path: $line"
        }
    }
}

# A table written by wrdata with vector names: a dict of names to columns
proc read_table {path} {
    set lines [split [string trim [read_file $path]] \n]
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [is_number [lindex $names 0]]} {
        fail "$path: no header"
    }
    set columns [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            fail "$path: line $row has [llength $line] values for [llength $names] names"
        }
        set index 0
        foreach value $line {
            if {![is_number $value]} {
                fail "$path: line $row: not a number: $value"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    if {$row < 3} {
        fail "$path: no rows"
    }
    set table {}
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# Blocks of "frequency onoise_spectrum" appended by wrdata, one a point
proc read_blocks {path} {
    set blocks {}
    set block {}
    set row 0
    foreach line [split [read_file $path] \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {[lindex $line 0] eq "frequency"} {
            if {[llength $block] > 0} {
                lappend blocks $block
            }
            set block {}
            continue
        }
        if {[llength $line] != 2 || ![is_number [lindex $line 0]] || ![is_number [lindex $line 1]]} {
            fail "$path: line $row is not a frequency and a density: $line"
        }
        lappend block {*}$line
    }
    if {[llength $block] > 0} {
        lappend blocks $block
    }
    return $blocks
}

# Power density at f, log-log between the points of a sweep (linear where a
# density is zero)
proc density_at {frequencies densities f} {
    set count [llength $frequencies]
    if {$f < [lindex $frequencies 0] || $f > [lindex $frequencies end]} {
        fail "density wanted at $f Hz, outside the sweep"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $frequencies $middle] <= $f} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set f1 [lindex $frequencies $low]
    set f2 [lindex $frequencies $high]
    set s1 [lindex $densities $low]
    set s2 [lindex $densities $high]
    if {$f2 == $f1} {
        return $s1
    }
    if {$s1 <= 0 || $s2 <= 0} {
        return [expr {$s1 + ($s2 - $s1) * ($f - $f1) / ($f2 - $f1)}]
    }
    set fraction [expr {log($f / $f1) / log($f2 / $f1)}]
    return [expr {exp(log($s1) + $fraction * log($s2 / $s1))}]
}

# Frequencies spaced evenly in log f, 100 a decade, from low to high
proc log_grid {low high} {
    set steps [expr {max(2, int(ceil(100 * log10($high / $low))))}]
    set grid {}
    for {set step 0} {$step <= $steps} {incr step} {
        lappend grid [expr {$low * pow($high / $low, double($step) / $steps)}]
    }
    return $grid
}

# Trapezoid in ln f of values given on a log grid
proc integrate_log {grid values} {
    set total 0.0
    foreach f1 [lrange $grid 0 end-1] f2 [lrange $grid 1 end] \
            v1 [lrange $values 0 end-1] v2 [lrange $values 1 end] {
        set total [expr {$total + 0.5 * ($v1 * $f1 + $v2 * $f2) * log($f2 / $f1)}]
    }
    return $total
}

# Power of an amplitude density (per root hertz) over a grid, optionally weighted
proc band_power {frequencies amplitudes grid {weights {}}} {
    set densities {}
    foreach amplitude $amplitudes {
        lappend densities [expr {$amplitude * $amplitude}]
    }
    set values {}
    foreach f $grid {
        lappend values [density_at $frequencies $densities $f]
    }
    if {[llength $weights] > 0} {
        set values [lmap value $values weight $weights {expr {$value * $weight}}]
    }
    return [integrate_log $grid $values]
}

# Trapezoid weights of points along a time axis
proc time_weights {times} {
    set count [llength $times]
    set weights {}
    for {set k 0} {$k < $count} {incr k} {
        set before [lindex $times [expr {max($k - 1, 0)}]]
        set after [lindex $times [expr {min($k + 1, $count - 1)}]]
        lappend weights [expr {($after - $before) / 2.0}]
    }
    return $weights
}

# Arguments

set bias_run ""
set cell_run ""
set low 1e3
set high 1e7
set stages 11
set label ""
while {[llength $argv] > 0} {
    set argv [lassign $argv argument]
    switch -- $argument {
        --low {set argv [lassign $argv low]}
        --high {set argv [lassign $argv high]}
        --stages {set argv [lassign $argv stages]}
        --label {set argv [lassign $argv label]}
        -h - --help {
            puts $usage
            exit 0
        }
        default {
            if {[string match -* $argument] || $cell_run ne ""} {
                puts stderr $usage
                exit 1
            }
            if {$bias_run eq ""} {
                set bias_run $argument
            } else {
                set cell_run $argument
            }
        }
    }
}
if {$cell_run eq ""} {
    puts stderr $usage
    exit 1
}
foreach {name value} [list --low $low --high $high --stages $stages] {
    if {![is_number $value] || $value <= 0} {
        fail "$name must be a positive number, got '$value'"
    }
}
if {$low >= $high} {
    fail "the band must run upwards, got $low to $high Hz"
}

# Bias run: operating point, poly check and ring sensitivity

set bias_log [file join $bias_run run.log]
check_log $bias_log
set bias [log_figures $bias_log {vb_v poly_noise_ratio ring_f_mhz ring_slope_pct_per_mv}]
set vb [dict get $bias vb_v]
set ring_hz [expr {1e6 * [dict get $bias ring_f_mhz]}]
set slope [dict get $bias ring_slope_pct_per_mv]
set poly_ratio [dict get $bias poly_noise_ratio]
if {$ring_hz <= 0} {
    fail "$bias_log: the ring did not run"
}
if {abs($poly_ratio - 1) > 0.05} {
    fail "$bias_log: a poly unit makes $poly_ratio times the noise of its ideal resistor"
}
set period [expr {1.0 / $ring_hz}]

# dT/dVB in s/V from the slope in % of f per mV
set period_per_volt [expr {-$period * $slope * 10}]

# VB noise and each device's share

set table [read_table [file join $bias_run vb_noise.txt]]
foreach name {frequency onoise_spectrum inoise_spectrum} {
    if {![dict exists $table $name]} {
        fail "$bias_run/vb_noise.txt: no $name"
    }
}
set frequencies [dict get $table frequency]
if {[lindex $frequencies 0] > $low || [lindex $frequencies end] < $high} {
    fail "$bias_run/vb_noise.txt: the sweep does not cover $low to $high Hz"
}
set grid [log_grid $low $high]

set vb_power [band_power $frequencies [dict get $table onoise_spectrum] $grid]

# VREF and IBIAS are ideal sources, so the gain from VREF to VB at the
# band's lower end is given for a reference's own noise
set vref_gain [expr {[density_at $frequencies [dict get $table onoise_spectrum] $low] /
    [density_at $frequencies [dict get $table inoise_spectrum] $low]}]

# Below the band VB moves the frequency over a thousand periods or more,
# which the trim window and a conversion see as wander, not jitter
set wander_power 0.0
if {[lindex $frequencies 0] < $low} {
    set wander_power [band_power $frequencies [dict get $table onoise_spectrum] \
        [log_grid [lindex $frequencies 0] $low]]
}

# One period averages VB, which weights the density by sinc^2(pi f T)
set averaging {}
foreach f $grid {
    set phase [expr {$pi * $f * $period}]
    lappend averaging [expr {pow(sin($phase) / $phase, 2)}]
}
set vb_period_power [band_power $frequencies [dict get $table onoise_spectrum] $grid $averaging]

# The difference of two neighbouring periods weights it by 4 sin^2(pi f T) more
set differencing [lmap f $grid weight $averaging {
    expr {4 * pow(sin($pi * $f * $period), 2) * $weight}
}]
set vb_cycle_power [band_power $frequencies [dict get $table onoise_spectrum] $grid $differencing]

# A device's own total is a column whose name is no other name with a
# generator's suffix (_thermal, .id, .1overf and the like)
set devices {}
foreach name [dict keys $table] {
    if {![string match onoise?* $name] || $name eq "onoise_spectrum"} {
        continue
    }
    set dot [string range $name 0 [expr {[string last . $name] - 1}]]
    set underscore [string range $name 0 [expr {[string last _ $name] - 1}]]
    if {[dict exists $table $dot] || [dict exists $table $underscore]} {
        continue
    }
    lappend devices $name
}
if {[llength $devices] == 0} {
    fail "$bias_run/vb_noise.txt: no device contributions"
}

# Groups of the bias, first match wins
set groups {
    poly {onoise_r.*.rbody onoise_r.*.rhead}
    opamp_a1 {*.xbias.xfollow.*}
    opamp_a2 {*.xbias.xdiff.*}
    opamp_a3 {*.xbias.xrepfollow.*}
    replica {*.xbias.xreplica.*}
    dac_switches {*.xbias.xdac.*}
    bias_diode {*.xbias.xdiode.*}
    sources {onoise_rreference onoise_rbias}
}
set group_power {}
foreach {group patterns} $groups {
    dict set group_power $group 0.0
}
dict set group_power other 0.0
set device_power 0.0
foreach device $devices {
    set power [band_power $frequencies [dict get $table $device] $grid]
    set device_power [expr {$device_power + $power}]
    set group other
    foreach {name patterns} $groups {
        foreach pattern $patterns {
            if {[string match $pattern $device]} {
                set group $name
                break
            }
        }
        if {$group ne "other"} {
            break
        }
    }
    dict set group_power $group [expr {[dict get $group_power $group] + $power}]
}
if {abs($device_power / $vb_power - 1) > 0.01} {
    fail "$bias_run/vb_noise.txt: the devices add up to [format %.4f [expr {$device_power / $vb_power}]] of the total"
}
if {[dict get $group_power poly] <= 0} {
    fail "$bias_run/vb_noise.txt: the poly resistors make no noise at VB"
}

# Cell run: held points, their densities and the timing sensitivity

set cell_log [file join $cell_run run.log]
check_log $cell_log
set cell [log_figures $cell_log {t_rise_ns t_fall_ns}]

set held_lines [split [string trim [read_file [file join $cell_run held.txt]]] \n]
set held_names [lindex $held_lines 0]
set points {}
foreach line [lrange $held_lines 1 end] {
    if {[llength $line] != [llength $held_names]} {
        fail "$cell_run/held.txt: garbled line: $line"
    }
    set point [dict create]
    foreach name $held_names value $line {
        if {$name ne "edge" && ![is_number $value]} {
            fail "$cell_run/held.txt: $name is not a number: $line"
        }
        dict set point $name $value
    }
    if {[dict get $point edge] ni {slow fast}} {
        fail "$cell_run/held.txt: unknown edge: $line"
    }
    lappend points $point
}
if {[llength $points] < 4} {
    fail "$cell_run/held.txt: too few points"
}

set densities {}
foreach node $nodes {
    set blocks [read_blocks [file join $cell_run held_$node.txt]]
    if {[llength $blocks] != [llength $points]} {
        fail "$cell_run/held_$node.txt: [llength $blocks] spectra for [llength $points] points"
    }
    dict set densities $node $blocks
}

set sensitivity {}
set lines [split [string trim [read_file [file join $cell_run sensitivity.txt]]] \n]
foreach line [lrange $lines 1 end] {
    if {[llength $line] != 7} {
        fail "$cell_run/sensitivity.txt: garbled line: $line"
    }
    lassign $line edge point node time plus minus charge
    foreach value [list $point $time $plus $minus $charge] {
        if {![is_number $value]} {
            fail "$cell_run/sensitivity.txt: garbled line: $line"
        }
    }
    if {$charge == 0} {
        fail "$cell_run/sensitivity.txt: no charge: $line"
    }
    dict set sensitivity $point $node [expr {($plus - $minus) / (2.0 * $charge)}]
}

# Timing variance of each node on each edge. The white part is the floor of
# the density and adds up point by point. What lies above the floor in the
# band (flicker, and near the top noise coupled in from the free nodes) is
# correlated along an edge, so it is summed with its phase. Above the band
# the coupled noise rises where the sensitivity has no resolution, and it is
# left out.
set edge_variance {slow 0.0 fast 0.0}
set node_variance {}
foreach edge {slow fast} {
    set indices {}
    set times {}
    set index 0
    foreach point $points {
        if {[dict get $point edge] eq $edge} {
            lappend indices $index
            lappend times [dict get $point time]
        }
        incr index
    }
    if {[llength $indices] < 2} {
        fail "$cell_run/held.txt: fewer than two points on the $edge edge"
    }
    set weights [time_weights $times]
    foreach node $nodes {
        set thermal 0.0
        set isf {}
        set flicker_rows {}
        foreach index $indices weight $weights {
            set number [dict get [lindex $points $index] point]
            if {![dict exists $sensitivity $number $node]} {
                fail "$cell_run/sensitivity.txt: no $node at point $number"
            }
            set gain [dict get $sensitivity $number $node]
            lappend isf $gain
            set spectrum [lindex [dict get $densities $node] $index]
            set sweep {}
            set power {}
            foreach {f amplitude} $spectrum {
                lappend sweep $f
                lappend power [expr {$amplitude * $amplitude}]
            }
            if {[lindex $sweep 0] > $low || [lindex $sweep end] < $high} {
                fail "$cell_run/held_$node.txt: point $number does not cover $low to $high Hz"
            }
            set white [tcl::mathfunc::min {*}$power]
            set thermal [expr {$thermal + $weight * $gain * $gain * $white / 2.0}]
            set row {}
            foreach f $grid {
                lappend row [expr {sqrt(max([density_at $sweep $power $f] - $white, 0.0))}]
            }
            lappend flicker_rows $row
        }
        set values {}
        set column 0
        foreach f $grid {
            set real 0.0
            set imaginary 0.0
            foreach time $times weight $weights gain $isf row $flicker_rows {
                set amplitude [expr {$weight * $gain * [lindex $row $column]}]
                set phase [expr {2 * $pi * $f * $time}]
                set real [expr {$real + $amplitude * cos($phase)}]
                set imaginary [expr {$imaginary + $amplitude * sin($phase)}]
            }
            lappend values [expr {$real * $real + $imaginary * $imaginary}]
            incr column
        }
        set flicker [integrate_log $grid $values]
        dict set node_variance $edge $node [list $thermal $flicker]
        dict set edge_variance $edge [expr {[dict get $edge_variance $edge] + $thermal + $flicker}]
    }
}

# Results

set vb_jitter [expr {abs($period_per_volt) * sqrt($vb_period_power)}]
set slow [expr {sqrt([dict get $edge_variance slow])}]
set fast [expr {sqrt([dict get $edge_variance fast])}]
set cell_period [expr {$stages * ([dict get $edge_variance slow] + [dict get $edge_variance fast])}]
set period_jitter [expr {sqrt($vb_jitter * $vb_jitter + $cell_period)}]

# The cells' noise is white from one period to the next, so a difference of
# two periods has twice its variance
set vb_cycle [expr {abs($period_per_volt) * sqrt($vb_cycle_power)}]
set cycle_jitter [expr {sqrt($vb_cycle * $vb_cycle + 2 * $cell_period)}]

set band "[format %g $low] to [format %g $high] Hz"
puts "Estimates from .noise[expr {$label ne "" ? ", $label" : ""}]. ngspice has no periodic noise analysis and its devices"
puts "are silent in transient, so each figure combines small-signal .noise at held operating points"
puts "with a transient timing sensitivity."
proc figure {name value format text} {
    puts [format "%-28s %s" "$name = [format $format $value]" $text]
}
figure vb_v $vb %.5f "operating point of tp_bias, not an estimate"
figure ring_f_mhz [expr {$ring_hz / 1e6}] %.5f "ring on that VB, transient"
figure ring_slope_pct_per_mv $slope %.4f "frequency against VB, transient"
figure poly_noise_ratio $poly_ratio %.4f "one poly unit against an ideal resistor of its value, .noise"
figure vb_noise_uv [expr {1e6 * sqrt($vb_power)}] %.2f "estimate from .noise: rms VB, $band"
figure vb_wander_uv [expr {1e6 * sqrt($wander_power)}] %.2f \
    "estimate from .noise: rms VB from [format %g [lindex $frequencies 0]] Hz to the band"
figure vref_to_vb $vref_gain %.4f "VB per volt on VREF at [format %g $low] Hz, .noise"
foreach group [dict keys $group_power] {
    figure vb_share_$group [expr {[dict get $group_power $group] / $vb_power}] %.4f \
        "estimate from .noise: share of the VB variance in the band"
}
figure vb_jitter_ps [expr {1e12 * $vb_jitter}] %.2f \
    "estimate from .noise: rms period jitter from VB, averaged over one period"
figure t_rise_ns [dict get $cell t_rise_ns] %.2f "slow edge of the loaded cell, transient"
figure t_fall_ns [dict get $cell t_fall_ns] %.2f "fast edge of the loaded cell, transient"
foreach edge {slow fast} {
    foreach node $nodes {
        lassign [dict get $node_variance $edge $node] thermal flicker
        figure ${edge}_${node}_white_ps [expr {1e12 * sqrt($thermal)}] %.2f \
            "estimate from .noise: $node on the $edge edge, white floor"
        figure ${edge}_${node}_excess_ps [expr {1e12 * sqrt($flicker)}] %.2f \
            "estimate from .noise: $node on the $edge edge, above the floor in the band"
    }
}
figure cell_edge_jitter_ps [expr {1e12 * $slow}] %.2f "estimate from .noise: rms of one slow edge"
figure cell_fast_edge_jitter_ps [expr {1e12 * $fast}] %.2f "estimate from .noise: rms of one fast edge"
figure period_jitter_ps [expr {1e12 * $period_jitter}] %.2f \
    "estimate from .noise: rms period jitter, VB and $stages slow and $stages fast edges"
figure period_jitter_ppm [expr {1e6 * $period_jitter / $period}] %.1f \
    "estimate from .noise: the same against the ring's period"
figure cycle_jitter_ps [expr {1e12 * $cycle_jitter}] %.2f \
    "estimate from .noise: rms difference of two neighbouring periods"
