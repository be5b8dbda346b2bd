* clock: tp_clkgen trimmed at 27 C and 1.8 V, then run whole at the row's supply and temperature on the shortest tap (1.7 CPU-minutes a run at tt, 27 C, 1.8 V, on the drawn blocks)

.include clkgen.inc

.param vdd=1.8 vref=1.2 ibias=1u
.param trimming=1
.param supply={trimming ? 1.8 : vdd}
.param trim_code=32

* The search starts from the code that the corner trims to, known by its
* IBIAS (0.8 uA at ss, 1.2 uA at ff), to save trials.
.csparam first_code={ibias < 0.9u ? 17 : (ibias > 1.1u ? 44 : 32)}
.param b5={floor(trim_code/32)} b4={floor(trim_code/16)-2*floor(trim_code/32)} b3={floor(trim_code/8)-2*floor(trim_code/16)}
.param b2={floor(trim_code/4)-2*floor(trim_code/8)} b1={floor(trim_code/2)-2*floor(trim_code/4)} b0={trim_code-2*floor(trim_code/2)}

* supply, reference and bias through their source impedances
vsup sup 0 {supply}
rsup sup vdd 1
vref vref_source 0 {vref}
rref vref_source vref 1k
ibias ib 0 {ibias}
rib ib 0 100meg
cib ib 0 1p

* code and tap pins from driven pins
vcode0 code0_source 0 {b0*supply}
vcode1 code1_source 0 {b1*supply}
vcode2 code2_source 0 {b2*supply}
vcode3 code3_source 0 {b3*supply}
vcode4 code4_source 0 {b4*supply}
vcode5 code5_source 0 {b5*supply}
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k
* enabled, EN from the supply
ren sup en 1k
vs1 s1_source 0 0
vs2 s2_source 0 0
rs1 s1_source s1 1k
rs2 s2_source s2 1k

xdut vdd 0 vref ib en code5 code4 code3 code2 code1 code0 s1 s2 phi1 phi2 cko tp_clkgen

* estimated 1 pF switch loads and the trim logic's clock input
xload1 phi1 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
xload2 phi2 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
ccko cko 0 10f

.ic v(xdut.xring.n11)=0

* The enable starts awake, with its synchroniser and wake count already
* done, so the phases run from the first CK edge.
.ic v(xdut.xenable.sync1)={supply} v(xdut.xenable.sync2)={supply} v(xdut.xenable.done)={supply}

.control
set wr_singlescale
set wr_vecnames

* Search for the code nearest 1 MHz at 27 C and 1.8 V. The frequency falls
* as the code rises, so every trial moves one end of the bracket (fast, slow)
* and the next code is interpolated on ln f between the ends, or extrapolated
* from the last two trials until the target is bracketed. Codes 3 and 60 stand
* for ends not yet found, so a search that runs off the range stops at code 4
* or 59. The state lives in the const plot.
let target = 1e6
let freq = vector(64)*0
let fast = 3
let slow = 60
let trial = first_code
let last = 0
let before = 0
let trials = 0
let moved = 0
let same_end = 0
while (slow - fast gt 1) and (trials lt 12)

  * next code
  if trials gt 0
    let lf = ln(freq + (freq lt 1e3)*1e3)
    let ln_target = ln(target)
    if (fast ge 4) and (slow le 59)
      let guess = fast + (lf[fast] - ln_target)/(lf[fast] - lf[slow])*(slow - fast)
      if same_end ge 2
        let guess = (fast + slow)/2
      end
    else
      let slope = 0.02
      if trials gt 1
        let slope = (lf[before] - lf[last])/(last - before)
      end
      if slope lt 0.002
        let slope = 0.02
      end
      let guess = last + (lf[last] - ln_target)/slope
    end
    let trial = floor(guess + 0.5)
  end
  let trial = (trial le fast)*(fast + 1) + (trial gt fast)*trial
  let trial = (trial ge slow)*(slow - 1) + (trial lt slow)*trial

  * Each trial starts from the operating point with the ring held at one
  * node, so the first period runs about 5% long and the second is measured.
  * The run stops at the third rise of CK, checked every 0.3 us until the
  * first period is known.
  alterparam trim_code=$&trial
  reset
  option temp=27
  delete all
  save xdut.ck
  stop when time > 0.3u
  tran 1n 30u 0 4n
  let probing = 1
  while probing
    let probe_a = -1
    let probe_b = -1
    let probe_c = -1
    meas tran probe_a when v(xdut.ck)=0.9 rise=1
    meas tran probe_b when v(xdut.ck)=0.9 rise=2
    meas tran probe_c when v(xdut.ck)=0.9 rise=3
    let now = time[length(time)-1]
    let probing = (probe_c lt 0) and (now lt 29.99u)
    if probing
      let stop_at = now + 0.3u
      if probe_b gt 0
        let stop_at = probe_b + 1.05*(probe_b - probe_a)
        let least = now + (probe_b - probe_a)/8
        let stop_at = (stop_at gt least)*stop_at + (stop_at le least)*least
      end
      delete all
      stop when time > $&stop_at
      resume
    end
  end
  let f_now = 0
  if probe_c gt 0
    let f_now = 1/(probe_c - probe_b)
  end
  set f_text = $&f_now
  setplot const
  destroy all
  let freq[$&trial] = $f_text
  echo "trial code $&trial f $f_text"

  * the first trial at tt is code 32, the untrimmed figure of a sample
  if (trials eq 0) and (trial eq 32)
    echo "untrimmed_f_hz = $f_text"
  end

  * move one end of the bracket
  let before = last
  let last = trial
  let trials = trials + 1
  if freq[trial] ge target
    let fast = trial
    let same_end = (moved eq 1)*same_end + 1
    let moved = 1
  else
    let slow = trial
    let same_end = (moved eq 2)*same_end + 1
    let moved = 2
  end
end

* the nearer end, or the only end found when 1 MHz lies outside codes 4 to 59
if fast lt 4
  let code = slow
else
  if slow gt 59
    let code = fast
  else
    let code = fast
    if abs(freq[slow] - target) lt abs(freq[fast] - target)
      let code = slow
    end
  end
end
let f_trim = freq[code]
let trim_error = (f_trim/target - 1)*100
echo "trim_trials = $&trials"
echo "code = $&code"
echo "trim_error_pct = $&trim_error"

* The row's own supply and temperature at the trimmed code, on the whole
* circuit. The first CK period is skipped as in the trials, and the run
* stops once CK has two whole periods and each phase three rises at 10% and
* 50% of VDD after it, which meas/clock.tcl needs from --from on.
alterparam trim_code=$&code
alterparam trimming=0
reset
delete all

* The enable's flip-flops hold a few fC on their inner nodes, under the
* default charge tolerance, and ngspice once flipped a synchroniser flop at a
* CK edge here (a PHI1 pulse went missing at tt, -40 C). The trials read CK
* alone, which the flops cannot stop while EN is high, so only this run takes
* the 1 fC tolerance.
option chgtol=1e-15
save phi1 phi2 vdd xdut.ck xdut.vb vsup#branch vref#branch
stop when time > 0.3u
tran 1n 50u 0 4n
let half = v(vdd)[0]/2
let tenth = v(vdd)[0]/10
let probing = 1
while probing
  let probe_a = -1
  let probe_b = -1
  let probe_d = -1
  let probe_1l = -1
  let probe_1h = -1
  let probe_2l = -1
  let probe_2h = -1
  meas tran probe_a when v(xdut.ck)=$&half rise=1
  meas tran probe_b when v(xdut.ck)=$&half rise=2
  meas tran probe_d when v(xdut.ck)=$&half rise=4
  let chunk = 0.3u
  if probe_b gt 0
    let chunk = (probe_b - probe_a)/8
    meas tran probe_1l when v(phi1)=$&tenth rise=3 from=$&probe_b
    meas tran probe_1h when v(phi1)=$&half rise=3 from=$&probe_b
    meas tran probe_2l when v(phi2)=$&tenth rise=3 from=$&probe_b
    meas tran probe_2h when v(phi2)=$&half rise=3 from=$&probe_b
  end
  let now = time[length(time)-1]
  let missing = (probe_d lt 0) or (probe_1l lt 0) or (probe_1h lt 0) or (probe_2l lt 0) or (probe_2h lt 0)
  let probing = missing and (now lt 49.99u)
  if probing
    let stop_at = now + chunk
    delete all
    stop when time > $&stop_at
    resume
  end
end
let settle = probe_b
let finish = now

meas tran edge_c when v(xdut.ck)=$&half rise=2
meas tran edge_d when v(xdut.ck)=$&half rise=4
meas tran supply_avg avg vsup#branch from=edge_c to=edge_d
meas tran ref_avg avg vref#branch from=edge_c to=edge_d
meas tran vb_c find v(xdut.vb) at=edge_c
meas tran vb_d find v(xdut.vb) at=edge_d
let f_run = 2/(edge_d - edge_c)
let idd = -supply_avg*1e6
let iref = -ref_avg*1e6
let run_us = finish*1e6

* VB ripple over two CK periods, measured from the line through VB at their
* ends. The A2 loop still settles slowly this early, and that slope is not
* kickback.
let vb_slope = (vb_d - vb_c)/(edge_d - edge_c)
let vb_dev = v(xdut.vb) - vb_c - vb_slope*(time - edge_c)
meas tran dev_max max vb_dev from=edge_c to=edge_d
meas tran dev_min min vb_dev from=edge_c to=edge_d
let ripple = dev_max
if -dev_min gt ripple
  let ripple = -dev_min
end
let ripple_mv = ripple*1e3
let settle_mv = (vb_d - vb_c)*1e3

wrdata phases.txt v(phi1) v(phi2)
echo "$&settle" > settled.txt
echo "run_us = $&run_us"
echo "run_freq_hz = $&f_run"
if const.f_trim gt 0
  let drift = (f_run/const.f_trim - 1)*100
  echo "drift_pct = $&drift"
end
echo "idd_ua = $&idd"
echo "iref_ua = $&iref"
echo "vb_ripple_mv = $&ripple_mv"
echo "vb_settle_mv = $&settle_mv"
.endc

.end
