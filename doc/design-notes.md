# Design notes

These notes explain how the delay cell, the bias and the DAC span were chosen, and how the
blocks are drawn. Each figure names the bench and the commit that gave it. Benches run
through `signoff sim` on the schematic unless a figure says extracted. Figures marked
"scratch" come from exploratory decks of single cells or stages that are not part of the
project, run at tt unless noted and kept only as the record of what was tried.

## Delay cell

The cell is an LVT pass gate from IN to X with its gate on VB, a MIM capacitor on X, a
trip stage, a middle inverter and an output inverter. When IN falls, the pass gate pulls
X down from VDD ever more slowly as X approaches VB + |Vtp|. The time X needs to reach
the trip stage's threshold is the slow edge t_rise, and VB sets it. When IN rises, X is
pulled up by the pass gate and by the keeper, and OUT falls within about 10 to 20 ns.

| Device | Size (W/L, um) | Why |
|---|---|---|
| MPASS, pfet_01v8_lvt | 0.42 / 4 | narrow and long, so the pass gate and C_X set t_rise with overdrive to spare at 1 MHz; LVT so X falls below the trip point at ss and -40 C |
| MWIN, MWX, pfet_01v8_lvt | 0.42 / 0.5 | well switches: the well follows IN until X trips (gate on MID), then X |
| CX, cap_mim_m3_1 | 4 x 4 | about 35 fF of MIM on X beside about 25 fF of gate oxide |
| CWELL, cap_mim_m3_1 | 3 x 3 | holds the well to X while IN falls, before MWX turns on |
| MKEEP, nfet_01v8 | 1 / 0.15 | returns X to IN once OUT is high |
| MLIM, pfet_01v8 | 0.42 / 16 | limits the trip stage's pull-up current |
| MTRIPP, pfet_01v8_lvt | 2 / 0.5 | trip stage pull-up, gate on IN, so it conducts only while IN is low |
| MTRIPN, MFOOT, nfet_01v8 | 3.5 / 1 | trip stage pull-down over a diode foot, which alone sets the trip point |
| MMIDP | 0.42 / 0.15 | short, so MID rises while TRIP is still near the foot's level at ss and -40 C |
| MMIDN | 0.42 / 0.5 | long, to keep the crowbar short while TRIP slews |
| MOUTP, MOUTN | 1 / 0.15, 0.42 / 0.15 | drive the next cell's C_X through its pass gate |

Four choices differ from the plan.

- The keeper returns X to IN rather than to VSS. A keeper to VSS must be weaker than the
  pass gate at every corner, or the cell latches with X low. Returned to IN, it turns
  off as IN rises, and for the first volt it even helps the pass gate.
- The well of the pass gate is switched instead of being tied to X. With the well on X,
  every rising IN forward-biases the pass gate's p+ junction into the well (a vertical
  PNP into the substrate). With the switches and CWELL the largest forward bias stays
  below 300 mV on the cell bench, whose input comes from an inverter (row
  `cell_junction`). Inside the ring, where each cell drives the next with a faster
  edge, it exceeds 300 mV at ff.
- The restoring stage starts with a trip stage instead of a skewed inverter. The plain
  inverter's trip point (about 0.8 V) left the pass gate with almost no overdrive.
- The trip stage's pull-up takes its gate from IN, not from X. With the gate on X the
  pull-up turned on only below VDD - |Vtp|, about 1.0 V at ss, -40 C and 1.62 V, which
  left the pass gate no overdrive there. Now the pull-up is on for the whole time IN is
  low, and the trip point is where the diode-footed NMOS stack gives way to it. That
  point is higher at the slow corner, and it rises toward the cold with two NMOS
  thresholds, which is why the VB that holds 1 MHz now rises toward the cold (see the
  third design below).

Sections further down that describe the cell's sizing history, its wiring and the
crossing runs of commit 76609ac refer to the earlier cell (MPASS 0.84/4, C_X 2 x 2 um,
MTRIPP gated by X, middle inverter 0.42/0.5), and say so.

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

## Bias referenced to VDD

This section and the two after it describe the second design (commit 4945e39), whose
law the third design below replaced. They are kept for the reasoning and the sweeps.

The pass gate's source sits at VDD, so with VB tied to ground every 0.1 V of supply
adds 0.1 V of overdrive. The first circuit drifted by -32% and +33% over 1.62 to 1.98 V
for that reason. tp_bias now hangs VB from VDD with a difference stage (A2) behind the
DAC's follower (A1):

    VB = 0.636 VDD + 0.955 VDACB - VREF

A2 is a second tp_opamp. Its non-inverting input sees VDD, VDACB and VSS through 6, 4 and
2 units of resistance, and its inverting input sees VREF, VB and VSS through 6, 6 and 4
units. Every unit is the same 150 um res_high_po resistor, so the ratios hold over
temperature. The legs to VSS keep A2's inputs between 0.36 and 0.57 V at every code and
corner (`plus_v` in the bias_loop bench), inside the range of its PMOS pair. Both op-amps
mirror their tails from one IBIAS diode. Cdec (36 pF, five MIM plates) goes from VB to
VDD, so that a supply step moves VB with VDD before A2 can follow.

The string runs from 0.172 V at code 0 to 0.675 V at code 63 at tt, 1.8 V, with steps of
7.96 to 7.97 mV (dac bench at commit 6412caf). VB at code 32 moves by 0.15 mV between
-40 and 85 C.

### Ring sweep

The ring bench swept VB at 27 C over the three supplies at each corner, on the drawn ring
of the final cell (run xsweep_v at commit 90607be, `signoff sim signoff/twophase.toml ring
--corner tt,ss,ff --at vdd=1.62,1.8,1.98 --at temp=27`). Frequency in MHz, where a dash
marks a run with fewer than four CK rises in its 14 us:

| VB (V) | tt 1.62 V | tt 1.8 V | tt 1.98 V | ss 1.62 V | ss 1.8 V | ss 1.98 V | ff 1.62 V | ff 1.8 V | ff 1.98 V |
|---|---|---|---|---|---|---|---|---|---|
| 0.00 | 1.471 | 2.015 | 2.494 | 1.064 | 1.516 | 1.931 | 1.915 | 2.555 | 3.103 |
| 0.10 | 1.295 | 1.785 | 2.237 | 0.904 | 1.307 | 1.698 | 1.739 | 2.321 | 2.837 |
| 0.20 | 1.116 | 1.557 | 1.981 | 0.747 | 1.105 | 1.470 | 1.549 | 2.077 | 2.563 |
| 0.30 | 0.938 | 1.333 | 1.729 | 0.597 | 0.912 | 1.249 | 1.354 | 1.831 | 2.286 |
| 0.40 | 0.765 | 1.114 | 1.475 | 0.453 | 0.726 | 1.029 | 1.157 | 1.584 | 2.000 |
| 0.50 | 0.592 | 0.890 | 1.201 | 0.313 | 0.537 | 0.793 | 0.956 | 1.326 | 1.687 |
| 0.60 | 0.404 | 0.635 | 0.876 | - | 0.327 | 0.519 | 0.735 | 1.029 | 1.311 |

VB for 1 MHz, read from the table, and the slope of VB against VDD that would hold 1 MHz:

| Corner | 1.62 V | 1.8 V | 1.98 V | slope below 1.8 V | slope above 1.8 V |
|---|---|---|---|---|---|
| tt | 0.265 V | 0.452 V | 0.563 V | 1.04 | 0.62 |
| ss | 0.040 V | 0.254 V | 0.413 V | 1.19 | 0.88 |
| ff | 0.478 V | 0.609 V | about 0.68 V | 0.72 | about 0.4 |

(At ff and 1.98 V the ring still runs at 1.10 MHz at VB = 0.65 V, the end of the sweep.)

No single slope suits every corner. ss wants more than 1 V a volt below 1.8 V, and ff
wants about 0.4 V a volt above it, because ff trims at a higher VB where the cell is more
sensitive to its overdrive. We chose α = 0.636 (six units against eleven) from the same
sweep on the schematic cell of commit 26871de (C_X 3.6 um), which gave much the same
slopes (1.10 and 0.69 at tt, over 1.17 and 0.91 at ss, 0.83 and 0.41 at ff). It holds tt
within the supply row and splits the miss between ss at 1.62 V and ff at 1.98 V. G
(0.955) sets the code step at VB to 8 mV, and the offset (-VREF) with the string's
placement puts code 0 at 0.17 V, so that ss at 1.62 V still trims above A2's floor of
about 13 mV.

The same sweep at 1.8 V over temperature, on the drawn ring of the final cell (run
xsweep_t, same commit):

| VB (V) | tt -40 C | tt 27 C | tt 85 C | ss -40 C | ss 27 C | ss 85 C | ff -40 C | ff 27 C | ff 85 C |
|---|---|---|---|---|---|---|---|---|---|
| 0.00 | 1.849 | 2.015 | 2.050 | 1.296 | 1.516 | 1.573 | 2.467 | 2.555 | 2.614 |
| 0.10 | 1.590 | 1.785 | 1.867 | 1.073 | 1.307 | 1.401 | 2.185 | 2.321 | 2.428 |
| 0.20 | 1.335 | 1.557 | 1.677 | 0.856 | 1.105 | 1.228 | 1.897 | 2.077 | 2.227 |
| 0.30 | 1.088 | 1.333 | 1.481 | 0.650 | 0.912 | 1.055 | 1.612 | 1.831 | 2.010 |
| 0.40 | 0.852 | 1.114 | 1.275 | 0.460 | 0.726 | 0.878 | 1.337 | 1.584 | 1.770 |
| 0.50 | 0.629 | 0.890 | 1.044 | 0.288 | 0.537 | 0.681 | 1.070 | 1.326 | 1.492 |
| 0.60 | 0.406 | 0.635 | 0.768 | - | 0.327 | 0.451 | 0.800 | 1.029 | 1.160 |

At the VB that gives 1 MHz at 27 C the table reads -26.4% and +16.0% at tt, -25.7% and
+13.5% at ss, and -22.5% and +12.9% at ff, close to what the clock bench finds at the
trimmed codes (-26.5% at tt and -25.6% at ss at -40 C). The cold side misses the 25%
limit at tt and ss. The schematic cell of commit 26871de, which trimmed lower on VB, read
-23.7%, -22.2% and -21.4% on the same sweep (run sweep_t). The cold side is set by |Vtp|
rising by about 1.9 mV/K against the overdrive left at the trip point, which the
VDD-referenced bias does not change.

### Kickback on VB

Each pass gate's channel and overlap couple X to VB. An edge at X kicks about 70 fC onto
VB, and the cells of the ring and of the active line switch twice a period. With 7.2 pF
of Cdec VB moved by 10 mV at each edge, more than half a code step. On the schematic
cell 23 pF brought that to 2.9 mV at tt and 3.2 mV at ff (runs cpu_tt and c23_ff at commit
26871de), but the drawn and resized cell read 4.4 mV at ff and 1.98 V. Cdec is now 36 pF
in five plates, and the clock bench reads 3.52 mV there (run c36_ff, row vb_ripple, at
most 3.9 mV). The larger Cdec slows A2's loop, and the bias_loop bench reads 61.5 to
71.5 degrees of phase margin over the corners at codes 0 and 63 (run c36_loop).

### Stepping the tap select

S1 and S2 are meant to be static. The select_step bench steps them between 00 and 11 at
six points of the ring cycle at tt. The smallest gap in the cycles around a step was
72.9 ns, so no step made the phases overlap (run sel_tt at commit ca94829). A step can
cut a phase pulse short, though: the shortest pulse was 12.9 ns, when the step moved the tap while a line was passing
its falling edge. A switched-capacitor stage clocked by such a runt may not settle, so
the tap should be changed only while the ADC is idle.

## Third design: the cell leaves the period to the pass gate, and VB follows a replica

The drawn circuit of commit 4945e39 missed both drift rows (-26.5% at tt, -40 C and
-20.4% at ff, 1.98 V), and the skewed corners sf and fs could not trim. The VDD-referenced
law knew neither the pass gate's |Vtp| nor how the rest of the cell slowed at the slow
corners. The third design changes both, and it was chosen by the model before it was
built: the cell's needs at 45 points, tp_bias's operating point at the same points, then
a law, predicted with `make predict`.

### The cell's needs

At ss, -40 C and 1.62 V the old cell ran at 0.658 MHz with VB = 0, and its fast edge took
70 ns there, longer than its slow edge (ring bench, extracted, commit 3b39eab). The cell
was changed one step at a time, with scratch rings of the schematic cell plus the drawn
wiring's capacitance lumped on each node (within about 2% of the extracted ring). The
"compensated spread" is the span over the five corners at 27 C and 1.8 V of the VB for
1 MHz, each less 0.7 times that corner's replica shift, the figure the first plan's law
would have had to cover with the codes.

| Change | VB for 1 MHz at ss, -40 C, 1.62 V | at sf / ss / tt / ff / fs, 27 C, 1.8 V | Compensated spread | d ln f / d VB (1/V) |
|---|---|---|---|---|
| old cell | -0.39 V | 0.144 / 0.251 / 0.443 / 0.598 / 0.723 | 0.360 V | 1.8 to 2.7 |
| middle PMOS 1/0.15 (M) | 0.032 V | 0.152 / 0.263 / 0.442 / 0.586 / 0.715 | 0.344 V | 2.1 to 3.1 |
| M, MLIM L 8 | 0.091 V | 0.270 / 0.374 / 0.537 / 0.659 / 0.788 | 0.299 V | 2.6 to 4.2 |
| M, MLIM L 4 | 0.145 V | 0.344 / 0.449 / 0.598 / 0.718 / 0.844 | 0.281 V | 3.2 to 4.6 |
| M, MTRIPN and MFOOT L 0.5 | 0.149 V | 0.309 / 0.417 / 0.556 / 0.658 / 0.792 | 0.265 V | 2.9 to 5.1 |
| M, MTRIPP gate on IN | 0.517 V | 0.413 / 0.542 / 0.611 / 0.674 / 0.807 | 0.176 V | 3.8 to 4.3 |
| the same, C_X 4 x 4 | 0.441 V | 0.363 / 0.473 / 0.552 / 0.623 / 0.737 | 0.155 V | 3.2 to 4.1 |
| the same, MPASS 0.42/4 | 0.273 V | 0.224 / 0.307 / 0.415 / 0.500 / 0.592 | 0.150 V | 2.2 to 3.0 |
| chosen, MMIDP 0.42/0.15, extracted | 0.2725 V | 0.249 / 0.339 / 0.448 / 0.535 / 0.634 | 0.167 V | 2.6 to 3.2 |

A wider or longer middle PMOS, an LVT trip NMOS (0.610 MHz at VB = 0 at ss, -40 C and
1.62 V, worse) and an NMOS across the foot gated by OUT (the fast edge fell to 3.6 ns,
but the slow edge doubled while the foot's gate recharged) were also tried and dropped.
Only two steps moved the cold, low-supply corner by much: the short middle PMOS, which
lets MID rise while TRIP is still near the foot's level, and the trip pull-up gated by
IN. The narrower pass gate and the larger C_X then put the 1 MHz points back where the
cell is not in its tail.

On the extracted ring (`signoff sim signoff/tp_ring.toml ring_period` at each point,
commit 0e0352d for the new cell, 4945e39 for the old), each cell reading f in MHz, then
t_rise and t_fall in ns:

| Point | Old cell, VB = 0 | Old cell at 1 MHz | New cell, VB = 0 | New cell at 1 MHz |
|---|---|---|---|---|
| sf, 27 C, 1.8 V | 1.278, 60.2 / 11.0 | 0.144 V, 79.6 / 11.2 | 1.723, 43.4 / 9.4 | 0.249 V, 79.4 / 11.5 |
| ss, 27 C, 1.8 V | 1.515, 46.9 / 13.1 | 0.253 V, 76.7 / 14.2 | 1.737, 38.2 / 14.2 | 0.339 V, 72.9 / 17.7 |
| tt, 27 C, 1.8 V | 2.014, 34.7 / 10.5 | 0.452 V, 78.9 / 12.0 | 2.131, 32.9 / 9.7 | 0.448 V, 78.0 / 12.7 |
| ff, 27 C, 1.8 V | 2.554, 27.0 / 8.6 | 0.609 V, 80.5 / 10.4 | 2.467, 29.8 / 7.0 | 0.535 V, 81.1 / 9.7 |
| fs, 27 C, 1.8 V | 2.903, 20.8 / 10.5 | 0.741 V, 75.7 / 15.2 | 2.358, 27.9 / 10.6 | 0.634 V, 73.1 / 17.6 |
| ss, -40 C, 1.62 V | 0.658, 68.0 / 70.3 | none above VB = 0 | 1.396, 28.5 / 36.7 | 0.2725 V, 42.4 / 48.3 |

The VB that holds 1 MHz on the extracted ring of the new cell, at 45 points (same runs):

| Corner | Temp (C) | VB at 1.62 / 1.8 / 1.98 V | d ln f / d VB at 1.62 / 1.8 / 1.98 V (1/V) |
|---|---|---|---|
| sf | -40 | 0.204 / 0.312 / 0.364 | 1.88 / 4.08 / 3.90 |
| sf | 27 | 0.168 / 0.249 / 0.298 | 2.72 / 2.84 / 3.84 |
| sf | 85 | 0.114 / 0.197 / 0.245 | 2.42 / 2.54 / 2.70 |
| ss | -40 | 0.273 / 0.414 / 0.478 | 1.73 / 2.88 / 3.71 |
| ss | 27 | 0.231 / 0.339 / 0.397 | 1.78 / 2.91 / 2.89 |
| ss | 85 | 0.159 / 0.272 / 0.331 | 1.57 / 2.09 / 2.33 |
| tt | -40 | 0.424 / 0.515 / 0.566 | 2.79 / 3.46 / 3.80 |
| tt | 27 | 0.368 / 0.448 / 0.496 | 2.58 / 3.36 / 3.60 |
| tt | 85 | 0.311 / 0.393 / 0.442 | 2.25 / 2.40 / 2.60 |
| ff | -40 | 0.522 / 0.594 / 0.639 | 3.23 / 4.23 / 4.52 |
| ff | 27 | 0.468 / 0.535 / 0.578 | 2.80 / 3.57 / 3.78 |
| ff | 85 | 0.422 / 0.490 / 0.533 | 2.24 / 2.59 / 2.76 |
| fs | -40 | 0.583 / 0.693 / 0.750 | 2.76 / 3.04 / 3.40 |
| fs | 27 | 0.545 / 0.634 / 0.685 | 2.20 / 2.93 / 2.94 |
| fs | 85 | 0.492 / 0.580 / 0.632 | 1.99 / 2.18 / 2.60 |

Two things changed with the cell. The supply slope that holds 1 MHz fell from 1.04 below
and 0.62 above 1.8 V at tt (0.72 to 1.19 over the corners) to 0.27 to 0.60 everywhere,
since the trip point no longer follows VDD - |Vtp|. And the VB that holds 1 MHz now rises
toward the cold, by 0.8 to 1.15 mV/K at every corner, where the old cell's fell by 1.1 to
1.8 mV/K. The foot and the trip NMOS are two thresholds that rise in the cold faster than
the pass gate's |Vtp| does.

### The replica, and which way it enters

tp_vrep is a pfet_01v8_lvt of the pass gate's length and finger width (344 fingers of
0.42/4 um) with its source and well on VR and its gate and drain on VSS, fed from VDD by
a copy of IBIAS from the one bias diode. VR is its Vsg, near 0.37 V at tt and 27 C, where
tp_opamp's PMOS pair can follow it, so a third tp_opamp (A3) buffers it as VREPB and no
leg loads the replica. A replica with its source on VDD, as first planned, would have
sat near 1.2 to 1.6 V. No leg of the network (about 150 kOhm Thevenin) can read that
without drawing far more than 5% of its microampere, and tp_opamp cannot buffer it.
Referred to VSS the replica moves with temperature and process exactly as before, and
its VDD term goes into the supply leg. At commit 2407c32 (`make bias-table`, 813
CPU-seconds for 45 points of 64 codes) V_R sat at 0.374 V at tt, 27 C and 1.8 V, fell by
2.1 mV/K below 27 C and 1.9 to 2.0 above at every corner, moved by under 0.5 mV over the
supply range and by -12 and +10 mV at 0.8 and 1.2 uA, and sat +0.134, +0.094, -0.091 and
-0.139 V from tt at sf, ss, ff and fs (each at 1 uA). Its gm/Id was about 18 1/V at 27 C
against a weak-inversion peak near 26 1/V, an inversion coefficient of 0.56 to 0.72 by
the EKV interpolation (1.1 at -40 C), not the 0.3 planned. More fingers hardly help
(1200 fingers still read about 0.4 at 27 C in a scratch check), and the tempco and the
IBIAS sensitivity that the low inversion level was meant to buy are there, so we kept
the size. In the ten mismatch samples at tt VR spreads by 1.7 mV (sigma), and every
sample moves by the same +142.0 and -115.5 mV to -40 and 85 C within 0.1 mV (`make
bias-offsets` at d66974d), so the replica's mismatch is trimmed out with the rest.

The first law for the replica followed the plan, VB falling as Vsg_R rises:

    VB = 0.788 VDD + 0.946 VDACB - 0.700 VREPB - 1.000 VREF

On the old cell `make predict` (commit ae380ba) gave, in percent:

| Corner | Code | -40 C | 85 C | 1.62 V | 1.98 V | Whole box |
|---|---|---|---|---|---|---|
| tt | 34 | -4.5 | -4.2 | -7.7 | -11.1 | -29.5 to +2.2 |
| ss | 15 | -4.8 | -0.4 | -11.2 | +4.1 | -35.9 to +6.6 |
| ff | 47 | +4.4 | -16.1 | +3.0 | -31.2 | -50.4 to +7.5 |
| sf | 6 | -7.5 | -0.4 | -14.5 | +3.9 | -48.5 to +5.1 |
| fs | 57 | -0.9 | -15.1 | +1.1 | -27.8 | -46.4 to +4.9 |

The replica took the cold drift from -26.5% to under 5% at tt and ss, as planned, but ff
still trimmed in the cell's tail, where 0.79 V a volt of supply was far too much, and
code 0 sat on A2's floor at ss, -40 C and 1.62 V (dac bench and bias_loop at commit
200d195: the smallest step 0.01 mV, and no crossover of A2's loop at code 0).

With the new cell the replica has to enter the other way. The cell now wants VB to rise
toward the cold by about 1 mV/K, while Vsg_R rises by about 2 mV/K, so the replica's
leg goes to A2's non-inverting input with a weight near +0.4. The process spread then
works against it: sf, whose replica sits 0.14 V high, needs the lowest VB, so the codes
must cover the corners' spread plus the replica's share of it. We took the weight that
holds the temperature row at every corner with margin, 0.377, the supply slope that
splits the curvature between 1.62 and 1.98 V, 0.354 V a volt, and a code step of 9.5 mV,
so that sf and fs still trim inside codes 4 to 59:

    VB = 0.354 VDD + 1.132 VDACB + 0.377 VREPB - 0.750 VREF

The network is 16, 5 and 3 units from VDD, VDACB and VSS and 15 from VREPB into PLUS,
and 6, 8 and 3 from VB, VREF and VSS into MINUS, 56 units in all (`make bias-network`
writes them from BIAS_LEGS in the Makefile). A2's noise gain is 3.75, about what it was.
Its inputs stay near 0.28 to 0.45 V over the codes and corners. Cdec went from five MIM
plates to four (29 pF): the narrower pass gate kicks VB half as hard, and A2's margin at
ss, code 63 rose from 60.5 to 64.5 degrees (bias_loop, commit 3dd41cd, and 62.4 degrees
at the crossing ss_high_vdd).

### Prediction

`make predict` at commit 3dd41cd (the model's curves from tp_bias and the extracted cell
at each of the 45 points, 32 CPU-minutes), in percent:

| Corner | Code | Trim error | Spare at code 4 / 59 | -40 C | 85 C | 1.62 V | 1.98 V | Whole box |
|---|---|---|---|---|---|---|---|---|
| tt | 32 | -0.11 | +61.1 / +65.1 | +5.2 | -2.9 | -4.1 | -5.1 | -6.9 to +5.2 |
| ss | 17 | +0.59 | +20.1 / +87.3 | +7.3 | -5.4 | -8.8 | -1.7 | -11.6 to +8.8 |
| ff | 44 | +1.47 | +99.3 / +34.9 | +2.4 | -0.3 | -0.6 | -6.9 | -6.9 to +2.4 |
| sf | 6 | -1.06 | -4.3 / +100 | +3.4 | -1.9 | -4.4 | -5.2 | -8.8 to +3.4 |
| fs | 57 | +0.38 | +98.6 / -6.0 | +2.0 | -2.6 | -5.4 | -3.7 | -10.3 to +2.0 |

The spare columns compare code 4 with 1.1 MHz and code 59 with 0.9 MHz. Every drift row
is predicted inside its design margin (12% for temperature, 10% for supply) at every
corner, and the whole box inside 12%. sf and fs trim inside codes 4 to 59 but without the
10% of f to spare at their ends: sf's code 4 runs at 1.053 MHz and fs's code 59 at
0.954 MHz. A larger code step would buy that spare at the cost of the trim row's margin
at ff (3.6% of f a code there already), so we kept 9.5 mV. The model stands above VB of
about 0.38 V at sf, where the single driven cell stops tripping at its own ring period
although the ring still runs (0.538 MHz at VB = 0.40 V on the ring bench); the codes
that sf trims to lie well below that.

The clock bench on the whole circuit at ff, 85 C and 1.98 V trimmed to code 44 with
+1.37% (the model +1.47%) and read a VB ripple of 3.03 mV (commit 3dd41cd). The sign-off
run's figures are in the README.

## Fourth round: an enable, and the bias repaired

The fourth design adds an enable pin (EN) and repairs three faults of the bias that no
row caught: the untrimmed mismatch spread, a Cdec that tied VB to VDD one for one, and
sf's start at code 59. EN is taken into the CK domain by two flip-flops (tp_enable), and
ENS gates the NOR latch so that a phase pulse is whole or absent. PD stops the ring with
one gated stage, parks VB at VSS and opens every DC path of tp_bias at its top end.

### Prediction

These figures were written down before the blocks were built, from hand estimates and
block DC runs at the corner, and are compared with the built design further down.

| Row | Predicted | Basis |
|---|---|---|
| supply_step | 0.35% at tt | Cdec split 3 : 5, so VB jumps 18.75 mV against the law's 17.7 mV, times d ln f / dVB = 3.36 /V |
| sleep_idd | about 0.01 uA at tt | operating point of tp_bias and the ring with PD high and VREF and IBIAS off: 6.5 nA at tt |
| sleep_idd_corners | about 1 uA at ff | the same run: 0.16 nA at ss, 830 nA at ff (85 C leakage) |
| wake_time | 11 to 13 us at tt | A2 slews VB from VSS at 2 uA into 29 pF (7 us to 0.5 V), then settles with a 1.6 us loop time constant to 2% of f |
| enable_gap | 47 ns or more | the delay lines take the loaded phase nodes as before, so the gate adds no overlap path |
| enable_runts, enable_overlap | 0 | ENS moves just after a CK rise, at least 47 ns before PHI2 can rise |

The supply_step prediction missed (the failure notes give the cause and the fix), and
the fix was predicted from a run of tp_bias alone before it was put into the block.

### Built against the prediction

| Row | Predicted | Built | Run |
|---|---|---|---|
| untrimmed_spread | 1.5 to 1.75 % (Pelgrom, A2 about 1.1 mV) | 1.68 % of f, A2's offset sigma 1.13 mV; 2.19 % in CI 84fac2b on the drawn ring and core | clock in ten samples and make bias-offsets at 44df6c2 |
| supply_step | 0.35 % | 2.98 % with the split alone, then 0.76 / 0.29 / 0.70 % at tt / ss / ff with the supply feedforward | supply_step bench at 9a1a531 and c33ae93 |
| sleep_idd | about 0.01 uA | 0.033 uA at tt, 0.019 uA at ss | enable bench at ef4af56 |
| sleep_idd_corners | about 1 uA at ff | 1.98 uA at ff | the same |
| wake_time | 11 to 13 us at tt | 14.1 / 18.5 / 13.7 us at tt / ss / ff | the same |
| enable_gap | 47 ns or more | 80.1 / 50.1 / 92.3 ns | the same |
| enable_runts, enable_overlap | 0 | 0 and 0 ns at every corner | the same |

Two predictions missed. The split Cdec alone did not hold the period through a supply
step, because A2's Miller capacitor carried VB's jump into the first stage and pulled VB
down 10 mV for microseconds; a 0.45 pF capacitor from VDD to PLUS cancels it (failure
notes). The sleep estimate took only tp_bias and the ring, and at 85 C the phase
drivers, the flip-flops and the delay lines leak about as much again. The whole circuit
asleep draws 13 nA at tt and 1.95 uA at ff from its operating point (make
sleep-estimate), so sleep_idd_corners is met at ff with little to spare.

The wake takes longer than the hand estimate because A2 slews VB up from VSS and then
overshoots by about 135 mV at tt before it settles (VB reaches 0.583 V against 0.448 V
at 9.5 us). The ring is then slow rather than fast, so the first phase pulses after the
count are wide, never narrow, and no pulse is a runt. At ss the wake takes 18.5 us of the
20 allowed.

EN is asynchronous, so one race is left that the benches do not place. If EN rises just
as the second synchroniser flop falls, NOR(EN, sync2) can give PD a pulse of a few
nanoseconds that clears the flops part of the way. ENS is low then, so the phases stay
parked, and VB moves by well under a millivolt. The count may be left anywhere between
its start and its end, so the phases resume after up to sixteen cycles, with VB where it
was, and each pulse is whole. This case was worked by hand and not simulated.

## Trend against the published cell

![Cell delay against VB](plots/ring_trend.png)

The plot (`make trend`; the figure shown was made by it from the ring bench at tt, 27 C
and 1.8 V on the extracted cells at commit 1188b20, the third design's cell) compares our
cell's delay, t_rise + t_fall, with Table II of Todani, Mal and Maji, "Low Frequency Ring
Oscillator and Its Use in Non Overlapping Clock Generation", and with the paper's
square-law delay (its equations (1) and (2), with the overdrive reduced by VB), each
normalised at VB = 0.

The trends agree in direction and in shape near VB = 0, and disagree in rate. Table II
grows by 2.2 to 4.3 times for every 50 mV, which is weak-inversion behaviour: the
paper's pass gate reaches its inverter's threshold with almost no overdrive. Our cell
was built to avoid exactly that (finding R1), so its delay grows by 4.9 times over the
whole 0 to 0.65 V range (42.6 to 208.6 ns in that run). It follows the square-law curve
for |Vtp| = 0.44 V up to about 0.45 V and grows faster above it, as X's floor nears the
trip point. The steeper paper trend would give 16 to 34% per 10 mV code step, against
our 2.4 to 3.7% per 9.5 mV code.

## Supply drift

On the second design the supply row was met at tt and missed at ss and ff. The drawn
circuit read -15.8% at ss, 1.62 V and -20.4% at ff, 1.98 V against the 15% limit, so ff
missed by more than 5 points (runs ext_lo and c36_ff at commit 4945e39). The sweep above
shows why: the slope that holds 1 MHz was 1.1 to 1.2 V a volt for ss below 1.8 V and
0.4 V a volt for ff above it, and no single slope served both. Three ways to close it
were tried on that design, each recorded in the failure notes: restoring stages in the
cell with VB on ground (best +/-26%), the VDD-referenced bias with α swept in scratch
runs of tp_bias and the ring (no value with all three corners inside 15%), and α = 0.636
in the whole circuit.

The third design removed the cause rather than the symptom. With the trip point set by
the NMOS stack, the slope that holds 1 MHz is 0.27 to 0.60 V a volt at every corner
(the table of the cell's needs above), and the law's 0.354 V a volt is predicted to hold
every corner within 9% (the prediction above). The sign-off run's figures are in the
README.

## Layout

The delay cell is drawn by `layout/tp_cell.tcl` from the kit's Magic device generators,
each transistor in its own guard ring. The pass gate and its two well switches sit in
their own n-well at the left of the lower row, next to the NMOS of the trip stage, the
keeper and the inverters. The upper row holds the VDD-well PMOS, with the 16 um long
pull-up limit taking most of its length. C_X (4 x 4 um) and the well MIM (3 x 3 um)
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
| tp_ring | 453.6 x 28.8 um | 13 056 um2 |

`layout/tp_ring.tcl` places the eleven stages in one row in the order 1 11 2 10 3 9 4 8
5 7 6, each followed by its tap inverter and with a dummy at each end, so the return
from stage 11 to stage 1 spans no more cells than the other stage wires. The power-down
stage (tp_nor2 of n11 and PD, then a tp_inv into stage 1) sits between the left dummy
and stage 1, so stage 1 has an inverter on each side like every stage. The stage nets
run on metal 3 tracks above the row. The short nets of the power-down stage share the two
lowest tracks with CK and its inverse, and the shared riser and track procedures stop the
script if two nets would touch.

![Drawn ring](plots/tp_ring_layout.png)

`make layout` writes the GDS and .mag files under build/layout and `make layout-plots`
remakes the pictures. `signoff run signoff/tp_cell.toml` checks the cell and the
inverter (DRC in KLayout and Magic, LVS, area) and runs the cell bench on the extracted
cell at tt, ss and ff. It also plants one layout fault, a missing via between the VSS
spine and the limiter's gate, which LVS must catch. `signoff run signoff/tp_ring.toml`
does the same for the ring and runs the ring_period bench on the extracted ring.

### Ring netlist and wire loads

The ring's netlist, `spice/tp_ring.sp`, now holds only devices, since LVS refuses ideal
elements. Its estimated wire loads (2 fF on each stage net and 20 fF on VB) were dropped.
We checked what that cost the whole-circuit benches while they still simulated this
netlist on the extracted cells (the ring now has its own layout key in
`signoff/twophase.toml`, so they run the extracted ring). On the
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
drawn ring until the window moves down or the cell gets faster. The cell was then resized
(below). The row `ring_runs` only
asks for 0.2 MHz at every corner, enough for two whole cycles in the bench's 20 us. The
1 MHz target is judged by trim_range on the whole circuit.

### Delay lines and non-overlap core

`layout/tp_dline.tcl` draws tp_mux4 at the cell's height, with the VSS, VB and VDD rails
where tp_cell has them, and places the line in one row: a dummy, the four sections of
cell and inverter, a second dummy and the mux. Every stage is the one tp_cell layout in
one orientation. The cell-to-inverter runs share the lowest metal 3 track above the row,
and each tap has a track of its own to its mux input. In the mux each NMOS sits under its
PMOS. The select inverters take their gates from the middle channel, and the transmission
gates take theirs from the outer channels, so the sources and drains of the whole tap
path stay on the middle channel. IN, OUT, S1 and S2 reach both edges of the line.

![Drawn delay line](plots/tp_dline_layout.png)

`layout/tp_nor2.tcl` draws tp_nor2, which the ring and the core both use, and
`layout/tp_noc.tcl` draws tp_drv at the same height and with the same rails and places
the core from the line as drawn: line 1 below, line 2 above, and between them a row of
the ENS inverter, drive1, gate1, stop1, go1, the CK inverter, go2, stop2, gate2 and
drive2. The row is centred on the lines' output column, and the PHI2 half mirrors the
PHI1 half, so the core is symmetric between PHI1 and PHI2 and late1 and late2 run the
same distance to their gates. The phase gate's nets run in the channel above the row,
which has six metal 3 tracks, ENS on the lowest. Line 1 is wired
from its upper edge and line 2 from its lower edge. The selects pass the core row on its
left, and supply straps at the left edge join the rails of the three rows. The band
beside the core row is empty apart from the channel tracks and the rails.

Each output finger of tp_drv (W = 6 and 2.4 um in two fingers) is drawn as a device of
its own, because the kit's generator puts the gate contacts of a two-finger 0.15 um
device on alternate sides. LVS merges the two fingers back into one device.

![Drawn non-overlap core](plots/tp_noc_layout.png)

| Block | Size | Area | Wiring |
|---|---|---|---|
| tp_mux4 | 21.9 x 19.4 um | 426 um2 | 62 fF |
| tp_dline | 218.7 x 23.6 um | 5 161 um2 | 472 fF |
| tp_nor2 | 6.8 x 19.4 um | 131 um2 | 15 fF |
| tp_drv | 9.3 x 19.4 um | 181 um2 | 22 fF |
| tp_noc | 244.0 x 75.4 um | 18 396 um2 | 1193 fF |

As with the ring, the estimated wire loads of both netlists (5 fF on each tap in
`spice/tp_dline.sp`, 10 fF on late1, late2, PHI1 and PHI2 and 3 fF on CKB in
`spice/tp_noc.sp`) were dropped, because LVS refuses ideal elements and the extracted
layouts carry their own wiring. The whole-circuit benches now run the extracted line and
core through their layout keys in `signoff/twophase.toml`. On the non-overlap bench at tt with every block
from its schematic, the shortest gap was 71.2 ns with the estimated loads and 70.8 ns
without them, at the same 938 ns period (`--schematic` runs, the first from a scratch
configuration under build/ that names the two netlists of commit c06a8f4). The estimate
was therefore worth 0.5% of the gap.

`signoff run signoff/tp_dline.toml` checks the line, the mux and the cells in it (DRC and
LVS) and runs the line bench on the extracted line at tt, ss and ff. VB is 0.38 V at
1.8 V and follows VDD by 0.85 V a volt, as in the non-overlap bench, and OUT drives the
two devices of a latch gate's B input. A falling IN reaches OUT at the shortest tap after
97 ns at tt, 292 ns at ss and 65 ns at ff, and at the longest tap after 390, 1171 and
260 ns. A rising IN passes the shortest tap in 23 ns at tt. The row on the shortest tap's
fall takes the 10 ns gap limit as its floor.

`signoff run signoff/tp_noc.toml` checks the core and every cell in it and runs the
non-overlap bench on the extracted core at tt, ss and ff. The bench's ring is the ring's
SPICE on the extracted cells and inverters, since the ring is not listed in this
configuration. The whole run takes about 7.5 CPU-minutes. The two phases come out within
2% of each other at every tap:

| Corner | Period | Gap at tap 0, PHI1 to PHI2 and back | Gap at tap 3 | Overlap |
|---|---|---|---|---|
| tt | 1139 ns | 86.1 and 85.3 ns | 334 and 329 ns | 0 |
| ss | 3590 ns | 202.1 and 201.0 ns | 784 and 779 ns | 0 |
| ff | 810 ns | 66.0 and 65.9 ns | 261 and 261 ns | 0 |

The gap is 7.5% of the period at tt, as it is on the schematics (70.8 ns of 938 ns with
`signoff sim signoff/tp_noc.toml noc --corner tt --schematic`).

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
code 16 and ff to code 42 on the same bench.

The sign-off configuration now names every drawn cell and block, so the whole circuit
runs on the extracted ring, lines and core. On it the clock bench at the drift points
(runs ext_ttcold, ext_cold, ext_lo and ext_hi on commit fd5382c with the layout keys of
commit d4cdaa8 and Cdec still at 23 pF) read:

| Corner | -40 C, 1.8 V | 27 C, 1.62 V | 27 C, 1.98 V |
|---|---|---|---|
| tt, code 35 | -26.5% | -12.7% | not run |
| ss, code 10 | -25.6% | -15.8% | +10.1% |
| ff, code 55 | -22.8% | -3.1% | -20.3% |

The resized cell trims higher on VB than the schematic cell did, so it has less
overdrive left at the trip point. The cold drift at tt and ss now misses the 25% limit,
and ff at 1.98 V moved from -15.7% to -20.3%. Both rows are on the pending list, and the
failure notes list the two other sizings tried for the cold drift.

## Real-number model

The model (`model/tp_ring_model.sv`) is two tables and one equation. The first table is
VB at each of the 64 codes, from tp_bias's operating point at the corner's own supply
and temperature, so the op-amps' offsets and the divider's VDD term are in it. The
second is one loaded cell's slow and fast edge, t_rise and t_fall, at 14 values of VB
spread over the codes' span. The ring's frequency is then

    f = 1 / (11 (t_rise(VB(CODE)) + t_fall(VB(CODE))))

with both edges interpolated in their logarithm, since t_rise grows nearly
exponentially with VB. CK is high for six slow and five fast edges. Above the last VB at
which the cell trips the model ring stands, as the real one does at ss, -40 C and
1.62 V for the top codes.

The cell in the edge table is driven by another cell and loads the next cell and a tap
inverter, as a ring stage does, and it is driven at the ring's own period at that VB
(first at 1 MHz, then again at the period those edges give). Both mattered: the first
table, from the cell bench's inverter drive at 1 MHz, ran 6 % slow at code 4 (failure
notes). The model bench (`benches/model.tcl`) makes both tables through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the cell is the extracted one, and compares
the model with the extracted ring on tp_bias at codes 4 to 59, or to the highest code
that still runs at 0.2 MHz. On the third design (`signoff sim signoff/twophase.toml
model` at commit 3dd41cd, the same figures as in CI at 1460f27) it read:

| Corner | Codes | Model against ring |
|---|---|---|
| tt | 4, 22, 41, 59 | +0.35, +0.06, -0.17, +0.16 % |
| ss | 4, 19, 34, 49 | +0.20, -0.05, -0.07, +0.03 % |
| ff | 4, 22, 41, 59 | +0.38, +0.32, +0.13, +0.21 % |

The model also follows the drift rows. It predicted all twelve drift points of the
third design before it was built, within 0.5 % points of the whole circuit in CI (the
table in the README), which is how the law was chosen.

## Trim logic

tp_trim (`rtl/tp_trim.sv`) counts CK over 256 REFCLK cycles with a 16-bit saturating
counter on CK. The REFCLK side raises a window request, which reaches the counter
through two flops, and the counter's side sends it back as the acknowledge through two
more. A window opens only once the acknowledge of the last one has fallen, and its count
is read only once the acknowledge has fallen again, when the count no longer moves. If
the acknowledge does not come within eight REFCLK cycles the trial counts zero, so a
ring that never starts, or stops inside a window, reads as too slow (finding R6). The
search reuses the bit trials' counts for the final choice, so it opens seven windows at
most and never wraps past code 63 (finding R9).

The testbench (`tb/trim_rtl_tb.sv`, bench trim_rtl) runs ten searches on the model's
typical table (`tests/cases/model_tt.tab`, written by `make model-table`): a normal
search, the ring stopped from some code upward, stopped or paused inside a window,
targets beyond code 63 and below code 0 (by moving REFCLK), and a second start. It
takes its expected codes from the model's frequencies, not from the logic. The
search on the model at each corner (trim_model) ends on the code nearest 1.000 MHz at
tt, ss and ff (codes 35, 10 and 55), the same codes that the whole-circuit clock bench
trims to.

The flow (`flow/run.tcl`) takes tp_trim through OpenROAD-flow-scripts on sky130hd,
repairing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners, then
times the routed design at each corner in its own OpenROAD session with the route's
parasitics and a 5 % derate. clk_ring is timed at 20 MHz and clk_ref at 10 MHz, both
well above the real clocks, and the two are asynchronous. In its run at 411b8e9 it
routed with no violation (after five router passes) and left 45.6 ns of setup slack and
0.19 ns of hold slack, the latter on a reset removal check at the fast corner. The
first cut with 0.1 ns of hold margin in the flow left 0.09 ns, so the margin is now
0.25 ns. The run takes about 3 CPU-minutes with two router threads.

## Simulation settings

Every run uses trtol = 1 (`[spice]` in the sign-off configuration). At the default of 7
the ring period was 8% short at a 4 ns step.

Every run also uses ngspice's KLU solver, except the .noise benches, which name the
sparse solver because KLU breaks .noise. The enable logic's 200 or so transistors doubled
the whole circuit's time a step with the sparse solver, and KLU took it back: 3 us of the
whole circuit at tt took 193 s with the sparse solver and 85 s with KLU, and a clock run
at tt, 27 C and 1.8 V about 9 minutes against 3. The two solvers trimmed the schematic
ring to codes 40 and 39, whose frequencies differ by 0.24% between the solvers and lie
1.5% either side of 1 MHz.

The enable benches and the clock bench's final run use a charge tolerance of 1 fC and
steps of at most 5 ns, because at the defaults ngspice flipped closed latches of the
flip-flops at a CK edge (failure notes). The clock bench's trials read CK alone and keep
the defaults.

The clock bench looks for the code nearest 1 MHz with a secant search on ln f against
the code. Each trial starts from the operating point with the ring held, runs until two
CK periods can be measured, and moves one end of the bracket. Three or four trials
usually bracket the target. The final run at the row's supply and temperature stops once
CK has two whole periods and each phase three rises after settling. At tt, 27 C and
1.8 V a run takes 1.5 CPU-minutes on the schematic (run cpu_tt at commit 26871de, 87 s of
user time) and 1.7 on the drawn blocks (run ext_tt, 99 s).

## Crossings of the fourth design

`make crossings` now runs the startup bench at both ends of the trim window at sf and
fs, and the enable bench at their trimmed codes (6 and 57). The startup runs were made
at commit 694be96 (`make cross-sf/startup cross-fs/startup`), the bias_loop runs at the
six crossings at 44df6c2 (A2 at least 61.6 degrees, at ss_low_rc), and the other
benches of the crossings were not rerun on this design.

| Corner, 27 C, 1.8 V | Start-up cycles at code 4 | At code 59 |
|---|---|---|
| sf | 14 | 1 (missed) |
| fs | 29 | 14 |

sf does not start at code 59. VB there comes to about 0.75 V, where the ring runs far
below 0.2 MHz, and no fixed ceiling on VB can serve sf's start and fs's trim together
(design review R31), so the case is on the pending list. sf trims at code 6, where it
starts with 14 cycles.

The enable bench at sf's and fs's trimmed codes (`make cross-sf/enable` at c732571 with
steps of up to 10 ns, `make cross-fs/enable` at d6c5a14):

| Corner, code | Runts | Gap | Wake | Asleep |
|---|---|---|---|---|
| sf, 6 | 0 | 83.7 ns | 16.9 us | 0.026 uA |
| fs, 57 | 3 (missed) | 55.0 ns | 17.6 us | 0.170 uA |

At fs the count of sixteen cycles ends 8.2 us after EN rises, while VB is still on its
way up to 0.63 V, so the first three pulses are 80 to 85% of the settled width. Sixteen
more cycles would cover it, but ss would then wake in more than 20 us. The case is on
the pending list. The sleep limit of 0.1 uA is a tt figure; fs reads 0.17 uA at 27 C.

## Crossings on the third design

`make crossings` was run on the third design at commit 3dd41cd (every block's shortest
bench at each crossing corner, one run each, no mismatch, 113 CPU-minutes and 33
minutes on four jobs). The ring bench now runs each point until CK has risen four
times and ends its sweep below 0.1 MHz, so every corner gave a whole sweep. The
corners are those of the table in the next section.

| Corner | Ring f at VB = 0 / 0.3 / 0.65 V (MHz) | DAC min step (mV) | A2 margin (deg) | noc gap, tap 0 (ns) | Cell junction (mV) | Start-up cycles, code 4 |
|---|---|---|---|---|---|---|
| ss_high_vdd | 2.585 / 1.691 / 0.399 | 9.45 | 62.4 | 100.3 | 211.3 | 28 |
| ff_low_vdd | 1.739 / 1.272 / 0.485 | 4.98 (missed) | 67.5 | 62.8 | 183.3 | 23 |
| sf | 1.723 / 0.839 / 0.055 | 9.45 | 65.4 | 177.2 | 166.4 | 14 |
| fs | 2.357 / 1.864 / 0.956 | 9.41 | 66.7 | 43.6 | 253.6 | 33 |
| ss_low_rc | 1.507 / 1.050 / 0.195 | 9.44 | 61.6 | 43.7 | 157.8 | 17 |
| ff_high_rc | 2.336 / 1.570 / 0.619 | 9.44 | 68.4 | 97.1 | 193.4 | 27 |

| Clock | Code | Trim error | Run at | Drift at that point | Gap (ns) | VB ripple (mV) | IDD (uA) |
|---|---|---|---|---|---|---|---|
| sf | 6 | -1.19% | 27 C, 1.8 V | 0.0% | 84.1 | 2.38 | 24.5 |
| fs | 57 | +0.61% | 27 C, 1.8 V | 0.0% | 73.2 | 2.55 | 25.3 |
| ss_low_rc | 21 | +0.28% | -40 C, 1.62 V | -9.5% | 51.9 | 1.87 | 16.8 |
| ff_high_rc | 41 | +0.72% | 85 C, 1.98 V | -6.7% | 93.7 | 2.74 | 36.1 |

Both skewed corners now trim, at codes 6 and 57, and the slow corner's own cold,
low-supply point runs 9.5% slow after a trim at 27 C and 1.8 V, where the second design
ran at half its frequency. The two misses of the second design's crossings are mended:
A2's margin at ss_high_vdd is 62.4 degrees (59.97 before) and the cell's junction bias
at fs is 253.6 mV (305 before). One new miss appeared. At ff_low_vdd (85 C, 1.62 V) the
replica's low Vsg and the low supply put code 0 at 18 mV, near A2's floor, and the step
from code 0 to 1 is 4.98 mV against 5. ff trims near code 44, so no trim uses that
step, and lifting the window would push sf's trim below code 4. It is on the pending
list, as is the spare at sf's and fs's ends of the window (model, prediction above).

## Crossings

This section and its subsections are the runs of the second design.

The sign-off corners pair slow transistors with low supply and cold, and fast transistors
with high supply and heat. We also ran each block's shortest testbench once at the
crossings that the specification's ranges allow, outside CI, with `make crossings` (one
run each on the schematic, no mismatch). The corners come from a scratch configuration
that includes the sign-off one. The first run was at commit a15d602. Once the estimated
wire loads had come out of the ring, the delay line and the core, the ring, noc, startup
and clock runs were repeated at commit 7e4a90e through the same make targets
(cross-CORNER/BENCH), and their figures below are from that run. The DAC, bias-loop and
cell benches use none of those blocks, so their figures are from the first run.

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
| ss_high_vdd | 1.767 | 0.989 | 0.302 | none | 41.5 / 9.9 | void |
| ff_low_vdd | 1.954 | 1.477 | 0.832 | 0.690 | 33.9 / 12.6 | complete |
| sf | 1.192 | 0.656 | none | none | 65.3 / 11.0 | void |
| fs | 2.697 | 1.966 | 1.251 | 1.129 | 22.5 / 11.2 | complete |
| ss_low_rc | 0.635 | 0.299 | none | none | 68.0 / 75.1 | void |
| ff_high_rc | 2.716 | 2.106 | 1.184 | 0.998 | 28.2 / 5.3 | complete |

Three runs were voided because the fourth CK rise fell after the window, at 0.65 V for
ss_high_vdd, from 0.55 V for sf and from 0.40 V for ss_low_rc. The last whole figures
are 0.302 MHz at 0.60 V, 0.236 MHz at 0.50 V and 0.242 MHz at 0.35 V. A scratch copy of the
bench with a 60 us window, run from 0.50 to 0.65 V at sf and ss_low_rc at commit
a15d602, found the ring still running but slow. At sf it gave 145 kHz at 0.55 V and 79
kHz at 0.60 V, with a slow edge of 2.4 us at 0.65 V. At ss_low_rc it gave 93 kHz at 0.50
V and 56 kHz at 0.55 V, and a slow edge of 3.0 us at 0.60 V. At 0.65 V no CK edge came
within 60 us there, which lies beyond the 0.560 V that the DAC gives at code 63 on 1.62
V. At ss_low_rc the fast edge at VB = 0 takes 75 ns, against 5 to 13 ns at the other
crossings.

At 27 C and 1.8 V the ring is slower at sf than at ss and faster at fs than at ff. At
VB = 0.30 V it runs at 0.656 MHz at sf and 1.966 MHz at fs, against 0.841 and 1.691
MHz at ss and ff in the ring sweep above (which still had the wire loads).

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
| ss_high_vdd | 2186 | 184.2 / 182.7 | 727.4 / 716.7 | 0 | 4.31 | met, met |
| ff_low_vdd | 682 | 47.2 / 47.1 | 188.8 / 187.3 | 0 | 11.6 | met, met |
| sf | 2443 | 208.2 / 206.4 | 820.9 / 807.9 | 0 | 3.62 | met, met |
| fs | 597 | 39.7 / 39.5 | 158.1 / 156.2 | 0 | 13.7 | met, met |
| ss_low_rc | 3419 | 229.0 / 226.9 | 893.5 / 882.3 | 0 | 1.75 | met, met |
| ff_high_rc | 701 | 56.6 / 56.5 | 228.2 / 227.5 | 0 | 17.6 | met, met |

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
| sf | 2 | 4 | -17.29 | 27 C, 1.8 V | 0.826 | -0.1 | 95.3 | 2.72 | 15.5 | missed | met | met |
| fs | 3 | 59 | +14.82 | 27 C, 1.8 V | 1.148 | 0.0 | 61.2 | 2.91 | 17.9 | missed | met | met |
| ss_low_rc | 4 | 8 | +0.22 | -40 C, 1.62 V | 0.505 | -49.6 | 100.6 | 2.39 | 10.4 | met | met | met |
| ff_high_rc | 4 | 49 | +0.07 | 85 C, 1.98 V | 0.901 | -10.0 | 92.5 | 3.18 | 22.3 | met | met | met |

Code 32 runs at 0.392 MHz at sf and 1.658 MHz at fs, so the search runs off the range at
both ends. At sf the ring bench puts 1 MHz near VB = 0.10 V, about 13 codes below code 4
(0.204 V). At fs the trials fell by about 1.7% a code from code 57, which puts 1 MHz about
8 codes past code 59 and beyond code 63 (0.674 V). Both are on the pending list. The gap
and the VB ripple hold with margin at every crossing.

The drift figures at ss_low_rc and ff_high_rc move supply and temperature together, so
they are not the drift rows, which take one at a time. At -40 C and 1.62 V the trimmed
clock runs at half its trimmed frequency. That point lies inside the specification's
ranges, and it is on the pending list as well to keep it in view.

### Rerun on the final circuit

The whole `make crossings` run was repeated at commit 76609ac, with the cell resized for
its drawn wiring, Cdec at 36 pF and every drawn block simulated from its extracted layout.
The tables above are from the earlier circuit. On the final one:

| Corner | Ring f at VB = 0 / 0.3 / 0.6 V (MHz) | DAC min step (mV) | Phase margin (deg) | noc gap (ns) | Cell junction (mV) | Start-up cycles, code 4 |
|---|---|---|---|---|---|---|
| ss_high_vdd | 1.892 / 1.060 / 0.331 (void at 0.65 V) | 7.96 | 59.97 (missed) | 169.9 | 222.4 | 17 |
| ff_low_vdd | 2.111 / 1.609 / 0.918 | 7.71 | 63.7 | 44.8 | 227.6 | 27 |
| sf | 1.278 / 0.704 / none (void from 0.55 V) | 7.97 | 62.5 | 190.3 | 183.7 | 12 |
| fs | 2.903 / 2.148 / 1.393 | 7.96 | 62.9 | 37.4 | 305.1 (missed) | 33 |
| ss_low_rc | 0.672 / 0.317 / none (void from 0.40 V) | 7.89 | 61.1 | 223.0 | 177.7 | 12 |
| ff_high_rc | 3.013 / 2.341 / 1.338 | 7.97 | 63.8 | 51.3 | 236.3 | 32 |

| Clock | Code | Trim error | Run at | f (MHz) | Gap (ns) | VB ripple (mV) | IDD (uA) |
|---|---|---|---|---|---|---|---|
| sf | 4 | -11.5% (missed) | 27 C, 1.8 V | 0.885 | 90.1 | 2.98 | 17.4 |
| fs | 59 | +28.2% (missed) | 27 C, 1.8 V | 1.282 | 56.8 | 3.01 | 21.0 |
| ss_low_rc | 12 | -0.53% | -40 C, 1.62 V | 0.497 | 115.0 | 2.42 | 11.0 |
| ff_high_rc | 54 | -0.46% | 85 C, 1.98 V | 0.871 | 98.5 | 3.20 | 24.6 |

The resized cell moved sf closer (-11.5% in place of -17.3%) and fs further out (+28.2% in
place of +14.8%), since it was sized to keep ss and ff apart at 27 C and 1.8 V, and the
skewed corners do not follow ss and ff. Two rows that held before now miss by a little:
the bias loop's phase margin at ss_high_vdd (59.97 degrees, from the larger Cdec) and the
cell's junction bias at fs (305 mV, against 300). Every miss is on the pending list.
