#!/usr/bin/env tclsh
# Runs every tests/*.test in its own tclsh and totals the results

# A test file that crashes or prints no tcltest summary counts as one
# failure, and so does a skipped test, because a check that can't run must
# not pass.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    puts $name
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    puts $output
    set summary {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
    if {![regexp -line $summary $output -> total pass skip fail]} {
        puts "$name: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$skip + $fail}]
    if {$total == 0} {
        puts "$name: ran no tests"
        incr failed
    } elseif {$status && $skip + $fail == 0} {
        puts "$name: exited abnormally"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
