* noise_cell: one loaded cell's timing sensitivity to charge on its nodes, and their noise along both edges from .noise (423 CPU-seconds at tt, 27 C, 1.8 V)

.include ../build/netlist/tp_cell.spice
.include ../build/netlist/tp_inv.spice

* vbias is tp_bias's VB at the trimmed code and half_period half the ring's
* period on it, both from the noise bench, which also passes the code
.param vdd=1.8 vbias=0.45 half_period=500n code=32

* supplies and bias, VB through tp_bias's Cdec to VDD
vsup sup 0 {vdd}
rsup sup vdd 1
vbsrc vbs 0 {vbias}
rbias vbs vb 10k
cbias vb vdd 36p

* A rising input and, half a ring period later, a falling one, through two
* inverters as a ring stage sees them. The operating point has IN low, so
* every node starts as it is after the ring's slow edge.
vin a_source 0 pulse(0 {vdd} 20n 5n 5n {half_period - 5n} {2*half_period})
rin a_source a 1k
xd1 a b vdd 0 tp_inv
xd2 b in vdd 0 tp_inv

* the half period and the code as voltages, for the control block
vtiming timing 0 {half_period}
vcode code_value 0 {code}

xdut in out vb vdd 0 tp_cell
xnext out out2 vb vdd 0 tp_cell
xtap out tap vdd 0 tp_inv

* charge pulses into the cell's inner nodes, reached by their flattened names
iinj_x 0 xdut.x pulse(0 0 100n 0.1n 0.1n 0.4n 1)
iinj_trip 0 xdut.trip pulse(0 0 100n 0.1n 0.1n 0.4n 1)
iinj_mid 0 xdut.mid pulse(0 0 100n 0.1n 0.1n 0.4n 1)
iinj_out 0 out pulse(0 0 100n 0.1n 0.1n 0.4n 1)

* A second cell has X, TRIP, MID and OUT held by sources at the first cell's
* values along its edges. Each holding current drives a CCVS of 1 V/A, so the
* noise at its output is the node's short-circuit noise current.
vprobe_in probe_in 0 0 ac 1
vprobe_vb probe_vb 0 {vbias}
vprobe_vdd probe_vdd 0 {vdd}
xprobe probe_in probe_out probe_vb probe_vdd 0 tp_cell
vhold_x hold_x 0 0
vhold_trip hold_trip 0 0
vhold_mid hold_mid 0 0
vhold_out hold_out 0 0
vsense_x xprobe.x hold_x 0
vsense_trip xprobe.trip hold_trip 0
vsense_mid xprobe.mid hold_mid 0
vsense_out probe_out hold_out 0
hsense_x sense_x 0 vsense_x 1
hsense_trip sense_trip 0 vsense_trip 1
hsense_mid sense_mid 0 vsense_mid 1
hsense_out sense_out 0 vsense_out 1

.control
set num_threads=1
* ngspice's KLU solver breaks .noise, so the sparse solver is named
option sparse
option noinit
set wr_singlescale
set wr_vecnames
set appendwrite

* both edges without injection, ending before IN rises again
op
let code = v(code_value)
print code
let base_stop = 20n + 2*v(timing)
set base_stop_text = "$&base_stop"
save in out vdd xdut.x xdut.trip xdut.mid xdut.well
tran 0.1n $base_stop_text 0 0.1n
let half = v(vdd)[0]/2
meas tran in_rise when v(in)=half rise=1
meas tran out_fall when v(out)=half fall=1
meas tran in_fall when v(in)=half fall=1
meas tran out_rise when v(out)=half rise=1
let t_fall_ns = 1e9*(out_fall - in_rise)
let t_rise_ns = 1e9*(out_rise - in_fall)
print t_rise_ns t_fall_ns
wrdata cell_wave.txt v(in) v(xdut.x) v(xdut.trip) v(xdut.mid) v(out) v(xdut.well)
set wave_plot = $curplot
set half_text = "$&half"
let split = (out_fall + in_fall)/2
set split_text = "$&split"
let fast_stop = out_fall + 10n
let slow_stop = out_rise + 10n
set fast_stop_text = "$&fast_stop"
set slow_stop_text = "$&slow_stop"

* meas keeps seven digits, too few for shifts of a fraction of a picosecond,
* so OUT's crossings are interpolated here: it falls once before the split
* and rises once after
let high_before = (time lt $split_text)*(v(out) gt $half_text)
let low_after = (time ge $split_text)*(v(out) lt $half_text)
let index = floor(mean(high_before)*length(time) + 0.5)
let fall_time = time[index - 1] + ($half_text - v(out)[index - 1])*(time[index] - time[index - 1])/(v(out)[index] - v(out)[index - 1])
let index = floor(mean(time lt $split_text)*length(time) + mean(low_after)*length(time) + 0.5)
let rise_time = time[index - 1] + ($half_text - v(out)[index - 1])*(time[index] - time[index - 1])/(v(out)[index] - v(out)[index - 1])

* Points: 16 over the fast edge, 12 while IN is high, where TRIP holds
* charge for hundreds of nanoseconds, and 31 over the slow edge
let fast_from = in_rise - 3n
let fast_step = (out_fall - fast_from)/15
let idle_from = out_fall + 10n
let idle_step = (in_fall - 6n - idle_from)/11
let slow_from = in_fall - 3n
let slow_step = (out_rise - slow_from)/30
let index = vector(59)
let fast_part = index lt 16
let idle_part = (index ge 16)*(index lt 28)
let slow_part = index ge 28
let point_time = fast_part*(fast_from + index*fast_step) + idle_part*(idle_from + (index - 16)*idle_step) + slow_part*(slow_from + (index - 28)*slow_step)
let points = length(point_time)

* Node values of the first cell at each point, held on the second cell for
* its operating point and the noise of each node. A save list keeps .noise
* from writing its output, so it is dropped first.
delete all
echo "edge point time in x trip mid out i_x i_trip i_mid i_out" > held.txt
let point = 0
while point lt points
  setplot $wave_plot
  set point_text = "$&point"
  let tau = point_time[point]
  set tau_text = "$&tau"
  set edge = fast
  if point ge 16
    set edge = slow
  end
  meas tran at_in find v(in) at=$tau_text
  meas tran at_x find v(xdut.x) at=$tau_text
  meas tran at_trip find v(xdut.trip) at=$tau_text
  meas tran at_mid find v(xdut.mid) at=$tau_text
  meas tran at_out find v(out) at=$tau_text
  set in_text = "$&at_in"
  set x_text = "$&at_x"
  set trip_text = "$&at_trip"
  set mid_text = "$&at_mid"
  set out_text = "$&at_out"
  alter vprobe_in dc = $in_text
  alter vhold_x dc = $x_text
  alter vhold_trip dc = $trip_text
  alter vhold_mid dc = $mid_text
  alter vhold_out dc = $out_text
  op
  let i_x = i(vsense_x)
  let i_trip = i(vsense_trip)
  let i_mid = i(vsense_mid)
  let i_out = i(vsense_out)
  echo "$edge $point_text $tau_text $in_text $x_text $trip_text $mid_text $out_text $&i_x $&i_trip $&i_mid $&i_out" >> held.txt
  destroy $curplot
  foreach node x trip mid out
    noise v(sense_{$node}) vprobe_in dec 10 100 1g
    set totals_plot = $curplot
    setplot previous
    wrdata held_{$node}.txt onoise_spectrum
    destroy $curplot
    destroy $totals_plot
  end
  setplot $wave_plot
  let point = point + 1
end

* Timing sensitivity: a charge of 50 aC of either sign into each node of the
* first cell at each point, and the shift of OUT's crossing against the run
* without injection
save out
echo "edge point node time shift_plus shift_minus charge" > sensitivity.txt
let point = 0
while point lt points
  setplot $wave_plot
  set point_text = "$&point"
  let tau = point_time[point]
  set tau_text = "$&tau"
  set edge = fast
  set stop_text = $fast_stop_text
  if point ge 16
    set edge = slow
    set stop_text = $slow_stop_text
  end
  foreach node x trip mid out
    foreach amplitude 1e-7 -1e-7
      alter @iinj_{$node}[pulse] = [ 0 $amplitude $tau_text 1e-10 1e-10 4e-10 1 ]
      tran 0.1n $stop_text 0 0.1n
      if $point_text lt 16
        let high_before = (time lt $split_text)*(v(out) gt $half_text)
        let index = floor(mean(high_before)*length(time) + 0.5)
        let shift = -{$wave_plot}.fall_time
      else
        let low_after = (time ge $split_text)*(v(out) lt $half_text)
        let index = floor(mean(time lt $split_text)*length(time) + mean(low_after)*length(time) + 0.5)
        let shift = -{$wave_plot}.rise_time
      end
      let shift = shift + time[index - 1] + ($half_text - v(out)[index - 1])*(time[index] - time[index - 1])/(v(out)[index] - v(out)[index - 1])
      let amplitude = $amplitude
      if amplitude gt 0
        set plus_text = "$&shift"
      else
        set minus_text = "$&shift"
      end
      destroy $curplot
    end
    alter @iinj_{$node}[pulse] = [ 0 0 100n 1e-10 1e-10 4e-10 1 ]
    echo "$edge $point_text $node $tau_text $plus_text $minus_text 5e-17" >> sensitivity.txt
  end
  setplot $wave_plot
  let point = point + 1
end
.endc

.end
