* enable_core: tp_enable and tp_noc on a bench clock, a counted wake, short EN lows in PHI1 and PHI2 and a power-down from a gap

.include ../build/netlist/tp_cell.spice
.include ../build/netlist/tp_inv.spice
.include ../build/netlist/tp_nor2.spice
.include ../build/netlist/tp_drv.spice
.include ../build/netlist/tp_mux4.spice
.include ../build/netlist/tp_dff.spice
.include ../spice/tp_dline.sp
.include ../spice/tp_noc.sp
.include ../spice/tp_enable.sp

* VB near each corner's trimmed bias (code 32 at tt, and codes 17 and 44 read
* off the dac bench at ss and ff), picked by the corner's supply
.param vbias={vdd < 1.7 ? 0.326 : (vdd > 1.9 ? 0.551 : 0.49)}

* EN timing
* The core starts asleep, with PD held for the operating point, and EN rises
* at 0.5 us, so the count of sixteen CK rises wakes it. CK rises at first_rise
* + k*period. EN then falls in the PHI1 of cycle 21 and the PHI2 of cycle 25,
* each time back before the second CK rise, so the phases park and resume
* without a power-down. It falls again 30 ns after the CK rise of cycle 30, in
* the gap before PHI2, and stays low, so PD rises and the core sleeps.
.param period=1u first_rise=0.2u edge=3n en_edge=5n
.param wake=0.5u
.param fall1={first_rise + 21.75*period} rise1={first_rise + 22.4*period}
.param fall2={first_rise + 25.25*period} rise2={first_rise + 26.4*period}
.param fall3={first_rise + 30*period + 30n}
.param settled_from={first_rise + 18.5*period}
.param stop_time={first_rise + 33.75*period}
.csparam stop_time={stop_time} wake_time={wake} settled_from={settled_from} settled_to={fall1}

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* pass-gate bias on its decoupled line
vbias biassource 0 {vbias}
rbias biassource vb 10k
xdecouple vb 0 sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1

* bench clock, with edges like the ring's buffered CK
vclock clocksource 0 pulse(0 {vdd} {first_rise - edge/2} {edge} {edge} {period/2 - edge} {period})
rclock clocksource ck 1k

* enable pin
venable enablesource 0 pwl(0 0 {wake - en_edge/2} 0 {wake + en_edge/2} {vdd}
+ {fall1 - en_edge/2} {vdd} {fall1 + en_edge/2} 0 {rise1 - en_edge/2} 0 {rise1 + en_edge/2} {vdd}
+ {fall2 - en_edge/2} {vdd} {fall2 + en_edge/2} 0 {rise2 - en_edge/2} 0 {rise2 + en_edge/2} {vdd}
+ {fall3 - en_edge/2} {vdd} {fall3 + en_edge/2} 0)
renable enablesource en 1k

* tap selects at 00, the shortest gap
rselect1 s1 0 10k
rselect2 s2 0 10k

xenable en ck ens pd vdd 0 tp_enable
xcore ck ens vb s1 s2 phi1 phi2 vdd 0 tp_noc

* loads
* PD's share is an estimate of tp_ring's stage gate, the switch gates in
* tp_bias and their wires. The CKO buffer and the VB and CK runs are as in
* tp_clkgen, and each phase drives its 1 pF switch load.
cpowerdown pd 0 50f
xckob ck ckob vdd 0 tp_inv
cwirevb vb 0 60f
cwireck ck 0 20f
xload1 phi1 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
xload2 phi2 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1

* The flops' inner nodes hold a few fC, under the default chgtol, and with
* steps of up to 100 ns between edges ngspice flipped closed latches of the
* counter at the first step of a CK edge. A 1 fC charge tolerance and steps
* of at most 10 ns kept every count at every corner.
.option chgtol=1e-15

* asleep at the start, the power-down held for the operating point
.ic v(pd)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save supply ck en ens pd phi1 phi2
tran 10n $&stop_time

wrdata phases.txt v(en) v(phi1) v(phi2)
echo "$&wake_time" > wake.txt
echo "$&stop_time" > end.txt
echo "$&settled_from $&settled_to" > settled.txt

let half = 0.5*v(supply)[0]
let points = length(time)

* phase levels where EN falls
foreach number 1 2 3
  meas tran falling when v(en)=$&half fall=$number
  meas tran level1 find v(phi1) at=$&falling
  meas tran level2 find v(phi2) at=$&falling
  echo "fall{$number}_phi1_v = $&level1"
  echo "fall{$number}_phi2_v = $&level2"
end

* PD and ENS edges, counted on the samples
let above = v(pd) gt half
let pd_rises = floor(0.5 + mean(above[1,points - 1]*(1 - above[0,points - 2]))*(points - 1))
let above = v(ens) gt half
let ens_falls = floor(0.5 + mean(above[0,points - 2]*(1 - above[1,points - 1]))*(points - 1))
echo "pd_rises = $&pd_rises"
echo "ens_falls = $&ens_falls"

* CK rises from PD falling to ENS rising in the wake
meas tran released when v(pd)=$&half fall=1
meas tran enabled when v(ens)=$&half rise=1
let above = v(ck) gt half
let inside = (time gt released)*(time le enabled)
let wake_cycles = floor(0.5 + mean(above[1,points - 1]*(1 - above[0,points - 2])*inside[1,points - 1])*(points - 1))
let enabled_us = (enabled - $&wake_time)*1e6
echo "wake_cycles = $&wake_cycles"
echo "wake_enable_us = $&enabled_us"
.endc

.end
