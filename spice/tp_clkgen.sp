* tp_clkgen: trimmed 1 MHz two-phase non-overlapping clock generator

.subckt tp_clkgen VDD VSS VREF IBIAS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 S1 S2 PHI1 PHI2 CKO
xbias VREF IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VB VDD VSS tp_bias
xring VB VSS CK VDD VSS tp_ring
xcore CK VB S1 S2 PHI1 PHI2 VDD VSS tp_noc

* CK to the trim logic, buffered so the pin load never reaches the ring
xckob CK CKOB VDD VSS tp_inv
xcko CKOB CKO VDD VSS tp_inv

* estimated wire loads of the VB and CK runs across the block
cwvb VB VSS 60f
cwck CK VSS 20f
.ends tp_clkgen
