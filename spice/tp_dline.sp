* tp_dline: four-section delay line with a 4:1 tap select

.subckt tp_dline IN OUT VB S1 S2 VDD VSS

* Each section is a cell and an inverter, so it passes a rising edge within
* a few ns and holds back only a falling edge, by one slow cell edge.
xcell1 IN slow1 VB VDD VSS tp_cell
xinv1 slow1 tap0 VDD VSS tp_inv
xcell2 tap0 slow2 VB VDD VSS tp_cell
xinv2 slow2 tap1 VDD VSS tp_inv
xcell3 tap1 slow3 VB VDD VSS tp_cell
xinv3 slow3 tap2 VDD VSS tp_inv
xcell4 tap2 slow4 VB VDD VSS tp_cell
xinv4 slow4 tap3 VDD VSS tp_inv

* tap select
xmux tap0 tap1 tap2 tap3 S1 S2 OUT VDD VSS tp_mux4

.ends
