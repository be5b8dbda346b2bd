* tp_bias: DAC, follower and decoupled VB line
.subckt tp_bias VREF IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VB VDD VSS

xdac VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDAC VDD VSS tp_dac
xbuffer VDAC VB VB IBIAS VDD VSS tp_opamp

* Cdec, about 7.2 pF
xdecouple VB VSS sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1

.ends tp_bias
