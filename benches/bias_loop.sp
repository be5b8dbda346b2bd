* bias_loop: loop gain of the followers (A1, A3) and the difference stage (A2) inside tp_bias, with their real loads
.include ../build/netlist/tp_rstring.spice
.include ../build/netlist/tp_dsw.spice
.include ../build/netlist/tp_inv.spice
.include ../build/netlist/tp_opamp.spice
.include ../build/netlist/tp_vrep.spice
.include ../build/netlist/tp_cell.spice
.include ../spice/tp_dac.sp
.include ../spice/tp_bias.sp

.param vdd=1.8 vref=1.2 ibias=1u
.param code=0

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

* awake, PD held low
rpowerdown pd 0 1k
xbias vref ibias code0 code1 code2 code3 code4 code5 pd vb vdd 0 vdacb followin vrepb repin minus diffin tp_bias

* Zero-volt links close all three loops at their pin pairs, where the AC
* test signal goes in.
vfollowloop vdacb followin dc 0
vreploop vrepb repin dc 0
vdiffloop minus diffin dc 0

* estimated wire load of the VB route to the ring and delay lines
cwire_vb vb 0 200f

* 19 pass-gate cells held static, inputs alternating low and high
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

.control
set num_threads=1
save vb vdacb followin vrepb repin minus diffin xbias.plus

* operating point of the three loops
op
let vb_v = v(vb)
let vdacb_v = v(vdacb)
let vrepb_v = v(vrepb)
let plus_v = v(xbias.plus)
print vb_v vdacb_v vrepb_v plus_v
destroy all

* Each loop is opened at its zero-volt link into a gate, so the injected
* signal sees no load and the ratio is the exact loop gain.
alter @vfollowloop[acmag] = 1
ac dec 40 1 100meg
let loop = -v(vdacb) / v(followin)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let follow_dc_db = loop_db[0]
meas ac follow_ugf_hz when loop_db=0 fall=1
meas ac follow_phase_deg find loop_deg at=follow_ugf_hz
let follow_pm_deg = 180 + follow_phase_deg
print follow_dc_db follow_pm_deg
set follow_text = "$&follow_pm_deg"
setplot const
alter @vfollowloop[acmag] = 0

alter @vreploop[acmag] = 1
ac dec 40 1 100meg
let loop = -v(vrepb) / v(repin)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let replica_dc_db = loop_db[0]
meas ac replica_ugf_hz when loop_db=0 fall=1
meas ac replica_phase_deg find loop_deg at=replica_ugf_hz
let replica_pm_deg = 180 + replica_phase_deg
print replica_dc_db replica_pm_deg
set replica_text = "$&replica_pm_deg"
setplot const
alter @vreploop[acmag] = 0

alter @vdiffloop[acmag] = 1
ac dec 40 1 100meg
let loop = -v(minus) / v(diffin)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let diff_dc_db = loop_db[0]
meas ac diff_ugf_hz when loop_db=0 fall=1
meas ac diff_phase_deg find loop_deg at=diff_ugf_hz
let diff_pm_deg = 180 + diff_phase_deg
print diff_dc_db diff_pm_deg

* the row takes the worst of the three loops
let follow_pm = $follow_text
let replica_pm = $replica_text
let pm_deg = (follow_pm lt diff_pm_deg) * follow_pm + (follow_pm ge diff_pm_deg) * diff_pm_deg
let pm_deg = (replica_pm lt pm_deg) * replica_pm + (replica_pm ge pm_deg) * pm_deg
print pm_deg
.endc
.end
