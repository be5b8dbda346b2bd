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
