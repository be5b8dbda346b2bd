# tp_clkgen datasheet

tp_clkgen is a trimmed 1.000 MHz two-phase non-overlapping clock for switched-capacitor
circuits, built from SKY130 1.8 V devices. An eleven-stage ring of pass-gate delay cells
makes the clock. The pass gates' gate bias VB, set by a 6-bit code, sets the frequency,
and the on-chip trim logic tp_trim searches that code against a 32.768 kHz reference.
A NOR latch with two delay lines of the same cells turns the ring clock into two
phases that never overlap, with a gap that scales with the period.

| Parameter | Value | Condition |
|---|---|---|
| Supply | 1.62 to 1.98 V | |
| Temperature | -40 to 85 C | |
| Frequency after trim | 1.000 MHz, within ±0.90 % at tt, ss and ff | 27 C, 1.8 V |
| Drift after trim | -5.3 to +7.4 % over -40 to 85 C, -8.8 to -1.2 % over 1.62 to 1.98 V | trimmed at 27 C, 1.8 V |
| Non-overlap gap, shortest tap | 50 ns or more | every corner, trimmed |
| Phase duty | PHI1 45 %, PHI2 39 % | tt, trimmed |
| Supply current | 24.8 uA | tt, 27 C, 1.8 V, two 1 pF loads |
| Trim time | 47.9 ms typical, 55.9 ms at most | 32.768 kHz REFCLK |
| Period jitter | 745 ps rms (estimate from .noise, make noise at 44df6c2) | tt, 27 C, 1.8 V, code 32 |
| Phase load | 1 pF each | |
| Sleep current | 0.035 uA at tt, 1.98 uA at most | EN low, VREF and IBIAS off |
| Wake-up to ±2 % | 18.5 us at most | from EN rising, every corner |

Figures are from the whole circuit in ngspice with the ring, the delay lines, the
non-overlap core and their cells extracted from layout and the bias from its
schematics, unless a line says model. The runs are named in the results section.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 1.2 V reference for the DAC string and A2's network, about 2.1 uA |
| IBIAS | input | 1 uA bias current, drawn out of the pin; one diode mirrors it to the three op-amps and the replica. The pin sits at 0.66 V at tt, 0.39 V at ss (-40 C, 1.62 V, 0.8 uA) and 0.93 V at ff (85 C, 1.98 V, 1.2 uA), 1.05 to 1.23 V below VDD, so the source must sink its current down to 0.35 V. It is cut off in power-down |
| EN | input | enable, 1.8 V CMOS, asynchronous; high runs the IP, low powers it down |
| CODE5 to CODE0 | input | trim code from tp_trim, frequency falls as the code rises |
| S2, S1 | input | gap tap select, 00 shortest, static while running |
| PHI1, PHI2 | output | non-overlapping phases, each for a 1 pF switch load |
| CKO | output | ring clock, to tp_trim's clk_ring |

tp_trim is synthesised logic on the sky130hd cells:

| Port | Direction | Function |
|---|---|---|
| clk_ring | input | CKO |
| clk_ref | input | 32.768 kHz reference clock |
| rst_n | input | asynchronous reset, low active, released through a synchroniser in each clock domain |
| start | input | a rising edge starts a search, synchronised to clk_ref |
| ens | input | ENS, the enable as the phases see it; a search needs it high throughout |
| code[5:0] | output | to CODE5 to CODE0, 4 after reset |
| done | output | high once the search has ended, until the next start |
| err | output | the target lies beyond the code range (see below) |

## Operation

The ring runs while EN is high. Each cell passes a rising input in about 10 to 20 ns
and a falling input slowly, as the LVT pass gate pulls its internal node down toward
VB + |Vtp|. A higher code gives a higher VB, less overdrive on the pass gate and a
slower ring. VB is made by the DAC, a follower, a buffered replica of the pass gate and
a difference stage as

    VB = 0.354 VDD + 1.132 VDACB + 0.377 VREPB - 0.750 VREF

with 29 pF of decoupling, three eighths to VDD and five eighths to VSS, so that a fast
supply step moves VB at once by about what the law settles to. A 0.45 pF capacitor from
VDD into A2's non-inverting input cancels the kick that the step gives A2's Miller loop,
and a 50 mV step moves the period by under 1 % (supply_step). VREPB is the replica's source-gate voltage, which rises
by about 2 mV/K toward the cold, so VB rises by about 0.75 mV/K in the cold, about what
the cell's trip point asks for. One code step is 9.5 mV of VB and about 2.4 to 3.7 % of
the frequency at the codes that trim to 1 MHz.

PHI1 rises only after PHI2 has fallen and the delay line fed from PHI2 has passed the
fall, and the other way round. The gap is one slow cell edge for each line section
selected by S2 S1, about 8 % of the period at 00, and it follows the period over
process, supply and temperature. CK is high for about 6/11 of a period, so PHI1 is
high for about 45 % of it and PHI2 for about 39 %.

## Enable and power-down

EN is a 1.8 V CMOS input and may change at any time. Two flip-flops on CK take it into
the clock's domain (ENS), and ENS gates the NOR latch, so a phase pulse is either whole
or absent. ENS changes only just after a CK rise, inside the gap before PHI2.

When EN falls, the second CK rise after it drops ENS and raises PD. The pulse in
progress ends normally and no new pulse starts, so PHI1 and PHI2 stay low. PD then stops
the ring with every stage at a rail, parks VB at VSS, opens A2's supply and reference
legs and the DAC string at their top ends, and cuts off the IBIAS pin. CKO parks low.
VREF and IBIAS may be turned off once PD has risen, no sooner than 3 us after EN falls.
The benches turn them off 4 us after it.

When EN rises, PD falls at once, since the ring is stopped and has no clock to offer.
VREF and IBIAS must be on by then. The bias starts, A2 slews VB up from VSS into Cdec,
and the ring runs from the first moment, fast at first. The phases start only after
the ring has run sixteen whole cycles from PD falling, and the first PHI1 period within
2 % of the settled frequency ends 14.1 us after EN rises at tt (wake_time, at most
18.5 us at every corner).

If EN falls for less than a cycle, or rises again before PD has risen, the phases park
for one or two cycles and resume two cycles after EN returns, with no power-down and no
new count.

The enable bench runs the whole circuit through a wake from power-down, EN dropped for
one cycle in PHI1 and in PHI2, EN dropped in a gap and the sleep that follows (CI run at
commit 84fac2b, tp_bias and tp_enable from their schematics and the ring, lines and core
extracted):

| Figure | tt, 27 C, 1.8 V | ss, -40 C, 1.62 V | ff, 85 C, 1.98 V |
|---|---|---|---|
| VDD current asleep | 0.035 uA | 0.020 uA | 1.98 uA |
| Wake-up to ±2 % | 14.1 us | 18.5 us | 13.7 us |
| Phase pulses shorter than 90 % of the settled width | 0 | 0 | 0 |
| Smallest gap over the EN edges | 80.1 ns | 50.2 ns | 92.3 ns |

![A wake, three EN lows and a sleep at tt](plots/enable_wake_sleep.png)

The picture is the same bench at tt at commit d6c5a14. VB (times four) slews up from VSS
after EN rises, overshoots and settles, the phases start after the count, each short EN
low parks them for two cycles, and the last low parks them for good and parks VB.

At 85 C the leakage of the phase drivers, the flip-flops and the cells' trip stages sets
the sleep current. tp_trim holds its code through a power-down. A search needs ENS high
from start to done (see below).

## Trim procedure

1. Hold rst_n low while VDD comes up. CODE is 4, the lowest code at which the ring is
   sure to start, and the phases run at that code (about 1.1 to 2.1 MHz).
2. Release rst_n, then give start a rising edge. tp_trim searches from the MSB down.
   For each bit it sets the bit, waits at least one REFCLK period for VB, counts CKO
   over 256 REFCLK cycles (7.8125 ms) and keeps the bit while the count is above
   7812.5, that is while the ring is faster than 1.000 MHz.
3. The search ends on whichever of CODE and CODE+1 is nearer 1.000 MHz by the counts
   already taken, the lower on a tie. done rises, and CODE holds until the next start.
   A search takes six windows, or seven when no bit is kept (1569.7 and 1830.7 REFCLK
   cycles in the trim_rtl testbench, 47.9 and 55.9 ms).
4. err is set when the search ends on code 0 with the ring still slower than the
   target, or on code 63 with it still faster. Neither happens at tt, ss or ff with a
   32.768 kHz reference (model: codes 32, 17 and 44).

tp_trim takes ENS on its ens input and synchronises it to REFCLK. If start comes while
ens is low, or ens is seen low during a search, the search ends within four REFCLK
cycles with done and err high, and CODE goes back to the value it had before that start.
Give start again after the wake. A power-down shorter than one REFCLK period (30.5 us)
may go unseen, so keep EN high during a search.

The phases keep running during the search, at the trial codes. The frequency then
steps between about 0.5 and 1.5 MHz at tt, so the ADC should stay idle until done.
A ring that stops at a trial code (at the slow corner, cold and at low supply, the top
codes run below 0.2 MHz) counts zero and reads as too slow, and the search goes on.
The frequency scales with REFCLK: the target is 1 MHz x f_REFCLK / 32768 Hz, and the
count resolution is one count in 7812.5 (0.013 %).

Change S1 and S2 only while the ADC is idle. A step while running never made the
phases overlap, but it can cut one phase pulse short (12.9 ns at tt).

## Power-up

With EN held high, from a 2 us supply ramp with the reference and bias current coming up
together, the ring gives at least three full-swing cycles within 16 us at codes 4 and 59
at 27 C and 1.8 V and at code 4 at each corner's own supply and temperature (at least 4
and 8 cycles, startup and startup_corners, CI 84fac2b, whose count stops at eight). The
phases start once the synchroniser and the wake count have seen the ring run, at most
eighteen cycles after power-up. After that the trim takes 48 to 56 ms. At sf, code 59
does not start within the window (pending list).

## Results

From `.ci/run` on a clean clone of commit 84fac2b (whole circuit, extracted ring, lines
and core, schematic bias and enable logic), with the trim done at 27 C and 1.8 V on each
corner. The sign-off ended SIGNOFF PASS. The README's table gives every row.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| main_tt | ±2 % | -0.47 % | tt | transistors | met |
| trim_range | ±2 % | +0.90 % (codes 32, 17, 44) | ff | transistors | met |
| gap | ≥ 10 ns | 50.3 ns (range 50.3 to 92.9) | ss | transistors | met |
| gap_mismatch | ≥ 10 ns | 74.5 ns, 10 samples | tt | transistors | met |
| temp_drift | ±25 % | +7.44 % (range -5.34 to +7.44) | ss, -40 C | transistors | met |
| supply_drift | ±15 % | -8.79 % (range -8.79 to -1.15) | ss, 1.62 V | transistors | met |
| idd | ≤ 60 uA | 24.8 uA | tt | transistors | met |
| startup | ≥ 3 cycles | 4 (range 4 to 10, counting stops at 8) | ss, code 59 | transistors | met |
| startup_corners | ≥ 3 cycles | 8 (range 8 to 10) | ss | transistors | met |
| bias_stability | ≥ 60 deg | 65.9 deg | ff, code 63 | transistors | met |
| model_agreement | ±3 % | 1.33 % (range 1.21 to 1.33) | ss | model against transistors | met |
| trim_search | 0 codes | 0 (codes 32, 17, 44) | all | model | met |
| trim_bench | 0 failures | 0 | | logic, Icarus | met |
| trim_reset | 0 unknown outputs | 0 | | logic, Icarus | met |
| trim_routed | 0 violations | 0 | | OpenROAD flow, sky130hd | met |
| trim_setup | ≥ 0 ns | 45.3 ns | slow | flow, 5 % derate | met |
| trim_hold | ≥ 0 ns | 0.21 ns | fast | flow, 5 % derate | met |
| untrimmed_spread | ≤ 0.025 | 0.0219 (sigma over mean, ten samples at code 32) | tt | transistors | met |
| supply_step | ≤ 2 % | 0.70 % | tt | transistors | met |
| wake_time | ≤ 20 us | 18.5 us | ss | transistors | met |
| sleep_idd, sleep_idd_corners | ≤ 0.1 uA at tt, ≤ 2 uA | 0.035 uA, 1.98 uA | tt, ff | transistors | met |
| enable_runts, enable_overlap, enable_gap | 0, 0 ns, ≥ 10 ns | 0, 0 ns, 50.2 ns | all, ss | transistors | met |

The stretch row on temperature (±12 %) is met. The stretch row on supply (±5 %) is not:
ss drifts by -8.79 % at 1.62 V and ff by -6.88 % at 1.98 V. The error budget
(`doc/error-budget.md`) breaks the drift down by source.

## Curves

![Frequency against code](plots/f_code.png)

Frequency against code at 27 C and 1.8 V (model, make curves at 6341ebf, before this round's changes). The dashed
lines mark codes 4 and 59, between which every corner reaches 1.000 MHz.

![Drift against temperature](plots/drift_temperature.png)

![Drift against supply](plots/drift_supply.png)

Drift at each corner's trimmed code against temperature at 1.8 V and against supply at
27 C (model, make curves at 6341ebf). The model follows the whole circuit's drift rows
within 0.5 % points at all twelve drift points (CI 1460f27).

![Gap at every tap](plots/gap_taps.png)

The smaller gap of the two edges at each tap, with the core clocked by its own ring at
a fixed bias at each corner's own supply and temperature (noc bench, extracted core,
make curves at 6341ebf).

## Area

| Block | Area | Source |
|---|---|---|
| tp_ring | 13 056 um2 | layout |
| tp_noc (two tp_dline, latch, phase gate, drivers) | 18 396 um2 | layout |
| tp_trim | 21 934 um2 die, 7 397 um2 of cells | OpenROAD flow, CI 84fac2b |
| tp_enable | not drawn | |
| tp_bias | not drawn; its Cdec alone is 14 400 um2 of MIM | estimate |

![Drawn ring](plots/tp_ring_layout.png)

![Drawn non-overlap core](plots/tp_noc_layout.png)

Layout areas are from the layout configurations in CI 84fac2b.
