* ring_period: the drawn ring on a supply-tracking bias, period from two whole cycles

.include ../build/netlist/tp_cell.spice
.include ../build/netlist/tp_inv.spice
.include ../build/netlist/tp_nor2.spice
.include ../spice/tp_ring.sp

* VB follows the supply as tp_bias makes it, 0.636 V a volt, from near the
* typical trimmed bias (code 30)
.param vdd=1.8 vbias=0.42
.param bias_level={vbias + 0.636*(vdd - 1.8)}

* supply and bias through their source impedances
vsup sup 0 {vdd}
rsup sup vdd 2
vbsrc vbs 0 {bias_level}
rbias vbs vb 10k
cbias vb 0 5p

* ring enabled, PD held low
rpowerdown pd 0 1k
xring vb pd ck vdd 0 tp_ring
ccko ck 0 50f

.ic v(xring.n11)=0

.control
set num_threads=1
save ck vdd
tran 1n 20u
let half = 0.5*mean(v(vdd))
meas tran tck1 when v(ck)=$&half rise=2
meas tran tck3 when v(ck)=$&half rise=4
let period_ns = 1e9*(tck3 - tck1)/2
let f_mhz = 2e-6/(tck3 - tck1)
echo "f_mhz = $&f_mhz"
echo "period_ns = $&period_ns"
.endc

.end
