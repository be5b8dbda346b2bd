* startup: tp_clkgen from a supply ramp at a fixed code, counting full-swing ring cycles

.include clkgen.inc

.param vdd=1.8 vref=1.2 ibias=1u
.param code=4 ramp=2u
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supply, reference and bias ramp up together through their source impedances
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vdd 1
vref vref_source 0 pwl(0 0 {ramp} {vref})
rref vref_source vref 1k
ibias ib 0 pwl(0 0 {ramp} {ibias})
rib ib 0 100meg
cib ib 0 1p

* code and tap pins from driven pins that rise with the supply
vcode0 code0_source 0 pwl(0 0 {ramp} {b0*vdd})
vcode1 code1_source 0 pwl(0 0 {ramp} {b1*vdd})
vcode2 code2_source 0 pwl(0 0 {ramp} {b2*vdd})
vcode3 code3_source 0 pwl(0 0 {ramp} {b3*vdd})
vcode4 code4_source 0 pwl(0 0 {ramp} {b4*vdd})
vcode5 code5_source 0 pwl(0 0 {ramp} {b5*vdd})
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k
* EN held high, rising with the supply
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


.control
set num_threads=1
save xdut.xring.n6 sup

* Count rises through 90% and falls through 10% from the end of the ramp, in
* a window of 14 us. The run stops early once eight cycles are counted, more
* than the row's three, so the fast corners do not run the whole window. The
* slowest case, ss at code 59, 27 C and 1.8 V, reads 4 cycles in it.
stop when time > 4u
tran 2n 16u 0 5n
let level_high = 0.9*v(sup)[length(v(sup))-1]
let level_low = 0.1*v(sup)[length(v(sup))-1]
let counting = 1
while counting
  let rises = 0
  let falls = 0
  let k = 1
  let looking = 1
  while looking
    let rise_k = -1
    let fall_k = -1
    meas tran rise_k when v(xdut.xring.n6)=$&level_high rise=$&k from=2u to=16u
    meas tran fall_k when v(xdut.xring.n6)=$&level_low fall=$&k from=2u to=16u
    let rises = rises + (rise_k gt 0)
    let falls = falls + (fall_k gt 0)
    let k = k + 1
    let looking = ((rise_k gt 0) or (fall_k gt 0)) and (k le 60)
  end
  let cycles = (rises lt falls)*rises + (rises ge falls)*falls
  let now = time[length(time)-1]
  let counting = (cycles lt 8) and (now lt 15.99u)
  if counting
    let next = now + 2u
    delete all
    stop when time > $&next
    resume
  end
end
echo "cycles = $&cycles"
.endc

.end
