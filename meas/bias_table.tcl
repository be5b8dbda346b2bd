#!/usr/bin/env tclsh
# Joins the bias_table bench's points into one table and prints a summary of the replica and of VB.
# Usage: tclsh meas/bias_table.tcl RUN_FOLDER TABLE

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

lassign $argv folder table_path
if {$table_path eq ""} {
    fail "usage: tclsh meas/bias_table.tcl RUN_FOLDER TABLE"
}
set corners {tt ss ff sf fs}
set temps {-40 27 85}
set supplies {1.62 1.8 1.98}
set own_points {tt {27 1.8} ss {-40 1.62} ff {85 1.98} sf {27 1.8} fs {27 1.8}}

proc read_lines {path} {
    split [string trim [read_file $path]] \n
}

# every field but the corner a number
proc check_line {path line count} {
    if {[llength $line] != $count} {
        fail "$path: unreadable line \"$line\""
    }
    foreach value [lrange $line 1 end] {
        if {![is_number $value]} {
            fail "$path: unreadable line \"$line\""
        }
    }
}

# points and replica lines, keyed by corner, temperature and supply
set rows {}
foreach path [glob -nocomplain -directory $folder */point.txt] {
    foreach line [read_lines $path] {
        check_line $path $line 12
        lassign $line corner temp vdd code
        set key [list $corner [expr {double($temp)}] [expr {double($vdd)}]]
        lappend rows $line
        dict lappend points $key $line
    }
    set replica_path [file join [file dirname $path] replica.txt]
    foreach line [read_lines $replica_path] {
        if {[regexp {^# n (\S+) gm/Id (\S+) 1/V at (\S+) uA, inversion coefficient (\S+)$} $line -> n gmid current inversion]} {
            dict set inversions $key [list $n $gmid $current $inversion]
        } else {
            check_line $replica_path $line 6
            lassign $line corner temp vdd current vr ir
            dict set replicas $key [format %.2f $current] [list $vr $ir]
        }
    }
}
set expected [expr {[llength $corners] * [llength $temps] * [llength $supplies]}]
set found [expr {[info exists points] ? [dict size $points] : 0}]
if {$found != $expected} {
    fail "$found points in $folder, not $expected"
}
dict for {key lines} $points {
    if {[llength $lines] != 64} {
        fail "[join $key /]: [llength $lines] codes, not 64"
    }
    if {![dict exists $inversions $key] || [dict size [dict get $replicas $key]] != 3} {
        fail "[join $key /]: no replica figures"
    }
}

proc key {corner temp vdd} {
    list $corner [expr {double($temp)}] [expr {double($vdd)}]
}
proc code_row {corner temp vdd code} {
    lindex [dict get $::points [key $corner $temp $vdd]] $code
}

# the table
set handle [open $table_path w]
puts $handle "# corner temp_c vdd_v code vb_v vr_v ir_ua plus_v minus_v vrepb_v floor_v near_floor"
foreach corner $corners {
    foreach temp $temps {
        foreach vdd $supplies {
            foreach line [dict get $points [key $corner $temp $vdd]] {
                puts $handle $line
            }
        }
    }
}
close $handle

puts "Replica at code 32: V_R (V) and I_R (uA) at -40, 27 and 85 C, dV_R/dT (mV/K) below and above 27 C"
puts [format "%-6s %5s  %-26s %-22s %s" corner vdd "V_R -40/27/85" "I_R -40/27/85" "dV_R/dT"]
foreach corner $corners {
    foreach vdd $supplies {
        set vrs {}
        set irs {}
        foreach temp $temps {
            lappend vrs [lindex [code_row $corner $temp $vdd 32] 5]
            lappend irs [lindex [code_row $corner $temp $vdd 32] 6]
        }
        lassign $vrs cold room hot
        puts [format "%-6s %5s  %.4f %.4f %.4f    %.3f %.3f %.3f    %+.2f %+.2f" $corner $vdd {*}$vrs {*}$irs \
            [expr {1000 * ($room - $cold) / 67.0}] [expr {1000 * ($hot - $room) / 58.0}]]
    }
}

puts ""
puts "V_R (V) against IBIAS at 27 C and 1.8 V, code 32"
puts [format "%-6s %9s %9s %9s" corner 0.8uA 1.0uA 1.2uA]
foreach corner $corners {
    set key [key $corner 27 1.8]
    set values {}
    foreach current {0.80 1.00 1.20} {
        lappend values [lindex [dict get $replicas $key $current] 0]
    }
    puts [format "%-6s %9.4f %9.4f %9.4f" $corner {*}$values]
}

puts ""
puts "Replica's inversion coefficient from gm/Id at I_R against the peak gm/Id, 1.8 V"
puts [format "%-6s %6s %8s %8s %8s" corner temp n gm/Id IC]
foreach corner $corners {
    foreach temp $temps {
        lassign [dict get $inversions [key $corner $temp 1.8]] n gmid current inversion
        puts [format "%-6s %6s %8.3f %8.2f %8.3f" $corner $temp $n $gmid $inversion]
    }
}

puts ""
puts "VB (V) at each corner's own point, with A2's floor"
puts [format "%-6s %5s %5s %8s %8s %8s %8s %s" corner temp vdd code0 code32 code63 floor near_floor_codes]
foreach corner $corners {
    lassign [dict get $own_points $corner] temp vdd
    set values {}
    foreach code {0 32 63} {
        lappend values [lindex [code_row $corner $temp $vdd $code] 4]
    }
    set near 0
    foreach line [dict get $points [key $corner $temp $vdd]] {
        incr near [lindex $line 11]
    }
    puts [format "%-6s %5s %5s %8.4f %8.4f %8.4f %8.4f %d" $corner $temp $vdd {*}$values \
        [lindex [code_row $corner $temp $vdd 0] 10] $near]
}

# A2's inputs and the points that reach the floor
set low 10
set high -10
set crowded {}
foreach key [dict keys $points] {
    set near 0
    foreach line [dict get $points $key] {
        foreach value [lrange $line 7 8] {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
        incr near [lindex $line 11]
    }
    if {$near > 0} {
        lappend crowded "[join $key /]: $near"
    }
}
puts ""
puts [format "A2's inputs over all points and codes: %.4f to %.4f V" $low $high]
puts "Points with codes within 50 mV of A2's floor: [expr {[llength $crowded] ? [join [lsort $crowded] {, }] : {none}}]"
