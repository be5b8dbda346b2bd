* ring: tp_ring swept against VB at one supply and temperature

.include ../build/netlist/tp_cell.spice
.include ../build/netlist/tp_inv.spice
.include ../spice/tp_ring.sp

.param vbias=0.1
.param vdd=1.8

* supply and bias through their source impedances
vsup sup 0 {vdd}
rsup sup vdd 2
vbsrc vbs 0 {vbias}
rbias vbs vb 10k
cbias vb 0 5p
vhalf half 0 {vdd/2}
rhalf half 0 1meg

xring vb ck vdd 0 tp_ring
ccko ck 0 50f

.ic v(xring.n11)=0

.control
* the loop state lives in the const plot, so each transient is read and destroyed
let vbs = vector(14)*0.05
let k = 0
while k lt length(vbs)
  let vbnow = vbs[k]
  alterparam vbias=$&vbnow
  reset
  tran 1n 14u
  let hv = v(half)[0]
  meas tran tck1 when v(ck)=$&hv rise=2
  meas tran tck2 when v(ck)=$&hv rise=4
  meas tran trise trig v(xring.n5) val=$&hv fall=2 targ v(xring.n6) val=$&hv rise=2
  meas tran tfall trig v(xring.n5) val=$&hv rise=2 targ v(xring.n6) val=$&hv fall=2
  let freq = 2/(tck2 - tck1)
  let trn = trise*1e9
  let tfn = tfall*1e9
  echo "sweep vb=$&vbnow f_hz=$&freq t_rise_ns=$&trn t_fall_ns=$&tfn"
  setplot const
  destroy all
  let k = k + 1
end
.endc

.end
