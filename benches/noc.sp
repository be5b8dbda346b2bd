tp_noc non-overlap core at 1 MHz, every tap

.include ../build/netlist/tp_cell.spice
.include ../build/netlist/tp_inv.spice
.include ../build/netlist/tp_nor2.spice
.include ../build/netlist/tp_drv.spice
.include ../build/netlist/tp_mux4.spice
.include ../spice/tp_dline.sp
.include ../spice/tp_noc.sp

.param vbias=0.38 select1=0 select2=0

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* CK as the ring gives it, high for 6/11 of the period
vclock clocksource 0 pulse(0 {vdd} 500n 3n 3n {6u/11 - 3n} 1u)
rclock clocksource ck 10k

* pass-gate bias and tap selects
vbias biassource 0 {vbias}
rbias biassource vb 1k
vselect1 select1source 0 {select1*vdd}
rselect1 select1source s1 10k
vselect2 select2source 0 {select2*vdd}
rselect2 select2source s2 10k

xcore ck vb s1 s2 phi1 phi2 vdd 0 tp_noc

* switch loads, 1 pF each
xload1 phi1 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
xload2 phi2 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1

.control
set num_threads=1
save supply phi1 phi2 vsupply#branch

let gap_all = 1
let overlap_all = 0

* taps in the order S2 S1 = 00 01 10 11
let tap = 0
foreach high 0 1
  foreach low 0 1
    alterparam select2 = $high
    alterparam select1 = $low
    reset
    tran 0.2n 4.7u

    let threshold = 0.1*v(supply)[0]
    let high_level = 0.9*v(supply)[0]

    * Cycle 1 is left out. CK rises at 1.5, 2.5 and 3.5 us in the cycles
    * that count, PHI1 falls first in each and PHI2 hands back after CK falls.
    let gap12 = 1
    let gap21 = 1
    let cycle = 2
    while cycle < 5
      meas tran edge12 trig v(phi1) val=$&threshold fall=$&cycle targ v(phi2) val=$&threshold rise=$&cycle
      meas tran edge21 trig v(phi2) val=$&threshold fall=$&cycle targ v(phi1) val=$&threshold rise=$&cycle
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
    if gap12 < gap_all
      let gap_all = gap12
    end
    if gap21 < gap_all
      let gap_all = gap21
    end

    * Longest stretch with both phases above 10% of VDD, taken from the
    * last sample before it to the first sample after it, so never short.
    * The sample loop is slow in ngspice, so it runs only when there is one.
    let both = (v(phi1) gt threshold) * (v(phi2) gt threshold)
    if vecmax(both) > 0.5
      let times = time
      let last = length(both) - 1
      let index = 1
      let start = 0
      while index < last
        if both[index] > 0.5
          if both[index - 1] < 0.5
            let start = times[index - 1]
          end
          let stretch = times[index + 1] - start
          if stretch > overlap_all
            let overlap_all = stretch
          end
        end
        let index = index + 1
      end
    end

    * supply current and phase edges at the shortest tap
    if tap = 0
      meas tran supply_current avg vsupply#branch from=1.5u to=4.5u
      meas tran rise1 trig v(phi1) val=$&threshold rise=3 targ v(phi1) val=$&high_level rise=3
      meas tran fall1 trig v(phi1) val=$&high_level fall=3 targ v(phi1) val=$&threshold fall=3
      meas tran rise2 trig v(phi2) val=$&threshold rise=3 targ v(phi2) val=$&high_level rise=3
      meas tran fall2 trig v(phi2) val=$&high_level fall=3 targ v(phi2) val=$&threshold fall=3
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

let gap_ns = gap_all*1e9
let overlap_ns = overlap_all*1e9
echo "gap_ns = $&gap_ns"
echo "overlap_ns = $&overlap_ns"
.endc

.end
