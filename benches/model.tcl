# model: the real-number ring model against the transistor ring at four codes

source [file join [file dirname [info script]] model_tables.tcl]

# Tables at this corner. The four codes run from 4 up to 59, or to the highest
# code at which the model ring still runs at 0.2 MHz, since the slow corner's
# own low supply and cold take the top codes far below that and each cycle
# there costs a minute of transistor simulation.
set table [tables::make]
set top 0
foreach {code f} [tables::frequencies $table] {
    if {$code <= 59 && $f >= 0.2} {
        set top $code
    }
}
if {$top < 7} {
    error "model: the model ring runs at 0.2 MHz only up to code $top at this corner"
}
set codes [list 4 [expr {4 + round(($top - 4) / 3.0)}] [expr {4 + round(2 * ($top - 4) / 3.0)}] $top]
puts "top_code = $top"

# the model's frequency at each code, from two whole CK cycles
set simulation [file join $env(SIGNOFF_DIR) model_tb.vvp]
foreach code $codes {
    set output [exec vvp -n $simulation +tables=$table +code=$code 2>@1]
    if {![regexp -line {^f_model_mhz = (\S+)$} $output -> f] || ![string is double -strict $f] || $f <= 0} {
        error "model_tb: no frequency at code $code: $output"
    }
    set model($code) $f
}

# Transistor ring on tp_bias at each code, from the operating point with one
# node pulled low to start it. Each run lasts the model's five periods and two
# microseconds more, for two whole cycles after the start.
set text [tables::header "model_ring: tp_ring on tp_bias at four codes"]
append text "xring vb pd ck vdd 0 tp_ring\ncck ck 0 50f\n.ic v(xring.n11)=0\n"
append text "\n.control\nset num_threads=1\nsave ck vb\n"
foreach code $codes {
    set stop [format %.3fu [expr {5.0 / $model($code) + 2.0}]]
    append text [tables::code_lines $code] \n
    append text "tran 1n $stop\n"
    append text "let half = 0.5*$env(SIGNOFF_VDD)\n"
    append text "meas tran tck1 when v(ck)=\$&half rise=2\n"
    append text "meas tran tck3 when v(ck)=\$&half rise=4\n"
    append text "let f_ring = 2e-6/(tck3 - tck1)\n"
    append text "echo \"ring_code $code \$&f_ring\"\ndestroy all\n"
}
append text ".endc\n.end\n"
set output [tables::ngspice model_ring $text ring_code]

# error of the model at each code, and the largest by size
set worst 0.0
foreach code $codes {
    if {![regexp -line "^ring_code $code (\\S+)\$" $output -> ring] || ![string is double -strict $ring] || $ring <= 0} {
        error "model_ring: no ring frequency at code $code"
    }
    set error_pct [expr {100.0 * ($model($code) - $ring) / $ring}]
    puts [format "code_%d_ring_mhz = %.4f" $code $ring]
    puts [format "code_%d_model_mhz = %.4f" $code $model($code)]
    puts [format "code_%d_error_pct = %.3f" $code $error_pct]
    if {abs($error_pct) > abs($worst)} {
        set worst $error_pct
    }
}
puts [format "error_pct = %.3f" $worst]
