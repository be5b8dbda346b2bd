* ring: tp_ring swept against VB at one supply and temperature

.include ../build/netlist/tp_cell.spice
.include ../build/netlist/tp_inv.spice
.include ../build/netlist/tp_nor2.spice
.include ../spice/tp_ring.sp

.param vbias=0.1
.param vdd=1.8

* supply and bias through their source impedances
vsup sup 0 {vdd}
rsup sup vdd 2
vbsrc vbs 0 {vbias}
rbias vbs vb 10k
cbias vb 0 5p
vhalf half 0 {vdd/2}
rhalf half 0 1meg

* ring enabled, PD held low
rpowerdown pd 0 1k
xring vb pd ck vdd 0 tp_ring
ccko ck 0 50f

.ic v(xring.n11)=0

.control
set num_threads=1
save ck xring.n5 xring.n6 half

* Each point runs until CK has risen four times. The window starts at five
* periods of the point before and grows fourfold while the fourth rise is
* missing, at most three times. A point that still has no fourth rise, or
* that runs below 0.1 MHz, ends the sweep, since every higher VB is slower.
* Loop state lives in the const plot, so it is only changed there. Each edge
* is timed to the first crossing of the next stage after its input's, since
* a stage can give a runt at start-up that a count of crossings would take.
let vbs = vector(14)*0.05
let k = 0
let window = 14u
while k lt length(vbs)
  let vbnow = vbs[k]
  alterparam vbias=$&vbnow
  let tries = 0
  let rises = 0
  while rises lt 4
    reset
    tran 1n $&window
    let hv = v(half)[0]
    let above = v(ck) gt hv
    let count = length(above)
    let ups = above[1,count-1] gt above[0,count-2]
    let rises = mean(ups)*length(ups)
    if rises lt 4
      set rose = "$&rises"
      setplot const
      destroy all
      let tries = tries + 1
      if tries gt 3
        break
      end
      let window = 4*window
    end
  end
  if tries gt 3
    echo "stalled vb=$&vbnow: CK rose $rose times in $&window s"
    break
  end
  meas tran tck1 when v(ck)=$&hv rise=2
  meas tran tck2 when v(ck)=$&hv rise=4
  meas tran n5_fall when v(xring.n5)=$&hv fall=2
  meas tran n6_rise when v(xring.n6)=$&hv rise=1 td=$&n5_fall
  meas tran n5_rise when v(xring.n5)=$&hv rise=2
  meas tran n6_fall when v(xring.n6)=$&hv fall=1 td=$&n5_rise
  let freq = 2/(tck2 - tck1)
  let trn = (n6_rise - n5_fall)*1e9
  let tfn = (n6_fall - n5_rise)*1e9
  echo "sweep vb=$&vbnow f_hz=$&freq t_rise_ns=$&trn t_fall_ns=$&tfn"
  if freq lt 100k
    echo "end of sweep: below 0.1 MHz"
    break
  end
  let next = 5/freq
  set next_window = "$&next"
  setplot const
  destroy all
  let window = $next_window
  if window lt 14u
    let window = 14u
  end
  let k = k + 1
end
.endc

.end
