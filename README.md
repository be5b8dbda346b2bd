# tp_clkgen

tp_clkgen is a trimmed 1 MHz two-phase non-overlapping clock generator for the
switched-capacitor ADC and comparators of a low-power microcontroller. It is built from
SKY130 1.8 V devices and runs from 1.62 to 1.98 V over -40 to 85 C. Its delay cell puts
an LVT PMOS pass gate, biased by VB, ahead of a restoring stage with an NMOS keeper: VB
sets how slowly the pass gate pulls the stage's input down, and so the cell delay. An
eleven-cell ring makes the clock. A 6-bit DAC, a follower and a difference stage set VB.
A replica of the pass gate, buffered by a third op-amp, lifts VB in the cold by about
as much as the cell needs, and a supply term moves VB with VDD. A NOR latch with two
delay lines of the same cells makes the two phases. EN powers the IP down: the phases
park at the next gap, then the ring stops and the bias opens every path from VDD and
VREF, and on wake the phases start only after the ring has run sixteen whole cycles.

```
 VREF 1.2 V ─┐            IBIAS 1 uA (one diode, mirrored to A1, A2, A3 and the replica)
             v                        v
 CODE[5:0] ─> tp_dac ─VDAC─> A1 follower ─VDACB─┐
              string, NMOS tree                 v
 tp_vrep replica ─VR─> A3 follower ─VREPB──> A2 difference stage ──> VB
 344 x 0.42/4 LVT PMOS                        VB = 0.354 VDD + 1.132 VDACB    ║ Cdec 29 pF,
                                                 + 0.377 VREPB - 0.750 VREF   ║ 3/8 to VDD,
                                                 (9.5 mV a code)              ║ 5/8 to VSS
                                  ┌───────────────────────────────────────────┤
                                  v                                           v
 EN ─> tp_enable ──PD──────> tp_ring ──CK──┬───────────────────────────> tp_noc ──> PHI1, PHI2
       two flip-flops,   (bias, ring)      │                             NOR latch gated by ENS,   1 pF each
       wake count ───────ENS───────────────┼────────────────────────────> drivers, two tp_dline
                                           └──> CKO (trim logic)
```

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 84fac2b
(2026-12-26) with an empty HOME: `signoff run signoff/twophase.toml`, which ended
SIGNOFF PASS, after the tests (120 passed) and the four layout configurations (each
SIGNOFF PASS). The ring, the delay lines, the non-overlap core and their cells are
simulated from their extracted layouts. The bias (tp_bias with its op-amps, replica, DAC
string and switch tree) and the enable logic (tp_enable and its flip-flops) are not drawn
and are simulated from their schematics, which is why the sign-off calls most rows "met
on the schematic". The corners are tt (27 C, 1.8 V), ss (-40 C, 1.62 V) and ff (85 C,
1.98 V), with the trim done at 27 C and 1.8 V on each corner. The rows from cell_junction
down are our own. The whole of `.ci/run` took 12 000.1 CPU-seconds (11 922.7 s user, 77.4 s
system), 0.1 s over the budget of 200 CPU-minutes, and 39.9 minutes on 8 cores. The
latest run, on a fresh clone of 8c110a3, whose circuits and benches are the same, ended
SIGNOFF PASS with the same rows and took 13 970.9 CPU-seconds (13 888.7 s user, 82.2 s
system), 32.8 CPU-minutes over the budget, and 46.7 minutes; the overrun is on
`signoff/pending`.

| Row | What | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|---|
| main_tt | whole circuit at typical, trimmed frequency against 1.000 MHz | ≥ -2 and ≤ 2 % | -0.47 % | tt 27 C 1.8 V | transistors | met |
| trim_range | best code of 4 to 59 against 1.000 MHz at 27 C, 1.8 V | ≥ -2 and ≤ 2 % | +0.90 % (codes 32, 17, 44 at tt, ss, ff) | ff | transistors | met |
| gap | non-overlap gap, shortest tap, trimmed code | ≥ 10 ns | 50.3 ns (range 50.3 to 92.9) | ss | transistors | met |
| gap_mismatch | gap in every one of 10 mismatch samples at typical | ≥ 10 ns | 74.5 ns (range 74.5 to 83.2) | tt sample 10 | transistors | met |
| temp_drift | frequency at the trimmed code, -40 and 85 C against 27 C | ≥ -25 and ≤ 25 % | +7.44 % (range -5.34 to +7.44) | ss -40 C | transistors | met |
| supply_drift | frequency at the trimmed code, 1.62 and 1.98 V against 1.8 V | ≥ -15 and ≤ 15 % | -8.79 % (range -8.79 to -1.15) | ss 1.62 V | transistors | met |
| idd | VDD current at the trimmed code with both 1 pF loads | ≤ 60 uA | 24.8 uA | tt 27 C 1.8 V | transistors | met |
| startup | full-swing cycles after a supply ramp, codes 4 and 59 (counting stops at 8) | ≥ 3 | 4 (range 4 to 10) | ss code 59 | transistors | met |
| startup_corners | the same at code 4 at each corner's own supply and temperature | ≥ 3 | 8 (range 8 to 10) | ss | transistors | met |
| bias_stability | phase margin of A1, A3 and A2, codes 0 and 63 | ≥ 60 deg | 65.9 deg (range 65.9 to 71.8) | ff code 63 | transistors | met |
| model_agreement | model against the transistor ring at four codes | ≥ -3 and ≤ 3 % | 1.33 % (range 1.21 to 1.33) | ss | model against transistors | met |
| trim_search | codes between the search's end and the code nearest 1.000 MHz | ≤ 0 | 0 | all | model | met |
| trim_bench | failures of tp_trim's testbench around the model | ≤ 0 | 0 | - | logic | met |
| trim_reset | unknown outputs in the reset test | ≤ 0 | 0 | - | logic | met |
| trim_routed | route violations of tp_trim in the OpenROAD flow | ≤ 0 | 0 | - | flow | met |
| trim_setup | setup slack, slow and fast corners, 5 % derate | ≥ 0 ns | 45.3 ns | slow | flow | met |
| trim_hold | hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | 0.21 ns | fast | flow | met |
| cell_junction | largest forward bias of a pass-gate junction | ≤ 300 mV | 215 mV (range 183 to 215) on the cell bench, one cell fed by an inverter; fails inside the ring at ff (85 C, 1.98 V) | ff | transistors | met on the cell bench only, fails inside the ring |
| cell_charge | supply charge of one loaded cell a period | ≤ 0.8 pC | 0.417 pC | tt | transistors | met |
| noc_taps | non-overlap gap at every tap, core on its own ring | ≥ 10 ns | 50.2 ns (range 50.2 to 92.9) | ss | transistors | met |
| noc_overlap | time with both phases above 10% VDD, any tap | ≤ 0 ns | 0 ns | all | transistors | met |
| select_step | smallest gap around a step of S1 and S2 while running | ≥ 10 ns | 80.2 ns | tt | transistors | met |
| dac_monotonic | smallest VB step between adjacent codes | ≥ 5 mV | 9.46 mV | ff | transistors | met |
| vb_ripple | VB kickback from the pass gates | ≤ 3.9 mV | 2.29 mV (range 0.45 to 2.29) | ff | transistors | met |
| untrimmed_spread | sigma over mean of the frequency at code 32 before trim, ten samples | ≤ 0.025 | 0.0219 | tt | transistors | met |
| supply_step | period excursion after a 50 mV supply step, against its settled value | ≤ 2 % | 0.70 % (range 0.27 to 0.70) | tt | transistors | met |
| enable_runts | phase pulses under 90 % of the settled width through EN edges, whole circuit | ≤ 0 | 0 | all | transistors | met |
| enable_overlap | both phases above 10 % VDD through the same EN edges | ≤ 0 ns | 0 ns | all | transistors | met |
| enable_gap | smallest gap through the same EN edges | ≥ 10 ns | 50.2 ns (range 50.2 to 92.3) | ss | transistors | met |
| wake_time | EN rising to the first period within 2 % of the settled one | ≤ 20 us | 18.5 us (range 13.7 to 18.5) | ss | transistors | met |
| sleep_idd | VDD current asleep | ≤ 0.1 uA | 0.035 uA | tt 27 C 1.8 V | transistors | met |
| sleep_idd_corners | the same at each corner | ≤ 2 uA | 1.98 uA (range 0.020 to 1.98) | ff | transistors | met |
| enable_core_runts | runts through EN edges, tp_enable and tp_noc on a bench clock | ≤ 0 | 0 | all | transistors | met |
| enable_core_overlap | overlap through the same EN edges | ≤ 0 ns | 0 ns | all | transistors | met |
| enable_core_gap | smallest gap through the same EN edges | ≥ 10 ns | 49.8 ns (range 49.8 to 92.9) | ss | transistors | met |
| trim_reset_flops | flip-flops of tp_trim unknown after reset | ≤ 0 | 0 | - | logic | met |

The drift rows at each corner's trimmed code, with the model's prediction made before
this round's changes were built (`make predict` at c33ae93) in parentheses:

| Corner | -40 C | 85 C | 1.62 V | 1.98 V |
|---|---|---|---|---|
| tt, code 32 | +5.07 % (+4.94) | -2.95 % (-2.82) | -4.25 % (-3.93) | -4.96 % (-5.15) |
| ss, code 17 | +7.44 % (+7.28) | -5.34 % (-5.20) | -8.79 % (-8.76) | -1.47 % (-1.74) |
| ff, code 44 | +2.20 % (+2.28) | -0.46 % (-0.30) | -1.15 % (-0.81) | -6.88 % (-7.10) |

The temperature stretch row (±12 %) is met and the supply stretch row (±5 %) is not,
at -8.79 % at ss, 1.62 V; a stretch row gates nothing. The five planted faults of the
main configuration (a DAC tree tap, a DAC select pair swapped, the search reading its
count without the acknowledge, a register of tp_trim left out of reset, ENS taken from
EN without the synchroniser) were each caught, as were the layout configurations' own.
The crossing corners, run outside CI, are in the design notes. What is still missed is
on `signoff/pending`, which CI prints first: sf's start at code 59, fs's first pulses
after a wake at code 57, one DAC step at code 0 at 85 C and 1.62 V, the replica's
inversion level, the pass gate's junction bias inside the ring at ff (cell_junction is
met on the cell bench only), and the CPU time of `.ci/run`.

| Block | Area | Wiring (extracted) |
|---|---|---|
| tp_cell | 580 um2 | 70 fF |
| tp_inv | 93 um2 | 8 fF |
| tp_nor2 | 131 um2 | 15 fF |
| tp_ring | 13 056 um2 | 1 027 fF |
| tp_mux4 | 426 um2 | 62 fF |
| tp_dline | 5 161 um2 | 483 fF |
| tp_drv | 181 um2 | 22 fF |
| tp_noc | 18 396 um2 | 1 193 fF |
| tp_trim | 21 934 um2 die, 7 397 um2 of cells | routed by the flow |

Areas and wiring are from the layout configurations (`signoff/tp_cell.toml`,
`tp_ring.toml`, `tp_dline.toml`, `tp_noc.toml`, each SIGNOFF PASS) and tp_trim's from its
flow, in the same CI run. tp_bias and tp_enable are not drawn, so the whole block has no
area yet.

![Drawn ring](doc/plots/tp_ring_layout.png)

![Drawn non-overlap core](doc/plots/tp_noc_layout.png)

## Use

The main bench, the whole circuit trimmed and run at typical, 27 C and 1.8 V:

    make main

The layouts (GDS and .mag under build/layout):

    make layout

The tests, the netlists, the layouts, their four sign-off configurations and the whole
sign-off, as CI runs them:

    make check

Each block's shortest bench at the crossing corners (slow and cold at high supply, fast
and hot at low supply, sf, fs, and passives against transistors), outside CI:

    make crossings

The trim logic through the stock OpenROAD flow (also run by the sign-off as trim_flow):

    make flow

The datasheet's curves, from the model at each corner, temperature and supply and the
non-overlap bench at each corner, outside CI (pictures in doc/plots):

    make curves

The typical model table that the trim logic's testbench reads, from the model bench:

    make model-table

The period-jitter estimate from .noise at tt (and `make noise-ss noise-ff` at the other
corners), outside CI:

    make noise

The sleep current from the operating point of the whole circuit asleep at tt, ss and ff,
and the datasheet's picture of a wake and a sleep from the enable bench at tt, outside CI:

    make sleep-estimate
    make enable-plot

`make check` needs `signoff`, the project's tested sign-off command, which judges the
benches against the locked limits and prints a verdict as its last line. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the
pending list. It also needs ngspice, xschem, the sky130A kit under `$PDK_ROOT`, tclsh
with tcllib, Magic and KLayout for the layouts, Icarus Verilog for the model and the trim
logic, and Yosys, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) for the flow. `make
trend` and `make curves` also need gnuplot, and `make layout-plots` the klayout Python
module.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 1.2 V reference for the DAC string and A2's network, about 2.1 uA |
| IBIAS | input | 1 uA bias current, drawn out of the pin; cut off in power-down |
| EN | input | enable, 1.8 V CMOS, asynchronous; low powers the IP down |
| CODE5 to CODE0 | input | trim code, frequency falls as the code rises, reset code 4 |
| S1, S2 | input | tap select of the gap, 00 shortest; static while running |
| PHI1, PHI2 | output | non-overlapping phases, each for a 1 pF switch load |
| CKO | output | ring clock for the trim logic |

The trim logic tp_trim (rtl/tp_trim.sv) takes CKO on clk_ring and a 32.768 kHz REFCLK on
clk_ref, and drives CODE5 to CODE0. The datasheet (`doc/datasheet.md`) gives its ports,
the trim procedure and its timing.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells |
| spice | hand-written SPICE above the leaves (tp_bias, tp_dac, tp_ring, tp_dline, tp_noc, tp_clkgen) |
| layout | one Magic Tcl script a drawn block |
| benches | ngspice decks, and the Tcl command benches of the model and the trim logic |
| meas | Tcl measurement and plotting scripts, and the KLayout script of the layout pictures |
| rtl | tp_trim, the trim search in SystemVerilog |
| model | tp_ring_model, the real-number model of the bias and the ring |
| tb | SystemVerilog testbenches of the model and the trim logic |
| flow | OpenROAD flow configuration, constraints and scripts of tp_trim |
| signoff | sign-off configuration, locked limits and the pending list |
| doc | datasheet, error budget, design notes, design review, failure notes, plots |
| tests | tcltest suites with their cases and fixtures, and the planted faults |

The datasheet is `doc/datasheet.md` and the error budget `doc/error-budget.md`. Design
notes are in `doc/design-notes.md`, the review table in `doc/design_review.rst` and the
failures met on the way in `doc/failures.md`.
