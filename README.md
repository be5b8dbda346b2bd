# tp_clkgen

tp_clkgen is a trimmed 1 MHz two-phase non-overlapping clock generator for the
switched-capacitor ADC and comparators of a low-power microcontroller. It is built from
SKY130 1.8 V devices and runs from 1.62 to 1.98 V over -40 to 85 C. Its delay cell puts
an LVT PMOS pass gate, biased by VB, ahead of a restoring stage with an NMOS keeper: VB
sets how slowly the pass gate pulls the stage's input down, and so the cell delay. An
eleven-cell ring makes the clock. A 6-bit DAC, a follower and a difference stage set VB,
which rises with VDD so that the pass gate's overdrive moves less with the supply. A NOR
latch with two delay lines of the same cells makes the two phases.

```
 VREF 1.2 V ─┐                  IBIAS 1 uA (one diode, mirrored to A1 and A2)
             v                        v
 CODE[5:0] ─> tp_dac ─VDAC─> A1 follower ─VDACB─> A2 difference stage ──> VB
              string, 8 mV                        VB = 0.636 VDD            ║ Cdec 23 pF
              a code, NMOS tree                        + 0.955 VDACB - VREF ║ to VDD
                                                                            │
                                  ┌─────────────────────────────────────────┤
                                  v                                         v
                              tp_ring ──CK──┬─────────────────────────> tp_noc ──> PHI1, PHI2
                              11 cells      │                           NOR latch, drivers,    1 pF each
                                            └──> CKO (trim logic)       two tp_dline, taps S2 S1
```

## Results

Every figure below is from the transistor schematics (no block is drawn yet), simulated
in ngspice by `signoff run signoff/twophase.toml` at the commit named in the last column.
The corners are tt (27 C, 1.8 V), ss (-40 C, 1.62 V) and ff (85 C, 1.98 V), with the
trim done at 27 C and 1.8 V on each corner.

| Row | Limit | Worst figure | Where | Status | Run |
|---|---|---|---|---|---|
| whole circuit at typical: trimmed frequency against 1.000 MHz | ≥ -2 and ≤ 2 % | -0.7808 % | tt temp=27 vdd=1.8 | met on the schematic | signoff run at 397d6c2, schematic |
| best code of 4 to 59 against 1.000 MHz at 27 C, 1.8 V (extracted) | ≥ -2 and ≤ 2 % | -0.7808 % (range -0.7808 to 0.129) | tt temp=27 vdd=1.8 | met on the schematic | signoff run at 397d6c2, schematic |
| non-overlap gap, both edges, shortest tap, trimmed code (extracted) | ≥ 10 ns | 60.47 ns (range 60.47 to 146.3) | ff | met on the schematic | signoff run at 397d6c2, schematic |
| non-overlap gap in every mismatch sample at typical (extracted) | ≥ 10 ns | 70.9 ns (range 70.9 to 75.07) | tt sample 6 | met on the schematic | signoff run at 397d6c2, schematic |
| frequency at the trimmed code against its value at 27 C, 1.8 V | ≥ -25 and ≤ 25 % | -22.89 % (range -22.89 to 13.45) | tt temp=-40 vdd=1.8 | met on the schematic | signoff run at 397d6c2, schematic |
| frequency at the trimmed code against its value at 1.8 V, 27 C | ≥ -15 and ≤ 15 % | 32.94 % (range -32.29 to 32.94) | tt temp=27 vdd=1.98 | missed on the schematic (pending) | signoff run at 397d6c2, schematic |
| VDD current at the trimmed code with both 1 pF phase loads | ≤ 60 uA | 12.61 uA | tt temp=27 vdd=1.8 | met on the schematic | signoff run at 397d6c2, schematic |
| temp_drift_stretch | ≥ -12 and ≤ 12 % | -22.89 % (range -22.89 to 13.45) | tt temp=-40 vdd=1.8 | missed on the schematic (stretch) | signoff run at 397d6c2, schematic |
| supply_drift_stretch | ≥ -5 and ≤ 5 % | 32.94 % (range -32.29 to 32.94) | tt temp=27 vdd=1.98 | missed on the schematic (stretch) | signoff run at 397d6c2, schematic |
| full-swing ring cycles in the bench's window after a supply ramp, codes 4 and 59 (extracted) | ≥ 3 | 5 (range 5 to 33) | ss code=59 temp=27 vdd=1.8 | met on the schematic | signoff run at 397d6c2, schematic |
| full-swing ring cycles after a supply ramp at the reset code 4, at each corner's own supply and temperature (extracted) | ≥ 3 | 9 (range 9 to 40) | ss code=4 | met on the schematic | signoff run at 397d6c2, schematic |
| phase margin of the bias buffer loop with its decoupled line and pass-gate load | ≥ 60 deg | 75.2 deg (range 75.2 to 141) | ff code=63 | met on the schematic | signoff run at 397d6c2, schematic |
| real-number model against the transistor ring at four codes | ≥ -3 and ≤ 3 % | not measured | - | not built yet (pending) | - |
| codes between the search's result and the code nearest 1.000 MHz (model) | ≤ 0 | not measured | - | not built yet (pending) | - |
| trim_bench | ≤ 0 | not measured | - | not built yet (pending) | - |
| trim_reset | ≤ 0 | not measured | - | not built yet (pending) | - |
| trim_routed | ≤ 0 | not measured | - | not built yet (pending) | - |
| trim_setup | ≥ 0 ns | not measured | - | not built yet (pending) | - |
| trim_hold | ≥ 0 ns | not measured | - | not built yet (pending) | - |
| largest forward bias of either pass-gate junction against its switched well | ≤ 300 mV | 258.2 mV (range 209 to 258.2) | ss | met on the schematic | signoff run at 397d6c2, schematic |
| supply charge of one loaded cell per 1 MHz period | ≤ 0.8 pC | 0.2317 pC | tt | met on the schematic | signoff run at 397d6c2, schematic |
| non-overlap gap at every one of the four taps | ≥ 10 ns | 73.66 ns | tt | met on the schematic | signoff run at 397d6c2, schematic |
| time with both phases above 10% VDD, at any tap | ≤ 0 ns | 0 ns | tt | met on the schematic | signoff run at 397d6c2, schematic |
| smallest step of VB between adjacent codes on the buffered line (half of the 10 mV step) | ≥ 5 mV | 6.29 mV (range 6.29 to 9.237) | ff | met on the schematic | signoff run at 397d6c2, schematic |

These figures were copied from the sign-off report of `.ci/run` on a fresh clone of
commit 397d6c2 (2026-12-25; the sign-off took 5863 s on 8 cores). The stretch rows are
goals beyond the limits and are reported, not judged.

The full list of rows, with the measured figure of each, is in `signoff/pending` for
the unmet ones and in the sign-off report (`build/signoff/twophase/report.json`).

## Use

The main bench, the whole circuit trimmed and run at typical, 27 C and 1.8 V:

    make main

The layouts (GDS and .mag under build/layout):

    make layout

The tests, the netlists, the layouts, their four sign-off configurations and the whole
sign-off, as CI runs them:

    make check

`make check` needs `signoff`, the project's tested sign-off command, which judges the
benches against the locked limits and prints a verdict as its last line. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the
pending list. It also needs ngspice, xschem, the sky130A kit under `$PDK_ROOT`, and
tclsh with tcllib, and Magic and KLayout for the layouts. `make trend` also needs gnuplot,
and `make layout-plots` the klayout Python module.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 1.2 V reference for the DAC string, about 1.7 uA |
| IBIAS | input | 1 uA bias current, drawn out of the pin |
| CODE5 to CODE0 | input | trim code, frequency falls as the code rises, reset code 4 |
| S1, S2 | input | tap select of the gap, 00 shortest; static while running |
| PHI1, PHI2 | output | non-overlapping phases, each for a 1 pF switch load |
| CKO | output | ring clock for the trim logic |

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells |
| spice | hand-written SPICE above the leaves (tp_bias, tp_dac, tp_ring, tp_dline, tp_noc, tp_clkgen) |
| layout | one Magic Tcl script a drawn block |
| benches | ngspice decks |
| meas | Tcl measurement and plotting scripts, and the KLayout script of the layout pictures |
| signoff | sign-off configuration, locked limits and the pending list |
| doc | design notes, design review, failure notes, plots |
| tests | tcltest suites with their cases and fixtures, and the planted faults |

Design notes are in `doc/design-notes.md`, the review table in `doc/design_review.rst`
and the failures met on the way in `doc/failures.md`.
