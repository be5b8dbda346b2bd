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
