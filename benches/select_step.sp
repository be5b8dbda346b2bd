tp_noc on its own ring with S2 S1 stepped between 00 and 11 while running

.include ../build/netlist/tp_cell.spice
.include ../build/netlist/tp_inv.spice
.include ../build/netlist/tp_nor2.spice
.include ../build/netlist/tp_drv.spice
.include ../build/netlist/tp_mux4.spice
.include ../spice/tp_ring.sp
.include ../spice/tp_dline.sp
.include ../spice/tp_noc.sp

* VB from tp_bias at each corner's trimmed code (tt 32, ss 17, ff 44 by the
* present law; bias_offsets bench), keyed on the corner's supply
.param bias_level={vdd < 1.7 ? 0.326 : (vdd > 1.9 ? 0.551 : 0.448)}

* Step timing, set from a first run without steps. Step j falls in ring
* cycle 2j+1 after the second CK rise, at point floor(j/2) of the cycle, and
* even steps go from 00 to 11, odd ones back.
.param stepping=0 first_rise=1u period=1u edge=2n
.param point0=0.01 point1=0.09 point2=0.45 point3=0.56 point4=0.64 point5=0.93
.param level={stepping*vdd}

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* pass-gate bias on its decoupled line
vbias biassource 0 {bias_level}
rbias biassource vb 10k
xdecouple vb 0 sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1

* both tap selects from one driven source
vselect selectsource 0 pwl(
+ {first_rise + (1 + point0)*period} 0 {first_rise + (1 + point0)*period + edge} {level}
+ {first_rise + (3 + point0)*period} {level} {first_rise + (3 + point0)*period + edge} 0
+ {first_rise + (5 + point1)*period} 0 {first_rise + (5 + point1)*period + edge} {level}
+ {first_rise + (7 + point1)*period} {level} {first_rise + (7 + point1)*period + edge} 0
+ {first_rise + (9 + point2)*period} 0 {first_rise + (9 + point2)*period + edge} {level}
+ {first_rise + (11 + point2)*period} {level} {first_rise + (11 + point2)*period + edge} 0
+ {first_rise + (13 + point3)*period} 0 {first_rise + (13 + point3)*period + edge} {level}
+ {first_rise + (15 + point3)*period} {level} {first_rise + (15 + point3)*period + edge} 0
+ {first_rise + (17 + point4)*period} 0 {first_rise + (17 + point4)*period + edge} {level}
+ {first_rise + (19 + point4)*period} {level} {first_rise + (19 + point4)*period + edge} 0
+ {first_rise + (21 + point5)*period} 0 {first_rise + (21 + point5)*period + edge} {level}
+ {first_rise + (23 + point5)*period} {level} {first_rise + (23 + point5)*period + edge} 0)
rselect1 selectsource s1 10k
rselect2 selectsource s2 10k

* ring enabled, PD held low
rpowerdown pd 0 1k
xring vb pd ck vdd 0 tp_ring
rphaseenable supply ens 1k
xcore ck ens vb s1 s2 phi1 phi2 vdd 0 tp_noc

* CKO buffer input and the VB and CK runs, as in tp_clkgen
xckob ck ckob vdd 0 tp_inv
cwirevb vb 0 60f
cwireck ck 0 20f

* switch loads, 1 pF each
xload1 phi1 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
xload2 phi2 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1

.ic v(xring.n11)=0

.control
set num_threads=1
save supply ck phi1 phi2 s1 s2

* First run, S2 S1 held at 00. It pauses at doubling times until CK has
* risen three times. CK's first rise is the release of the ring's initial
* condition, so the ring's own cycles start at the second.
let pause = 2u
let doublings = 0
stop when time > $&pause
tran 1n 1m 0 1n
let rises = 0
while rises < 3
  let half = 0.5*v(supply)[0]
  let above = v(ck) gt half
  let points = length(above)
  let rises = mean(above[1,points - 1]*(1 - above[0,points - 2]))*(points - 1)
  if rises < 3
    if doublings > 5
      break
    end
    let pause = 2*pause
    let doublings = doublings + 1
    delete all
    stop when time > $&pause
    resume
  end
end
delete all

let threshold = 0.1*v(supply)[0]
meas tran first_rise when v(ck)=$&half rise=2
meas tran second_rise when v(ck)=$&half rise=3
meas tran clock_fall when v(ck)=$&half fall=1 td=$&first_rise
meas tran gap12 trig v(phi1) val=$&threshold fall=1 td=$&first_rise targ v(phi2) val=$&threshold rise=1 td=$&first_rise
meas tran gap21 trig v(phi2) val=$&threshold fall=1 td=$&first_rise targ v(phi1) val=$&threshold rise=1 td=$&first_rise
let period = second_rise - first_rise
let high_share = (clock_fall - first_rise)/period
let period_ns = period*1e9
let gap12_ns = gap12*1e9
let gap21_ns = gap21*1e9
echo "period_ns = $&period_ns"
echo "clock_high_share = $&high_share"
echo "gap12_tap0_ns = $&gap12_ns"
echo "gap21_tap0_ns = $&gap21_ns"

* Step points: just after CK rises, just after PHI2 rises on tap 0, while
* PHI2 is high, just after CK falls, just after PHI1 rises on tap 0, while
* PHI1 is high. The gap on tap 3 is taken as four times that on tap 0, so
* the two points inside a phase sit midway in its high time on tap 3.
let point1 = gap12/period + 0.01
let point2 = (4*gap12/period + high_share)/2
let point3 = high_share + 0.01
let point4 = high_share + gap21/period + 0.01
let point5 = (high_share + 4*gap21/period + 1)/2
let stop_time = first_rise + 25.2*period
set first_rise = $&first_rise
set period = $&period
set stop_time = $&stop_time
set point0 = 0.01
set point1 = $&point1
set point2 = $&point2
set point3 = $&point3
set point4 = $&point4
set point5 = $&point5

* run with the steps
alterparam stepping = 1
alterparam first_rise = $first_rise
alterparam period = $period
alterparam point0 = $point0
alterparam point1 = $point1
alterparam point2 = $point2
alterparam point3 = $point3
alterparam point4 = $point4
alterparam point5 = $point5
reset
tran 1n $stop_time 0 1n

* Crossings of CK at half VDD and of each phase at 10% of VDD, counted on the
* samples and timed by measure. A control loop over the samples would cost
* more than the transient.
let threshold = 0.1*v(supply)[0]
let half = 0.5*v(supply)[0]
let points = length(time)
let above = v(ck) gt half
let clock_rises = floor(0.5 + mean(above[1,points - 1]*(1 - above[0,points - 2]))*(points - 1))
let above = v(phi1) gt threshold
let one_rises = floor(0.5 + mean(above[1,points - 1]*(1 - above[0,points - 2]))*(points - 1))
let one_falls = floor(0.5 + mean(above[0,points - 2]*(1 - above[1,points - 1]))*(points - 1))
let above = v(phi2) gt threshold
let two_rises = floor(0.5 + mean(above[1,points - 1]*(1 - above[0,points - 2]))*(points - 1))
let two_falls = floor(0.5 + mean(above[0,points - 2]*(1 - above[1,points - 1]))*(points - 1))

let clock_rise = vector(clock_rises)
let count = 0
while count < clock_rises
  let number = count + 1
  meas tran crossing when v(ck)=$&half rise=$&number
  let clock_rise[count] = crossing
  let count = count + 1
end
let one_rise = vector(one_rises)
let count = 0
while count < one_rises
  let number = count + 1
  meas tran crossing when v(phi1)=$&threshold rise=$&number
  let one_rise[count] = crossing
  let count = count + 1
end
let one_fall = vector(one_falls)
let count = 0
while count < one_falls
  let number = count + 1
  meas tran crossing when v(phi1)=$&threshold fall=$&number
  let one_fall[count] = crossing
  let count = count + 1
end
let two_rise = vector(two_rises)
let count = 0
while count < two_rises
  let number = count + 1
  meas tran crossing when v(phi2)=$&threshold rise=$&number
  let two_rise[count] = crossing
  let count = count + 1
end
let two_fall = vector(two_falls)
let count = 0
while count < two_falls
  let number = count + 1
  meas tran crossing when v(phi2)=$&threshold fall=$&number
  let two_fall[count] = crossing
  let count = count + 1
end

* Smallest gap and shortest high pulse in each ring cycle, from CK rise k to
* CK rise k+1. A rise of one phase gives the gap from the other's last fall,
* or, when the other is still above 10% of VDD, minus the time until it
* falls. A rise of either phase ends in the cycle in which it rose. Crossings
* of one phase alternate, so a running index into each list is enough.
let cycle_gap = vector(clock_rises)*0 + 1
let cycle_pulse = vector(clock_rises)*0 + 1
foreach rising 1 2
  if $rising = 1
    let rise_list = one_rise
    let rise_count = one_rises
    let own_fall = one_fall
    let own_falls = one_falls
    let other_rise = two_rise
    let other_rises = two_rises
    let other_fall = two_fall
    let other_falls = two_falls
  else
    let rise_list = two_rise
    let rise_count = two_rises
    let own_fall = two_fall
    let own_falls = two_falls
    let other_rise = one_rise
    let other_rises = one_rises
    let other_fall = one_fall
    let other_falls = one_falls
  end
  let cycle = 0
  let own = 0
  let fall_index = 0
  let rise_index = 0
  let event = 0
  while event < rise_count
    let moment = rise_list[event]
    while cycle < clock_rises - 1
      if clock_rise[cycle + 1] gt moment
        break
      end
      let cycle = cycle + 1
    end
    while fall_index < other_falls
      if other_fall[fall_index] ge moment
        break
      end
      let fall_index = fall_index + 1
    end
    while rise_index < other_rises
      if other_rise[rise_index] ge moment
        break
      end
      let rise_index = rise_index + 1
    end
    while own < own_falls
      if own_fall[own] gt moment
        break
      end
      let own = own + 1
    end

    let last_fall = 0
    if fall_index > 0
      let last_fall = other_fall[fall_index - 1]
    end
    let last_rise = 0
    if rise_index > 0
      let last_rise = other_rise[rise_index - 1]
    end
    if last_rise > last_fall
      let gap = -1
      if fall_index < other_falls
        let gap = moment - other_fall[fall_index]
      end
    else
      let gap = moment - last_fall
    end
    let width = 1
    if own < own_falls
      let width = own_fall[own] - moment
    end

    if moment ge clock_rise[0]
      if gap < cycle_gap[cycle]
        let cycle_gap[cycle] = gap
      end
      if width < cycle_pulse[cycle]
        let cycle_pulse[cycle] = width
      end
    end
    let event = event + 1
  end
end

* the cycle of each step and the one after it
let point = vector(6)
let point[0] = $point0
let point[1] = $point1
let point[2] = $point2
let point[3] = $point3
let point[4] = $point4
let point[5] = $point5
let gap_min = 1
let pulse_min = 1
let step = 0
let cycle = 0
while step < 12
  let which = floor(step/2)
  let moment = $first_rise + (1 + 2*step + point[which])*$period
  while cycle < clock_rises - 3
    if clock_rise[cycle + 1] gt moment
      break
    end
    let cycle = cycle + 1
  end
  let position = (moment - clock_rise[cycle])/(clock_rise[cycle + 1] - clock_rise[cycle])
  let odd = step - 2*floor(step/2)
  if odd < 0.5
    echo "step $&step from 00 to 11 at $&position of the cycle"
  else
    echo "step $&step from 11 to 00 at $&position of the cycle"
  end
  let later = 0
  while later < 2
    let smallest = cycle_gap[cycle + later]
    let shortest = cycle_pulse[cycle + later]
    if smallest < gap_min
      let gap_min = smallest
    end
    if shortest < pulse_min
      let pulse_min = shortest
    end
    let smallest_ns = smallest*1e9
    let shortest_ns = shortest*1e9
    echo "step{$&step}_cycle{$&later}_gap_ns = $&smallest_ns"
    echo "step{$&step}_cycle{$&later}_pulse_ns = $&shortest_ns"
    let later = later + 1
  end
  let step = step + 1
end

let gap_min_ns = gap_min*1e9
let pulse_min_ns = pulse_min*1e9
echo "gap_min_ns = $&gap_min_ns"
echo "pulse_min_ns = $&pulse_min_ns"
.endc

.end
