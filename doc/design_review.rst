Design review
=============

The plan was reviewed before design work by readers who had only the requirements and
the plan, and a second reading of the plan added two cases (C1 and C2). The third
version of the plan (a cell that leaves the period to the pass gate and a bias that
follows a replica) was reviewed the same way and added R19 to R23. R24 was found while
building. A review of the built third design found R25 to R27, and the fourth version
of the plan (an enable and a bias repaired) was reviewed and added R28 to R32. Each row gives the failing case, its severity, the fix now in the design, and
the bench or run that covers it. Rows whose part is not built yet say so, and their
check is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With its body on VDD the pass gate's threshold at the trip point is 0.56 to
       0.68 V at tt, so X creeps past the trip point in weak inversion and one code
       step moves f by about 18%.
     - serious
     - The pass gate sits in its own n-well, switched to the higher of IN and X. The
       trip point is raised by a diode-footed input stage. The DAC span (10 mV a code
       from 10 mV) was placed from the ring sweep at tt, ss and ff.
     - Ring sweep in the design notes; ``clock`` bench, rows ``trim_range`` and
       ``main_tt``. Covered now.
   * - R2
     - At ss, -40 C and 1.62 V the ring at code 59 stalls, and a ring that cannot
       start at its reset code is useless.
     - serious
     - Reset code 4. Start-up is held at code 4 at every corner's own supply and
       temperature, and at codes 4 and 59 at 27 C, 1.8 V.
     - ``startup`` bench, rows ``startup`` and ``startup_corners``. Covered now.
   * - R3
     - |Vtp| moves by about -1.9 mV/K. At 0.3 V of overdrive the square law gives
       -43% and +41% over temperature.
     - serious
     - The trip stage's own tempco (about -0.7 mV/K) partly follows the pass gate's
       threshold, and the overdrive at the trimmed code is kept large.
     - Ring sweep at -40, 27 and 85 C; ``clock`` bench, row ``temp_drift``. Covered
       now.
   * - R4
     - A skewed inverter has a supply slope near 0.6 and drifts by more than 20%
       over 1.62 to 1.98 V.
     - serious
     - The trip stage's pull-up is limited by a long PMOS, which lowers the slope to
       about 0.3. This is not enough: the row is unmet and listed with its figure.
     - Ring sweep at 1.62, 1.8 and 1.98 V; ``clock`` bench, row ``supply_drift``.
       Covered now, unmet.
   * - R5
     - The 256-cycle search on transistors needs 8 to 15 CPU-hours a run.
     - serious
     - The ``clock`` bench bisects with alterparam and reset, each trial measuring
       two ring periods from the operating point.
     - ``clock`` bench, CPU time in its header. Covered now.
   * - R6
     - A stalled ring leaves the previous count in the trim logic, so bits are kept
       that should be cleared.
     - serious
     - The CK side acknowledges each window, and an unacknowledged window counts
       zero.
     - ``trim_rtl`` cases c1 and c2 (ring stopped from a code upward), d1 to d4
       (ring stopped or paused inside a window), row ``trim_bench``; planted fault
       ``trim_count_without_ack``. Covered now. Case c2 found that a zero count at
       CODE+1 could still be picked as the nearer, and the search now never ends
       on a count of zero.
   * - R7
     - A three-stage phase driver inverts and locks both phases high.
     - serious
     - ``tp_drv`` has two stages and does not invert.
     - ``noc`` bench, row ``noc_overlap``. Covered now.
   * - R8
     - Changing S2 S1 while a phase is high shows the other latch gate a stale low,
       so one gap shrinks to near zero.
     - minor
     - S1 and S2 are static, and the datasheet says so.
     - ``select_step`` bench, row ``select_step`` at tt. Covered now.
   * - R9
     - The search needed eight windows and could step past code 63.
     - minor
     - Counts from the bit trials are reused, so seven windows suffice, and CODE+1
       is clamped at 63.
     - ``trim_rtl`` cases e (target beyond code 63, no wrap to 0), f (target below
       code 0, seven windows) and g (windows of every search), and the time at
       which done rises in case a. Covered now.
   * - R10
     - The model took the DAC's voltage ahead of the follower, so the follower's
       offset was missing.
     - minor
     - The model's table is VB on the buffered line from a ``tp_bias`` run.
     - ``model`` bench at four codes a corner, row ``model_agreement`` (within 1 %
       at tt, ss and ff in its first runs). Covered now.
   * - R11
     - Crowbar current while X crosses the trip point can exceed the budget.
     - minor
     - Long channels in the middle stage and a 16 um pull-up limit in the trip
       stage. The cell's charge per period is measured.
     - ``cell`` bench, row ``cell_charge``. Covered now.
   * - C1
     - With eight bare cells per line, a tap delays rises and falls alike, so at
       the two longer taps a phase rises while the other is still falling.
     - serious
     - Each line is four sections of a cell and an inverter, tapped after every
       section. Rises pass in a few ns and only falls are delayed.
     - ``noc`` bench at all four taps, row ``noc_taps``. Covered now at tt.
   * - C2
     - With the well tied to X, a rising IN forward-biases the p+ to well junction,
       a vertical PNP into the substrate that the MOS models do not show.
     - serious
     - Two well switches tie the well to IN while X is low (gated by the cell's
       MID node) and to X while IN is low, and a small MIM holds the well to X on a
       fast falling IN. The cross-coupled pair first tried left 0.47 V of forward
       bias, because X follows IN closely on a rising edge.
     - ``cell`` bench, row ``cell_junction`` (largest forward bias, 300 mV at most).
       Covered on a lone cell fed by an inverter only. Inside the ring the forward
       bias exceeds 300 mV at ff, so the case is open.
   * - R12
     - With VB hung from VDD, ss trims near VB = 0.12 to 0.17 V at 1.8 V and would
       need VB at or below 0 V at 1.62 V, under A2's floor near 13 mV.
     - serious
     - The window was moved up: the string at 8 mV a code from about 0.17 V at
       1.8 V and a faster cell (C_X at 3.6 um a side on the schematic, then 2 um with
       the middle inverter and trip stage resized for the drawn wiring). The drawn
       circuit trims ss to code 10, near 0.14 V at 1.62 V.
     - Ring sweep at ss and 1.62 V in the design notes; ``clock`` bench, row
       ``supply_drift`` at ss. The row misses at ss (-15.8% on the drawn circuit)
       and is on the pending list.
   * - R13
     - More C_X moves the window down, and a stronger pass gate lifts the window
       only by cutting the overdrive at the trip point, which breaks the
       temperature row at -40 C.
     - serious
     - The window was moved up by a smaller C_X and a higher string, with the pass
       gate unchanged. The trip point itself was not raised, and the cell resized
       for its drawn wiring trims at a higher VB with less overdrive at the trip
       point.
     - Ring sweep at -40, 27 and 85 C at each corner in the design notes; row
       ``temp_drift``: -23.7% at tt, -40 C on the schematic cell, and -26.5% on the
       drawn circuit, which misses the 25% limit and is on the pending list with the
       three sizings tried.
   * - R14
     - At ss's own supply and temperature code 0 asks for about -0.07 V, so A2 sits
       in triode, its loop gain never crosses 0 dB and the DAC step near code 0 is
       lost.
     - serious
     - As R12. Code 0 now gives 58 mV at ss, -40 C and 1.62 V.
     - ``bias_loop`` at codes 0 and 63 at every corner (row ``bias_stability``) and
       the ``dac`` bench (row ``dac_monotonic``, 7.92 mV at ss).
   * - R15
     - With two-input dividers A2's input common mode (0.66 to 0.87 V) is above
       its PMOS pair's range at ss, -40 C and 1.62 V.
     - serious
     - Both dividers have a leg to VSS, which puts the common mode near 0.36 to
       0.57 V over the codes and corners.
     - ``bias_loop`` at ss at codes 0 and 63, which prints the input node
       (``plus_v``) beside the phase margin.
   * - R16
     - 27 clock runs at 8 CPU-minutes exceed the whole CI budget of 200
       CPU-minutes.
     - serious
     - A secant trim search on short trials from a settled start, and a final run
       stopped after two settled cycles: 1.5 CPU-minutes a run at tt on the
       schematic and 1.7 on the drawn circuit.
     - The clock bench's title line, and the CPU time of ``.ci/run`` in the README.
   * - R17
     - A1 and A2 each with their own bias diode would split the one IBIAS pin.
     - minor
     - One diode in tp_bias, mirrored to both op-amps through PBIAS.
     - ``bias_loop`` and ``startup`` at ss.
   * - R18
     - Mixed resistor lengths turn the head resistance, which has no tempco, into a
       ratio error of 0.37% at -40 C.
     - minor
     - Every resistor of A2's network is a string of one 150 um res_high_po unit.
     - ``dac`` bench at tt and 1.8 V: VB at code 32 reads 427.53, 427.45 and
       427.38 mV at -40, 27 and 85 C (run at 6412caf), 0.15 mV in all.
   * - R19
     - The replica's cold drop pushes VB below A2's floor at ss's own point, where no
       VB even reaches 1 MHz (the ring ran at 0.658 MHz with VB = 0 at ss, -40 C and
       1.62 V).
     - serious
     - The cell's restoring stage was made fast at the cold, low-supply corner (short
       middle PMOS, trip pull-up gated by IN), so 1 MHz there needs VB = 0.27 V on the
       extracted ring. Code 0 gives 0.165 V at ss, -40 C and 1.62 V.
     - The first law on the old cell: ``dac`` and ``bias_loop`` at ss at commit
       200d195 (smallest step 0.01 mV, no crossover at code 0). On the new design:
       ``dac`` at ss (9.44 mV smallest step) and ``bias_loop`` at ss, code 0 (65.9
       degrees) at commit 3dd41cd; the ring bench at ss, -40 C, 1.62 V at 3b39eab
       (old cell); the extracted ring at 0e0352d (new cell).
   * - R20
     - One replica weight cannot serve both process and temperature: sf to fs needs
       about 0.6 V of VB while a replica tracks about 0.3 V of |Vtp|.
     - serious
     - The new cell narrows the five corners' needs at 27 C and 1.8 V to 0.385 V. Its
       trip point now rises toward the cold, so temperature asks the replica to enter
       with the other sign (+0.377), which widens what the codes must cover to about
       0.5 V. The code step grew to 9.5 mV. sf and fs trim inside codes 4 to 59, but
       without the 10% of f to spare at their ends, which is on the pending list.
     - ``make predict`` at commit 3dd41cd (sf at code 6, fs at code 57), then ``make
       crossings`` at sf and fs.
   * - R21
     - A trip-stage replica cannot be the replica's source, and tp_opamp cannot
       buffer a node near 1.2 V.
     - serious
     - No trip replica. The pass-gate replica is referred to VSS instead of VDD
       (source and well on VR, gate and drain on VSS), so VR sits near 0.4 V, where
       a third tp_opamp (A3) buffers it and no leg loads it.
     - ``make bias-table`` at commit 28b5240 (V_R with its real load at five
       corners, three temperatures and three supplies) and ``bias_loop`` with A3's
       loop opened (above 99 degrees at every corner).
   * - R22
     - A one-finger copy at a copy of IBIAS runs in strong inversion, with half the
       tempco and four times the IBIAS sensitivity.
     - serious
     - 344 fingers of 0.42/4 um (W/L = 36). V_R falls 1.9 to 2.1 mV/K and moves -12
       and +10 mV at 0.8 and 1.2 uA. Its inversion coefficient by the EKV
       interpolation of gm/Id is 0.56 to 0.72 at 27 C, not the 0.3 planned, which is
       on the pending list. More fingers barely move it.
     - ``make bias-table`` at commit 2407c32, printing I_R, V_R and dV_R/dT at every
       corner and V_R at 0.8, 1.0 and 1.2 uA.
   * - R23
     - The regulated rail is no fallback, and one supply slope may not hold tt.
     - serious
     - No rail and no curvature term. With the new cell the slope that holds 1 MHz
       is 0.27 to 0.60 V a volt at every corner, and one slope of 0.354 is predicted
       to hold every corner within 9%.
     - ``make predict`` at commit 3dd41cd (the 12 drift points and the whole box),
       then ``supply_drift`` at every corner in the sign-off run.
   * - R24
     - The plan's replica with its source on VDD gives V_R near 1.2 to 1.6 V, which
       A2's network (about 150 kOhm Thevenin) can read only by drawing far more than
       5% of the replica's current.
     - serious
     - As R21: the replica referred to VSS and buffered by A3. This change to the
       plan was found while building the replica and was not put to a separate
       review.
     - ``make bias-table`` at commit 28b5240 (A3's input loads VR by no current).
   * - R25
     - The untrimmed mismatch spread (sigma about 6 % of f in the ten samples at tt,
       mostly A2's 4.87 mV offset times the noise gain of 3.75) is larger than the
       window's spare at sf and fs, and the error budget called the room ample.
     - serious
     - tp_opamp's pair 24/6 um and mirror 16/8 um. A2's offset sigma is 1.13 mV, the
       ten samples spread by 1.68 %, and sf's and fs's ends of the window keep 5.3 and
       4.6 % against 2 sigma of 3.4 %. The error budget's text is corrected.
     - ``make bias-offsets`` and the clock bench in ten samples at 44df6c2, ``make
       predict`` at c33ae93; row ``untrimmed_spread`` in the sign-off.
   * - R26
     - Cdec ties VB to VDD one for one, so a 50 mV supply step moves the period by
       about 4 % for microseconds.
     - serious
     - Cdec split three plates to VDD and five to VSS. That alone left 2.98 %,
       because A2's Miller capacitor carried VB's jump into its first stage, and a
       0.45 pF capacitor from VDD to A2's PLUS input cancels that kick.
     - ``supply_step`` bench and row (0.76 % at tt, 0.29 % at ss, 0.70 % at ff on
       the schematic bias).
   * - R27
     - At sf the ring makes one cycle in the start-up window at code 59.
     - serious
     - None in this round (R31). The case is on the pending list with its figure.
     - ``make cross-sf/startup`` and ``cross-fs/startup`` at codes 4 and 59.
   * - R28
     - A2's network and the DAC string conduct in power-down (about 0.57 uA from VDD
       and 2.1 uA from VREF), six times sleep_idd's 0.1 uA.
     - serious
     - PMOS switches at the top ends of the supply and reference legs and of the
       string, VB parked at VSS, the IBIAS pin cut off and the mirror gate pulled to
       VDD, all driven by PD. The whole circuit asleep draws 13 nA at tt and 1.95 uA
       at ff from its operating point, where the drivers' and flip-flops' leakage at
       85 C dominates.
     - ``enable`` bench, rows ``sleep_idd`` and ``sleep_idd_corners``; ``make
       sleep-estimate``.
   * - R29
     - A supply-step row of 3 % fails at ss on the DC slope alone, and stepping both
       ways leaves the supply range at ss and ff.
     - serious
     - supply_step judges the excursion against the period settled after the step,
       from periods that start after the step's edge, stepping up from 1.62 V at ss,
       down from 1.98 V at ff and both ways at tt, with a 2 % limit.
     - ``supply_step`` bench at tt, ss and ff.
   * - R30
     - The new benches overrun the CI budget.
     - serious
     - One enable run a corner holds every EN placement, the sleep point and one
       wake. The fault is aimed at the short enable_core bench on a bench clock,
       which was cut from 65 to 36 us. Every run uses the KLU solver, which took
       the whole circuit's time a step back to under half.
     - The CPU time of ``.ci/run`` in the README.
   * - R31
     - No fixed ceiling on VB mends sf's start at code 59 without breaking fs's trim
       or the temperature row.
     - serious
     - None. sf's code-59 start is listed with this analysis; a ceiling that tracks
       the replica would be a new block with its own review.
     - ``make crossings`` (startup at codes 4 and 59 at sf and fs).
   * - R32
     - The larger pair costs A2 about 5 degrees of margin.
     - serious
     - The Miller capacitor grew from 35 x 35 to 39 x 39 um and its resistor from 60
       to 80 um. A2 reads 65.9 degrees at ss, code 63, and at least 61.6 at every
       corner and crossing.
     - ``bias_loop`` at tt, ss, ff and the six crossings at 44df6c2, row
       ``bias_stability``.
