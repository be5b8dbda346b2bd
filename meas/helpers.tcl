# Helpers shared by the measurement scripts

# The message names the script that was run, as in "trend.tcl: no such file".
proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc read_file {path} {
    if {![file isfile $path]} {
        fail "no such file: $path"
    }
    if {[catch {open $path r} channel]} {
        fail $channel
    }
    set text [read $channel]
    close $channel
    return $text
}

# A model curve file holds "code f_mhz" for all 64 codes, as make curves writes it.
proc read_curve {path} {
    set frequencies {}
    foreach line [split [string trim [read_file $path]] \n] {
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]]
                || ![is_number [lindex $line 1]]} {
            fail "$path: unreadable line \"$line\""
        }
        lassign $line code f
        if {$code != [llength $frequencies]} {
            fail "$path: code $code out of order"
        }
        lappend frequencies $f
    }
    if {[llength $frequencies] != 64} {
        fail "$path: [llength $frequencies] codes, not 64"
    }
    return $frequencies
}

# trimmed code: the code nearest 1.000 MHz, the lower on a tie, as the trim search ends
proc trimmed {frequencies} {
    set best 0
    for {set code 1} {$code < 64} {incr code} {
        if {abs([lindex $frequencies $code] - 1.0) < abs([lindex $frequencies $best] - 1.0)} {
            set best $code
        }
    }
    return $best
}

# gnuplot text and inline data blocks
proc quoted {text} {
    return "'[string map {' ''} $text]'"
}

proc block {name pairs} {
    set text "\$$name << EOD\n"
    foreach {x y} $pairs {
        append text "$x $y\n"
    }
    return "${text}EOD\n"
}

# A sample exactly on the level counts as above it, so rising and falling
# crossings always alternate.
proc crossings {times values level} {
    set above [expr {[lindex $values 0] >= $level}]
    set rises {}
    set falls {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set value [lindex $values $i]
        if {($value >= $level) == $above} {
            continue
        }
        set above [expr {!$above}]
        set t0 [lindex $times $i-1]
        set v0 [lindex $values $i-1]
        set t [expr {$t0 + ($level - $v0) * ([lindex $times $i] - $t0) / ($value - $v0)}]
        if {$above} {
            lappend rises $t
        } else {
            lappend falls $t
        }
    }
    return [list [expr {[lindex $values 0] >= $level}] $rises $falls]
}

# Spans above a level, each as {begin end opened closed}. A span open at
# either end of the file begins or ends there, and opened or closed says
# whether that end is a crossing.
proc high_spans {times start rises falls} {
    set spans {}
    set begin [expr {$start ? [lindex $times 0] : ""}]
    set opened [expr {!$start}]
    foreach t [lsort -real [concat $rises $falls]] {
        if {$begin eq ""} {
            set begin $t
            set opened 1
        } else {
            lappend spans [list $begin $t $opened 1]
            set begin ""
        }
    }
    if {$begin ne ""} {
        lappend spans [list $begin [lindex $times end] $opened 0]
    }
    return $spans
}
