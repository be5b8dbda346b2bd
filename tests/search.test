# Tests of the clock bench's trim search on a behavioural tp_clkgen

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set bench [file join [file dirname $here] benches clock.sp]
set standin [file join $here cases clkgen_stand_in.inc]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    tp_clkgen-search-[pid]]

# Runs the bench with CK at f_top * f_ratio^code and returns the trial
# codes, the chosen code and its error, or the first line that went wrong.
proc search {name top ratio} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force $::bench [file join $folder clock.sp]
    set include [open [file join $folder clkgen.inc] w]
    puts $include ".param f_top=$top f_ratio=$ratio"
    puts $include ".include $::standin"
    close $include
    set home [pwd]
    cd $folder
    set failed [catch {exec ngspice -b clock.sp 2>@1} log]
    cd $home
    if {$failed} {
        if {![string match "*trim_error_pct = *" $log]} {
            return "ngspice failed: [lindex [split $log \n] end]"
        }
    }
    set trials {}
    foreach {- code} [regexp -all -inline -line {^trial code (\d+) f } $log] {
        lappend trials $code
    }
    if {![regexp -line {^code = (\S+)$} $log -> code]} {
        return "no code line"
    }
    if {![regexp -line {^trim_error_pct = (\S+)$} $log -> error]} {
        return "no error line"
    }
    if {![string is double -strict $error]} {
        return "error is '$error'"
    }
    return [list $trials $code [format %.1f $error]]
}

proc outside {trials} {
    foreach code $trials {
        if {$code < 4 || $code > 59} {
            return $code
        }
    }
    return none
}

# 1 MHz between codes 34 (1.0063 MHz) and 35 (0.9862 MHz)
test inside {nearest code when 1 MHz lies inside the range} -body {
    lassign [search inside 2e6 0.98] trials code error
    list $code $error [outside $trials]
} -result {34 0.6 none}

test too_fast {code 59 and its true error when every code is too fast} -body {
    lassign [search too_fast 3e6 0.99] trials code error
    list $code $error [outside $trials]
} -result {59 65.8 none}

test too_slow {code 4 and its true error when every code is too slow} -body {
    lassign [search too_slow 0.5e6 0.99] trials code error
    list $code $error [outside $trials]
} -result {4 -52.0 none}

test stalled {a ring that never starts ends at code 4 at -100%} -body {
    lassign [search stalled 0 0.99] trials code error
    list $code $error [outside $trials]
} -result {4 -100.0 none}

file delete -force $scratch
cleanupTests
