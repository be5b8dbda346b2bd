tp_noc non-overlap core clocked by its own ring, every tap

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
.param select1=0 select2=0

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* pass-gate bias on its decoupled line
vbias biassource 0 {bias_level}
rbias biassource vb 10k
xdecouple vb 0 sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1

* tap selects
vselect1 select1source 0 {select1*vdd}
rselect1 select1source s1 10k
vselect2 select2source 0 {select2*vdd}
rselect2 select2source s2 10k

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
save supply ck phi1 phi2 vsupply#branch

* state that outlives each transient's plot
set gap_all = 1
set overlap_all = 0

* taps in the order S2 S1 = 00 01 10 11
let tap = 0
foreach high 0 1
  foreach low 0 1
    alterparam select2 = $high
    alterparam select1 = $low
    reset

    * CK's first rise is the release of the ring's initial condition, and
    * the ring runs at its own period from the second. The first tap's run
    * pauses at doubling times until CK has risen three times, then runs on
    * to three whole cycles after the second rise. The other taps run for
    * the same time.
    if tap = 0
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
      meas tran first_rise when v(ck)=$&half rise=2
      meas tran second_rise when v(ck)=$&half rise=3
      let period = second_rise - first_rise
      let stop_time = first_rise + 3.2*period
      set period = $&period
      set stop_time = $&stop_time
      delete all
      stop when time > $stop_time
      resume
      delete all
    else
      tran 1n $stop_time 0 1n
    end

    let threshold = 0.1*v(supply)[0]
    let high_level = 0.9*v(supply)[0]
    let half = 0.5*v(supply)[0]
    meas tran cycle_start when v(ck)=$&half rise=2
    let cycle_end = cycle_start + 3*$period

    * In each whole cycle from the second CK rise, PHI1 falls first and PHI2
    * hands back after CK falls.
    let gap12 = 1
    let gap21 = 1
    let cycle = 1
    while cycle < 4
      meas tran edge12 trig v(phi1) val=$&threshold fall=$&cycle td=$&cycle_start targ v(phi2) val=$&threshold rise=$&cycle td=$&cycle_start
      meas tran edge21 trig v(phi2) val=$&threshold fall=$&cycle td=$&cycle_start targ v(phi1) val=$&threshold rise=$&cycle td=$&cycle_start
      if edge12 < gap12
        let gap12 = edge12
      end
      if edge21 < gap21
        let gap21 = edge21
      end
      let cycle = cycle + 1
    end
    let gap12_ns = gap12*1e9
    let gap21_ns = gap21*1e9
    echo "gap12_tap{$&tap}_ns = $&gap12_ns"
    echo "gap21_tap{$&tap}_ns = $&gap21_ns"
    if gap12 < $gap_all
      set gap_all = $&gap12
    end
    if gap21 < $gap_all
      set gap_all = $&gap21
    end

    * Longest stretch with both phases above 10% of VDD in the three cycles,
    * taken from the last sample before it to the first sample after it, so
    * never short. The sample loop runs only when there is such a stretch.
    let inside = (time ge cycle_start)*(time le cycle_end)
    let both = (v(phi1) gt threshold)*(v(phi2) gt threshold)*inside
    if vecmax(both) > 0.5
      let times = time
      let last = length(both) - 1
      let overlap = $overlap_all
      let index = 1
      let opening = 0
      while index < last
        if both[index] > 0.5
          if both[index - 1] < 0.5
            let opening = times[index - 1]
          end
          let stretch = times[index + 1] - opening
          if stretch > overlap
            let overlap = stretch
          end
        end
        let index = index + 1
      end
      set overlap_all = $&overlap
    end

    * period, supply current of ring and core, and phase edges at the shortest tap
    if tap = 0
      let period_ns = $period*1e9
      echo "period_ns = $&period_ns"
      meas tran supply_current avg vsupply#branch from=$&cycle_start to=$&cycle_end
      meas tran rise1 trig v(phi1) val=$&threshold rise=1 td=$&cycle_start targ v(phi1) val=$&high_level rise=1 td=$&cycle_start
      meas tran fall1 trig v(phi1) val=$&high_level fall=1 td=$&cycle_start targ v(phi1) val=$&threshold fall=1 td=$&cycle_start
      meas tran rise2 trig v(phi2) val=$&threshold rise=1 td=$&cycle_start targ v(phi2) val=$&high_level rise=1 td=$&cycle_start
      meas tran fall2 trig v(phi2) val=$&high_level fall=1 td=$&cycle_start targ v(phi2) val=$&threshold fall=1 td=$&cycle_start
      let idd_ua = -supply_current*1e6
      let phi1_rise_ns = rise1*1e9
      let phi1_fall_ns = fall1*1e9
      let phi2_rise_ns = rise2*1e9
      let phi2_fall_ns = fall2*1e9
      echo "idd_ua = $&idd_ua"
      echo "phi1_rise_ns = $&phi1_rise_ns"
      echo "phi1_fall_ns = $&phi1_fall_ns"
      echo "phi2_rise_ns = $&phi2_rise_ns"
      echo "phi2_fall_ns = $&phi2_fall_ns"
    end

    let tap = tap + 1
  end
end

let gap_ns = $gap_all*1e9
let overlap_ns = $overlap_all*1e9
echo "gap_ns = $&gap_ns"
echo "overlap_ns = $&overlap_ns"
.endc

.end
