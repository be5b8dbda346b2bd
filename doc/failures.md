# Design failures

Each note gives what failed, why, and what fixed it. Numbers come from scratch runs of
the cell or ring at tt, 27 C and 1.8 V unless a note says otherwise.

## Keeper out-fought the pass gate

The first cell returned its NMOS keeper from X to VSS, sized like the pass gate
(W = 0.42 um, L = 4 um). A ring of eleven such cells settled at a DC point with IN high,
X held at 0.2 V and OUT high, because an NMOS of the same size carries about three times
the current of the LVT PMOS. The keeper now returns X to IN instead of VSS. It still
completes the low once OUT rises, but on a rising IN its source rises with IN, so it
never opposes the pass gate and even lifts X for the first volt.

## Plain inverter left the cell near threshold

With a plain skewed inverter (trip point about 0.8 V) the pass gate reached the trip
point with almost no overdrive. The slow edge moved from 188 ns at 27 C to 658 ns at
-40 C at VB = 0.1 V, and by a factor of 4 over the supply range. The restoring stage now
starts with a trip stage: a wide LVT PMOS behind a 16 um current limit, over an NMOS on
a diode-connected foot. Its DC trip point is about 1.2 V with a tempco near -0.7 mV/K.

## Cross-coupled well switches let the junction conduct

The pass gate's well was first switched by a cross-coupled pair (IN-side switch gated
by X, X-side switch gated by IN). On a rising IN, X follows IN through the keeper and
the pass gate, so neither switch has a gate drive, and the well is lifted only through
the p+ junction: the cell bench read 0.47 V of forward bias. The IN-side switch is now
gated by MID, which stays low until X passes the trip point, and the forward bias fell
to 0.21 V at tt.

The sign-off run then found 0.63 V at ff on the other junction. When IN falls in under
a nanosecond, the well is pulled down with it through the junction capacitances while
X is held by C_X, and MWX turns on only once IN is well below X. A 3 um by 3 um MIM from
the well to X (CWELL) now holds the well to X through that edge. The cell bench reads
218, 258 and 209 mV at tt, ss and ff, and t_rise did not move.

## Default time step gave an 8% period error

At ngspice's default trtol of 7 the ring period was 0.93 us with a 4 ns largest time
step and 1.00 us with 1 ns. With trtol = 1 and a 4 ns step the period agrees within 0.1%
with runs at reltol = 1e-4, for 11.5 s of CPU against 18.4 s on a 7 us ring transient.
Every simulation now runs with trtol = 1, set once in the sign-off configuration.

## Bench loops lost their state

The first ring and clock decks kept their loop counters in vectors created after a
transient. Each transient makes a new plot, and `let` writes a new vector into it, so
the next loop read the old value from the constant plot and the sweep never advanced.
The decks now compute inside the transient's plot, pass the result through a control
variable, return to the constant plot with `setplot const` and destroy the transient.

## Trip stage capacitance dominated X

Halving the pass gate's resistance and raising C_X to 118 fF gained only 6% at ss,
because the trip stage's 4 um by 1 um NMOS gate adds about 35 fF to X and the slow tail
near the trip point does not scale with C_X. A trip stage of the same ratio at 2 um by
0.5 um removed that load but drifted worse (-21% at -40 C, +/-34% over supply), so the
4 by 1 stage stays and C_X is 4 um by 4 um of MIM.

## VB tied to ground drifted with the supply

The first bias put VB between a DAC on VREF and ground, while each pass gate's source
sits at VDD. The overdrive then moved with the whole supply, and the sign-off run at
397d6c2 read -32.3% to +32.9% over 1.62 to 1.98 V against the specification's 15%.
Restoring stages in the cell only trimmed this to about 26%. VB is now hung from VDD by
a difference stage (A2) in tp_bias, so that it rises 0.636 V for every volt of VDD.

## The old window fell below A2's floor

With VB following VDD, the first string's window (10 mV a code from 10 mV) would have
asked for VB below 0 V at ss and 1.62 V. A2 cannot go there, so its loop would have
lost gain and ss would have trimmed slow. C_X was cut from 4 um to 3.6 um a side to
make the cell faster at equal VB, and the string was moved up to 8 mV a code from about
0.17 V at 1.8 V, so that the trim codes at ss and 1.62 V sit near 0.1 V. The bias_loop
bench reads VB = 58 mV at code 0 at ss's own supply, still with 78 degrees of margin.

## Cdec was a quarter of its value

The vb_ripple row read 15 mV at ff and 1.98 V after Cdec was drawn as one MIM with MF=4.
The kit's MIM subcircuit takes W and L only and ignores both mult and MF, so the part
was 4.6 pF and not 18 pF. Cdec is now four instances of 54 um by 54 um (23 pF), which
put the ripple at 2.9 mV at tt and 3.2 mV at ff. Each edge of the pass gates kicks
about 70 fC onto VB, which is why 7.2 pF still left 10 mV.

## Ripple measure counted the bias settling

The first vb_ripple figure was the largest excursion of VB from its mean over the
final run. A few microseconds after start the A2 loop is still settling, so the slope
of VB was counted as ripple. The bench now measures VB from the straight line through
its values at two CK rising edges two periods apart, which removes the settling and
keeps the kickback.

## One supply slope cannot suit ss and ff

With α = 0.636 the schematic holds the supply row at tt (-13.8% and +3.1% at 1.62 and
1.98 V) but misses it at ss (-16.0% at 1.62 V) and at ff (-15.7% at 1.98 V, with the
23 pF Cdec). A steeper slope helps ss and hurts ff, because ff trims at a higher VB
where the cell is more sensitive to its overdrive. Sweeping α in scratch runs gave no
value with all three corners inside 15%. The row stays on the pending list with its
figures. On the drawn and resized cell the spread grew: -15.8% at ss, 1.62 V and -20.4%
at ff, 1.98 V (runs ext_lo and c36_ff), because ff now trims at code 55, high on the
steep part of its curve. A slope that follows the corner (for example a VB slope set by a
replica cell) is the next step.

## The drawn cell is slower than its schematic

The extracted ring ran 17 to 22% slower than the schematic ring, all of it from wiring
capacitance on X and the well, TRIP and MID (about 26 fF more on X alone). At ss, 27 C
and 1.8 V the drawn ring reached only 0.82 MHz at code 4, so ss could not trim. C_X alone
could not win it back, since the kit's smallest MIM (2 um a side) gained only 12 to 14%.
The cell now has C_X at 2 um, the middle inverter at L = 0.5 um and the trip stage's NMOS
and foot at W = 3.5 um. The extracted ring reaches 1.105 MHz at ss with VB = 0.20 V and
0.894 MHz at ff with 0.64 V, and the whole circuit trims ss to code 10, tt to 35 and ff
to 55. The candidates are in the layout section of the design notes.

## The resized cell drifts more when cold

The faster cell trims at a higher VB, so less overdrive is left at the trip point and the
rise of |Vtp| at -40 C weighs more. On the extracted circuit temp_drift reads -26.5% at
tt and -25.6% at ss against the 25% limit (clock bench, runs ext_ttcold and ext_cold).
Two other third changes were tried in place of the narrower trip stage, each on the
extracted circuit at -40 C: MLIM at L = 11 um with the trip stage at W = 4 um gave
-27.3% at tt and -26.2% at ss, and C_X at 2.4 um gave -25.9% and -24.5%. None clears tt,
so the row stays on the pending list. Raising the trip point with VB, as the design
review asked, is the fix still open.

## 23 pF of Cdec was not enough for the drawn cell

On the drawn cell vb_ripple read 4.4 mV at ff and 1.98 V with 23 pF (run ext_hi), against
3.2 mV on the schematic cell. We did not separate how much of that is the wiring and how
much the higher VB at which the new cell trims.
29 pF gave 3.89 mV, too close to the row's 3.9 mV, and Cdec is now 36 pF in five plates:
3.52 mV at ff, 1.98 V (run c36_ff). The bias loop's phase margin fell to 61.5 degrees at
ff, code 63, from 69 degrees with 23 pF.

## The first model ran 6 % slow at the fast codes

The model's first cell table came from the cell bench as it was: the cell driven
through two inverters at 1 MHz, with VB through 10 kOhm. Against the extracted ring on
tp_bias at tt it read -6.1 % at code 4 and -4.6 % at code 20, though +0.3 % at code 59.
Two things differed from a ring stage. The input edge came from a small inverter, which
charges C_X through the pass gate more slowly than a cell's output stage (t_fall 12.8
against 10.95 ns in the ring at VB = 0.204 V), and the input period was 1 us where the
ring runs at 0.65 us, and the slow edge depends on how long X sat high (t_rise 50.0
against 47.8 ns). The table's cell is now driven by another cell and loaded like a ring
stage, first at 1 MHz and then again at the ring period that those first edges give.
The model then read within 0.4 % at tt and ff and 0.9 % at ss.

## Icarus passed no parameter into the model's table path

A testbench that handed its own string parameter to the model's `TABLES` parameter
stopped Icarus 13 at elaboration ("Unable to bind variable"); only a literal passed.
The model now also reads `+tables=PATH` at run time, and the testbenches give the table
that way.

## A zero count at CODE+1 could be picked as the nearer

trim_rtl's case c2 stops the ring from code 32 up, with a target (0.578 MHz) that the
ring at code 31 (1.445 MHz) misses by more than twice. The zero count at code 32 was
then nearer the target than code 31's, and the search ended on code 32, where the ring
does not run, with err low. The final choice now never moves to CODE+1 when its count
is zero.

## The first replica law on the old cell

The first law for the pass-gate replica followed the plan, VB = 0.788 VDD + 0.946
VDACB - 0.700 VREPB - 1.000 VREF, on the cell of commit 4945e39. `make predict` (commit
ae380ba) put the cold drift inside 5% at tt and ss, but ff trimmed in the cell's tail and
read -31% at 1.98 V and -16% at 85 C, and at ss, -40 C and 1.62 V codes 0 to 12 asked A2
for less than its floor (dac bench: smallest step 0.01 mV; bias_loop: no crossover at
code 0). The cause was the cell, whose restoring stage left no room for VB at the cold,
low-supply corner. The fix was the new cell and a new law (design notes, third design).

## The new cell turned the tempco round

Gating the trip stage's pull-up by IN gave the cell 1 MHz at VB = 0.27 V at ss, -40 C
and 1.62 V, but the VB that holds 1 MHz then rose toward the cold by about 1 mV/K,
where the old cell's fell by 1.1 to 1.8 mV/K. With the planned replica weight of -0.7
the bias would have moved VB the wrong way, about 0.16 V short at tt, -40 C. The trip
point is now two NMOS thresholds, which rise in the cold faster than |Vtp|. The replica's
leg moved to A2's non-inverting input with a weight of +0.377.

## Edge measures counted a start-up runt

With the new cell the model's edge tables failed at sf with negative delays (for example
-889 ns at VB = 0.33 V), and the ring bench printed negative t_rise from VB = 0.4 V at sf.
A stage gives a runt on its output at start-up, and the measures counted crossings from
time zero, so they paired the wrong edges. Each edge is now timed from the input's
crossing to the first output crossing after it. A VB at which the single driven cell
then misses at its own ring period ends the model's table, as it does at 1 MHz.

## Ring bench timed out at its slowest points

The ring bench with a window that grows until CK has risen four times reached 30 kHz at
VB = 0.6 V at ss, -40 C and 1.62 V, and the next point ran past the 30-minute limit of a
run. The sweep now ends at the first point below 0.1 MHz, and the whole sweep at that
corner takes 6 CPU-minutes.

## A2 at 60.5 degrees with the new network

The new network with five Cdec plates left A2 60.45 degrees of phase margin at ss, code
63, against the 60 of bias_stability. The narrower pass gate kicks VB about half as
hard, so Cdec went to four plates (29 pF). The margin rose to 64.5 degrees there, and the
clock bench reads 3.03 mV of VB ripple at ff, 85 C and 1.98 V against 3.9 mV.

## CI over its CPU budget

The first `.ci/run` of the third design passed every row but took 206 CPU-minutes, over
the 200 allowed. The startup bench's window had been stretched from 14 to 34 us after
the ramp, because the model put ss at code 59 near 8.7 us a period. The fast corners
then counted up to 60 cycles a run, and the nine startup runs cost about 50 CPU-minutes
more. The 14 us window already reads 4 cycles at ss, code 59 (the start-up transient
runs faster than the settled ring), so the window went back to 14 us.

## The split Cdec alone left a 3 % supply step

With Cdec split three plates to VDD and five to VSS, a 50 mV supply step lifted VB at
once by about the 17.7 mV that the law settles to, as planned (0.35% predicted). The
period still moved by 2.98% at tt (supply_step bench, schematic ring). A run of tp_bias
without the ring showed VB falling 10 mV below its settled value a microsecond after the
step and taking about 5 us to come back. The cause is A2's Miller capacitor, which
carries VB's jump into A2's first-stage node and makes the output device pull VB down
until the loop recovers. Doubling Cdec (9.2 mV), halving the Miller capacitor (7.4 mV)
or tripling its series resistor (8.7 mV) barely helped, and A2 on a quiet supply of its
own dipped as far, so A2's supply rejection is not the path. A 0.45 pF MIM capacitor from
VDD to A2's PLUS input steps the input by as much as the first stage was kicked, and it
sits outside A2's loop. With it the bench reads 0.82% at tt, 0.38% at ss and 0.82% at ff.

## A1's tail out of saturation at ss, code 63

With the bias diode and its copies at W/L 0.5, A1's tail at ss, code 63 sat 46 mV short
of saturation and passed 0.685 of its 0.80 uA. The narrow diode unit had a large Vdsat.
The unit is now 8/4 um (W/L 2), and the wider input pair lowers the tail node, so the
tail has 40 mV to spare there (320 mV at tt).

## The larger input pair cost A2 6 degrees

The 24/6 um pair raised gm1 by 15 % and moved A2's crossover from 88 to 97 kHz, and its
0.32 pF of gate sits on MINUS. A2 read 58.1 degrees at ss, code 63. The Miller capacitor
went from 35 x 35 to 39 x 39 um and its resistor from 60 to 80 um, for 65.9 degrees.
A 38 x 38 um capacitor gave 64.7 degrees at ss but 60.3 at the ss_low_rc crossing.

## The long mirror gave a systematic offset

With the mirror at L = 8 um and the output device at L = 2 um with the same W/L, FIRST
sat 20 to 30 mV above MIRROR, an offset of about 0.3 mV at each op-amp and 1.8 mV on VB
at code 32. The output device went to W = 24 um, and the offsets are now 0.04, -0.07 and
0.10 mV.

## The wake count lost states in the simulator

The first enable_core runs counted 10 to 14 cycles instead of 16, and once both
synchroniser flops fell at the same edge. The flips came in latches whose inputs were
not moving, at the first step of a CK edge: the flops' inner nodes hold a few fC, under
ngspice's default charge tolerance, and it stepped across a whole flop switch at once.
Other integration methods, trtol from 2 to 7 and smooth clocks all still failed
somewhere. A charge tolerance of 1 fC with steps of at most 10 ns gave 16 at every
corner, and both enable benches now run with it. While chasing this the flop's master
and slave were given clock inverters with different switching points, so the master
closes before the slave opens whatever CK's slope, and that change was kept.

## The enable logic doubled the whole circuit's run time

With tp_enable's seven flip-flops the whole circuit took 193 s for 3 us at tt against
92 s without them, and a clock run about 9 minutes, which would have put CI far over its
CPU budget. The time went into each step, not into more steps. ngspice's KLU solver
brought it to 85 s, and every sign-off run now uses it (design notes, simulation
settings).

## Sleep current read while VB was still falling

The first enable run read 0.20 uA asleep at tt against 13 nA from the operating point.
VB's park switch (W 0.42, L 8, about 8 uA) emptied Cdec with a time constant of about
1.6 us, and the three plates to VDD were still drawing current in the measuring window.
The switch is now L 1 (about 7 kOhm, 0.2 us), and the same run reads 0.032 uA.

## Sleep leakage at 85 C

From its operating point the whole circuit asleep drew 2.04 uA at ff, 85 C and 1.98 V,
against 2 uA for sleep_idd_corners. The phase drivers' output PMOS, the flip-flops and
the cells' LVT trip pull-ups leak most of it. The supply-leg switch went from L 0.15 to
0.5 um, for 1.95 uA. Lengthening every device of the flip-flop to L 0.5 took it to 1.49
uA but upset the flop at ss (the enable_core bench at ss started with the phases
parked), so that change was not kept.

## The clock bench lost a phase pulse at tt, -40 C

The first CI run of the fourth design (commit 9a8ced9) failed three rows: clock.tcl found
no PHI1 rise between two PHI2 rises at tt, -40 C, 1.8 V, and one mismatch sample went the
same way, so temp_drift, gap_mismatch and untrimmed_spread had no value. The clock
bench ran without the 1 fC charge tolerance of the enable benches, and ngspice flipped a
synchroniser flop at a CK edge, which parked the phases for a cycle. The final run of the
clock bench now takes that tolerance (its trials read CK alone, which the flops cannot
stop while EN is high). To pay for it, the trim search starts from the corner's trimmed
code, and ss and ff take two trials instead of six and four.
