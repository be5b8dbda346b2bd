* cell: one delay cell at 1 MHz, with its slow and fast edges, charge per period and junction bias

.include ../build/netlist/tp_cell.spice
.include ../build/netlist/tp_inv.spice

.param vdd=1.8

* VB from tp_bias at each corner's trimmed code (tt 32, ss 17, ff 44 by the
* present law; bias_offsets bench), keyed on the corner's supply
.param vbias={vdd < 1.7 ? 0.326 : (vdd > 1.9 ? 0.550 : 0.448)}

* supplies: the cell under test has its own source so its charge can be read
vsup sup 0 {vdd}
rsup sup vdd 1
vdut sup dutvdd 0
vbsrc vbs 0 {vbias}
rbias vbs vb 10k
cbias vb 0 5p

* 1 MHz input through two inverters, as a ring stage would see it
vin a_source 0 pulse(0 {vdd} 100n 5n 5n 495n 1u)
rin a_source a 1k
xd1 a b vdd 0 tp_inv
xd2 b in vdd 0 tp_inv

xdut in out vb dutvdd 0 tp_cell
xnext out out2 vb vdd 0 tp_cell
xtap out tap vdd 0 tp_inv

.control
save in out dutvdd xdut.x xdut.well vdut#branch
tran 0.5n 3.2u 0 2n
let half = 0.5*mean(v(dutvdd))
meas tran t_rise trig v(in) val=$&half fall=2 targ v(out) val=$&half rise=2
meas tran t_fall trig v(in) val=$&half rise=3 targ v(out) val=$&half fall=3
meas tran dut_charge integ vdut#branch from=2.1u to=3.1u
let t_rise_ns = t_rise*1e9
let t_fall_ns = t_fall*1e9
let charge_pc = dut_charge*1e12
let in_forward = v(in) - v(xdut.well)
let x_forward = v(xdut.x) - v(xdut.well)
meas tran in_fwd max in_forward from=1u to=3.1u
meas tran x_fwd max x_forward from=1u to=3.1u
let junction_fwd_mv = 1000*((in_fwd gt x_fwd)*in_fwd + (in_fwd le x_fwd)*x_fwd)
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "charge_pc = $&charge_pc"
echo "junction_fwd_mv = $&junction_fwd_mv"
.endc

.end
