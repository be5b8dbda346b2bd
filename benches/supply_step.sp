* supply_step: tp_bias and the ring through 50 mV VDD steps with 100 ns edges, period excursion from its settled value

.include ../build/netlist/tp_cell.spice
.include ../build/netlist/tp_inv.spice
.include ../build/netlist/tp_nor2.spice
.include ../build/netlist/tp_rstring.spice
.include ../build/netlist/tp_dsw.spice
.include ../build/netlist/tp_opamp.spice
.include ../build/netlist/tp_vrep.spice
.include ../spice/tp_ring.sp
.include ../spice/tp_dac.sp
.include ../spice/tp_bias.sp

* Each corner steps inside its supply range: up from 1.62 V, down from 1.98 V,
* and up then down from 1.8 V. The code is the corner's trimmed code, keyed on
* its supply, unless a run names one.
.param vdd=1.8 vref=1.2 ibias=1u
.param code=-1
.param run_code={code >= 0 ? code : (vdd < 1.7 ? 17 : (vdd > 1.9 ? 44 : 32))}
.param step={vdd > 1.9 ? -0.05 : 0.05}
.param back={vdd < 1.7 || vdd > 1.9 ? 0 : -0.05}
.param t_first=3u t_second=13u t_end={back == 0 ? 13u : 23u}

* supply steps through the source's impedance
vsup sup 0 pwl(0 {vdd} {t_first} {vdd} {t_first + 100n} {vdd + step}
+ {t_second} {vdd + step} {t_second + 100n} {vdd + step + back})
rsup sup vdd 1
vref vref_source 0 {vref}
rref vref_source vref 1k
ibias ib 0 {ibias}
rib ib 0 100meg
cib ib 0 1p

* code pins from driven pins
.param b5={floor(run_code/32)} b4={floor(run_code/16)-2*floor(run_code/32)} b3={floor(run_code/8)-2*floor(run_code/16)}
.param b2={floor(run_code/4)-2*floor(run_code/8)} b1={floor(run_code/2)-2*floor(run_code/4)} b0={run_code-2*floor(run_code/2)}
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

* awake, PD held low
rpowerdown pd 0 1k
xbias vref ib code0 code1 code2 code3 code4 code5 pd vb vdd 0 vdacb vdacb vrepb vrepb minus minus tp_bias
xring vb pd ck vdd 0 tp_ring

* the VB run to the delay lines and the core's CK load
cwirevb vb 0 200f
cck ck 0 50f

.ic v(xring.n11)=0

.control
set num_threads=1
save ck vdd vb

* The second step exists only at the typical supply, so the run goes on past
* 13 us only when the supply is seen moving there. The step times are those
* of the .param line.
stop when time > 13.05u
tran 2n 23u 0 4n
meas tran vdd_before find v(vdd) at=12.9u
let moving = abs(v(vdd)[length(time)-1] - vdd_before) gt 0.01
if moving
  delete all
  resume
end
let half = v(vdd)[0]/2

* CK rise times
let rises = vector(100)*0
let count = 0
let k = 1
let looking = 1
while looking
  let rise_k = -1
  meas tran rise_k when v(ck)=$&half rise=$&k
  if rise_k gt 0
    let rises[count] = rise_k
    let count = count + 1
  end
  let k = k + 1
  let looking = (rise_k gt 0) and (k le 100)
end
echo "rises = $&count"

* For each step, the settled period is the mean of the last two periods that
* end before the next step or the run's end, and the excursion the largest
* departure from it of any period that starts after the step's 100 ns edge. A
* period across the edge is part old supply, part new, and that DC part is
* the supply drift row's.
let starts = vector(2)
let starts[0] = 3u
let starts[1] = 13u
let steps = 1 + moving
let worst = 0
let s = 0
while s lt steps
  let from = starts[s]
  let until = time[length(time)-1]
  if s lt steps - 1
    let until = starts[s+1]
  end
  let last = -1
  let j = 1
  while j lt count
    if rises[j] le until
      let last = j
    end
    let j = j + 1
  end
  let settled = (rises[last] - rises[last-2])/2
  let j = 1
  while j le last
    if rises[j-1] ge from + 100n
      let period = rises[j] - rises[j-1]
      let excursion = 100*abs(period/settled - 1)
      if excursion gt worst
        let worst = excursion
      end
    end
    let j = j + 1
  end
  let settled_ns = settled*1e9
  echo "settled_ns_$&s = $&settled_ns"
  let s = s + 1
end
echo "excursion_pct = $&worst"
.endc

.end
