# tp_nor2, the latch gate of tp_noc and the power-down gate of tp_ring

set pitch 0.7
set half  0.17

# Magic would read back a .mag left from an earlier run under the new drawing.
file delete -force tp_nor2.mag
set read_only [glob -nocomplain *.mag]

drc off
snap internal

source [file join [file dirname [info script]] primitives.tcl]

# NOR: the NMOS in parallel, the PMOS in series through mid
lassign [draw_leaf tp_nor2 3.6 12.9 {A 0.35 B 6.05 C 16.0} {
        A,VSS 0 A,Y 1  B,A 0 B,B 0  C,mid 0 C,Y 1 C,VDD 4
    } {
        1.2 {nfet_01v8 0.5 0.15 {VSS A Y}} {pfet_01v8 1.5 0.15 {VDD A mid}}
        1.2 {nfet_01v8 0.5 0.15 {Y B VSS}} {pfet_01v8 1.5 0.15 {mid B Y}}
        1.2 {} {}
    } {A 0 both  Y 1 both  B 2 both}] width pins
puts "tp_nor2 [format %.2f $width] um wide, pins $pins"

# only the cells drawn here, as in the line script
foreach name [concat [cellname list children tp_nor2] tp_nor2] {
    if {"$name.mag" ni $read_only} {
        writeall force $name
    }
}
load tp_nor2
gds write tp_nor2
quit -noprompt
