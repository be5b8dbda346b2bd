* tp_bias: DAC, follower and difference stage that hang VB from VDD, with Cdec to VDD
.subckt tp_bias VREF IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VB VDD VSS

* One diode takes the pin's current and both op-amps mirror it, so neither
* branch is starved when the other is built.
xdiode IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* string, tree and follower
xdac VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDAC VDD VSS tp_dac
xfollow VDAC FOLLOWIN VDACB IBIAS VDD VSS tp_opamp

* Zero-volt links close both loops at a gate, where the bias_loop bench
* injects its test signal.
vfollowloop VDACB FOLLOWIN dc 0

* Difference stage: VB = 0.636 VDD - 0.955 (VREF - VDACB) - 0.045 VREF.
* Every resistor is a string of the same 150 um res_high_po unit, so the
* ratios carry no tempco from the heads.

* VDD, VDACB and VSS legs of the non-inverting divider (6, 4 and 2 units)
xrsupply1 VDD rsupply_1 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrsupply2 rsupply_1 rsupply_2 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrsupply3 rsupply_2 rsupply_3 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrsupply4 rsupply_3 rsupply_4 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrsupply5 rsupply_4 rsupply_5 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrsupply6 rsupply_5 PLUS VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrcode1 VDACB rcode_1 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrcode2 rcode_1 rcode_2 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrcode3 rcode_2 rcode_3 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrcode4 rcode_3 PLUS VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrplus1 PLUS rplus_1 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrplus2 rplus_1 VSS VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1

* VREF, VB and VSS legs of the inverting divider (6, 6 and 4 units)
xrref1 VREF rref_1 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrref2 rref_1 rref_2 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrref3 rref_2 rref_3 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrref4 rref_3 rref_4 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrref5 rref_4 rref_5 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrref6 rref_5 MINUS VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrfeed1 VB rfeed_1 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrfeed2 rfeed_1 rfeed_2 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrfeed3 rfeed_2 rfeed_3 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrfeed4 rfeed_3 rfeed_4 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrfeed5 rfeed_4 rfeed_5 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrfeed6 rfeed_5 MINUS VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrminus1 MINUS rminus_1 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrminus2 rminus_1 rminus_2 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrminus3 rminus_2 rminus_3 VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1
xrminus4 rminus_3 VSS VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1

vdiffloop MINUS DIFFIN dc 0
xdiff PLUS DIFFIN VB IBIAS VDD VSS tp_opamp

* Cdec, about 23 pF in four plates, to VDD so a supply step moves VB with
* VDD. The pass gates kick about 70 fC onto VB at each edge, which left 10 mV
* of ripple on 7.2 pF. The kit's MIM model ignores mult, hence four instances.
xdecouple1 VB VDD sky130_fd_pr__cap_mim_m3_1 W=54 L=54
xdecouple2 VB VDD sky130_fd_pr__cap_mim_m3_1 W=54 L=54
xdecouple3 VB VDD sky130_fd_pr__cap_mim_m3_1 W=54 L=54
xdecouple4 VB VDD sky130_fd_pr__cap_mim_m3_1 W=54 L=54
.ends tp_bias
