Design review
=============

The plan was reviewed before design work by readers who had only the requirements and
the plan, and a second reading of the plan added two cases (C1 and C2). Each row gives
the failing case, its severity, the fix now in the design, and the bench or run that
covers it. Rows whose part is not built yet say so, and their check is in
``signoff/pending``.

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
     - ``trim_rtl`` cases with the ring clock stopped. Waits for the trim logic.
   * - R7
     - A three-stage phase driver inverts and locks both phases high.
     - serious
     - ``tp_drv`` has two stages and does not invert.
     - ``noc`` bench, row ``noc_overlap``. Covered now.
   * - R8
     - Changing S2 S1 while a phase is high shows the other latch gate a stale low,
       so one gap shrinks to near zero.
     - minor
     - S1 and S2 are static, and the datasheet will say so.
     - A bench stepping the selects mid-cycle. Not built yet.
   * - R9
     - The search needed eight windows and could step past code 63.
     - minor
     - Counts from the bit trials are reused, so seven windows suffice, and CODE+1
       is clamped at 63.
     - ``trim_rtl``. Waits for the trim logic.
   * - R10
     - The model took the DAC's voltage ahead of the follower, so the follower's
       offset was missing.
     - minor
     - The model's table is VB on the buffered line from a ``tp_bias`` run.
     - ``model`` bench. Waits for the model.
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
       Covered now.
