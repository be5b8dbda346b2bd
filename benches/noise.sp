* noise: VB noise of tp_bias at the trimmed code from .noise, and the ring's frequency against VB (235 CPU-seconds at tt, 27 C, 1.8 V)

.include ../build/netlist/tp_rstring.spice
.include ../build/netlist/tp_dsw.spice
.include ../build/netlist/tp_inv.spice
.include ../build/netlist/tp_nor2.spice
.include ../build/netlist/tp_opamp.spice
.include ../build/netlist/tp_vrep.spice
.include ../build/netlist/tp_cell.spice
.include ../spice/tp_dac.sp
.include ../spice/tp_bias.sp
.include ../spice/tp_ring.sp

.param vdd=1.8 vref=1.2 ibias=1u
.param code=32

* supplies and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref} ac 1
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

* awake, PD held low, and the three loops closed at their pin pairs
rpowerdown pd 0 1k
xbias vref ibias code0 code1 code2 code3 code4 code5 pd vb vdd 0 vdacb vdacb vrepb vrepb minus minus tp_bias

* estimated wire load of the VB route to the ring and delay lines
cwire_vb vb 0 200f

* the pass gates of the ring and both lines, held static, inputs alternating
vchain chain_source 0 0
rchain chain_source in1 1k
xcell1 in1 in2 vb vdd 0 tp_cell
xcell2 in2 in3 vb vdd 0 tp_cell
xcell3 in3 in4 vb vdd 0 tp_cell
xcell4 in4 in5 vb vdd 0 tp_cell
xcell5 in5 in6 vb vdd 0 tp_cell
xcell6 in6 in7 vb vdd 0 tp_cell
xcell7 in7 in8 vb vdd 0 tp_cell
xcell8 in8 in9 vb vdd 0 tp_cell
xcell9 in9 in10 vb vdd 0 tp_cell
xcell10 in10 in11 vb vdd 0 tp_cell
xcell11 in11 in12 vb vdd 0 tp_cell
xcell12 in12 in13 vb vdd 0 tp_cell
xcell13 in13 in14 vb vdd 0 tp_cell
xcell14 in14 in15 vb vdd 0 tp_cell
xcell15 in15 in16 vb vdd 0 tp_cell
xcell16 in16 in17 vb vdd 0 tp_cell
xcell17 in17 in18 vb vdd 0 tp_cell
xcell18 in18 in19 vb vdd 0 tp_cell
xcell19 in19 out19 vb vdd 0 tp_cell

* One poly unit beside an ideal resistor of the same value (set after the
* operating point), each fed from a noiseless current source, so the two
* noise densities can be compared.
iunit 0 unit dc 1u ac 1
xunit unit 0 0 sky130_fd_pr__res_high_po_0p35 L=150 mult=1
iideal 0 ideal dc 1u ac 1
rideal ideal 0 100k

* The ring runs on its own VB source, set to tp_bias's VB and stepped half a
* code either way, with Cdec's value to VDD as in tp_bias. Its supply stays
* off for the operating point and the noise runs, since a ring has no stable
* operating point and a failed one turns silently into a transient one.
vring ring_supply 0 0
rring ring_supply ring_vdd 2
vbring ring_vb_source 0 0.45
rbring ring_vb_source ring_vb 10k
cbring ring_vb ring_vdd 36p
rpowerdown ring_pd 0 1k
xring ring_vb ring_pd ck ring_vdd 0 tp_ring
cck ck 0 50f

.ic v(xring.n11)=0

.control
set num_threads=1
* ngspice's KLU solver breaks .noise, so the sparse solver is named
option sparse
option noinit
set wr_singlescale
set wr_vecnames

* operating point: VB, and the unit's resistance
op
let supply = v(vdd)
set supply_text = "$&supply"
let vb_v = v(vb)
let unit_ohm = v(unit)/1u
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5))/v(vdd)
print code vb_v unit_ohm
set vb_text = "$&vb_v"
set unit_text = "$&unit_ohm"

* VB noise with every device's share, VREF as the input
destroy all
noise v(vb) vreference dec 10 10 100meg 1
setplot noise1
wrdata vb_noise.txt all

* poly unit against the ideal resistor
alter rideal = $unit_text
destroy all
noise v(unit) iunit lin 2 1k 101k
set poly_text = "$&onoise_total"
destroy all
noise v(ideal) iideal lin 2 1k 101k
let poly_noise_ratio = $poly_text/onoise_total
print poly_noise_ratio

* Ring frequency half a code below and above VB, from its second period.
* The window holds three periods at ss, -40 C and 1.62 V (about 2.9 us each).
alter vring dc = $supply_text
alter vbring dc = $vb_text - 4e-3
let half = $supply_text/2
set half_text = "$&half"
destroy all
tran 1n 10u
meas tran rise_a when v(ck)=$half_text rise=2
meas tran rise_b when v(ck)=$half_text rise=3
let ring_f_low_mhz = 1e-6/(rise_b - rise_a)
set low_text = "$&ring_f_low_mhz"
alter vbring dc = $vb_text + 4e-3
destroy all
tran 1n 10u
meas tran rise_a when v(ck)=$half_text rise=2
meas tran rise_b when v(ck)=$half_text rise=3
let ring_f_high_mhz = 1e-6/(rise_b - rise_a)
let ring_f_low_mhz = $low_text
let ring_vb_step_mv = 8
let ring_f_mhz = (ring_f_low_mhz + ring_f_high_mhz)/2
let ring_slope_pct_per_mv = 100*(ring_f_high_mhz - ring_f_low_mhz)/ring_f_mhz/ring_vb_step_mv
print ring_f_low_mhz ring_f_high_mhz ring_f_mhz ring_vb_step_mv ring_slope_pct_per_mv
.endc

.end
