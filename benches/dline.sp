* dline: one delay line, falling and rising edge from IN to OUT at the shortest and longest tap

.include ../build/netlist/tp_cell.spice
.include ../build/netlist/tp_inv.spice
.include ../build/netlist/tp_mux4.spice
.include ../spice/tp_dline.sp

* VB follows the supply as in the non-overlap bench
.param vbias=0.38
.param bias_level={vbias + 0.85*(vdd - 1.8)}
.param select1=0 select2=0

vsupply supply 0 {vdd}
rsupply supply vdd 1
vbias biassource 0 {bias_level}
rbias biassource vb 10k
cbias vb 0 5p

vselect1 select1source 0 {select1*vdd}
rselect1 select1source s1 10k
vselect2 select2source 0 {select2*vdd}
rselect2 select2source s2 10k

* a phase edge: high from the start, low for 2.5 us
vin insource 0 pulse({vdd} 0 200n 5n 5n 2.5u 10u)
rin insource in 1k

xdut in out vb s1 s2 vdd 0 tp_dline

* OUT drives the B input of a latch gate, whose A input is low while B decides
xloadp loadout out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xloadn loadout out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set num_threads=1
save in out vdd

foreach tap 0 3
  if $tap = 0
    alterparam select1 = 0
    alterparam select2 = 0
  else
    alterparam select1 = 1
    alterparam select2 = 1
  end
  reset
  tran 1n 4u 0 2n
  let half = 0.5*v(vdd)[0]
  meas tran fall trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
  meas tran rise trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
  let fall_ns = fall*1e9
  let rise_ns = rise*1e9
  echo "fall_tap{$tap}_ns = $&fall_ns"
  echo "rise_tap{$tap}_ns = $&rise_ns"
end
.endc

.end
