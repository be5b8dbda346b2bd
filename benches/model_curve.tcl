# model_curve: the ring model's frequency at every code, from tables made at this corner and point

source [file join [file dirname [info script]] model_tables.tcl]

set table [tables::make]
set simulation [file join $env(SIGNOFF_DIR) model_tb.vvp]
exec iverilog -g2012 -o $simulation $tables::root/tb/model_tb.sv $tables::root/model/tp_ring_model.sv 2>@1
set lines [regexp -all -line -inline {^f_code (\d+) (\S+)$} [exec vvp -n $simulation +tables=$table 2>@1]]
if {[llength $lines] != 3 * 64} {
    error "model_tb gave [expr {[llength $lines] / 3}] codes, not 64"
}
set handle [open [file join $env(SIGNOFF_DIR) curve.txt] w]
foreach {- code f} $lines {
    puts "f_code_${code}_mhz = $f"
    puts $handle "$code $f"
}
close $handle
