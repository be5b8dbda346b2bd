# Tests of meas/trend.tcl on synthetic ring bench logs

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join [file dirname $here] meas trend.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    tp_clkgen-trend-[pid]]
file mkdir $scratch

# Helpers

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

# Normalised points of one curve from --data, as a flat list of vb value
proc curve {name args} {
    lassign [run {*}$args --data] code output errors
    if {$code != 0} {
        return -code error "exit $code: $errors"
    }
    set points {}
    foreach line [split [string trim $output] \n] {
        if {[lindex $line 0] eq $name} {
            lappend points [lindex $line 1] [lindex $line 2]
        }
    }
    return $points
}

proc refuses {pattern args} {
    lassign [run {*}$args] code output errors
    if {$code == 0} {
        return "exit 0 with: $output"
    }
    if {[string trim $output] ne ""} {
        return "output: $output"
    }
    if {![string match $pattern $errors]} {
        return "message: $errors"
    }
    return refused
}

set log [file join $cases ring_sweep.log]

# Parsing

# The log's four bias points are out of order and one is indented. Their
# cell delays are 45, 90, 180 and 360 ns.
test trend-1.1 {ring delays normalised at the lowest VB} -body {
    curve ring $log --vtp 0.42 --label test
} -result {0.0000 1 0.1000 2 0.2000 4 0.3000 8}

test trend-1.2 {Table II normalised at 0 V} -body {
    set points [curve published $log --vtp 0.42 --label test]
    list [llength $points] [lrange $points 0 3] [lrange $points end-1 end]
} -result {18 {0.0000 1 0.0500 2.15607} {0.4000 13583.8}}

# At 0.40 V: ((1.8 - 0.42) / (1.8 - 0.40 - 0.42))^2 = 1.98292
test trend-1.3 {square law at the ends of the range} -body {
    set points [curve square $log --vtp 0.42 --label test]
    list [lrange $points 0 1] [lrange $points end-1 end]
} -result {{0.0000 1} {0.4000 1.98292}}

test trend-1.4 {a garbled sweep line fails} -body {
    refuses {*line 5: garbled sweep line*} [file join $cases ring_garbled.log] \
        --vtp 0.42 --label test --data
} -result refused

test trend-1.5 {a log without sweep lines fails} -body {
    refuses {*0 sweep lines*} [file join $cases ring_no_sweep.log] \
        --vtp 0.42 --label test --data
} -result refused

test trend-1.6 {a missing log fails} -body {
    refuses {*no such file*} [file join $cases no_such.log] --vtp 0.42 --label test --data
} -result refused

test trend-1.7 {a threshold that leaves no overdrive fails} -body {
    refuses {*no overdrive*} $log --vtp 1.5 --label test --data
} -result refused

test trend-1.8 {no run label} -body {
    refuses {usage:*} $log --vtp 0.42 --data
} -result refused

# Plot

test trend-2.1 {the plot is a 640x420 PNG} -body {
    set png [file join $scratch trend.png]
    lassign [run $log --vtp 0.42 --label "synthetic log" --output $png] code output errors
    set channel [open $png rb]
    set head [read $channel 24]
    close $channel
    binary scan $head a8x8II signature width height
    list $code [expr {$signature eq "\x89PNG\r\n\x1a\n"}] $width $height
} -result {0 1 640 420}

file delete -force $scratch
cleanupTests
