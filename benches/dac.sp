* dac: VB on the buffered line at every code
.include ../build/netlist/tp_rstring.spice
.include ../build/netlist/tp_dsw.spice
.include ../build/netlist/tp_inv.spice
.include ../build/netlist/tp_opamp.spice
.include ../build/netlist/tp_vrep.spice
.include ../spice/tp_dac.sp
.include ../spice/tp_bias.sp

.param vdd=1.8 vref=1.2 ibias=1u
.param slot=8u edge=2n
.csparam slot={slot}

* The default reltol leaves about 0.1 mV of scatter on the 5.6 mV steps.
.option reltol=1e-5

* supplies and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
ibias ibias 0 {ibias}
rbias ibias 0 100meg
cbias ibias 0 1p

* code counter, one code per slot
vcode0 code0_source 0 pulse(0 {vdd} {slot} {edge} {edge} {slot-edge} {2*slot})
vcode1 code1_source 0 pulse(0 {vdd} {2*slot} {edge} {edge} {2*slot-edge} {4*slot})
vcode2 code2_source 0 pulse(0 {vdd} {4*slot} {edge} {edge} {4*slot-edge} {8*slot})
vcode3 code3_source 0 pulse(0 {vdd} {8*slot} {edge} {edge} {8*slot-edge} {16*slot})
vcode4 code4_source 0 pulse(0 {vdd} {16*slot} {edge} {edge} {16*slot-edge} {32*slot})
vcode5 code5_source 0 pulse(0 {vdd} {32*slot} {edge} {edge} {32*slot-edge} {64*slot})
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k

* awake, PD held low, and the three loops closed at their pin pairs
rpowerdown pd 0 1k
xbias vref ibias code0 code1 code2 code3 code4 code5 pd vb vdd 0 vdacb vdacb vrepb vrepb minus minus tp_bias

.control
set num_threads=1
save v(vb) i(vsupply) i(vreference)
let stop = 64 * slot
tran 20n $&stop

* VB at the end of each slot
let levels = vector(64)
let code = 0
while code < 64
  let sample = (code + 1) * slot - 0.2u
  meas tran vb_sample find v(vb) at=$&sample
  let levels[code] = vb_sample
  let code = code + 1
end

let steps = levels[1,63] - levels[0,62]
let vb_min_v = minimum(levels)
let vb_max_v = maximum(levels)
let step_max_mv = 1000 * maximum(steps)
let step_min_mv = 1000 * minimum(steps)
let vb_code0_v = levels[0]
let vb_code32_v = levels[32]
let vb_code63_v = levels[63]
print vb_min_v vb_max_v step_max_mv step_min_mv
print vb_code0_v vb_code32_v vb_code63_v

* currents late in the code 32 slot, once VB has settled
let start = 32.75 * slot
let finish = 32.975 * slot
meas tran supply_avg avg i(vsupply) from=$&start to=$&finish
meas tran reference_avg avg i(vreference) from=$&start to=$&finish
let idd_ua = -1e6 * supply_avg
let iref_ua = -1e6 * reference_avg
print idd_ua iref_ua
.endc
.end
