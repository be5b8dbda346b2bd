# Icarus runs of the testbenches: compile, run, keep the log, check the figures

namespace eval icarus {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Compiles SOURCES (paths from the project's root) into WORK/NAME.vvp, runs it
# there with PLUSARGS and returns its output, which is also kept in WORK/NAME.log.
# A compile or run error, or a missing line "FIGURE = number" for any of FIGURES,
# raises an error.
proc icarus::run {name work sources figures {plusargs {}}} {
    variable root
    set work [file normalize $work]
    file mkdir $work
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    file delete -force $image $log

    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} output]} {
        error "iverilog failed: $output"
    }
    if {![file isfile $image]} {
        error "iverilog wrote no $image"
    }

    set here [pwd]
    cd $work
    set failed [catch {exec vvp -n $image {*}$plusargs 2>@1} output]
    cd $here
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$failed} {
        error "vvp failed (see $log): [lindex [split $output \n] end]"
    }
    foreach figure $figures {
        if {![regexp -line "^$figure = \\S+\$" $output]} {
            error "no line \"$figure = ...\" in $log"
        }
    }
    return $output
}

# the run folder that signoff gives, or one under build/
proc icarus::folder {name} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    return [file join $root build $name]
}

# prints what the run printed, less the simulator's own closing line
proc icarus::show {output} {
    foreach line [split $output \n] {
        if {![string match {*$finish called*} $line]} {
            puts $line
        }
    }
}
