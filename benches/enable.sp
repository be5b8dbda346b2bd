* enable: tp_clkgen woken from power-down, EN dropped in PHI1, in PHI2 and in a gap, and put to sleep

.include clkgen.inc

* The code is the corner's trimmed code, keyed on its supply, unless a run
* names one.
.param vdd=1.8 vref=1.2 ibias=1u
.param code=-1
.param run_code={code >= 0 ? code : (vdd < 1.7 ? 17 : (vdd > 1.9 ? 44 : 32))}
.param b5={floor(run_code/32)} b4={floor(run_code/16)-2*floor(run_code/32)} b3={floor(run_code/8)-2*floor(run_code/16)}
.param b2={floor(run_code/4)-2*floor(run_code/8)} b1={floor(run_code/2)-2*floor(run_code/4)} b0={run_code-2*floor(run_code/2)}

* Asleep at first. EN rises at 1 us, and the microcontroller turns VREF and
* IBIAS on with it. The later EN edges are placed once the clock has settled.
* The sleep current is read 1.5 to 2.5 us after VREF and IBIAS go off.
vsup sup 0 {vdd}
rsup sup vdd 1
ven en_source 0 pwl(0 0 1u 0 1.005u {vdd})
ren en_source en 1k
vref vref_source 0 pwl(0 0 0.9u 0 1u {vref})
rref vref_source vref 1k
* IBIAS follows the VREF source, on and off together
bibias ib 0 i={ibias}*v(vref_source)/{vref}
rib ib 0 100meg
cib ib 0 1p

* code and tap pins from driven pins
vcode0 code0_source 0 {b0*vdd}
vcode1 code1_source 0 {b1*vdd}
vcode2 code2_source 0 {b2*vdd}
vcode3 code3_source 0 {b3*vdd}
vcode4 code4_source 0 {b4*vdd}
vcode5 code5_source 0 {b5*vdd}
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k
vs1 s1_source 0 0
vs2 s2_source 0 0
rs1 s1_source s1 1k
rs2 s2_source s2 1k

xdut vdd 0 vref ib en code5 code4 code3 code2 code1 code0 s1 s2 phi1 phi2 cko tp_clkgen

* estimated 1 pF switch loads and the trim logic's clock input
xload1 phi1 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
xload2 phi2 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
ccko cko 0 10f

* the power-down held for the operating point, so it starts asleep and settled
.ic v(xdut.pd)={vdd}

* The flops' inner nodes hold a few fC, under the default chgtol, and ngspice
* can flip a closed latch at the first step of a CK edge. A 1 fC charge
* tolerance with steps of at most 5 ns keeps every count (at 10 ns the second
* synchroniser flop once took the first one's new value at the same edge).
.option chgtol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en phi1 phi2 vdd vref_source xdut.ck xdut.pd xdut.vb vsup#branch

* Wake, up to the settled CK: from 18 us on, the run goes on 2 us at a time
* until the last two CK periods agree within 0.3%, at most to 34 us.
stop when time > 18u
tran 2n 60u 0 5n
let half = v(vdd)[0]/2
let settling = 1
while settling
  let now = time[length(time)-1]
  let from = now - 3.5u
  meas tran ck_c when v(xdut.ck)=$&half rise=1 from=$&from
  meas tran ck_b when v(xdut.ck)=$&half rise=2 from=$&from
  meas tran ck_a when v(xdut.ck)=$&half rise=3 from=$&from
  let change = abs((ck_a - ck_b)/(ck_b - ck_c) - 1)
  let settling = (change gt 0.003) and (now lt 34u)
  if settling
    let next = now + 2u
    delete all
    stop when time > $&next
    resume
  end
end
let period = ck_a - ck_b

* EN edges. PHI1 is high while CK is low and PHI2 while CK is high, so the
* middle of PHI1 is a quarter period before a CK rise and the middle of PHI2
* a quarter period after one, and a gap follows each CK rise. The first two
* lows last one period, so EN is back before the synchroniser lets PD rise
* and the phases resume without a power-down, two cycles later. The third
* falls once they have run again for two cycles and stays low, and VREF and
* IBIAS go off once the IP is down.
let fall_phi1 = ck_a + 3*period - period/4
let rise_phi1 = fall_phi1 + period
let fall_phi2 = ck_a + 6*period + period/4
let rise_phi2 = fall_phi2 + period
let fall_gap = ck_a + 11*period + 20n
let sources_off = fall_gap + 4u
let finish = sources_off + 2.5u
let on = v(vdd)[0]
let reference = v(vref_source)[length(time)-1]
let fall_phi1_end = fall_phi1 + 5n
let rise_phi1_end = rise_phi1 + 5n
let fall_phi2_end = fall_phi2 + 5n
let rise_phi2_end = rise_phi2 + 5n
let fall_gap_end = fall_gap + 5n
let sources_end = sources_off + 100n
let last = finish + 1u
alter @ven[pwl] = [ 0 0 1u 0 1.005u $&on $&fall_phi1 $&on $&fall_phi1_end 0 $&rise_phi1 0 $&rise_phi1_end $&on $&fall_phi2 $&on $&fall_phi2_end 0 $&rise_phi2 0 $&rise_phi2_end $&on $&fall_gap $&on $&fall_gap_end 0 $&last 0 ]
alter @vref[pwl] = [ 0 0 0.9u 0 1u $&reference $&sources_off $&reference $&sources_end 0 $&last 0 ]
delete all
stop when time > $&finish
resume

* Sleep current, over the last microsecond, with VREF and IBIAS off. Negative
* readings are kept as they are, so a supply that charges the IP is seen.
let sleep_from = finish - 1u
meas tran supply_sleep avg vsup#branch from=$&sleep_from to=$&finish
let sleep_idd_ua = -supply_sleep*1e6
meas tran pd_rise when v(xdut.pd)=$&half rise=1 from=$&fall_gap
let pd_delay_ns = (pd_rise - fall_gap)*1e9
let period_ns = period*1e9
echo "settled_period_ns = $&period_ns"
echo "pd_delay_ns = $&pd_delay_ns"
echo "sleep_idd_ua = $&sleep_idd_ua"
* the settled window, from a period before the first EN fall's placement
let settled_from = ck_c - 100n
echo "$&settled_from $&fall_phi1" > settled.txt
wrdata enable.txt v(en) v(phi1) v(phi2) v(xdut.vb) v(xdut.pd)
.endc

.end
