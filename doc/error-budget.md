# Error budget of the trimmed frequency

tp_clkgen is trimmed once, at 27 C and 1.8 V, by tp_trim counting the ring against
REFCLK. Everything that is constant at that point (process, mismatch, op-amp offsets,
the replica's own spread, the kickback on VB) is taken out by the trim, down to half a
code step. What is left is the code step itself, the count's resolution and REFCLK's own
error, and then whatever moves after the trim: supply, temperature, the drift of the
offsets, and noise. This page puts a number on each and checks the sum against the rows
of the specification that it feeds.

VB follows A2's network of res_high_po units,

    VB = 0.354 VDD + 1.132 VDACB + 0.377 VREPB - 0.750 VREF

where VDACB is the DAC's tap through A1 and VREPB the pass-gate replica's VR through A3.
A code moves VB by 9.45 mV. The replica's Vsg rises toward the cold, so VB does too,
which is what the cell asks for.

The figures come from six sources, named in each line:

- **make predict 3dd41cd**: the real-number model's curves at five corners, three
  temperatures and three supplies, and the row predictions that `make predict` prints
  from them.
- **clock 3dd41cd**: the whole-circuit clock bench at ff, 85 C and 1.98 V (run
  clk4_ff).
- **make bias-offsets d66974d**: tp_bias's operating point at tt and code 32 from
  `benches/bias_offsets.sp`, nominal and in the ten fixed-seed mismatch samples, at
  -40, 27 and 85 C and 1.8 V.
- **make bias-table 2407c32**: tp_bias at every code, five corners, three
  temperatures and three supplies.
- **make bias-offsets 44df6c2**, **make noise 44df6c2** and **clock 44df6c2**: the
  same after the op-amps grew, and the clock bench at tt in its ten mismatch samples.
- **make noise 722c18e**: the .noise estimate of period jitter at tt and ss
  (`make noise`, `make noise-ss`), and **make noise-ff 2407c32** at ff, whose noise
  benches are those of 722c18e.

## After the trim, at 27 C and 1.8 V

The step is read from the model's curves between the two codes on either side of 1.000
MHz. It is about 2.9 % of f at tt, where the ring moves by 0.30 % of f for every mV of
VB.

| Source | tt | ss | ff | sf | fs | Run |
|---|---|---|---|---|---|---|
| Trimmed code | 32 | 17 | 44 | 6 | 57 | make predict 3dd41cd |
| Code step at the trimmed code | 2.89 % | 2.48 % | 3.25 % | 3.17 % | 2.57 % | make predict 3dd41cd |
| Half a step, the worst trim residual | ±1.45 % | ±1.24 % | ±1.62 % | ±1.58 % | ±1.29 % | make predict 3dd41cd |
| Trim residual on the model | -0.11 % | +0.59 % | +1.47 % | -1.06 % | +0.38 % | make predict 3dd41cd |
| Count resolution, one count in 7812.5 | ±0.013 % | ±0.013 % | ±0.013 % | ±0.013 % | ±0.013 % | tp_trim |
| REFCLK error, passed on one for one | REFCLK's own | | | | | user's crystal |

The rows main_tt and trim_range allow ±2 %. The worst half step is ff's, at 1.62 %, so
the row holds with about 0.35 % to spare for the count and a crystal of a few hundred
ppm. At ff the model's own residual of +1.47 % is close to that half step, and the whole
circuit lands on the same code with +1.37 % (clock 3dd41cd). Every residual lies inside
its half step, so the search ends on the nearest code and the residual is the step, not
the search.

The trim window should leave 10 % of f to spare on each side, with code 4 at 1.1 MHz or
more and code 59 at 0.9 MHz or less. On the model tt, ss and ff have it with room (code
4 from 20 to 99 % above 1.1 MHz, code 59 from 35 to 87 % below 0.9 MHz). The skewed
corners fall short on one side each. At sf code 4 reaches only 1.053 MHz, and at fs code
59 comes down only to 0.954 MHz (make predict 3dd41cd).

## Removed by the trim

All figures are at tt, code 32 and 27 C (make bias-offsets 44df6c2, after the op-amps'
pair grew to 24/6 um and their mirror to 16/8 um). A1's and A3's offsets are their
output against their input, A2's is its non-inverting input against its inverting one.

| Source | Nominal | Ten mismatch samples | Reaches VB with |
|---|---|---|---|
| A1 offset | +0.04 mV | sigma 1.92 mV (8.23 mV with the old 4/2 um pair) | 1.132 |
| A2 input offset | -0.07 mV | sigma 1.13 mV (4.87 mV before) | 3.75 (noise gain) |
| A3 offset | +0.10 mV | sigma 1.84 mV (8.07 mV before) | 0.377 |
| VB at code 32, all mismatch together | 0.4485 V | sigma 4.83 mV (20.2 mV before) | |
| Kickback on VB | 3.03 mV peak at ff, 85 C, 1.98 V, the same every cycle | | clock 3dd41cd |

A2's input offset times the noise gain still dominates VB's spread (4.2 mV of the 4.8),
followed by A1. The offsets follow Pelgrom's law with the kit's mismatch coefficients
(10.9 mV um for the LVT PMOS pair, 5.5 mV um for the LVT NMOS mirror, with the mirror
weighted by its gm against the pair's), which predicted 1.1 mV for A2 before the
samples were run.

In the ten samples of the whole circuit at tt and code 32 (the first trial of each
sample's trim search, clock bench at 44df6c2) the ring runs at 0.9738 to 1.0195 MHz,
with sigma 16.8 kHz, 1.68 % of the mean. The sign-off prints this as the row
untrimmed_spread, and on the drawn ring and core with the enable (CI 84fac2b) it reads
2.19 %, from 0.952 to 1.023 MHz. With the old pair it was 6.2 %, and then the window was not wide
enough: sf's code 4 sits at 1.053 MHz and fs's code 59 at 0.954 MHz by the model (make
predict 3dd41cd), so a die more than about 5 % off at sf or fs had no code within the
window. At 2.19 % the spare at those ends (5.3 % and 4.6 %) still covers 2 sigma (4.4 %),
at fs with little to spare.

The kickback ripple is periodic and identical in every cycle, so it shifts the period
and the trim takes it out with the rest. At 3.03 mV it is under half a code step (4.7
mV), so it can't move a code's frequency by more than the step.

### Offsets over temperature

Trimming removes each offset at 27 C only, so what counts after the trim is how much
each one moves to -40 C or 85 C in the same sample.

| Change from 27 C in the same sample | Nominal, to -40 / 85 C | Samples, to -40 C | Samples, to 85 C |
|---|---|---|---|
| A1 offset | +0.029 / -0.023 mV | -0.21 to +0.45 mV | -0.07 to +0.05 mV |
| A2 input offset | +0.015 / -0.016 mV | -0.27 to +0.18 mV | -0.06 to +0.01 mV |
| A2 output error | -0.057 / +0.060 mV | -0.67 to +1.00 mV | -0.14 to +0.23 mV |
| A3 offset | -0.043 / +0.045 mV | -0.28 to +0.28 mV | -0.07 to +0.16 mV |
| Replica's VR | +142.0 / -115.5 mV | +142.0 mV in every sample | -115.5 mV in every sample |
| VB | +53.55 / -43.55 mV | +52.8 to +54.9 mV (sigma 0.7 mV) | -43.7 to -43.4 mV (sigma 0.1 mV) |

The systematic offsets move VB by under 0.1 mV over the whole range, so they play no
part after the trim. The mismatch part moves more in the cold. Taken together in each
sample, VB's rise from 27 C to -40 C spreads by ±1.1 mV around its mean, which is ±0.33
% of f at tt, and its fall to 85 C by ±0.15 mV (±0.05 %). The replica's mismatch does
not drift at all. Every sample's VR moves by the same 142.0 and 115.5 mV to within 0.1
mV.

## Over supply and temperature

These are the drift rows on the model (make predict 3dd41cd), each against the trimmed
code's own frequency at 27 C and 1.8 V. The box is every combination of -40, 27 and 85 C
with 1.62, 1.8 and 1.98 V. The one whole-circuit point, ff at 85 C and 1.98 V, lies at
-6.07 % where the model reads -6.02 % (clock 3dd41cd).

| Corner | -40 C | 85 C | 1.62 V | 1.98 V | Box | Worst at |
|---|---|---|---|---|---|---|
| tt | +5.19 % | -2.85 % | -4.06 % | -5.06 % | -6.93 to +5.19 % | 85 C, 1.98 V |
| ss | +7.34 % | -5.35 % | -8.75 % | -1.70 % | -11.64 to +8.80 % | -40 C, 1.62 V |
| ff | +2.42 % | -0.28 % | -0.63 % | -6.93 % | -6.93 to +2.42 % | 27 C, 1.98 V |
| sf | +3.37 % | -1.93 % | -4.39 % | -5.20 % | -8.76 to +3.37 % | -40 C, 1.62 V |
| fs | +1.99 % | -2.55 % | -5.37 % | -3.68 % | -10.27 to +1.99 % | -40 C, 1.62 V |

Every corner holds temp_drift (±25 %) and its stretch (±12 %), and supply_drift (±15 %).
The supply stretch of ±5 % is missed at every corner, by 0.06 points at tt (1.98 V) and
by up to 3.75 points at ss (1.62 V).

### The replica's share of the temperature row

The replica alone moves VB with temperature. Its VR changes by +142.0 and -115.5 mV from
27 C to -40 and 85 C (make bias-offsets d66974d), and 0.377 of that is +53.6 and -43.6
mV, which is VB's whole change in the model's tables at each corner to within 1 mV.
Reading each corner's -40 C and 85 C curve at the VB of 27 C shows what the row would be
without it.

| Corner | -40 C without the replica | with it | 85 C without | with it | VB that holds f, -40 / 85 C | VB that the replica gives |
|---|---|---|---|---|---|---|
| tt | +26.4 % | +5.19 % | -13.7 % | -2.85 % | +67.1 / -54.9 mV | +53.6 / -43.5 mV |
| ss | +24.2 % | +7.34 % | -14.7 % | -5.35 % | +75.4 / -67.5 mV | +52.7 / -42.8 mV |
| ff | +25.2 % | +2.42 % | -12.0 % | -0.28 % | +59.8 / -45.1 mV | +54.2 / -44.0 mV |
| sf | +24.8 % | +3.37 % | -13.5 % | -1.93 % | +61.6 / -50.6 mV | +53.4 / -43.5 mV |
| fs | +20.2 % | +1.99 % | -12.2 % | -2.55 % | +59.6 / -53.6 mV | +53.6 / -42.4 mV |

At tt the replica takes 21.2 of the 26.4 points at -40 C and 10.8 of the 13.7 at 85 C,
about four fifths of the row. It gives VB 0.75 to 0.80 mV/K where the cell wants about
1.0 mV/K, and what remains is that shortfall. The ss corner is furthest off, since its
cell wants 1.1 mV/K. The offsets' mismatch drift adds its ±0.33 % at -40 C to the
remainder.

The replica also sets VB's dependence on IBIAS. Over IBIAS's corner values of 0.8 and
1.2 uA, VR moves by -12.0 and +9.9 mV at tt (make bias-table 2407c32), which is -4.5 and
+3.7 mV at VB. The trim takes this out with the rest.

| Corner | V_R at -40 / 27 / 85 C, 1.8 V | I_R at 27 C | dV_R/dT below / above 27 C | V_R at 0.8 / 1.0 / 1.2 uA, 27 C |
|---|---|---|---|---|
| tt | 0.5155 / 0.3735 / 0.2580 V | 1.006 uA | -2.12 / -1.99 mV/K | 0.3615 / 0.3735 / 0.3834 V |
| ss | 0.5948 / 0.4552 / 0.3417 V | 0.806 uA | -2.08 / -1.96 mV/K | 0.4552 / 0.4671 / 0.4769 V |
| ff | 0.4358 / 0.2921 / 0.1755 V | 1.206 uA | -2.14 / -2.01 mV/K | 0.2701 / 0.2821 / 0.2921 V |
| sf | 0.6492 / 0.5076 / 0.3922 V | 1.004 uA | -2.11 / -1.99 mV/K | 0.4959 / 0.5076 / 0.5174 V |
| fs | 0.3765 / 0.2346 / 0.1220 V | 1.007 uA | -2.12 / -1.94 mV/K | 0.2225 / 0.2346 / 0.2447 V |

Each corner runs at its own IBIAS in the first three columns (0.8 uA at ss, 1.2 uA at
ff, 1.0 uA elsewhere). Supply moves V_R by 0.4 mV at most over 1.62 to 1.98 V.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the
period jitter below is an estimate from .noise at operating points. Each corner runs at
the code it trims to at 27 C and 1.8 V, but at its own temperature and supply, so ss and
ff run near 1 MHz rather than at it.

VB carries 241 uV rms between 1 kHz and 10 MHz at tt. A2 gives 60 % of the variance, the
res_high_po network 34 % and A1 5 %. The replica and A3 are among the sources but small,
with 0.04 % and 0.5 %, because VREPB reaches VB at 0.377 only. We checked that the poly
resistors make noise: one 150 um unit gives the noise of an ideal resistor of its value
to four digits, and the per-device contributions give the network its share. With the
ring's slope (0.30 % of f per mV at tt), weighted by the averaging over one period, VB
gives 706 ps rms of period jitter, common to every cell. Below 1 kHz VB wanders by 70 uV
rms, which the trim window sees as a frequency error of about 0.02 % rather than as
jitter.

Each cell adds its own noise on top. One slow edge carries 119 ps rms, mostly from the
trip stage's input, which holds its charge through the half period and then slews
slowly. A fast edge carries 20 ps.

| Figure (estimate from .noise) | tt, 27 C, 1.8 V | ss, -40 C, 1.62 V | ff, 85 C, 1.98 V |
|---|---|---|---|
| Code | 32 | 17 | 44 |
| VB | 0.4480 V | 0.3259 V | 0.5505 V |
| Ring at that code | 0.999 MHz | 0.890 MHz | 0.951 MHz |
| Slope | -0.304 %/mV | -0.253 %/mV | -0.297 %/mV |
| VB noise, 1 kHz to 10 MHz | 241 uV | 194 uV | 283 uV |
| Shares: A2, poly, A1, A3, replica | 59.6, 34.3, 5.0, 0.54, 0.04 % | 55.7, 38.6, 4.6, 0.54, 0.05 % | 62.0, 31.6, 5.3, 0.55, 0.04 % |
| Period jitter from VB | 706 ps | 532 ps | 842 ps |
| One slow edge, one fast edge | 119, 20 ps | 102, 59 ps | 118, 10 ps |
| Period jitter, rms | 812 ps (812 ppm) | 660 ps (587 ppm) | 929 ps (883 ppm) |
| Cycle-to-cycle jitter, rms | 764 ps | 671 ps | 889 ps |
| CPU time, noise and noise_cell | 235 and 423 s | 221 and 461 s | 259 and 450 s |

The DAC's switches and the bias diode give the last 0.5 % at each corner. VREF and IBIAS
were ideal sources apart from their 1 kOhm and 100 MOhm, and VREF reaches VB with a gain
of 0.27 at tt (0.39 at ss, 0.18 at ff), so the reference's own noise and the supply's
must be added. The delay lines and the core's share on PHI1 and PHI2, the mismatch
samples and the other codes were not run.

Against the previous cell and law (make noise 213d6a1, code 35) the jitter has grown
from 570 to 812 ppm at tt, because the ring is steeper in VB (0.30 against 0.22 %/mV)
and its slow edge carries more noise (119 against 87 ps). At 883 ppm rms at worst the
jitter is still under a twentieth of the ±2 % trim row and has no bearing on the drift
rows.

After the op-amps grew (make noise, noise-ss and noise-ff at 44df6c2, same codes),
the period jitter estimate is 745 ppm at tt, 509 ppm at ss and 818 ppm at ff. A2 gives
52, 48 and 55 % of VB's noise variance, and the op-amps together 41, 28 and 48 % of the
period's. With A2 noiseless the estimate would be 591, 439 and 614 ppm, so about 600 ppm
is the floor that the cells and the resistor network leave. The table above is the run
at 722c18e, before the op-amps grew.

## Sum against the rows

| Row | Limit | Budget | Measured | Status |
|---|---|---|---|---|
| main_tt, trim_range | ±2 % | ±1.62 % worst (ff half step) plus count and crystal | model -1.06 to +1.47 %, clock +1.37 % at ff | holds |
| temp_drift | ±25 % | +7.34 % (ss, -40 C) plus ±0.33 % offset drift | model only | holds |
| temp_drift_stretch | ±12 % | the same, 7.7 % worst | model only | holds |
| supply_drift | ±15 % | -8.75 % (ss, 1.62 V) | model only | holds |
| supply_drift_stretch | ±5 % | -8.75 % (ss), -6.93 % (ff), -5.37 % (fs), -5.20 % (sf), -5.06 % (tt) | model only | missed |
| vb_ripple | 3.9 mV | under half a step (4.7 mV) | 3.03 mV at ff, clock 3dd41cd | holds |
| (no row) | | period jitter 745 ppm rms at tt and 818 ppm at ff, an estimate (make noise 44df6c2) | | |

The offsets' drift and the jitter are each a few tenths of a percent, so the drift rows
are set by the cell against the replica's slope and by the supply. The mismatch drift
was measured at tt only, and the supply's effect on the offsets was not run.