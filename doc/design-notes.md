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
| CX, cap_mim_m3_1 | 4 x 4 | about 35 fF of MIM on X |
| CWELL, cap_mim_m3_1 | 3 x 3 | holds the well to X while IN falls, before MWX turns on |
| MKEEP, nfet_01v8 | 1 / 0.15 | returns X to IN once OUT is high |
| MLIM, pfet_01v8 | 0.42 / 16 | limits the trip stage's pull-up current |
| MTRIPP, pfet_01v8_lvt | 2 / 0.5 | trip stage pull-up, off while X is high |
| MTRIPN, MFOOT, nfet_01v8 | 4 / 1 | trip stage pull-down over a diode foot, DC trip point near 1.2 V |
| MMIDP, MMIDN | 0.42 / 1 | long channels keep the crowbar short while TRIP slews |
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

The trip stage's input gates add about 35 fF to X, as much as the MIM. A stage of the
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

## Simulation settings

Every run uses trtol = 1 (`[spice]` in the sign-off configuration). At the default of 7
the ring period was 8% short at a 4 ns step. The clock bench trims with six to eight
trials of 5.5 us and one run of 13 us at the row's conditions, long enough for two whole
cycles after 3 us at 0.4 MHz (ss, -40 C, 1.62 V).

## Crossings

The sign-off corners pair slow transistors with low supply and cold, and fast transistors
with high supply and heat. We also ran each block's shortest testbench once at the
crossings that the specification's ranges allow, outside CI, with `make crossings` at
commit a15d602 (schematic, one run each, no mismatch). The corners come from a scratch
configuration that includes the sign-off one.

| Corner | Process | VDD (V) | Temp (C) | R and C | IBIAS (uA) |
|---|---|---|---|---|---|
| ss_high_vdd | ss | 1.98 | -40 | high | 0.8 |
| ff_low_vdd | ff | 1.62 | 85 | low | 1.2 |
| sf | sf | 1.8 | 27 | typical | 1.0 |
| fs | fs | 1.8 | 27 | typical | 1.0 |
| ss_low_rc | ss | 1.62 | -40 | low | 0.8 |
| ff_high_rc | ff | 1.98 | 85 | high | 1.2 |

The startup bench ran at each corner's own supply and temperature at the reset code 4.
The clock bench ran at sf, fs, ss_low_rc and ff_high_rc. It trims at 27 C and 1.8 V as
always, and then checks the trimmed clock at the corner's own point. Note that with the
point pinned, `signoff sim` judges every row of a bench at that point. So the start-up
row was judged at code 4 alone (code 59 was not run), and the drift rows were judged at
a point that moves supply and temperature together, which neither row asks for.

Every block kept working at every crossing, and the DAC, bias loop, non-overlap core,
cell and start-up met their rows. The trim range is missed at sf and fs, and the ring
bench lost its slowest points at three corners.

### Ring

The ring bench sweeps VB from 0 to 0.65 V in 50 mV steps over a 14 us window. It has no
row of its own.

| Corner | f at VB = 0 (MHz) | at 0.30 V | at 0.60 V | at 0.65 V | t_rise / t_fall at VB = 0 (ns) | Run |
|---|---|---|---|---|---|---|
| ss_high_vdd | 1.766 | 0.988 | 0.302 | none | 41.5 / 10.0 | void |
| ff_low_vdd | 1.952 | 1.476 | 0.832 | 0.690 | 33.9 / 12.6 | complete |
| sf | 1.191 | 0.655 | none | none | 65.3 / 11.1 | void |
| fs | 2.692 | 1.964 | 1.250 | 1.128 | 22.5 / 11.3 | complete |
| ss_low_rc | 0.635 | 0.299 | none | none | 68.0 / 75.3 | void |
| ff_high_rc | 2.713 | 2.105 | 1.184 | 0.998 | 28.2 / 5.3 | complete |

Three runs were voided because the fourth CK rise fell after the window, at 0.65 V for
ss_high_vdd, from 0.55 V for sf and from 0.40 V for ss_low_rc. The last whole figures
are 0.302 MHz at 0.60 V, 0.236 MHz at 0.50 V and 0.241 MHz at 0.35 V. A scratch copy
of the bench with a 60 us window, run from 0.50 to 0.65 V at sf and ss_low_rc, found the
ring still running but slow. At sf it gave 145 kHz at 0.55 V and 79 kHz at 0.60 V, with a
slow edge of 2.4 us at 0.65 V. At ss_low_rc it gave 93 kHz at 0.50 V and 56 kHz at 0.55
V, and a slow edge of 3.0 us at 0.60 V. At 0.65 V no CK edge came within 60 us there,
which lies beyond the 0.560 V that the DAC gives at code 63 on 1.62 V. At ss_low_rc the
fast edge at VB = 0 takes 75 ns, against 5 to 13 ns at the other crossings.

### DAC and bias loop

VB follows the supply through tp_bias, so the DAC's range moves with VDD and not with
process. The row `dac_monotonic` asks for a step of at least 5 mV and `bias_stability`
for at least 60 degrees of phase margin at codes 0 and 63.

| Corner | VB at code 0 / 32 / 63 (V) | Step min / max (mV) | IDD (uA) | dac_monotonic |
|---|---|---|---|---|
| ss_high_vdd | 0.287 / 0.542 / 0.789 | 7.97 / 7.98 | 7.19 | met |
| ff_low_vdd | 0.059 / 0.313 / 0.560 | 7.69 / 7.97 | 9.84 | met |
| sf | 0.172 / 0.428 / 0.675 | 7.97 / 7.97 | 8.56 | met |
| fs | 0.172 / 0.427 / 0.674 | 7.96 / 7.97 | 8.45 | met |
| ss_low_rc | 0.059 / 0.314 / 0.560 | 7.89 / 7.97 | 7.26 | met |
| ff_high_rc | 0.286 / 0.542 / 0.789 | 7.97 / 7.98 | 9.79 | met |

| Corner | A1 / A2 margin, code 0 (deg) | A1 / A2 margin, code 63 (deg) | A2 loop gain, code 0 / 63 (dB) | bias_stability |
|---|---|---|---|---|
| ss_high_vdd | 107.6 / 72.0 | 102.6 / 67.9 | 54.2 / 53.8 | met |
| ff_low_vdd | 102.6 / 83.6 | 98.8 / 71.2 | 27.5 / 54.0 | met |
| sf | 105.5 / 73.5 | 101.4 / 70.2 | 53.0 / 54.5 | met |
| fs | 104.3 / 73.9 | 100.3 / 70.5 | 51.9 / 53.8 | met |
| ss_low_rc | 99.5 / 77.3 | 92.3 / 68.7 | 37.2 / 52.4 | met |
| ff_high_rc | 111.8 / 74.0 | 108.7 / 71.6 | 55.0 / 55.8 | met |

The lowest margin is 67.9 degrees at ss_high_vdd, code 63. At 1.62 V and code 0 the A2
loop gain drops to 27.5 dB (ff_low_vdd) and 37.2 dB (ss_low_rc), since VB sits at 59 mV
there. The steps at those corners still hold within 0.3 mV of the rest.

### Non-overlap core

The noc bench clocks the core from its own ring on a VB that tracks the supply (0.42 V
at 1.8 V, 0.636 V a volt). Gaps are given for the shortest tap (tap 0) and the longest
(tap 3), on the edge from phi1 to phi2 and back. The rows ask for at least 10 ns at
every tap (`noc_taps`) and no overlap (`noc_overlap`).

| Corner | Period (ns) | Tap 0 gap (ns) | Tap 3 gap (ns) | Overlap (ns) | IDD (uA) | noc_taps, noc_overlap |
|---|---|---|---|---|---|---|
| ss_high_vdd | 2187 | 184.5 / 183.0 | 727.6 / 717.0 | 0 | 4.41 | met, met |
| ff_low_vdd | 682 | 47.7 / 47.5 | 189.2 / 187.7 | 0 | 11.8 | met, met |
| sf | 2445 | 208.5 / 206.7 | 821.3 / 808.3 | 0 | 3.70 | met, met |
| fs | 597 | 40.1 / 39.9 | 158.4 / 156.6 | 0 | 14.0 | met, met |
| ss_low_rc | 3422 | 229.6 / 227.4 | 893.9 / 882.8 | 0 | 1.80 | met, met |
| ff_high_rc | 702 | 56.9 / 56.8 | 228.6 / 227.9 | 0 | 17.9 | met, met |

### Delay cell and start-up

The cell bench drives one loaded cell at 1 MHz with VB = 0.38 V. The row `cell_junction`
holds the largest forward bias of the pass gate's junctions below 300 mV. The charge row
(`cell_charge`, at most 0.8 pC) belongs to tt alone and is listed as printed. The startup
bench counts full-swing ring cycles after a supply ramp at code 4, and
`startup_corners` asks for at least 3.

| Corner | t_rise / t_fall (ns) | Charge (pC) | Junction (mV) | cell_junction | Start-up cycles | startup_corners |
|---|---|---|---|---|---|---|
| ss_high_vdd | 101.2 / 12.5 | 0.229 | 271.8 | met | 15 | met |
| ff_low_vdd | 54.2 / 16.8 | 0.249 | 183.4 | met | 25 | met |
| sf | 166.1 / 13.7 | 0.239 | 186.9 | met | 12 | met |
| fs | 39.0 / 15.2 | 0.226 | 272.3 | met | 31 | met |
| ss_low_rc | 315.2 / 90.6 | 0.143 | 232.7 | met | 14 | met |
| ff_high_rc | 42.0 / 6.8 | 0.366 | 199.1 | met | 29 | met |

The junction figure comes closest to its limit at ss_high_vdd and fs, about 28 mV under
it.

### Clock

The clock bench trims the whole circuit at 27 C and 1.8 V and then runs it at the
trimmed code on the shortest tap at the corner's own point. The rows are `trim_range`
(within 2% of 1.000 MHz), `gap` (at least 10 ns) and `vb_ripple` (at most 3.9 mV).

| Corner | Trials | Code | Trim error (%) | Run at | f (MHz) | Drift (%) | Gap (ns) | VB ripple (mV) | IDD (uA) | trim_range | gap | vb_ripple |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf | 2 | 4 | -17.42 | 27 C, 1.8 V | 0.826 | 0.0 | 97.2 | 2.73 | 15.7 | missed | met | met |
| fs | 3 | 59 | +14.72 | 27 C, 1.8 V | 1.147 | 0.0 | 62.1 | 2.92 | 18.2 | missed | met | met |
| ss_low_rc | 4 | 8 | +0.25 | -40 C, 1.62 V | 0.505 | -49.6 | 102.7 | 2.43 | 10.5 | met | met | met |
| ff_high_rc | 5 | 49 | -0.16 | 85 C, 1.98 V | 0.900 | -9.9 | 93.7 | 3.19 | 22.5 | met | met | met |

The skewed corners spread the ring much further than ss and ff do. Code 32 runs at 0.391
MHz at sf and 1.656 MHz at fs, a ratio of 4.2 against about 2 between ss and ff in the
scratch cell runs above, so the search runs off the range at both ends. At sf the
ring bench puts 1 MHz near VB = 0.10 V, about 13 codes below code 4 (0.204 V). At fs the
trials fell by about 1.7% a code from code 57, which puts 1 MHz about 8 codes past code
59 and beyond code 63 (0.674 V). Both are on the pending list. The gap and the VB
ripple hold with margin at every crossing.

The drift figures at ss_low_rc and ff_high_rc move supply and temperature together, so
they are not the drift rows, which take one at a time. At -40 C and 1.62 V the trimmed
clock runs at half its trimmed frequency. That point lies inside the specification's
ranges, and it is on the pending list as well to keep it in view.
