# Design notes

These notes explain how the delay cell and the DAC span were chosen. Figures marked
"ring bench" come from `benches/ring.sp` run through `signoff sim` on the schematic
(tt process, with `--at temp=T --at vdd=V`) with the cell of commit 9209c09. Figures marked "scratch" come from exploratory decks of single cells
or single stages that are not part of the project. They were run at tt unless noted and
are kept only as the record of what was tried.

## Delay cell

The cell is an LVT pass gate from IN to X with its gate on VB, a MIM capacitor on X, a
trip stage, a middle inverter and an output inverter. When IN falls, the pass gate pulls
X down from VDD ever more slowly as X approaches VB + |Vtp|. The time X needs to reach
the trip stage's threshold is the slow edge t_rise, and VB sets it. When IN rises, X is
pulled up by the pass gate and by the keeper, and OUT falls within about 15 ns.

| Device | Size (W/L, um) | Why |
|---|---|---|
| MPASS, pfet_01v8_lvt | 0.84 / 4 | sets t_rise with C_X; LVT so X falls below the trip point at ss and -40 C |
| MWIN, MWX, pfet_01v8_lvt | 0.42 / 0.5 | well switches: the well follows IN until X trips (gate on MID), then X |
| CX, cap_mim_m3_1 | 2 x 2 | about 10 fF of MIM on X, the kit's smallest |
| CWELL, cap_mim_m3_1 | 3 x 3 | holds the well to X while IN falls, before MWX turns on |
| MKEEP, nfet_01v8 | 1 / 0.15 | returns X to IN once OUT is high |
| MLIM, pfet_01v8 | 0.42 / 16 | limits the trip stage's pull-up current |
| MTRIPP, pfet_01v8_lvt | 2 / 0.5 | trip stage pull-up, off while X is high |
| MTRIPN, MFOOT, nfet_01v8 | 3.5 / 1 | trip stage pull-down over a diode foot, DC trip point near 1.2 V |
| MMIDP, MMIDN | 0.42 / 0.5 | longer than minimum, to keep the crowbar short while TRIP slews |
| MOUTP, MOUTN | 1 / 0.15, 0.42 / 0.15 | drive the next cell's C_X through its pass gate |

Three choices differ from the plan.

- The keeper returns X to IN rather than to VSS. A keeper to VSS must be weaker than the
  pass gate at every corner, or the cell latches with X low. Returned to IN, it turns
  off as IN rises, and for the first volt it even helps the pass gate.
- The well of the pass gate is switched instead of being tied to X. With the well on X,
  every rising IN forward-biases the pass gate's p+ junction into the well (a vertical
  PNP into the substrate). With the switches and CWELL the largest forward bias is 218,
  258 and 209 mV at tt, ss and ff (cell bench), held below 300 mV by the row
  `cell_junction`.
- The restoring stage starts with a trip stage instead of a skewed inverter. The plain
  inverter's trip point (about 0.8 V) left the pass gate with almost no overdrive.

The trip stage's input gates add about 31 fF to X, three times the MIM. A stage of the
same ratio at a quarter of the area drifted more, so we kept it. Gate oxide is as stable
over temperature as the MIM, and the junctions on X are about a fifth of the node.

## Trip stages compared

Scratch DC sweeps of each candidate stage gave its trip point (output at VDD/2), its
tempco between -40 and 85 C, and its slope against VDD between 1.62 and 1.98 V.

| Candidate | Trip point (V) | Tempco (mV/K) | Supply slope |
|---|---|---|---|
| skewed inverter, pfet_01v8 4/1 over nfet_01v8 0.42/4 | 0.78 | +1.0 | 0.66 |
| LVT PMOS over two stacked NMOS | 0.69 to 1.18 | +0.4 to +1.2 | 0.45 to 0.70 |
| LVT PMOS over NMOS and a diode-connected NMOS | 1.07 to 1.44 | -1.1 to +0.9 | 0.34 to 0.67 |
| the same with a long PMOS limiting the pull-up | 1.18 to 1.42 | -1.1 to +0.4 | 0.28 to 0.56 |
| the same with a constant-current pull-up (gate on VB) | | | static current of 3 uA a cell, dropped |

The last but one was chosen (limit 0.42/16, NMOS 4/1): trip point 1.18 V, tempco -1.1
mV/K and slope 0.28 at DC. In the cell the effective trip is lower (about 1.0 V) and
follows VDD more, because the trip stage's output slews slowly and the middle inverter
decides when OUT moves.

Scratch cell runs (one loaded cell, VB = 0.1 V, at the default trtol) show what each step bought. Drift is the
change in frequency from 27 C and 1.8 V.

| Restoring stage | -40 C | 85 C | 1.62 V | 1.98 V |
|---|---|---|---|---|
| skewed inverter | -71% | +72% | -53% | +76% |
| diode-footed stage, PMOS gate on X | -19% | +14% | -29% | +31% |
| the same with the 16 um limit | -8% | +8% | -25% | +25% |

## Ring sweep and operating window

The ring bench swept VB from 0 to 0.65 V at tt, with the cell as it was before CWELL was
added (the cell bench shows t_rise unchanged by it within 0.2%). Frequency in MHz:

| VB (V) | -40 C, 1.8 V | 27 C, 1.62 V | 27 C, 1.8 V | 27 C, 1.98 V | 85 C, 1.8 V |
|---|---|---|---|---|---|
| 0.00 | 1.660 | 1.315 | 1.798 | 2.213 | 1.812 |
| 0.10 | 1.428 | 1.155 | 1.593 | 1.987 | 1.648 |
| 0.20 | 1.198 | 0.993 | 1.387 | 1.761 | 1.477 |
| 0.30 | 0.976 | 0.833 | 1.186 | 1.536 | 1.302 |
| 0.40 | 0.764 | 0.677 | 0.990 | 1.309 | 1.117 |
| 0.50 | 0.565 | 0.522 | 0.786 | 1.059 | 0.905 |
| 0.60 | 0.362 | 0.350 | 0.551 | 0.759 | 0.651 |

At 1.62 V and -40 C the ring still ran at 0.27 MHz at VB = 0.5 V. The slow edge is
t_rise; at 0.40 V, 27 C and 1.8 V it is 78 ns against 14 ns for the fast edge.

Drift grows with VB, because the overdrive shrinks. Over temperature it is -8% and +1%
at VB = 0 but -23% and +13% at 0.40 V. Over supply it is -27% and +23% at VB = 0 and
-32% and +32% at 0.40 V.

The process spread set the span. At 27 C and 1.8 V a single cell at ss runs at about
0.65 times tt and at ff about 1.35 times tt (scratch cell runs), so ff at equal VB is
twice as fast as ss. The DAC must move VB by about 0.5 V between codes 4 and 59 to
reach 1 MHz at both ends. We placed 10 mV a code from 10 mV (1 unit below T0 and 56
units above T63, `make rstring`). C_X was then sized so that ss reaches 1.16 MHz at
VB = 50 mV (code 4) and ff falls to 0.85 MHz at 0.60 V (code 59), both with about 15%
of margin (scratch cell runs). The dac bench at tt reads VB from 13 mV at code 0 to
639 mV at code 63, with steps of 8.4 to 10.0 mV.

The step between adjacent codes at tt is about 2.0% near the trimmed code: the clock
bench measured 1.0105 MHz at code 38 and 0.9905 MHz at code 39 with the cell of 9209c09,
and the ring sweep at commit 397d6c2 (with the well capacitor) falls by 9.4% from
VB = 0.35 to 0.40 V, about 1.9% a code. That is under the 3% budget. In the sign-off run
at commit 397d6c2 the clock bench trims tt to code 39, 0.9922 MHz, -0.78%.

## Trend against the published cell

![Cell delay against VB](plots/ring_trend.png)

The plot (`make trend`; the figure shown was made by it from the ring bench at tt, 27 C
and 1.8 V on the schematic at commit 397d6c2, with the well capacitor) compares our
cell's delay, t_rise + t_fall, with Table II of Todani, Mal and Maji, "Low Frequency Ring
Oscillator and Its Use in Non Overlapping Clock Generation", and with the paper's
square-law delay (its equations (1) and (2), with the overdrive reduced by VB), each
normalised at VB = 0.

The trends agree in direction and in shape near VB = 0, and disagree in rate. Table II
grows by 2.2 to 4.3 times for every 50 mV, which is weak-inversion behaviour: the
paper's pass gate reaches its inverter's threshold with almost no overdrive. Our cell
was built to avoid exactly that (finding R1), so its delay grows by 4.2 times over the
whole 0 to 0.65 V range (50.5 to 214 ns in that run) and stays within about 16% of the
square-law curve for |Vtp| = 0.44 V. The steeper paper trend would give 16 to 34% per
10 mV code step, against our 1 to 2%.

## Supply drift

The supply row is unmet. At the trimmed code the frequency moves by about 30% over 1.62
to 1.98 V, twice the 15% limit. Three restoring stages were tried (the table above), and
the best of them still drifts by +/-26% at low VB.

The sweep shows what a fix needs: at 1.98 V the ring is back at 1 MHz only with VB
about 0.16 V higher, and at 1.62 V with VB about 0.2 V lower. So VB would have to rise
by about 0.9 V for each volt of VDD. A passive tap on the string cannot give that. The
next step is a bias referenced to VDD, for example a follower that adds a scaled
(VDD - k VREF) to the DAC's output, or a string hung from VDD. That change reaches into
tp_bias and gets its own review.

## Layout

The delay cell is drawn by `layout/tp_cell.tcl` from the kit's Magic device generators,
each transistor in its own guard ring. The pass gate and its two well switches sit in
their own n-well at the left of the lower row, next to the NMOS of the trip stage, the
keeper and the inverters. The upper row holds the VDD-well PMOS, with the 16 um long
pull-up limit taking most of its length. C_X (2 x 2 um) and the well MIM (3 x 3 um)
sit in cap_mim_m3_1 over the lower row. Sources and drains are taken down or up in metal 2
to metal 3 tracks below and above the rows, gates to the tracks between them, and a net on
more than one channel is joined by a metal 2 spine at its own column. The script stops
when two risers or two tracks of different nets would touch, since a short on one layer
is no DRC error.

Every device size and both MIM sides are variables at the top of the script, so a
resized trip stage is a one-line change. The same script draws tp_inv at the cell's
height, with the VSS, VB and VDD rails at the same heights, so that cells and inverters
abut in a row, and a dummy cell for the row ends. The dummy has the same devices with
every terminal on its own rail, so LVS drops it as a shorted dummy.

![Drawn delay cell](plots/tp_cell_layout.png)

| Cell | Size | Area |
|---|---|---|
| tp_cell | 29.6 x 19.6 um | 580 um2 |
| tp_inv | 4.7 x 19.6 um | 93 um2 |
| tp_ring | 442.1 x 28.8 um | 12 725 um2 |

`layout/tp_ring.tcl` places the eleven stages in one row in the order 1 11 2 10 3 9 4 8
5 7 6, each followed by its tap inverter and with a dummy at each end, so the return
from stage 11 to stage 1 spans no more cells than the other stage wires. The stage nets
run on metal 3 tracks above the row, one track a net.

![Drawn ring](plots/tp_ring_layout.png)

`make layout` writes the GDS and .mag files under build/layout and `make layout-plots`
remakes both pictures. `signoff run signoff/tp_cell.toml` checks the cell and the
inverter (DRC in KLayout and Magic, LVS, area) and runs the cell bench on the extracted
cell at tt, ss and ff. It also plants one layout fault, a missing via between the VSS
spine and the limiter's gate, which LVS must catch. `signoff run signoff/tp_ring.toml`
does the same for the ring and runs the ring_period bench on the extracted ring.

### Ring netlist and wire loads

The ring's netlist, `spice/tp_ring.sp`, now holds only devices, since LVS refuses ideal
elements. Its estimated wire loads (2 fF on each stage net and 20 fF on VB) were dropped.
We checked what that costs the whole-circuit benches, which simulate this netlist on the
extracted cells until the ring has its own layout key in `signoff/twophase.toml`. On the
ring_period bench at tt (scratch configurations at commit c06a8f4), the schematic ring on
extracted cells ran at 0.8031 MHz with the estimated loads and 0.8035 MHz without them,
and the extracted ring at 0.8016 MHz. The ring's own wiring is therefore worth about 0.2%
of the period, and the estimate it replaces was worth 0.05%.

### Extracted against schematic

The cell bench at tt (VB = 0.38 V) was run with `signoff sim signoff/tp_cell.toml cell
--corner tt`, with and without `--schematic`, at commit 5394850.

| Figure | Schematic | Extracted |
|---|---|---|
| t_rise | 72.5 ns | 85.0 ns |
| t_fall | 14.1 ns | 20.3 ns |
| charge a period | 0.21 pC | 0.30 pC |

The wiring adds 70 fF to the cell. Counting each coupling on both of its nodes, X has
11.7 fF of it, WELL 14.0 fF, IN 12.5 fF, OUT 6.2 fF, MID 5.1 fF and TRIP 4.9 fF. To see which of it matters we removed
the wiring capacitors of one node at a time from the extracted netlist and reran the
same deck (scratch runs at 5394850).

| Wiring removed | t_rise (ns) | t_fall (ns) |
|---|---|---|
| none | 85.0 | 20.3 |
| X and WELL | 76.9 | 18.1 |
| TRIP | 78.7 | 18.3 |
| MID | 81.8 | 16.6 |
| all | 73.2 | 13.7 |

With no wiring at all the cell is back within 1 ns of the schematic, so the slowdown is
capacitance and nothing else. X and WELL add most of it in femtofarads. WELL loads X
because MWX ties the well to X while IN is low. Of its 14 fF, 6.5 fF is to VSS, mostly
the n-well over the substrate. TRIP and MID cost the most for each femtofarad, since TRIP is charged
through the 16 um limit and MID through the 0.42/1 middle inverter. About half of TRIP's
capacitance and a third of MID's belong to the generators' contact strips and gate
contacts, so shorter routes can win back little of it.

Drawing the middle inverter with MID on the side toward the output stage cut the TRIP to
MID coupling from 1.13 to 0.72 fF and t_rise from 86.1 to 85.0 ns (t_fall 20.7 to
20.3 ns). Moving X's track next to MID, or the gate risers of the trip and middle stages
0.35 um away from the drain risers, gained under 0.4 ns and was not kept. A larger cut
needs the well switches closer to the middle inverter in one guard ring, which is a new
floorplan, or a stronger middle inverter, which is a change to the schematic.

The ring shows the same slowdown. The ring_period bench holds VB at 0.42 V plus 0.636 V
for each volt of VDD above 1.8 V (`signoff sim signoff/tp_ring.toml ring_period --corner
C`, with and without `--schematic`, commit 5394850; the last rows add `--at temp=27
--at vdd=1.8 --at vbias=V`).

| Corner and VB | Schematic (MHz) | Extracted (MHz) |
|---|---|---|
| tt, 1.8 V, 27 C, 0.42 V | 0.985 | 0.813 |
| ss, 1.62 V, -40 C, 0.305 V | 0.279 | 0.219 |
| ff, 1.98 V, 85 C, 0.534 V | 1.519 | 1.229 |
| ss, 1.8 V, 27 C, 0.17 V | 1.077 | 0.864 |
| ss, 1.8 V, 27 C, 0.20 V | 1.021 | 0.823 |
| ff, 1.8 V, 27 C, 0.60 V | 0.944 | 0.774 |
| ff, 1.8 V, 27 C, 0.64 V | 0.817 | 0.667 |

The drawn ring runs 17 to 22% slower than the schematic. At ss, 27 C and 1.8 V it stays
below 1 MHz even at VB = 0.17 V, near code 0, so trim_range cannot hold at ss on the
drawn ring until the window moves down or the cell gets faster. The row `ring_runs` only
asks for 0.2 MHz at every corner, enough for two whole cycles in the bench's 20 us. The
1 MHz target is judged by trim_range on the whole circuit.

### Cell sized for the drawn ring

The whole circuit must trim to 1 MHz at every corner between codes 4 and 59, with about
10% to spare at each end. At 27 C and 1.8 V that asks the extracted ring for at least
1.10 MHz at ss with VB = 0.20 V (code 4), at most 0.90 MHz at ff with VB = 0.64 V
(code 59), and 1.0 to 1.15 MHz at tt with VB = 0.42 V. The drawn ring of commit 6287cff
was about 35% too slow for that, and it also needs the ss figure to stay at least 1.22
times the ff one.

Shrinking C_X alone was not enough. At the kit's smallest MIM (2 x 2 um) the ring gained
12% at ss and 14% at ff, and extending that trend to no C_X at all gives only about
20%. The two ends also moved apart in the wrong direction. Whatever shortens the slow fall of X (less
capacitance on X, a wider pass gate, a shorter pull-up limit) helps ff at VB = 0.64 V
more than ss at 0.20 V, presumably because ff spends more of its period in the tail near
VB + |Vtp|. A faster middle inverter does the opposite, since its delay does not depend
on VB and is a larger share of the period at ss. The chosen cell therefore takes three
changes: C_X at 2 x 2 um, the middle inverter at L = 0.5 um (less load on TRIP and more
drive on MID), and the trip stage's NMOS and diode foot both at W = 3.5 um, which keeps
their ratio and takes 4 fF of gate off X.

Each row below is the ring_period bench at 27 C and 1.8 V, run with `signoff sim
signoff/tp_ring.toml ring_period --corner C --at temp=27 --at vdd=1.8 --at vbias=V`,
with `--schematic` for the schematic columns. Candidates were run from scratch
configurations on commit 6287cff with only the listed sizes changed, the first row is
taken from the table above, and the last row was rerun on the committed cell.

| Change | Extracted ss (MHz) | Extracted ff (MHz) | Extracted tt (MHz) | Schematic ss (MHz) | Schematic ff (MHz) | Schematic tt (MHz) |
|---|---|---|---|---|---|---|
| none, C_X 3.6 x 3.6 um | 0.823 | 0.667 | 0.813 | 1.021 | 0.817 | 0.985 |
| C_X 2.4 x 2.4 um | 0.899 | 0.739 | 0.882 | 1.132 | 0.908 | 1.077 |
| C_X 2 x 2 um | 0.922 | 0.759 | 0.902 | 1.166 | 0.934 | 1.104 |
| C_X 2 x 2 um, middle inverter L 0.5 um | 0.999 | 0.793 | 0.962 | 1.254 | 0.973 | 1.170 |
| the same, MLIM L 11 um | 1.114 | 0.909 | 1.089 | 1.431 | 1.130 | 1.351 |
| the same, MTRIPN and MFOOT W 3.5 um (chosen) | 1.105 | 0.894 | 1.070 | 1.428 | 1.121 | 1.334 |

The chosen cell meets all three targets, with little room at either end (0.5% at ss,
0.7% at ff). Other third changes on top of the fourth row fell short on the extracted
ring: MLIM at L = 12 um gave 1.084 MHz at ss, MPASS at W = 1.0 um gave 1.062 MHz at ss,
and the well MIM at 2 x 2 um or the middle inverter at W = 0.84 um gained nothing. A
middle inverter at L = 0.15 um would raise the ss to ff ratio further but needs a new
route for MID, since its source and drain risers no longer clear the gate riser.

With these sizes `signoff run signoff/tp_cell.toml` and `signoff run
signoff/tp_ring.toml` pass. The cell bench on the extracted cell at tt reads t_rise
68.1 ns, t_fall 13.4 ns and 0.27 pC a period (85.0 ns, 20.3 ns and 0.30 pC before), and
the largest junction forward bias is 216, 143 and 239 mV at tt, ss and ff. On the
supply-tracking bias the extracted ring runs at 0.303 MHz at ss, -40 C and 1.62 V and at
1.643 MHz at ff, 85 C and 1.98 V (0.219 and 1.229 MHz before). The clock bench on the
whole circuit with the extracted cell (`signoff sim signoff/twophase.toml clock --corner
C --samples 0 --at temp=27 --at vdd=1.8`) trims ss to code 10 (+0.63%), tt to code 35
(+0.24%) and ff to code 55 (-0.38%), so trim_range holds at 27 C and 1.8 V with 6 codes
to spare at the low end and 4 at the high end. The cell of commit 6287cff trimmed tt to
code 16 and ff to code 42 on the same bench. The row vb_ripple is missed with either
cell, at 9.0 mV (tt) and 10.7 mV (ff) now against 8.1 and 10.3 mV before, where 5 mV is
allowed. The drift rows at the other supplies and temperatures have not been run with
these sizes yet.

## Simulation settings

Every run uses trtol = 1 (`[spice]` in the sign-off configuration). At the default of 7
the ring period was 8% short at a 4 ns step. The clock bench trims with six to eight
trials of 5.5 us and one run of 13 us at the row's conditions, long enough for two whole
cycles after 3 us at 0.4 MHz (ss, -40 C, 1.62 V).
