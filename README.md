# tp_clkgen

tp_clkgen is a trimmed 1 MHz two-phase non-overlapping clock generator for the
switched-capacitor ADC and comparators of a low-power microcontroller. It is built from
SKY130 1.8 V devices and runs from 1.62 to 1.98 V over -40 to 85 C. Its delay cell puts
an LVT PMOS pass gate, biased by VB, ahead of a restoring stage with an NMOS keeper: VB
sets how slowly the pass gate pulls the stage's input down, and so the cell delay. An
eleven-cell ring makes the clock, a 6-bit DAC and a follower set VB, and a NOR latch
with two delay lines of the same cells makes the two phases.

```
 VREF 1.2 V ──┐                        IBIAS 1 uA
              v                           v
 CODE[5:0] ─> tp_dac ──VDAC──> tp_opamp (follower) ──> VB ══ Cdec ══ VSS
              string, 10 mV                           │
              a code, NMOS tree                       ├─> tp_ring ──CK──┬──> CKO (to the trim logic)
                                                      │   11 cells      v
                                                      └─> tp_dline x2 ─> tp_noc ──> PHI1, PHI2
                                                          4 sections     NOR latch,  1 pF each
                                                          taps S2 S1     drivers
```

## Results

Every figure below is from the transistor schematics (no block is drawn yet), simulated
in ngspice by `signoff run signoff/twophase.toml` at the commit named in the last column.
The corners are tt (27 C, 1.8 V), ss (-40 C, 1.62 V) and ff (85 C, 1.98 V), with the
trim done at 27 C and 1.8 V on each corner.

RESULTS_TABLE

The full list of rows, with the measured figure of each, is in `signoff/pending` for
the unmet ones and in the sign-off report (`build/signoff/twophase/report.json`).

## Use

The main bench, the whole circuit trimmed and run at typical, 27 C and 1.8 V:

    make main

The tests, the netlists and the whole sign-off, as CI runs them:

    make check

`make check` needs `signoff`, the project's tested sign-off command, which judges the
benches against the locked limits and prints a verdict as its last line. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the
pending list. It also needs ngspice, xschem, the sky130A kit under `$PDK_ROOT`, and
tclsh with tcllib. `make trend` also needs gnuplot.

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
| spice | hand-written SPICE above the leaves, with estimated wire loads |
| benches | ngspice decks |
| meas | Tcl measurement and plotting scripts |
| signoff | sign-off configuration, locked limits and the pending list |
| doc | design notes, design review, failure notes, plots |
| tests | tcltest suites, with their cases and fixtures |

Design notes are in `doc/design-notes.md`, the review table in `doc/design_review.rst`
and the failures met on the way in `doc/failures.md`.
