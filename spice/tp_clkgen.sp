* tp_clkgen: trimmed 1 MHz two-phase non-overlapping clock generator with enable

.subckt tp_clkgen VDD VSS VREF IBIAS EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 S1 S2 PHI1 PHI2 CKO
xenable EN CK ENS PD VDD VSS tp_enable

* the three loop-break pin pairs of tp_bias joined here
xbias VREF IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PD VB VDD VSS VDACB VDACB VREPB VREPB MINUS MINUS tp_bias

xring VB PD CK VDD VSS tp_ring
xcore CK ENS VB S1 S2 PHI1 PHI2 VDD VSS tp_noc

* CK to the trim logic, buffered so the pin load never reaches the ring
xckob CK CKOB VDD VSS tp_inv
xcko CKOB CKO VDD VSS tp_inv

* estimated wire loads of the VB and CK runs across the block
cwvb VB VSS 60f
cwck CK VSS 20f
.ends tp_clkgen
