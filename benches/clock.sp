* clock: tp_clkgen trimmed at 27 C and 1.8 V, then run at the row's supply and temperature on the shortest tap (about 8 CPU-minutes a run at tt)

.include clkgen.inc

.param vdd=1.8 vref=1.2 ibias=1u
.param trimming=1
.param supply={trimming ? 1.8 : vdd}
.param trim_code=32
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
vs1 s1_source 0 0
vs2 s2_source 0 0
rs1 s1_source s1 1k
rs2 s2_source s2 1k

xdut vdd 0 vref ib code5 code4 code3 code2 code1 code0 s1 s2 phi1 phi2 cko tp_clkgen

* estimated 1 pF switch loads and the trim logic's clock input
xload1 phi1 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
xload2 phi2 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
ccko cko 0 10f

.ic v(xdut.xring.n11)=0

.control
set wr_singlescale
set wr_vecnames
save phi1 phi2 xdut.ck vsup#branch vref#branch

* bisection on the ring period, MSB first as in the trim search, then the
* nearer of CODE and CODE+1; the search state lives in the const plot
let target = 1e6
let measured = vector(64)*0
let code = 0
let bit = 32
let trial = 0
let pass = 0
while pass lt 8
  if pass lt 6
    let trial = code + bit
  else
    let trial = code + pass - 6
  end
  let trial = (trial lt 4)*4 + (trial ge 4)*trial
  let trial = (trial gt 59)*59 + (trial le 59)*trial
  let seen = mean(measured * (vector(64) eq trial))*64
  if seen eq 0
    alterparam trim_code=$&trial
    reset
    option temp=27
    tran 1n 5.5u 0 4n
    meas tran edge_a when v(xdut.ck)=0.9 rise=2
    meas tran edge_b when v(xdut.ck)=0.9 rise=4
    let f_now = 2/(edge_b - edge_a)
    set f_text = $&f_now
    setplot const
    destroy all
    let seen = $f_text
    let measured = measured + seen*(vector(64) eq trial)
    echo "trial code $&trial f $&seen"
  end
  if pass lt 6
    let code = code + bit*(seen gt target)
    let bit = bit/2
  end
  let pass = pass + 1
end
let f_low = mean(measured * (vector(64) eq code))*64
let f_high = mean(measured * (vector(64) eq (code + 1))*64)
if code lt 59
  let code = code + (abs(f_high - target) lt abs(f_low - target))
end
let code = (code lt 4)*4 + (code ge 4)*code
let f_trim = mean(measured * (vector(64) eq code))*64
let trim_error = (f_trim/target - 1)*100
echo "code = $&code"
echo "trim_error_pct = $&trim_error"

* the row's own supply and temperature at the trimmed code
alterparam trim_code=$&code
alterparam trimming=0
reset
tran 1n 13u 0 4n
let half = v(vdd)[0]/2
meas tran edge_c when v(xdut.ck)=$&half rise=2
meas tran edge_d when v(xdut.ck)=$&half rise=4
meas tran supply_avg avg vsup#branch from=edge_c to=edge_d
meas tran ref_avg avg vref#branch from=edge_c to=edge_d
let f_run = 2/(edge_d - edge_c)
let drift = (f_run/const.f_trim - 1)*100
let idd = -supply_avg*1e6
let iref = -ref_avg*1e6
wrdata phases.txt v(phi1) v(phi2)
echo "run_freq_hz = $&f_run"
echo "drift_pct = $&drift"
echo "idd_ua = $&idd"
echo "iref_ua = $&iref"
.endc

.end
