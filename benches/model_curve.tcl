# model_curve: the ring model's frequency at every code, from tables made at this corner and point

source [file join [file dirname [info script]] model_tables.tcl]

set handle [open [file join $env(SIGNOFF_DIR) curve.txt] w]
foreach {code f} [tables::frequencies [tables::make]] {
    puts "f_code_${code}_mhz = $f"
    puts $handle "$code $f"
}
close $handle
