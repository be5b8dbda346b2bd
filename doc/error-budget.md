# Error budget of the trimmed frequency

tp_clkgen is trimmed once, at 27 C and 1.8 V, by tp_trim counting the ring against
REFCLK. Everything that is constant at that point (process, mismatch, op-amp offsets,
the kickback on VB) is taken out by the trim, down to half a code step. What is left is
the code step itself, the count's resolution and REFCLK's own error, and then whatever
moves after the trim: supply, temperature, the drift of the offsets, and noise. This
page puts a number on each and checks the sum against the rows of the specification
that it feeds.

The figures come from four sources, named in each line:

- **CI 83d9389**: the whole-circuit clock bench in `.ci/run` on a clean clone of
  83d9389, on the extracted ring, delay lines and core (the README's results).
- **make curves 411b8e9**: the real-number model, with its tables made from tp_bias
  and one loaded cell at each corner, temperature and supply (`make curves`).
- **bias_offsets 411b8e9**: tp_bias's operating point at code 35, from
  `benches/bias_offsets.sp` through `signoff sim` at tt, ss and ff (-40, 27 and
  85 C), and in ten fixed-seed mismatch samples at tt.
- **make noise 213d6a1**: the .noise estimate of period jitter (see the noise section).

## After the trim, at 27 C and 1.8 V

| Source | tt | ss | ff | Run |
|---|---|---|---|---|
| Code step at the trimmed code (35, 10, 55) | 1.84 % | 1.58 % | 2.86 % | make curves 411b8e9 |
| Half a step, the worst trim residual | ±0.92 % | ±0.79 % | ±1.43 % | make curves 411b8e9 |
| Count resolution, one count in 7812.5 | ±0.013 % | ±0.013 % | ±0.013 % | tp_trim |
| REFCLK error, passed on one for one | REFCLK's own | | | user's crystal |
| Trim residual measured on transistors | -0.03 % | +0.29 % | -0.63 % | CI 83d9389, trim_range |
| Trim residual in 10 mismatch samples | -0.78 to +0.78 % | | | CI 83d9389, gap_mismatch runs |

The rows main_tt and trim_range allow ±2 %. The budget's worst case is ff, at 1.43 %
plus the count and the crystal, so the row holds with about 0.5 % to spare for a
crystal of a few hundred ppm. The transistor figures sit inside the half steps at
every corner, as they must, and so do the ten mismatch samples.

The trim search itself ends on the code nearest 1.000 MHz at every corner on the model
(trim_search, code_error 0 at codes 35, 10 and 55), so the residual is the step and not
the search.

## Removed by the trim

| Source | Before trim | Its drift after trim | Run |
|---|---|---|---|
| A1 offset, systematic | -0.055 mV | -0.041 to -0.066 mV over -40 to 85 C (0.006 % of f) | bias_offsets 411b8e9, tt |
| A2 output error, systematic | +0.057 mV | +0.089 to +0.034 mV over -40 to 85 C (0.013 % of f) | bias_offsets 411b8e9, tt |
| A1 offset, mismatch | sigma 8.2 mV (-16.6 to +8.5 mV) | not simulated | bias_offsets 411b8e9, 10 samples |
| A2 output error, mismatch | sigma 16.3 mV (-31.3 to +31.7 mV) | not simulated | bias_offsets 411b8e9, 10 samples |
| VB at code 35, all mismatch together | sigma 14 mV (0.423 to 0.472 V) | | bias_offsets 411b8e9, 10 samples |
| Trimmed code in the mismatch samples | 33 to 38 (35 nominal) | | CI 83d9389, clock bench samples |
| Kickback on VB | 3.0 mV peak, the same every cycle | none | CI 83d9389, vb_ripple |

The ring moves by 0.23 % of f for every mV of VB at tt's trimmed code (1.84 % for the
7.97 mV step), 0.20 %/mV at ss and 0.36 %/mV at ff. Untrimmed, the mismatch of VB (mostly the
op-amps') would therefore move f by about 3 % (one sigma), which is why the trim window
of 56 codes has room for it. The drift of the systematic offsets over the whole
temperature range is below 0.03 mV, a few hundredths of a percent of f, so the
offsets play no part after the trim. The mismatch part of the offsets drifts with
temperature too. The mismatch samples were run at 27 C only, so that drift is not
measured here, and the temp_drift row covers the nominal devices only.

The kickback ripple is periodic and identical in every cycle, so it shifts the
period and the trim takes it out with the rest. The vb_ripple row keeps it under half a
code step so that it can't move a code's frequency by more than the step.

## Over supply and temperature

These are the drift rows themselves, from the whole circuit (CI 83d9389) and from the
model (make curves 411b8e9). The model follows the whole circuit to within 0.4 % points
at every point where both were run, so the model's curves in the datasheet can be read
between the corners.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| supply_drift, 1.62 V | ±15 % | -12.7 % (model -12.5) | -15.7 % (model -15.6) | -3.2 % (model -2.8) |
| supply_drift, 1.98 V | ±15 % | -0.6 % (model -1.0) | +10.1 % (model +10.1) | -20.4 % (model -20.4) |
| temp_drift, -40 C | ±25 % | -26.5 % (model -26.6) | -25.5 % (model -25.5) | -22.8 % (model -22.5) |
| temp_drift, 85 C | ±25 % | +16.1 % (model +15.9) | +13.5 % (model +13.6) | +12.9 % (model +13.0) |

Supply and temperature dominate the budget by an order of magnitude, and both rows
are missed at some corner (signoff/pending holds them with three attempts each). The
supply curve bends in opposite directions at the two ends of the code range: at ss's
low code the ring speeds up with VDD, at ff's high code it slows down, because VB's
fixed slope of 0.636 V/V is too little for the first and too much for the second.
The design notes discuss the fixes still open.

The model shows what each row needs (make curves 411b8e9, VB that keeps each corner's
trimmed frequency, read from the tables at each point). Over supply, VB would have to
move by -0.187 and +0.112 V at tt's code for 1.62 and 1.98 V, by about 1.0 V a volt at
ss's code and by -0.128 and +0.065 V at ff's, so the slope must fall from about 1.0 V/V
at the low codes to about 0.5 V/V at the high ones, where VB now rises by 0.636 V/V at
every code. Over temperature, tt would hold f with VB 116 mV lower at -40 C, but it
needs only 7 to 10 mV less to come inside 25 %, which a VB tempco of +0.1 to +0.15 mV/K
would give. A temperature-compensated bias is the specification's later work, and
neither change was tried.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so
the period jitter below is an estimate from .noise at operating points (`make noise`,
`make noise-ss`, `make noise-ff`, at commit 213d6a1, code 35 at every corner).

VB carries 226 uV rms between 1 kHz and 10 MHz at tt. It is flat at about 0.5 uV/rtHz
up to about 120 kHz, and A2 gives 63 % of the variance and the res_high_po network
32 %. We checked that the poly resistors make noise: one 150 um unit gives the noise
of an ideal resistor of its value to four digits, and the per-device contributions give
the network its share. With the ring's slope (0.224 % of f per mV at tt), weighted by
the averaging over one period, VB gives 488 ps rms of period jitter, common to every
cell. Below 1 kHz VB wanders by 65 uV rms, which the trim window sees as a frequency
error of about 0.015 % rather than as jitter.

Each cell adds its own noise on top. One slow edge carries 87 ps rms, mostly from the
trip stage's input, which holds its charge through the half period and then slews
slowly. A fast edge carries 18 ps. The 11 slow and 11 fast edges of a period add
294 ps.

| Figure (estimate from .noise) | tt, 27 C, 1.8 V | ss, -40 C, 1.62 V | ff, 85 C, 1.98 V |
|---|---|---|---|
| Ring at code 35 | 1.000 MHz | 0.265 MHz | 1.517 MHz |
| VB noise, 1 kHz to 10 MHz | 226 uV | 182 uV | 265 uV |
| Period jitter from VB | 488 ps | 2.47 ns | 457 ps |
| One slow edge, one fast edge | 87, 18 ps | 376, 172 ps | 79, 9 ps |
| Period jitter, rms | 570 ps (570 ppm) | 2.83 ns (749 ppm) | 527 ps (800 ppm) |
| Cycle-to-cycle jitter, rms | 543 ps | 3.64 ns | 458 ps |

Code 35 is tt's trimmed code only, so ss and ff run at other frequencies here, and the
ppm figures are of each corner's own period. VREF and IBIAS were ideal sources apart
from their 1 kOhm and 100 MOhm, and VREF reaches VB with a gain of 0.58, so the
reference's own noise and the supply's must be added. The delay lines and the core's
share on PHI1 and PHI2, the mismatch samples and the other codes were not run.

At 570 ppm rms the jitter is a twentieth of the ±2 % trim row and has no bearing on
the drift rows.

## Sum against the rows

| Row | Limit | Budget | Measured | Status |
|---|---|---|---|---|
| main_tt, trim_range | ±2 % | ±1.43 % worst (ff half step) plus count and crystal | -0.63 to +0.29 % | holds |
| supply_drift | ±15 % | drift alone: -15.7 % (ss) and -20.4 % (ff) | the same | missed |
| temp_drift | ±25 % | drift alone: -26.5 % (tt) and -25.5 % (ss) | the same | missed |
| model_agreement | ±3 % | model against the ring at four codes | 0.94 % worst (ss), CI 83d9389 | holds |
| (no row) | | period jitter 570 ppm rms at tt, an estimate | | |
