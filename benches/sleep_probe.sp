* sleep_probe: whole circuit asleep, operating point, supply current
.include clkgen.inc
.param vdd=1.8 vref=1.2 ibias=1u
vsup sup 0 {vdd}
rsup sup vdd 1
ren en 0 1k
vref vref 0 0
rib ib 0 100meg
vcode0 c1 0 0
rcode0 c1 code0 1k
vcode5 c5 0 {vdd}
rcode5 c5 code5 1k
xdut vdd 0 vref ib en code5 0 0 0 0 code0 0 0 phi1 phi2 cko tp_clkgen
xload1 phi1 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
xload2 phi2 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
.ic v(xdut.pd)={vdd}
.control
set num_threads=1
op
let idd_na = -i(vsup)*1e9
print idd_na
print v(xdut.pd) v(xdut.vb) v(xdut.ck) v(xdut.ens) v(xdut.xbias.pbias) v(ib) v(xdut.xbias.vddon) v(xdut.xbias.vrefon)
.endc
.end
