# Tests of meas/jitter.tcl on synthetic runs of the noise benches

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join [file dirname $here] meas jitter.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    tp_clkgen-jitter-[pid]]
file mkdir $scratch

# Helpers

# Each case is written afresh into its own folder of the scratch area
proc generate {name args} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    exec [info nameofexecutable] [file join $::cases noise_runs.tcl] $folder {*}$args
    return $folder
}

proc run {args} {
    lassign [chan pipe] reader writer
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@ $writer} output options]
    close $writer
    set errors [read $reader]
    close $reader
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -code error $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output $errors]
}

# Returns "ok" when every expected figure is printed as an estimate from
# .noise and lies within its relative tolerance, and otherwise what differed
proc measure {folder expected} {
    lassign [run [file join $folder bias] [file join $folder cell]] code output errors
    if {$code != 0} {
        return "exit $code: $errors"
    }
    set problems {}
    foreach {name value tolerance} $expected {
        if {![regexp -line "^$name = (\\S+)\\s+(.*)$" $output -> figure text]} {
            lappend problems "no $name"
            continue
        }
        if {![string match "estimate from .noise*" $text] && $name ne "vref_to_vb"} {
            lappend problems "$name is not labelled as an estimate: $text"
        }
        if {abs($figure - $value) > $tolerance * abs($value)} {
            lappend problems "$name = $figure, expected $value"
        }
    }
    if {[llength $problems] > 0} {
        return [join $problems "; "]
    }
    return ok
}

# Returns "refused" when the script exits non-zero, prints no figure and
# gives a message on stderr that matches the pattern
proc refuses {folder pattern} {
    lassign [run [file join $folder bias] [file join $folder cell]] code output errors
    if {$code == 0} {
        return "exit 0 with: $output"
    }
    if {[regexp -line {^\w+ = } $output]} {
        return "figures printed: $output"
    }
    if {![string match $pattern $errors]} {
        return "message: $errors"
    }
    return refused
}

# Known answers

# A flat 1 uV/rtHz on VB gives sqrt(1e-12 * (1e7 - 1e3)) = 3162.12 uV in the
# band, and sqrt(1e-12 * (1e3 - 10)) = 31.4643 uV below it. The input
# density is twice the output's, so VREF reaches VB with a gain of 0.5. With 1 MHz and -0.2 %/mV, dT/dVB is 2 us/V, and one period's average
# weights the density by sinc^2(pi f T), whose integral over the band is
# 493 937 Hz, so VB gives 2e-6 * sqrt(1e-12 * 493937) = 1405.61 ps. The
# difference of two periods weights it by 4 sin^2(pi f T) more, 1984.75 ps.
# X has 1e6 s/C over 100 ns of slow edge and 10 ns of fast edge under a white
# 1e-13 A/rtHz, so an edge has sqrt(1e12 * 1e-26 / 2 * T): 22.3607 and
# 7.0711 ps. A period adds VB and 11 of each edge, 1407.76 ps (1407.8 ppm of
# 1 us), and a difference of two periods has 1987.80 ps.
set expected {
    vb_noise_uv 3162.12 0.002
    vb_wander_uv 31.4643 0.002
    vb_share_poly 0.36 0.002
    vb_share_opamp_a2 0.64 0.002
    vref_to_vb 0.5 0.002
    vb_jitter_ps 1405.61 0.01
    cell_edge_jitter_ps 22.3607 0.002
    cell_fast_edge_jitter_ps 7.0711 0.002
    slow_x_white_ps 22.3607 0.002
    slow_trip_white_ps 0 0
    period_jitter_ps 1407.76 0.01
    period_jitter_ppm 1407.8 0.01
    cycle_jitter_ps 1987.80 0.01
}

test jitter-1.1 {flat VB noise and white noise on X} -body {
    measure [generate flat] $expected
} -result ok

# Doubling the VB density or the current density must show: the first
# doubles VB's share, the second each edge
test jitter-1.2 {twice the VB density} -body {
    measure [generate vb_double -vb-density 2e-6] {
        vb_noise_uv 6324.24 0.002 vb_jitter_ps 2811.22 0.01 cell_edge_jitter_ps 22.3607 0.002
    }
} -result ok

test jitter-1.3 {twice the current density on X} -body {
    measure [generate cell_double -current-density 2e-13] {
        vb_jitter_ps 1405.61 0.01 cell_edge_jitter_ps 44.7214 0.002 cell_fast_edge_jitter_ps 14.1421 0.002
    }
} -result ok

test jitter-1.4 {half the ring's slope halves VB's share} -body {
    measure [generate slope_half -slope -0.1] {vb_jitter_ps 702.81 0.01}
} -result ok

# A 10 kHz flicker corner on X adds S fc / f above the white floor. Over a
# 100 ns edge at 1e6 s/C its share is the integral of
# 1e-26 * 1e4 / f * (1e6 * 100e-9)^2 * sinc^2(pi f 100 ns) over the band,
# 2.876 ps, and 0.303 ps over the 10 ns fast edge.
test jitter-1.5 {flicker on X is summed with its phase along the edge} -body {
    measure [generate flicker -flicker-corner 1e4] {
        slow_x_excess_ps 2.876 0.03 fast_x_excess_ps 0.303 0.03 slow_x_white_ps 22.3607 0.002
    }
} -result ok

# The replica and A3 each have a share of their own
test jitter-1.6 {the replica's device is counted as the replica} -body {
    measure [generate replica -device m.xbias.xreplica.xmrep.msky130_fd_pr__pfet_01v8_lvt] {
        vb_share_replica 0.64 0.002 vb_share_opamp_a2 0 0
    }
} -result ok

test jitter-1.7 {A3's device is counted as A3} -body {
    measure [generate follower -device m.xbias.xrepfollow.xm3.msky130_fd_pr__pfet_01v8_lvt] {
        vb_share_opamp_a3 0.64 0.002 vb_share_opamp_a2 0 0
    }
} -result ok

# Inputs that must fail

test jitter-2.1 {missing sensitivity file} -body {
    refuses [generate no_sensitivity -drop cell/sensitivity.txt] {*no such file*sensitivity.txt*}
} -result refused

test jitter-2.2 {missing VB noise file} -body {
    refuses [generate no_vb -drop bias/vb_noise.txt] {*no such file*vb_noise.txt*}
} -result refused

test jitter-2.3 {garbled number in the VB noise} -body {
    refuses [generate garbled_vb -garble bias/vb_noise.txt] {*not a number*}
} -result refused

test jitter-2.4 {garbled number in a held density} -body {
    refuses [generate garbled_held -garble cell/held_trip.txt] {*held_trip.txt*line*}
} -result refused

test jitter-2.5 {garbled sensitivity} -body {
    refuses [generate garbled_sensitivity -garble cell/sensitivity.txt] {*sensitivity.txt*garbled*}
} -result refused

test jitter-2.6 {an ngspice error in a log} -body {
    refuses [generate log_error -log-error "Error: no such vector onoise_spectrum"] {*Error: no such vector*}
} -result refused

test jitter-2.7 {a failed operating point that became a transient one} -body {
    refuses [generate transient_op -log-error "Note: Transient op started"] {*Transient op started*}
} -result refused

test jitter-2.8 {a silent poly unit} -body {
    refuses [generate silent_unit -poly-ratio 0] {*poly unit makes 0*}
} -result refused

test jitter-2.9 {poly resistors without noise at VB} -body {
    refuses [generate silent_string -poly-share 0] {*poly resistors make no noise*}
} -result refused

test jitter-2.10 {contributions that do not add up to the total} -body {
    refuses [generate sum_error -sum-error 0.2] {*add up to*}
} -result refused

test jitter-2.11 {a point without its density} -body {
    refuses [generate drop_block -drop-block 5] {*held_x.txt*spectra for*points*}
} -result refused

test jitter-2.12 {no ring figure in the bias log} -body {
    set folder [generate no_ring]
    set path [file join $folder bias run.log]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -line {^ring_slope_pct_per_mv = .*$} $text {} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    refuses $folder {*no ring_slope_pct_per_mv*}
} -result refused

test jitter-2.13 {a single folder} -body {
    lassign [run [file join [generate single] bias]] code output errors
    list $code [string match {usage:*} $errors]
} -result {1 1}

file delete -force $scratch
cleanupTests
