* bias_offsets: the op-amps' offsets, A2's output error and the replica's VR at CODE = {code}, from tp_bias's operating point
.include ../build/netlist/tp_rstring.spice
.include ../build/netlist/tp_dsw.spice
.include ../build/netlist/tp_inv.spice
.include ../build/netlist/tp_opamp.spice
.include ../build/netlist/tp_vrep.spice
.include ../spice/tp_dac.sp
.include ../spice/tp_bias.sp

.param vdd=1.8 vref=1.2 ibias=1u
.param code=32

* supplies and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
ibias ibias 0 {ibias}
rbias ibias 0 100meg
cbias ibias 0 1p

* static code
vcode0 code0_source 0 {vdd * (code - 2 * floor(code / 2))}
vcode1 code1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3_source 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 code4_source 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcode5 code5_source 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k

xbias vref ibias code0 code1 code2 code3 code4 code5 vb vdd 0 tp_bias

.control
set num_threads=1
op

* unit counts of A2's legs, as in BIAS_LEGS in the Makefile
let supply_units = 16
let code_units = 5
let replica_units = 15
let plus_units = 3
let feed_units = 6
let reference_units = 8
let minus_units = 3

* A2's ideal output from the unit counts. The printed law is rounded to three
* digits, which alone would be worth a few tenths of a mV at VB.
let g_plus = 1/supply_units + 1/code_units + 1/replica_units + 1/plus_units
let g_minus = 1/feed_units + 1/reference_units + 1/minus_units
let plus_ideal = (v(vdd)/supply_units + v(xbias.vdacb)/code_units + v(xbias.vrepb)/replica_units) / g_plus
let vb_ideal = feed_units * (g_minus * plus_ideal - v(vref)/reference_units)

let a1_offset_mv = 1000 * (v(xbias.vdacb) - v(xbias.vdac))
let a2_offset_mv = 1000 * (v(xbias.plus) - v(xbias.minus))
let a3_offset_mv = 1000 * (v(xbias.vrepb) - v(xbias.vr))
let a2_error_mv = 1000 * (v(vb) - vb_ideal)
let vb_v = v(vb)
let vr_v = v(xbias.vr)
echo "vb_v = $&vb_v"
echo "vr_v = $&vr_v"
echo "a1_offset_mv = $&a1_offset_mv"
echo "a2_offset_mv = $&a2_offset_mv"
echo "a3_offset_mv = $&a3_offset_mv"
echo "a2_error_mv = $&a2_error_mv"
.endc
.end
