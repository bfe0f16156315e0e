Design failures
===============

Each note gives what failed, its cause and the fix. Figures name the run
that showed them. Runs are on the schematic unless a note says otherwise.

Wide multi-finger devices stopped the simulator
-----------------------------------------------

An nfet_01v8 of w=4 with nf=2 and l=1 stopped ngspice with "Dsub is
negative" in the model bin it selected. The bin chosen from the finger
width has a negative DSUB in the kit's models. buffer1 and window_bias use
single-finger devices of the same total width.

pfet_01v8_lvt at 0.15 um has no model
--------------------------------------

The first transmission gate used a 0.15 um lvt PMOS, and ngspice found no
valid model name. The kit's lvt PMOS starts at 0.35 um, which the gate now
uses.

A triode input pair does not limit a follower
---------------------------------------------

The first buffer1 held its pair's drains with cascodes, so that the pair
left saturation above the window. In unity gain the output still followed
the input to within 27 mV at 1.46 V (DC sweep at tt). Leaving saturation
cuts the pair's gm by a factor of a few, while the loop gain in the window
is about 500, so the follower keeps following. buffer1 now switches its tail
current to a second pair whose non-inverting gate is vhi above the window,
and shares the tail with a clamp device at vlo below it. The output is then
driven to the edge level with full loop gain (window bench: 249 to 252 mV on
both sides at tt, ss_cold and ff_hot).

The upper edge overshoots before it settles
-------------------------------------------

With both pairs partly on, the output rises about 17 mV above vref near
vin = 1.3 V and then falls back to vref (window bench, reversal_mv 15.6 to
18.1 mV over the corners). Pair A still pulls toward the input while the
steering pair moves its current to pair B. The steering pair was widened and
its vref follower narrowed, which moved the turn-over to about 1.30 V, near
the top of node 1's swing. It is not removed.

The transmission gate was too slow at ss_cold
---------------------------------------------

With nfet 4/0.15 and pfet 10/0.35 the worst on-resistance from 0 to vdd was
2.73 kohm at ss_cold (tg bench), above the 1.7 kohm that 6.2 time constants
in 17 ns allow. Both devices were doubled, which gives 1.29 kohm.

Compensation capacitors counted as oscillator MIM
-------------------------------------------------

buffer2's Miller and bias-hold capacitors were cap_mim_m3_1. buffer2 sits in
osc_core, so they would have counted against the oscillator's 3 pF of
cap_mim_m3_1. The OTAs' capacitors are now cap_mim_m3_2.

The whole circuit simulated at 9 s a clock cycle
------------------------------------------------

The first tone run at tt took 9 s of CPU for each 25 MHz cycle, with 770
time points a cycle at reltol = 1e-4. At the default reltol of 1e-3 it took
2.3 s a cycle. Removing the search logic from the same run (code held at 8)
halved the time points, to 78 a cycle, and the time to 0.9 s a cycle. Each
clock edge into the d_cosim bridge restarts the analog time step, which costs
about 45 extra points an edge. The benches then ran at the default reltol
(they run at 3e-3 since, see below), and the
logic's clock is gated off once the search is done.

The oscillator's amplitude was too small for the attenuator
-----------------------------------------------------------

With the window at vbias +/- (vref - vbias), v02 swung 0.27 V peak at tt
(tone bench, 25 MHz, C1 = 54 and C2 = 58 units). The attenuator's gain
cannot exceed (55 - code)/(55 + output and wiring units), so code 8 could
not come above about 200 mV at the load, and the search would have run out
of range at code 0. The soft corners of buffer1's limit lower the
fundamental of v01 below the window's half-width. The window bias now sets
both edges at 1.2 (vref - vbias) about vcm (window bench: 299 to 304 mV at
tt, ss_cold and ff_hot), and the output-side capacitor went from 6 units to
2.

The ratio fell to 14.7 in the whole circuit
-------------------------------------------

The array trimmed on the core alone (C1 = 48, C2 = 51 units and two quarter
units) gave 16.01 with an ideal stand-in for buffer2. In the whole circuit,
with the real buffer2 and the widened transmission gates, the tone bench read
14.72 at tt and 25 MHz. The ratio was brought back by raising C1 and C2
together, in runs of the whole circuit with the search logic replaced by a
fixed code 8 (about 1 s of CPU a cycle against 3 s): 54 and 57.5 units give
16.01 there and 15.94 in the tone bench with the search running.

The comparator's offset sigma was 4.6 mV
----------------------------------------

The first StrongARM, with a PMOS lvt input pair, read 4.6 mV of offset sigma
at a 0.45 V common mode over 30 samples at tt, and its latch PMOS
contributed most. Its kickback was 100 to 300 fC on each input. A static
PMOS preamplifier with resistor loads now drives the latch, which divides
the latch's offset by the preamp gain and isolates the inputs (offset sigma
2.25 to 2.46 mV at tt, ss_cold and ff_hot, kickback 0.05 to 1.2 fC).

A coarse time step flipped the comparator's decisions
-----------------------------------------------------

With the first comparator the offset bench read -10.75 mV without mismatch.
Its latch regenerates in about 0.1 ns, and at the bench's 0.5 ns maximum
step ngspice stepped across the regeneration and flipped some decisions. A
0.02 ns step gave 0.25 mV, but took 6.8 minutes a run. With the preamplifier
the latch starts from a larger imbalance, and the 0.5 ns step reads -0.25 mV
without mismatch, so the bench keeps that step.

The sign-off would not finish within CI's time
----------------------------------------------

A whole sign-off run at the default reltol had finished two of its 27
whole-circuit runs after 25 minutes on 8 cores, with the 2.5 MHz tone and the
drift runs still going. Each run is one thread, and a 2.5 MHz cycle cost
more than a 25 MHz one. Two remedies were tried on a 30-cycle run at tt.
Device bypass (bypass=1) saved 23% but broke DC sweeps and AC runs (window
bench: -158 mV on the lower edge), so it is not used. A reltol of 3e-3 saved
39%, left DC and AC figures unchanged (window and pm benches) and moved the
ratio by -0.3% in a fixed-code run. The benches now run at reltol 3e-3 with
KLU, and the array was retrimmed at that tolerance to C1 = 54.5 and C2 = 58
units (16.05 in the fixed-code run).

The top plate's keeper moved the level it was to hold
-----------------------------------------------------

The first keeper of the attenuator's top plate was a 9 fF switched capacitor
switched by two of the project's transmission gates (nfet 8/0.15, pfet
20/0.35). In the ``hold`` bench at tt, with the tone on the bottom plates,
the top plate settled 29 mV above vbias; with a steady input it settled
4.5 mV below. The gates' channel charge, tens of fF against 9 fF, is
injected at every turn-off and depends on the tone's level, so the keeper
pumped the level instead of holding it. The keeper is now 36 fF switched by
minimum lvt devices (0.42/0.15 and 0.42/0.35), whose charge is a few
hundredths of Cs. The ``hold`` bench then reads 1.1 mV at tt, 1.7 mV at
ff_hot and -0.1 mV at ss_cold (schematic, ``signoff sim`` of each corner).
With the bench on the shared sources (vbias through 1 kohm), the bias block
and the vcm buffer in place of ideal sources, it reads 1.2 mV at tt, 1.5 mV
at ff_hot and -0.1 mV at ss_cold (schematic, ``signoff sim`` of each corner).

The sampled transfer read the simulator's ringing
-------------------------------------------------

The first ``sampled`` run at tt and 25 MHz (schematic, ``signoff sim``) read
3.8 mV between v01 and the
unloaded copy of buffer1 at the end of the sampling phase. The record showed
v01 alternating by +/-4 mV from one 2 ns time step to the next while the copy
stayed smooth: the trapezoidal rule's ringing at reltol 3e-3, not buffer1.
Sampled 0.2 ns later, the same record read at most 0.8 mV. Gear's method
removed the ringing but ran past 20 minutes for 112 cycles. The bench now
damps the trapezoidal rule (xmu = 0.49); ngspice on a copy of that run's
deck, 40 cycles at tt and 25 MHz, then read at most 2.8 mV, with differences of either
sign that move with the sampling instant, the tolerance of reltol 3e-3. The
row's limit of 5 mV sits above that tolerance.

The search ends above the threshold at ss_cold and ff_hot
---------------------------------------------------------

With voff = +12 mV the calib bench ends at 282.2 mV at ss_cold and 283.1 mV
at ff_hot (schematic, ``signoff sim`` of each corner), above the 275 mV
limit, while tt ends at 267.0 mV. ngspice on a copy of the ff_hot run's deck
(schematic), saving also the top plate, the replica and the comparator,
showed the cause. The
tone at the top plate carries a ripple inside each clock cycle: a dip of
about 50 mV 2 ns after each phase edge and a rise of about 40 mV after it,
where v02 takes C3's charge and buffer2 recovers. At the load it is about
30 mV peak-to-peak. At the comparator's strobe the crest stayed 7 to 57 mV
below the replica at every code of the search, so every bit was dropped,
while the load's half peak-to-peak, which takes the ripple's peaks, read
289 mV. The run with the extra vectors saved ended at code 0, the
``signoff sim`` run at code 2. Not fixed
yet: the ripple at v02 has to settle before the strobe and before the load,
or the output has to be filtered; the row stays in ``signoff/pending``.
After buffer1's nulling resistor changed, the clean-clone sign-off run of
commit 35d6d4e read 281.8 and 292.8 mV at ss_cold and 262.7 and 288.3 mV at
ff_hot (voff -12 and +12 mV), and 245.0 and 274.8 mV at tt.

buffer1 had 5 degrees of phase margin at ss_cold
------------------------------------------------

The pm bench at ss_cold read 5.1 and 11.5 degrees for buffer1 in its two
phases, with the loop gain crossing 0 dB at 610 to 630 MHz, against 81 to
88 degrees at tt. The loop gain stayed flat at 32 dB from 6 to 40 MHz: the
Miller capacitor no longer split the poles. Its nulling resistor was a PMOS
in triode with the gate at vss, whose resistance at 1.62 V and -40 C, with
its source near vdd - Vsg of the output device, rose to tens of kohm. With
fixed resistors of 1, 2 and 3.5 kohm in its place the same deck read 69 to
112 degrees. The resistor is now 2 kohm of res_high_po, and the pm bench
reads 70 to 78 degrees at tt, 88 to 97 at ss_cold and 61 to 63 at ff_hot
(schematic, ``signoff sim`` of each corner).

The offset bench failed under KLU
---------------------------------

In the clean-clone sign-off run of commit 35d6d4e, 88 of the 90 offset runs
stopped at its operating point or in its
first nanoseconds with "timestep too small" at a follower's p-well diode,
so the comparator and path rows had no value. The KLU solver, which the
whole-circuit benches use since the reltol change, was the cause: ngspice
on a copy of that run's tt sample 1 deck ran through with Sparse 1.3
(schematic: -2.25 mV for the comparator, -15.75 mV for the path), while
reltol 1e-3 with KLU failed the same way. The
offset bench now selects Sparse 1.3 itself.

The sampled bench ran past its time-out at 2.5 MHz
--------------------------------------------------

In the clean-clone sign-off run of commit 35d6d4e the ``sampled`` runs at
2.5 MHz and tt or ss_cold reached the bench's 45-minute limit. A record 16
cycles shorter did not mend it: in the clean-clone run of commit c6a57c0
the same two runs reached the limit again, and ff_hot took 15 minutes,
while the 25 MHz runs took 20 s to 5 minutes.

The cause was the time step, not the record's length. The step limit was
0.05/fclk, 20 ns at 2.5 MHz. ngspice on copies of those runs' decks, every
node saved (schematic, tt and ff_hot), showed C3's plates and the load
alternating by +/-6 to 7 mV, and the attenuator's top plate by +/-1 mV, from
one 20 ns step to the next while the core held, the trapezoidal rule's ringing, until the
step control caught it; from then on it cut the step to 0.01 to 0.3 ns and
spent 500 to 2000 points a cycle. In the same deck, 5 cycles at tt cost
228 s with the 20 ns limit; 6 s with a 2 ns limit and abstol 1 nA, with no
step-to-step ringing left at the load; 34 s with the 2 ns limit and abstol
0.1 nA; and 246 s with the 2 ns limit at the default abstol of 1 pA, where
the step control follows sub-nA capacitor currents. A lower xmu (0.3) cost
350 s; Gear's method took 251 s for 8 cycles at ff_hot where the damped
trapezoidal rule took 30 s. abstol 1 nA with the 20 ns limit took 4 s but
left the load ringing by +/-13 mV. The top plate was also never reset in
this bench, so it started wherever the operating point left it: at ff_hot
it stood at 0.43 V in a trough of cycle 25, with the follower cut off and
the load at 32 mV.

Fix: the bench's step limit is 2 ns at both clocks, abstol is 1 nA (1 nA
held over a 200 ns phase moves node 1 by 0.3 mV), and the attenuator is
reset once, in cycle 3, as the search's first code resets it. ``signoff
sim`` at tt, ss_cold and ff_hot (schematic) then read 0.024 to 0.042 mV at
2.5 MHz and 0.245 to 2.779 mV at 25 MHz, in 10 to 77 s a run. The 2.82 mV
that ff_hot read at 2.5 MHz before was read from a record with that ringing
in it.
With arst driven through 200 ohm, 0.6 ns after the rising edge as the logic
drives it, ``signoff sim`` at the three corners read 0.015 to 0.07 mV at
2.5 MHz and 0.26 to 2.784 mV at 25 MHz (schematic).

The same two settings speed up the whole-circuit benches as well (``signoff
sim`` at tt, schematic, on a copy of the tree): tone at 2.5 MHz 674 s
calib 440 to 454 s, drift 552 to 666 s and startup 911 s, where the
sign-off run of commit 35d6d4e took up to 22, 13, 19 and 20 minutes. They
also move the figures: the ratio at tt read 15.959 at 2.5 MHz and 16.003 at
25 MHz (15.983 and 15.985 before) and calib at tt with voff = +12 mV read
283.3 mV instead of 274.8 mV, both at final code 8. Those benches keep
their settings until their figures are compared at every corner.

The follower's well diode made the answers at out wrong
--------------------------------------------------------

In the combined models that the sign-off runs load,
``sky130_fd_pr__model__parasitic__diode_pw2dn`` has a series resistance of
900e-12 ohm per um^2, which the follower's 400 um^2 divides to about
2e-12 ohm. The matrix was then ill-conditioned: with its gate held, the
replica's output wandered between 642.6 and 676.6 mV at tt and between 795
and 935 mV at ff_hot, in jumps of 13 to 31 mV, and the offset bench read
one ff_hot deck as -14.25 or +5.25 mV depending only on the saved vectors.
The follower's p-well junction now uses the kit's resistor-free model of the
same junction, with its two capacitance multipliers taken from the corner's
own parameters (``cells/well_diode.spice``, loaded through the
configuration's ``[spice] include``). An AC run of both models side by side
read 143.4 fF at tt, 113.1 fF at ff and 173.7 fF at ss for each, so the
junction's capacitance is unchanged. The substrate junction (ps2dn, between
vss and vdd) keeps the kit's model, since both its ends are supplies.

The vcm buffer had 51 degrees with 2 pF
---------------------------------------

buffer2_ac read 51.3 degrees with 2 pF on buffer2's output at ff and 100 C,
at every supply (schematic, ``signoff sim``). The Miller resistor was swept
first: 2, 3, 4, 5 and 6 squares of res_high_po_0p35 read 48.3, 51.3, 51.5,
47.8 and 40.4 degrees there, so the nulling zero could not recover it. The
vcm buffer is now its own cell, buffer2 fed back from its own output ahead
of a series resistor of about 0.41 kohm (res_high_po_2p85, one square) that
hides the switched load from the loop. With 2 pF behind the resistor the
bench reads 62.7 to 86.7 degrees over the 27 points of the three corners
(``signoff sim`` of buffer2_ac, schematic). The resistor with 2 pF adds a
0.8 ns time constant, short against a 17 ns phase.

Sign-off runs that failed or ran long
-------------------------------------

The sign-off run of commit c6a57c0 ended SIGNOFF FAIL on buffer1_sampled
alone, whose 2.5 MHz runs at tt and ss_cold reached the 45-minute limit:
over the bench's time step of 20 ns at 2.5 MHz the trapezoidal rule rang
(see "The sampled bench ran past its time-out at 2.5 MHz"). The offset
bench selects Sparse 1.3, as 88 of 90 offset runs stopped at their operating
point under KLU in the run of commit 35d6d4e. That run, with three
single-bench runs beside it for its first 30 minutes, took 113 minutes and
587 CPU-minutes, its longest run 23 minutes. The clean-clone run of commit
d91c742 took 36 minutes of wall time and 279 CPU-minutes (16726 s of user
time), its longest runs startup (14.1 minutes) and tone (10.4 minutes).

The whole circuit costs about 3 s of CPU for each 25 MHz clock cycle at
reltol 1e-3 while the search runs (tone bench at tt, 200 cycles in about 10
minutes), and about 1 s a cycle with the logic replaced by a fixed code
(profile runs of 12 cycles). Each clock edge into the d_cosim bridge
restarts the analog time step, which doubles the time points, so the
logic's clock is gated once the search is done. At reltol 3e-3 the
``sampled`` bench (core, clock generator and attenuator, no logic) took
175 s for its first 24 cycles at tt and 25 MHz, operating point included.

The window, calib and startup benches ran long
----------------------------------------------

In the clean-clone sign-off run of commit c283d7a these three benches took
172 of the 279 run-minutes: window 62.6 minutes over 27 runs, calib 68.0
over 6 (12.1 at ss_cold with voff = -12 mV) and startup 41.7 over 3 (14.6
at ss_cold). Each was changed in its settings or record only, and each new
setting was compared with a tight run (reltol 1e-4, small step limit) at tt
and ss_cold. The runs below are ``signoff sim`` runs, or copies of their
decks run by hand with the sign-off's ngspice start-up file, on the
schematic, at most three at a time on the shared 8-core machine. Times are
the user time of the one ngspice thread. A run here takes about half as
long as the same run inside a full sign-off, where 8 runs share the cores.

Window bench
~~~~~~~~~~~~

Each of the 241 points of the DC sweep went through gmin stepping. Under
the sign-off's start-up file (``ngbehavior=hsa``) Newton's method failed
from the previous point every time, and the point converged only through
dynamic and then true gmin stepping. A copy of the deck run without that
file converged directly in 1.4 s (and read the upper edge 0.06 mV lower). Removing the idle follower, whose
substrate junction carries the kit's pico-ohm series resistance, and loading
every unused bias leg did not help under that mode, so the circuit is left
as it was. The sweep now steps 50 mV. The clip levels are read at grid
points (0.4, 0.95 and 1.5 V), so they do not change, and the reversal check
reads the largest overshoot at 50 mV spacing.

.. list-table::
   :header-rows: 1

   * - Run (ss, 1.62 V, 100 C)
     - vs_hi_mv
     - vs_lo_mv
     - edge_mismatch_pct
     - reversal_mv
     - CPU, s
   * - 5 mV sweep, reltol 3e-3
     - 377.257
     - 374.253
     - 0.7995
     - 9.817
     - 135
   * - 50 mV sweep, reltol 3e-3
     - 377.257
     - 374.253
     - 0.7995
     - 9.688
     - 13

The same decks at reltol 1e-4 (a DC sweep has no step limit) read every
figure of the 18 points at tt and ss_cold exactly as at 3e-3 to the digits
printed, for example edges -1.853% apart at ss_cold, 1.62 V and -40 C in
both. The whole bench, 27 runs, took 5.2 minutes against 62.6 in the
sign-off run, and its three rows read the same ranges as that run (370.44 to
379.21 mV, 372.14 to 377.37 mV and -1.853 to 1.884%).

Calib bench
~~~~~~~~~~~

The bench ran at a 0.2 ns step limit throughout, which bound nearly every
step (82585 time points at ss_cold). The limit is now 0.5 ns. Its latch
regenerates in about 0.1 ns, so a pulse source with four corners 0.3 ns
apart, from 0.5 to 1.4 ns after the falling clock edge, forces breakpoints
just before each strobe (21.15 ns into the cycle at ss_cold). Each
breakpoint cuts the step to tens of ps and the decision is resolved. The
decision check still compares each of the 112 decisions with the sign of
the input at its strobe.

.. list-table::
   :header-rows: 1

   * - Run (voff = -12 mV)
     - amp_mv
     - amp_precal_mv
     - power_mw
     - Code
     - Decision errors
     - Time points
     - CPU, s
   * - ss_cold, 0.2 ns (before)
     - 232.19
     - 231.28
     - 3.8078
     - 11
     - 0
     - 82585
     - 360
   * - ss_cold, 0.5 ns and strobe breakpoints
     - 231.21
     - 231.81
     - 3.8080
     - 11
     - 0
     - 53504
     - 273
   * - ss_cold, tight (reltol 1e-4, 0.1 ns)
     - 230.95
     - 231.42
     - 3.8080
     - 11
     - 0
     - 222654
     - 952
   * - tt, 0.2 ns (before)
     - 240.75
     - 219.47
     - 4.6751
     - 6
     - 0
     - 83890
     - 343
   * - tt, 0.5 ns and strobe breakpoints
     - 240.72
     - 220.23
     - 4.6750
     - 6
     - 0
     - 54800
     - 281
   * - tt, tight (reltol 1e-4, 0.1 ns)
     - 238.07
     - 216.89
     - 4.6749
     - 6
     - 0
     - 228680
     - 951

At tt the old and the new setting both read the amplitude 2.7 mV above the
tight run, and the precal figure 2.6 and 3.3 mV above it. That offset comes
from the sign-off's reltol of 3e-3 and not from the step limit. Over tt,
ss_cold and ff_hot with voff = -12 and +12 mV the new setting reads 231.21
to 264.27 mV, with no decision error in any of the six runs. At ff_hot the
search ends on code 0 (237.64 and 236.82 mV), as ``atten_range`` records.
Three other settings were tried at ss_cold and dropped:

- a 0.5 ns limit with breakpoints every 0.2 ns over 2 ns read 231.32 mV but
  kept 61873 time points (302 s),
- a 0.8 ns limit ended the search on code 10 and read 236.92 mV (213 s),
- Gear's method at 1 ns ended on code 10 and read 236.33 mV (322 s).

The time points fell by a third but the run time by a fifth to a quarter
(4.6 and 4.7 minutes a run here), because most of the remaining points
lie in the 4 ns after each clock edge, where the switches, the clock
generator and the logic's bridge hold the step short at any limit. The six
runs took 28.5 minutes, and calib remains above the 8 minutes a run and 30
in all that the sign-off aims at. The record stays at 335 cycles. After the search the follower's output
level still falls by 14 mV over the eight periods that the amplitude is
read on (see "The amplitude after calibration includes a falling level"),
so a shorter record would move the figure by 4 mV at ss_cold.

These comparisons ran on the schematic core and with the amplitude taken
across the whole record. The calib bench now runs on the extracted core
and takes the amplitude period by period, and neither was compared again
with a tight run. The startup comparison below is also on the schematic.

Startup bench
~~~~~~~~~~~~~

The figure compares two amplitudes of v02 in the same run, and its margin
is 10%. The bench now ends two tone periods after cycle 600 after enable
(25.4 us in place of 29.3 us), reads the final amplitude over those two
periods, and runs at reltol 1e-2. Read over two final periods, the old run
at ss_cold gives 0.016% in place of 0.018%.

.. list-table::
   :header-rows: 1

   * - Run
     - Amplitude at cycle 600, V
     - Final amplitude, V
     - settle_err_pct
     - CPU, s
   * - ss_cold, reltol 3e-3, 29.3 us (before)
     - 0.32685
     - 0.32679
     - 0.018
     - 456
   * - ss_cold, reltol 1e-2, 25.4 us
     - 0.33425
     - 0.33370
     - 0.164
     - 203
   * - ss_cold, tight (reltol 1e-4, 0.2 ns), eight final periods
     - 0.32725
     - 0.32744
     - 0.059
     - 1717
   * - same tight run, two final periods to 25.4 us
     - 0.32725
     - 0.32732
     - 0.021
     - 
   * - tt, reltol 3e-3, 29.3 us (before)
     - 0.30934
     - 0.30926
     - 0.026
     - 479
   * - tt, reltol 1e-2, 25.4 us
     - 0.31042
     - 0.30734
     - 1.002
     - 199
   * - tt, tight (reltol 1e-4, 0.2 ns), 25.4 us
     - 0.30525
     - 0.30529
     - 0.013
     - 1416

At reltol 1e-2 the amplitude itself reads 2% high at ss_cold and 0.7% high
at tt, and it wanders by about 1% from one tone period to the next (305 to
312 mV at tt over the last nine periods). That wander is the 1.0% that the
figure reads at tt, against 0.013% in the tight run. It is a tenth of the
row's margin, so the looser setting stands for this row alone, and no other
figure may be read from this bench at that setting.

Stray charge on the node-side plates spread the ratio over the corners
----------------------------------------------------------------------

The tone bench read 15.98 at tt but 16.47 to 16.49 at ss_cold and 15.50 to
15.55 at ff_hot (schematic, reltol 3e-3), and reference runs agreed. The
node-side plates of C3 and C4 carried the junctions of three full-size
transmission gates each (transfer, sampling and reset), and every gate that
opened left a channel charge that followed the signal. The ``coeff`` bench
(reltol 1e-4, 0.2 ns step limit, 42 cycles at 25 MHz, schematic) fitted the
charge that each transfer moved against the state equations:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Corner
     - a_eff
     - b_eff
     - p4, %
     - p3, %
     - hold1, %
     - hold2, %
   * - first circuit
     - tt
     - 0.414
     - 0.368
     - 12.81
     - 11.50
     - 5.39
     - 4.72
   * - first circuit
     - ss_cold
     - 0.433
     - 0.370
     - 9.36
     - 8.24
     - 3.49
     - 2.90
   * - first circuit
     - ff_hot
     - 0.396
     - 0.363
     - 15.80
     - 14.18
     - 6.74
     - 5.92
   * - no loss capacitor
     - tt
     - 0.450
     - 0.362
     - 3.41
     - 3.14
     - 1.53
     - 1.05
   * - no loss capacitor
     - ss_cold
     - 0.459
     - 0.366
     - 2.53
     - 2.37
     - 1.10
     - 0.69
   * - no loss capacitor
     - ff_hot
     - 0.440
     - 0.356
     - 4.27
     - 3.82
     - 1.65
     - 1.22

hold1 and hold2 are the steps of node 1 and node 2, in percent of their
level, while the transfer gates open. The fix removes the reset gates from
the node-side plates, since the reset releases into a sampling phase that
sets both plates afresh. The four node-side gates are the ``tgs`` cell
(half the ``tg``), each far-side gate is two ``tg`` in parallel, which
costs nothing in the ratio, and a half-size dummy (``tgd``) on node 1 and on
node 2 takes back the channel charge that the transfer gate leaves there.
The spread of p4 over the three corners fell from 6.4% to 1.7% and that of
p3 from 5.9% to 1.5%, still above the 0.3% that the budget allows. The rest
is mostly channel charge, which grows with the supply and falls with the
thresholds: a_eff moves by 4% over the corners while a_eff + p4 stays at
0.484 within 0.1%. The ratio itself moved only 0.5% between the corners
(core-only reference runs below), so the terms cancel in part, but the
budget on p3 and p4 is not met. With the loss capacitor and the final trim
the ``coeff`` bench reads p4 = 3.45, 2.58 and 4.25% and p3 = 15.84, 15.26
and 16.25% at tt, ss_cold and ff_hot (25 MHz, schematic). At 2.5 MHz the
same bench reads a_eff and b_eff within 0.1% of the 25 MHz figures at every
corner, so the half-size gates settle within the 25 MHz phase at ss_cold.
Further steps, not tried yet: bottom-plate timing of the far-side gates
(an early phase from the clock generator), and gate sizes that make the
channel charge on C3's node-side plate track that on C4's.

The loss is a MIM ratio
-----------------------

The node-2 loss is the capacitor CL, 8 units from C3's node-side plate to
vss. It is switched with C3, between vcm in the sampling phase and node 2
in the transfer phase, so it takes no switch of its own and its ratio to C2
holds over the corners. The loss was set from THD and amplitude in
core-only reference runs (``coeff`` bench at 210 cycles, reltol 1e-4,
schematic, tt, ratio and THD from ``tools/tone.tcl`` over cycles 64 to 200):

.. list-table::
   :header-rows: 1

   * - CL, units
     - Window
     - Ratio
     - THD, dBc
     - H2, dBc
     - H3, dBc
     - v02, mV
   * - 5
     - 1.4
     - 16.71
     - -27.6
     - -35.2
     - -29.5
     - 358
   * - 7
     - 1.4
     - 16.29
     - -29.8
     - -32.9
     - -33.3
     - 310
   * - 8
     - 1.4
     - 16.13
     - -30.6
     - -32.0
     - -37.1
     - 282
   * - 9
     - 1.4
     - 16.00
     - -30.0
     - -30.1
     - -47.7
     - 246
   * - 7
     - 1.5
     - 16.32
     - -30.3
     - -34.3
     - -33.1
     - 336
   * - 8
     - 1.5
     - 16.15
     - -31.2
     - -32.8
     - -37.2
     - 307

With more loss the third harmonic falls fast but the second rises, because
buffer1's limit is not symmetric: its upper corner overshoots by about
13 mV before it settles (window bench, reversal_mv) while the lower one does
not, and v01 sits about 10 mV above node 1 in the running loop. The window
was widened from 1.2 to 1.5 (vref - vbias) to hold the amplitude, and CL is
8 units.

The ratio was trimmed on reference runs
---------------------------------------

With the loss in place, C1 = 54 and C2 = 58 units read 16.15 at tt (core-only
``coeff`` deck, reltol 1e-4, 25 MHz, schematic). C1 and C2 were lowered
together, keeping (C4/C1)/(C3/C2) at 1.25 within 0.5%, to 53.75 and 57.25
units (quarter-unit trims, each on a site of its own). The reference runs
are the ``coeff`` deck with a longer record (``signoff sim ... coeff
--at cycles=210``, and ``--at fclk=2.5e6 --at cycles=170`` at 2.5 MHz),
with the ratio and THD from ``tools/tone.tcl`` over 136 cycles from two
starting cycles. The tone bench ran at its sign-off options (reltol 3e-3,
KLU, search running, code 8 from cycle 64), on the schematic:

.. list-table::
   :header-rows: 1

   * - Run
     - Clock
     - tt
     - ss_cold
     - ff_hot
   * - reference, ratio (windows from cycle 64 and 72)
     - 25 MHz
     - 16.004, 16.004
     - 16.000, 16.000
     - 16.000, 16.000
   * - reference, THD, dBc
     - 25 MHz
     - -31.10
     - -31.56
     - -30.32
   * - reference, v02 half span, mV
     - 25 MHz
     - 307
     - 332
     - 273
   * - reference, ratio (windows from cycle 12 and 32)
     - 2.5 MHz
     - 15.984, 15.987
     - 15.979, 15.982
     - 15.978, 15.978
   * - reference, THD, dBc
     - 2.5 MHz
     - -31.09
     - -31.40
     - -30.29
   * - tone bench, ratio
     - 25 MHz
     - 16.006
     - 15.999
     - 15.999
   * - tone bench, THD, dBc
     - 25 MHz
     - -30.98
     - -31.49
     - -30.15
   * - tone bench, ratio
     - 2.5 MHz
     - 15.984
     - 15.982
     - 15.986
   * - tone bench, THD, dBc
     - 2.5 MHz
     - -30.94
     - -31.27
     - -30.38

The 25 MHz reference runs had the upper window resistor at 23.6 um. It is
23.35 um in the tone runs, which moves the upper edge down by about 1.2 mV.
The tone bench agrees with the reference within 0.05% on the ratio and
0.17 dB on THD at both clocks. Each reference run took 195 to 300 s and each
tone run 190 to 210 s of CPU (one ngspice thread a run). At 25 MHz every corner reads 16.000 within 0.03%, which
looks like the mode locking of the sampled loop; at 2.5 MHz the same
circuit reads 15.98, so the trim does not rest on the locking band. The
coefficients at 2.5 MHz agree with those at 25 MHz within 0.1% on a_eff and
b_eff (``coeff`` bench, ``--at fclk=2.5e6``), so the half-size node-side
gates settle at 25 MHz.

v02 falls short of the amplitude margin at ff_hot
-------------------------------------------------

At ff_hot v02 peaks at 273 mV in the reference run and 278 mV in the tone
bench at 25 MHz, against 272 mV that the attenuator needs with Vs 10% low
(about 302 mV at the nominal Vs). A window of 1.7 (vref - vbias) would give
about 309 mV, but the window bench then read edges 3.8% apart at ff_hot
(1.98 V, 100 C) and -1.8% at ss_cold (1.62 V, -40 C), beyond the 2%
that the edges must match (``signoff sim ... window``, schematic). At 1.5 the
same three points read 0.4%, -1.5% and 2.2% with the upper resistor at
23.6 um, and the resistor was cut to 23.35 um to centre them. Not fixed:
the lower clip level at ff_hot (308 mV against 362 mV above, ``coeff``
bench) is what costs the amplitude.

THD at -30 dBc
--------------

Three attempts are recorded. All figures are core-only reference runs at
tt and 25 MHz unless stated (schematic, ``coeff`` deck, reltol 1e-4).

1. Loss of 5 units, window 1.4 (vref - vbias): -27.6 dBc at tt, -27.1 at
   ss_cold and -28.5 at ff_hot (336 cycles). H3 dominated (-29.5 dBc).
2. Loss of 7 and of 9 units, window 1.4: -29.8 and -30.0 dBc. H3 fell to
   -47.7 dBc at 9 units, but H2 rose to -30.1 dBc and v02 fell to
   246 mV. The second harmonic comes from buffer1's asymmetric limit
   (upper corner overshooting, lower edge softer) and from v01 sitting
   about 10 mV above node 1 in the running loop.
3. Loss of 8 units, window 1.5: -31.2 dBc at tt with C1 = 54 and C2 = 58;
   after the trim, -31.1, -31.6 and -30.3 dBc at tt, ss_cold and ff_hot,
   and -31.0, -31.5 and -30.1 dBc in the tone bench at its sign-off
   options. The row is met on the schematic with 0.15 dB to spare at
   ff_hot, where H2 is -30.9 dBc.

The drawn core left buffer1 with 39 degrees of phase margin
-----------------------------------------------------------

The first drawn core passed DRC and LVS, but the ``osc_core_pm`` bench on
its extracted netlist read 46.7 and 52.5 deg for buffer1 at tt and 39.0
and 40.3 deg at ff_hot, and 45.7 deg for buffer2 at tt, where the same
bench on the schematic reads 62.0 to 78.3 deg. The extraction put 300 to
350 fF of wiring on c3b, c4b, n1 and n2 and 100 to 160 fF on buffer-internal
nets. Every capacitor was interleaved over all 13 columns, so each column
carried a metal4 track for every node, and each far-side plate ran a
metal2 track across every row. The links between channels all stood at the
right edge of the block, so every linked net's tracks ran across the whole
width, and the compensation capacitors sat in a row of their own above
both buffers.

Switching off the wiring of single nets in the extracted netlist at
ff_hot showed that the far-side plates c3b and c4b, which buffer1 drives
through S4 and S6, cost about 7.5 deg, and buffer1's mirror node c1 about
4.5 deg for 27 fF.

Fix: the array now deals its point-symmetric pairs in bands from the centre
column outwards (C3 and C4 in the middle), neighbouring columns share one
channel, each far-side plate is collected by one vertical spine next to its
units, each link is placed next to its own pins, and the compensation
capacitors sit in the rows beside the output devices. The full sign-off
run of ``signoff/osc_core.toml`` then read 55.3 and 55.5 deg for buffer1 at
ff_hot and at least 61.0 deg elsewhere (extracted, capacitance only), with
94 to 148 fF left on each node and plate. The 0.3 deg of margin at ff_hot
is thin. Interleaving the capacitors again will need shorter or shielded
plate wiring first.


The offset bench read the simulator, not the comparison path
------------------------------------------------------------

After the follower's well junction lost its series resistance, ``signoff
sim`` of the offset bench (30 samples, schematic, commit f26cf69) read a
path offset sigma of 4.53, 4.23 and 3.64 mV and a mean of -3.5, -5.75 and
0.15 mV at tt, ss_cold and ff_hot. At ss_cold every one of the 30
comparator-alone samples read negative, with a mean near -7 mV. Three
causes were found, each in the bench.

- The bench stepped at up to 0.5 ns across the latch's regeneration. With
  time points forced 50 ps apart for 1.5 ns after each strobe edge, the
  same bench at ss_cold reads +0.25 mV without mismatch.
- reltol 3e-3 lets a node stop up to 3.6 mV from its answer. Once the
  followers had an input resistor (see the next note), tt sample 7 read
  -7.32 mV at 3e-3, +1.68 mV at 1e-4 and +1.67 mV at 1e-4 with the
  resistor shorted. Its comparator alone read -1.25 mV and +0.75 mV.
- The follower gate was an ideal source. It is now driven as the
  attenuator drives it: a staircase through 200 ohm and 55 MIM units,
  with 20 fF of wiring. A reset switch first set the gate's level, but its
  channel charge moved the whole staircase by +20 to +30 mV, so that the
  trip of ff_hot sample 13 fell below the record. A 10 Mohm bleed to vref
  now sets the level.

The bench now runs at reltol 1e-4 with Sparse 1.3, writes each strobe's
input and decision, and tools/decisions.tcl takes the offset as the input
at which the decisions change, from the gate voltages that the run really
reached. It also counts the decisions that disagree with that threshold,
and every run so far counted none.

The follower sink's bias sat below its compliance
-------------------------------------------------

At ss_cold the follower's bias input (ib_fol, ib_rep) sat at 0.19 V, below
the 0.3 V that the bias block's cascode outputs need: its 2/1 pfet diode
needed 1.43 V of Vsg at 10 uA, -40 C and 1.62 V. The diode and its mirror
are now 16/8 lvt devices (see the next note for their size). The offset
bench without mismatch reads 0.52 V at ss_cold and 1.16 V at ff_hot.

The path offset sigma was 4.2 to 4.8 mV
---------------------------------------

With the bench corrected (reltol 1e-4), ``signoff sim`` read a path sigma
of 4.16 mV at tt and 4.75 mV at ss_cold over 30 samples, against a
comparator alone of 2.47 and 3.17 mV, so the followers added about 3.4 mV.
A follower in weak inversion turns 1% of sink current into about 0.4 mV of
Vgs, and the sink's current passed through three small mirrors. The first
fix of the bias compliance had made the pfet mirror a 10/1 lvt pair, whose
Vt sigma of 3.4 mV a device (10.9 mV um for pfet_01v8_lvt) gave about 7% of
current a follower. The pfet mirror is now 16/8 lvt, the nfet diode 8/4,
the two bias block outputs that feed the followers 8/4 with the W/L of the
others, and the follower device 80/0.5 (0.86 mV a device).

The load carried a kick that the comparator never saw
------------------------------------------------------

At the start of the sampling phase C3 and C4 switch onto v02 and vcm, and
the attenuator's top plate dips by about 40 mV and then overshoots by about
12 mV for 4 ns. The comparator strobes at the end of that phase, when the
top plate has settled. In the strobe bench's circuit (code 8, cycles 48
to 80, 2 ns step, before the follower's final sizes) the load's half peak-to-peak exceeded the half
peak-to-peak at the strobes by 9.4 mV at tt and 9.7 mV at ff_hot, and
amp_mv took the kick while the search did not.

The follower now has an input low-pass of about 10 ns: 250 kohm of
res_high_po with the attenuator's two output-side MIM units behind it, so
that the attenuator's gain does not change. Filtering the recorded top
plate showed that 5 ns still leaves 4 mV at the trough and 10 ns less than
1 mV. The tone loses about 0.5% at f_clk/16, which the search takes up.
The replica has the same filter, so both gates see the same source
impedance. The ``strobe`` bench prints the difference (kick_mv) at a fixed
code.

The whole-circuit figures moved with the step limit
---------------------------------------------------

A 0.2 ns step limit instead of 2 ns moved calib's figure by 10 mV. The
strobe bench's circuit at tt (code 8, 80 cycles, before the follower's
final sizes), measured over cycles 48 to 80, read the tone at the strobes as
239.5 mV with a 2 ns limit, 234.1 mV with 0.5 ns, 227.7 mV with 0.3 ns,
229.0 mV with 0.2 ns and 230.0 mV with 0.1 ns and reltol 1e-4, and v02 as
354 mV at 2 ns against 345 mV at 0.1 ns. The damped trapezoidal rule (xmu
0.49, abstol 1 nA) at 2 ns read 238.9 mV. Time points forced 0.2 ns apart
for 6 ns after each clock edge, with 2 ns between, read 230.2 mV but cost
more than the plain 0.2 ns limit. The error is charge carried through the
switch edges. The calib and strobe benches now limit the step to 0.2 ns.

The search runs out of range at ff_hot
--------------------------------------

With the follower's final sizes the calib bench (``signoff sim``,
schematic, 0.2 ns step) read 241.6 and 265.5 mV at tt (final codes 6 and
1), 255.4 and 274.2 mV at ss_cold (codes 8 and 4) and 241.7 and 241.8 mV at
ff_hot (code 0 both) for voff = -12 and +12 mV. Every run judged its 112
decisions against the comparator's input and found none that disagreed by
more than 1 mV. At ff_hot the tone at code 8 is only 201.5 mV (228.4 mV at
tt, 248.2 mV at ss_cold), so no code reaches the threshold and the search
keeps every bit clear. The larger follower's gate capacitance and the
input filter also cost the attenuator about 3% of gain, which moved the
tt codes down. The range is to be set again with the oscillator core of
higher amplitude. Not fixed.

The offset bench was not converged to 1 mV
-----------------------------------------

ngspice on a copy of one offset run (tt sample 7, drawn with ngspice's
default seed) read the path offset as -4.27 mV at the bench's setting
(reltol 1e-4, 0.5 ns step, 50 ps points after each strobe) and -2.90 mV at
reltol 1e-5 or with a 0.1 ns step, while the comparator alone read
-2.25 mV in all three.

Cause: the path's staircase steps with 1 ns edges at the start of each
cycle, and at a 0.5 ns step limit ngspice stepped across them. The error
stays as charge on the follower's gate, which only a 10 Mohm bleed ties
to vref.

Fix: the bench forces time points 0.1 ns apart over the first 1 ns of each
cycle and at 1.2, 1.5 and 2 ns. Run again on copies of four offset runs of
the clean-clone sign-off run of commit 62856f3 (tt samples 7 and 13,
ss_cold sample 13, ff_hot sample 3, outside signoff, so each read its own
draw), the path offset read -2.898, -2.899, -3.292 and 4.248 mV with the
forced points, the same to 1 uV as at reltol 1e-5 and as with a 0.1 ns
step limit. Without them the first read -4.268 mV, the other three agreed.
Each run takes 5% to 48% more CPU (12 to 16 s). The 30 tt samples of
``signoff sim signoff/hometone.toml offset --corner tt`` at commit 2291178
read the same path offsets as the sign-off run of 62856f3 to 1 uV (sigma
2.567 mV, mean 0.263 mV), so the sign-off figures did not carry the error.

The drawn core fell behind the netlist
--------------------------------------

After the node-side gates were halved, the far-side gates doubled, the
dummies added, the reset gates taken off c3t and c4t and the array
retrimmed, the drawn core no longer matched the netlist. LVS reported one
capacitor too few, two gates on p2 and p2b missing and two extra gates on
rst and rstb.

Fix: the script now takes a size for each gate (tg, tgs or tgd), draws the
far-side pairs as two gates each and the dummies with both ends on their
node, drops R3 and R5, and draws C1 = 53.75, C2 = 57.25, C3 = 23, C4 = 27
and the 8-unit loss capacitor on c3t. The 170 units no longer fit 13 x 13,
and 13 x 14 draws 3022 fF of MIM, above the 3 pF limit, so the array is
12 x 15 inside its ring (2993.4 fF). LVS then matched on the first build.

Two DRC errors followed. The via pads of the two ends of a dummy gate sat
0.10 um apart on one track (met1.2), so close pins of one net now share one
pad. The jumper of the quarter-unit trim of C2 stepped past its 1.25 um
plate and left a metal4 notch (met4.1), so a trim's jumper now crosses
the whole plate. Magic's full rules and KLayout's deck then read zero
errors.

The phase margin at ff_hot is below 55 deg
------------------------------------------

The sign-off run of the drawn core's configuration (extracted,
capacitance only, reltol 3e-3) reads 51.5 deg for buffer1 and 51.6 deg for
buffer2 at ff_hot in one phase (59.0 and 56.9 deg in the other), and at
least 61.4 deg at tt and ss_cold. The schematic reads 57.3 deg for buffer1
and 64.4 deg for buffer2 at ff_hot (``pm``, hometone configuration,
schematic). The wiring of n1, n2, c3t and c4t is 90 to 166 fF against the
schematic's 15 fF estimate.

Removing groups of wiring capacitors from the extracted ff_hot deck gave
these margins for buffer1 and buffer2 in the failing phase:

==========================================  =========  =========
Wiring removed                              buffer1    buffer2
==========================================  =========  =========
none                                        51.5       51.6
all                                         58.8       61.0
n1, n2, c3t, c4t, c3b, c4b                  54.6       52.9
o1, o2, v01, v02                            52.0       51.6
buffer1 internal nets                       54.5       51.7
buffer2 botl, botr, topl, topr              51.6       59.0
buffer2 mirror, first, zero                 51.6       52.0
==========================================  =========  =========

Buffer2 loses most of its margin on the four folding nodes, and buffer1
loses it in equal parts on the core nets and its own internal nets.
Moving buffer2's cascode and mirror devices beside its input pairs
shortened the folding-node wiring only from 38 to 41 fF to 36 to 38 fF
and lowered buffer2's margin to 50.8 deg, so that order was not kept at
first.

The wiring was then cut in the drawing. The top plates are contacted
through a 0.5 um via patch instead of a full metal4 cover, each top net
has its own lines in the array, units off their column's net are
strapped to a neighbour, the gate channel is ordered by pin count, and
the NMOS rows of both buffers are drawn upside down, so that the folding
nodes cross one channel pair (the cascode and mirror devices now sit
beside the input pairs). n1, n2, c3t and c4t fell from 159, 166, 99 and
90 fF to 89, 98, 61 and 43 fF, and buffer2's folding nodes to 32 to
36 fF. The margins at ff_hot rose only to about 51.7 and 53.7 deg
(``pm`` at ff_hot, extracted). Buffer1 cannot reach 55 deg by its own
layout, since removing every wiring capacitor on its internal nets gives
54.6 deg, and most of what is left on buffer2's folding nodes lies inside
its finger devices, between the drain and source of each finger.

The compensation was changed instead. Buffer1's nulling resistor XRz
went from l = 3.3 to 4.5 um (about 2 to 2.7 kohm), and buffer2's Miller
capacitor XCC from 12.5 to 12.75 um square. The sign-off run of the drawn
core's configuration then read 56.0 and 55.6 deg at ff_hot and at least
66.6 deg elsewhere (table in the README's layout section). The other
checks of the change were these runs on the schematic:

* Buffer1's sampled output at 25 MHz did not move: 0.24 and 0.30 mV at
  ss_cold, 2.27 and 2.24 mV at ff_hot, before and after (``sampled``).
* The vcm buffer, an instance of buffer2, gained 1.4 to 1.5 deg with
  2 pF and settles in 12.4 to 13.5 ns at the three corners against 12.5
  to 13.9 ns before (``buffer2_ac``). A larger buffer2 nulling resistor
  (l = 4 um) gave buffer2 in the core a similar margin but slowed the vcm
  buffer's settling at ss_cold from 13.0 to 18.5 ns, and a 13 um
  capacitor to 15.5 ns, so neither was taken.
* Buffer1's margin with node 1 held beyond a window edge rose from
  53.4 deg to at least 58.6 deg at every corner and side on the schematic
  (``pm_schematic``), but read 52.5 deg at ff_hot above the upper edge on
  the extracted core once the array was retrimmed (``pm``, commit
  08dc63c).

* The tone bench read a ratio of 16.003 and -30.85 dBc at ff_hot and
  25 MHz (-30.89 dBc in the last clean-clone sign-off run), and 16.000
  and 15.986 at ss_cold and 25 and 2.5 MHz (15.985 at 2.5 MHz before).

The drift, startup and calib rows ran on the change in the sign-off run
of commit 5630963.

Buffer1's nulling resistor then went to l = 5.5 um (about 3.3 kohm). On
the extracted core at ff_hot (``pm``, hometone configuration) the margin
above the upper window edge read 52.5 deg at l = 4.5, 54.3 deg at l = 5
and 56.0 deg at l = 5.5, and buffer1's in-window margin 55.9, 57.6 and
59.3 deg. At l = 5.5 the margins at tt and ss_cold are at least 66.6 deg,
buffer1's sampled output at 25 MHz reads 3.9, 3.4 and 2.6 mV at tt,
ss_cold and ff_hot as before (``sampled``), and the tone bench at 25 MHz
reads 16.001 and -31.54 dBc at tt and 15.753 and -30.12 dBc at ff_hot
against 16.000, -31.55, 15.769 and -29.77 at l = 4.5.

The extracted core spreads the ratio over the corners
----------------------------------------------------

Once ``signoff/hometone.toml`` took the drawn core, the tone bench at tt and
25 MHz stopped oscillating on the array trimmed on the schematic (C1 53.75,
C2 57.25 units, loss 8 units; amp02 18 mV at 2.5 MHz, fewer than three
crossings at 25 MHz). The coefficient bench (tt, 25 MHz, extracted) read
a_eff 0.438, b_eff 0.340, p4 6.2% and p3 18.0% against 0.465, 0.371, 3.5%
and 16.1% on the schematic. The wiring on n1 and n2 (78 to 98 fF) lowers a
and b, and the wiring on the node-side plates (43 to 61 fF) raises p4 and
p3, so the loop lost its excess gain. The steps at the node-side gates'
opening, which had added 1.6% and 0.5% a cycle on the schematic, read
-0.2% and -0.4%.

The array was retrimmed on the extracted core with the tone and
coefficient benches (``signoff sim``, tt, 25 MHz, reltol 3e-3):

==========================  ======  ======  =====  =====  ======  ======
C1, C2, loss (units)        a_eff   b_eff   p4 %   p3 %   ratio   THD
==========================  ======  ======  =====  =====  ======  ======
52.75, 54.25, 3             0.450   0.358   6.8    11.0   15.48   -31.8
56.25, 57.75, 3             0.423   0.339   6.0    10.4   16.28   -31.6
56.25, 57.75, 2             0.422   0.337   6.0    8.8    16.54   -31.5
54.25, 55.75, 2             0.440   0.348   7.2    9.4    15.83   -31.6
55.25, 56.25, 2             0.431   0.346   7.1    9.2    15.98   -31.6
55.25, 56.5, 2              0.431   0.345   7.1    9.2    16.00   -31.55
==========================  ======  ======  =====  =====  ======  ======

The last row is drawn. At the other corners the ratio no longer holds
(tone bench, extracted, C1 55.25, C2 56.25, loss 2): 16.23 and 16.21 at
ss_cold (25 and 2.5 MHz), 15.73 and 15.70 at ff_hot, THD -30.4 and
-29.8 dBc at ss_cold and ff_hot, and amp02 365 mV at ss_cold against
200 mV at ff_hot. The coefficient bench at the same corners read p4 5.8%
and 8.5% and p3 8.1% and 10.3%. The strays on the node-side plates are
wiring and junctions, which do not follow the MIM's corner. A 2.5 um unit
is 14.05 fF at the nominal corner, 16.80 fF with the capacitors high
(ss_cold) and 11.62 fF with them low (ff_hot), +19.6% and -17.3%, since
the corner moves both the capacitance per area and the edge term. So p3
and p4 move by about a third of their size between ss_cold and ff_hot. By
the sensitivities in the oscillator description that moves the ratio by
about 3%. On the
schematic, with p4 near 3.5%, the same MIM swing moved it by 0.1%.

A smaller loss capacitor was tried for the amplitude at ff_hot (tone
bench, extracted, 25 MHz, C1 55.25, C2 56.5): with 1 unit the ratio read
16.58, 16.83 and 16.32 at tt, ss_cold and ff_hot, the same 3% spread, and
THD fell to -29.4 and -27.6 dBc at tt and ss_cold, with amp02 303 mV at
ff_hot. With no loss capacitor the figures were 16.49, 16.82 and 16.12, and
THD -28.9 and -26.9 dBc. The 2-unit loss is kept, as it holds THD at tt and
ss_cold.

The amplitude follows the loop's excess gain. The calib bench on the drawn
array (extracted, commit 15f7462, voff = -12 and +12 mV) read 233.7 and
257.6 mV at tt and 235.0 and 255.7 mV at ss_cold, but 139.7 and 148.4 mV at
ff_hot, where the search ends on code 0 with the precal tone at 147 mV.

Not fixed. The spread needs the fixed strays on c3t and c4t cut to about
a third (p4 near 2.5%), which the drawing did not reach (the wiring cut
is in "The phase margin at ff_hot is below 55 deg" above). A MIM shape
that follows its corner more steeply cannot make up the difference: a
1 um finger moves by +20.7% against the unit's +19.6%.

The schematic's wire estimates (15 fF on n1 and n2, 20 fF on v01 and v02)
were then raised to the drawn core's extracted totals (80, 96, 68 and
66 fF), since the schematic view still serves the ``pm_schematic`` and
``sampled`` benches. ``signoff sim`` of both at the three corners read
buffer1's margin at least 64.5 deg, buffer2's at least 66.4 deg, 61.0 deg
above the upper window edge at ff_hot, and buffer1's sampled error at
most 2.96 mV (at ss_cold and 25 MHz), all within their rows.

The layout script also failed LVS for some array counts (for example C1
55.25 with C2 55.5 or 55.75 units): v01, c3b and c4b were drawn as one
net. A scan of counts near the trim found the drawn counts clean (LVS
match in ``signoff extract``). A trim of 0 writes a zero-size unit and is
not allowed.

Crossings
---------

``make crossings`` ran each block's shortest bench (window, window_ac, tg,
buffer2_dc, buffer2_ac, bias_dc, clkgen_tran, comparator_tran, offset
without mismatch, hold, core_start, coeff and pm) once at three corners
beyond the sign-off three, on the schematic of commit 4b2cd09 (the
netlists of commit 2d8d1b3, the window resistor at 23.35 um): ff at 1.62 V and 100 C with resistors and
capacitors low (ff_hot_low), ss at 1.62 V and -40 C with them low
(ss_cold_rc_low), and ff at 1.98 V and 100 C with them high
(ff_hot_rc_high). The clock generator, comparator and bias block worked at
all three (reset released 30.5 to 31.0 ns after en, comparator offset
0.08 mV without mismatch, every bias output 10.1 to 12.7 uA). Two rows
missed:

- At ff_hot_low the coefficient bench read an effective a/b of 1.210
  against 1.25 within 1% (a_eff 0.432 against 0.448 at ff_hot), with node
  1 stepping by 3.4% of its level while its transfer gate opens (1.5% at
  tt) and the fit's residue three times that of ff_hot. C4's transfer onto
  node 1 is short at low supply and high temperature. Not mended yet: the
  case stands in ``signoff/pending`` under ``crossings``, and the tone's
  ratio was not run there.
- At ss_cold_rc_low the window's edges differed by -2.14% against 2%.
  The sign-off run of the same commit read -2.19% at ss_cold, 1.62 V and
  -40 C as well (see "The window edges missed 2% at ss_cold").

Every other row of those benches was met at the three crossings, among
them buffer1 and buffer2's phase margins (57.1 degrees at least, with node
1 beyond the window edges), the vcm buffer's (62.7 degrees at least) and the
path offset without mismatch (0.26 to 0.81 mV).

The same benches ran again on the extracted core (``signoff sim
crossings/hometone.toml`` with the benches of ``make crossings``, ``-j 2``,
commit 62856f3), and the tone bench with them at 2.5 and 25 MHz. Every row
of the block benches was met at the three crossings except one, and the
tone bench found a loop that dies:

- At ff_hot_low the effective a/b read 1.228 against 1.25 within 1%
  (a_eff 0.412, b_eff 0.335, p4 8.59%, p3 10.31%). The tone there read
  16.106 and 16.134 at 2.5 and 25 MHz, THD -30.58 and -30.66 dBc, v02 about
  278 mV peak.
- At ss_cold_rc_low the oscillation decays. v02 falls from 105 to 32 mV
  peak over the eight periods of the 2.5 MHz record, 15% a period, and
  the 25 MHz record reads 88 mV peak. The ratio (16.135 and 16.184) and
  THD (-52.7 dBc) there describe a decaying tone, not a limit cycle. The
  coefficient bench reads a_eff 0.421, b_eff 0.335, p4 7.95% and p3 9.77%,
  against 0.439, 0.354, 5.76% and 8.12% at ss_cold, where the capacitors
  are high. With the MIM low the node-side strays grow against C1 and C2,
  and the loop's small excess gain is gone. This is the same cause as in
  "The extracted core spreads the ratio over the corners", and it is not
  mended.
- At ff_hot_rc_high THD read -29.45 dBc at both clocks against -30, with
  v02 at 343 mV peak and the ratio at 16.093 and 16.115.

The tone at 40 MHz and ff_hot in the clean-clone sign-off run of commit
62856f3 decays as well (v02 from 202 to 134 mV peak over its record), so
the loop's margin is thin wherever the strays are largest against the
MIM.

The window edges missed 2% at ss_cold
-------------------------------------

With the upper window resistor at 23.35 um the clean-clone sign-off run of
commit 2d8d1b3 read the edges -2.19% apart at ss_cold, 1.62 V and -40 C,
and 1.53% at most elsewhere over the 27 points (schematic). The earlier
choice of 23.35 um rested on three points. At 23.6 um ``signoff sim`` of
the window bench read -1.85% at ss_cold, 1.62 V and -40 C and 1.88% at
ff_hot, 1.98 V and 100 C (schematic, the 27 points of the three corners),
so the resistor is back at 23.6 um. The margin is thin at both ends: the
edges' difference spans 3.7% over the grid, against the 4% that the row
allows.

The ratio drifts by 1.2% in one mismatch sample at ss_cold
-----------------------------------------------------------

In the clean-clone sign-off run of commit 2d8d1b3 the drift row read 1.24%
at ss_cold, mismatch sample 3, against 1% (0.10 to 0.67% in the other eight
runs): 15.83 at 2.5 MHz and 16.03 at 25 MHz. At 25 MHz the loop sits at
16.00 to 16.03 in most runs, which looks like the mode locking that the
oscillator description warns of, while at 2.5 MHz the same sample reads
1% lower. Two changes were tried with ``signoff sim`` of the drift bench
(schematic, all nine runs): a 2 ns step limit with abstol 1 nA and xmu 0.49
read 1.30% (upper window resistor at 23.6 um) and 1.25% (at 23.35 um) for
the same sample, so neither the step nor the window's edges move it. Copies
of the run's deck run by hand had read 0.29% and 0.30% at tighter options,
but without the sign-off's ngspice start-up file (HSPICE-compatible parsing
among others), so those two figures are discarded. The bench keeps its 20 ns
step.

The cause was the bench. With mismatch, the oscillator's amplitude at
2.5 MHz was still growing through the 2.5 MHz window (cycles 40 to 112), and
a ratio taken while the amplitude grows is not the settled one. A copy of
the drift bench with 400 cycles at 2.5 MHz (``signoff sim`` at ss_cold,
three samples, schematic) read 0.07 to 0.17%, and the 2.5 MHz ratio taken
from its record over 72 cycles starting at cycle 40, 64, 96, 128, 160 and
328 read 1.24, 0.65, 0.11, 0.06, 0.07 and 0.07% for sample 3 and within
0.25% of the settled value for the other two from cycle 64 on. The bench now
runs 184 cycles at 2.5 MHz and takes that ratio over cycles 112 to 184, then
96 cycles at 25 MHz as before. The run costs about a third more.

The amplitude after calibration includes a falling level
---------------------------------------------------------

The calib bench reads the amplitude as half the difference between the
highest and the lowest level at the load over the eight tone periods that
start four cycles after the search. After the search the follower's output
level is still falling, so the highest level comes from the first period
and the lowest from the last. In the tight calib run at ss_cold with
voff = -12 mV (reltol 1e-4, 0.1 ns step limit, schematic) the level falls
from 380.4 to 366.7 mV over those periods, and the amplitude of each single
period rises from 223.4 to 224.8 mV, while the bench reads 230.95 mV. The
bench at its own setting reads 231.21 mV, with 223.3 to 225.3 mV in the
single periods. The row is met as the bench reads it, but the tone's own
peak at ss_cold with voff = -12 mV stays below 225 mV for at least eight
periods after the search.

Fix: the bench now takes the peak within each of the eight 16-cycle
periods and averages them, and prints the lowest and highest period
(amp_low_mv, amp_high_mv). The level's settling after a code change is not
changed.

The model's oscillation decayed at ff_hot
-----------------------------------------

The first model started node 2 at the precharge tap's design level
(vbias + 0.16 V) and node 1 at vcm. At ff_hot it held the ratio within
0.22% of the transistors (model bench, commit 7314696), but its oscillation
decayed from the start, and v02 swung 158.7 mV over cycles 64 to 200
against 194.9 mV on transistors, so every ff_hot model record missed.
Two causes add up. The fitted loop decays by 0.7% a cycle at small signal
at ff_hot, because a, b, p3 and p4 are fitted over the running amplitude
while the strays on the node-side plates change with level (a zero
small-signal growth would need p3 1.5 points below its fitted 10.2%). And
the release of the reset injects about 29 mV into node 2 at ff_hot, which
lifts the start above the level from which the fitted loop decays.
Quadratic and cubic corrections of buffer 1's table and the hold steps'
cross terms, tried on the same records, left the decay in place.

Fix: the model now starts from the whole circuit's node levels late in its
first sampling phase (a six-cycle run of the core_start bench's circuit in
the model bench), which carry the release charge. At ff_hot the model then
settles at 204.6 mV against 194.9 mV and holds the ratio within 0.08%
(model bench, commit cc8751a). The
small-signal decay remains, so the model at ff_hot does not start from a
much smaller level.

The loop has almost no excess gain at ff_hot
--------------------------------------------

The start-up figure at ff_hot depends on the simulator's tolerance. A copy
of the startup bench at ff_hot (``signoff sim`` at commit 62856f3, extracted
core) read v02's envelope, half the peak-to-peak of each 16-cycle period,
as follows.

.. list-table::
   :header-rows: 1

   * - Run
     - Period 2
     - Period 20
     - Period 38
     - settle_err_pct
   * - startup bench, reltol 1e-2 (the sign-off setting)
     - 275 mV
     - 299 mV
     - 286 mV
     - met in the sign-off run
   * - startup bench, reltol 3e-3
     - 229 mV
     - 175 mV
     - 43 mV
     - 18.1
   * - startup bench, reltol 1e-3
     - 230 mV
     - 223 mV
     - 213 mV
     - 0.57
   * - reference, core deck, reltol 1e-4, 600 cycles
     - 271 mV
     - 232 mV
     - 220 mV (period 37)
     - not measured

The tight reference (``signoff sim signoff/hometone.toml reference
--corner ff_hot --at fclk=25e6 --at cycles=600``, commit 62856f3) starts
from set levels rather than from the reset and still falls by about 0.3%
a period at cycle 600. At 3e-3 the whole circuit's tone collapses, and at
1e-2 it settles 30% above the reference. The loop's small excess gain at
ff_hot, where the strays on the node-side plates are largest against the
MIM (see "The extracted core spreads the ratio over the corners"), lets the
integration error decide whether the tone grows or dies. The model shows
the same small-signal decay (see "The model's oscillation decayed at
ff_hot"). The startup bench at 1e-3 takes about 24 minutes a run against
the 10 minutes allowed, so the bench keeps 1e-2 and its ff_hot figure is
listed in ``signoff/pending`` as not converged. Over cycles 64 to 200 the
tone bench reads the ratio at ff_hot within 0.01% of the reference at
2.5 MHz and 0.12% at 25 MHz (15.753 against 15.772), but THD 0.3 to 0.7 dB
better than the reference (simulation accuracy notes, "Extracted core").

The loop does not grow at ff_hot
--------------------------------

The growth bench (``benches/growth.sp``: the coefficient deck's circuit,
extracted core, both nodes 20 mV off vbias, 112 cycles, reltol 1e-4) reads
the growth of v02's envelope a tone period from a second-order fit of v02
sampled once a cycle. With the netlists of commit 13ed887 (``signoff sim
signoff/hometone.toml growth coeff --corner C --samples 0``) it read
+1.39% at tt, +18.08% at ss_cold and -11.25% at ff_hot, against the row's
10%. The coefficient bench's fitted linear loop agrees in sign at the two
corners run at its own levels: +5.83% a period at tt and +27.96% at
ss_cold; a copy of the coefficient deck at ff_hot from 20 mV fitted
-12.15%. The row stands in ``signoff/pending``.

Three changes of this design were built on separate branches and measured
before merging. None is on main yet.

- Core strays (branch ``core_strays``): C3, C4 and the loss drawn as a
  band about the array's centre with their far-plate spines at the array's
  edges, each node-side gate pair sharing its plate diffusion (cell
  ``tgpair``), and the far-side gates on early phases. Extracted (capacitance
  only, ``signoff extract``, LVS match) c4t carries 33.9 fF against 50.6 and
  c3t 28.3 fF against 53.8; n1 73.5 and n2 98.8 fF. The coefficient bench
  (extracted, early phases still tied to p1 and p2) read p4 4.82, 3.78 and
  5.89% and p3 6.53, 5.80 and 7.21% at tt, ss_cold and ff_hot (7.1, 5.8,
  8.5 and 9.2, 8.1, 10.3 before), so p4 fell to 0.65 to 0.69 of the drawn
  core's and the non-MIM part of p3 to 0.50 to 0.55. The effective a/b
  moved to 1.271, 1.261 and 1.286, outside coeff_ab_ratio at tt and
  ff_hot, so the array must be retrimmed before this can merge, and its
  DRC and the phase margins at tt and ss_cold were not run (buffer2 read
  55.36 degrees at ff_hot). Two other spine placements were drawn and
  dropped: spines beside their own top line put 44.6 and 40.3 fF on c4t and
  c3t (the gap needed metal3 jumpers), and spines beside n1 and n2 needed a
  vss shield that raised n1 to 93 fF.
- Early phases (branch ``clkgen_early``): clkgen gives p1e and p2e, which
  fall 0.475 to 1.046 ns before p1 and p2 over the supply and temperature
  range, with the far-side gates off at least 0.35 ns before the node-side
  gates start to turn off and a non-overlap gap of at least 0.82 ns
  (clkgen_tran, schematic). p1 and p2 move by about 1.1 ns, and the
  comparator strobe's lead on p2 grows from 1.24 to 2.16 ns; calib, offset
  and tone were not run with the moved phases.
- A symmetric limit in buffer1 (branch ``buffer1_sym``): the lower clamp
  replaced by a third pair steered like the upper one. H2 at v02 fell from
  -33.5 to -45.9 dBc at tt, but THD at ss_cold rose from -30.50 to
  -27.93 dBc (tone bench, extracted core, 25 MHz, reltol 3e-3, not
  compared with a reference) and the ratio moved to 16.25 at tt and 16.51
  at ss_cold. A steering limit sets the output to a weighted mean of the
  input and the edge, so it expands the transfer before it clips, node 1
  swings further into the limit (v02 15 to 16% larger) and H3 rises. The
  same study found the lower pair already starved at its edge in the
  present cell (tail A 16.8 uA at tt and 7 to 11 uA at ss_cold and 1.62 V
  instead of 40 uA). Not merged. A soft minimum of node 1 and vhi ahead of
  pair B, with the present lower clamp, rounded both corners the same way
  in a DC sweep (even part within 1 mV up to 0.3 V from vcm at tt) and
  was not taken further.

The tone tool now prints H2 and H3 beside THD. At commit 13ed887's
netlists the tone bench read H2 -33.51 and H3 -36.57 dBc at tt and H2
-39.17 and H3 -31.41 dBc at ss_cold (25 MHz, extracted core).

The core's node-side strays were drawn again on branch ``core`` (commit
611886b). The far-side gates take the early phases p1e and p2e, which are
new ports of osc_core and for now run in step with p1 and p2. C3, C4 and
the loss form a band at the array's centre with C4 as a block in the
middle, the single units of each group pair up beside units of their own
plate, the far-plate spines run at the array's edges, the node-side gates
sit above the band, and S3 with S1 and S5 with S7 share their pfet
diffusion on the plate. The nfets of those gates could not share theirs,
because the two gate contacts of 0.15 um devices do not fit on one side.
The array is now 12 x 15 sites (2990.0 fF of MIM) and the unit counts are
kept in ``cells/osc_counts.tcl``.

Extracted (capacitance only, ``signoff extract signoff/osc_core.toml
osc_core``, LVS match), the wiring sums read:

=====  ==========  =========
Net    drawn core  611886b
=====  ==========  =========
c3t    53.8 fF     40.1 fF
c4t    50.6 fF     32.8 fF
n1     79.7 fF     70.0 fF
n2     95.7 fF     95.5 fF
v01    67.9 fF     63.5 fF
v02    66.1 fF     63.1 fF
c3b    125.6 fF    176.2 fF
c4b    147.7 fF    167.0 fF
=====  ==========  =========

The plate strays are 0.61 to 0.75 of the drawn core's, short of the 0.4 to
0.6 aimed at. Of c4t, 13.9 fF lies to c4b and of c3t 11.5 fF to c3b,
under the units' contacts and jumpers, and this part scales with the unit
count. The spines at the edges put 51 fF more on c3b and 19 fF more on
c4b, which buffer1 and buffer2 drive. ``signoff run signoff/osc_core.toml`` passed
(DRC, LVS, planted fault) with the lowest phase margins of 58.1 deg for
buffer1 and 55.7 deg for buffer2 at ff_hot, 70.0 and 66.7 deg at tt, and
88.0 and 80.5 deg at ss_cold.

The coefficient bench (``signoff sim signoff/hometone.toml coeff --corner
C --samples 0 -j 1``, extracted core, early phases tied in step) read:

=======  =======  =======  ========  ======  ======  ======================
Corner   a_eff    b_eff    ratio_ab  p3 %    p4 %    loop_period_growth_pct
=======  =======  =======  ========  ======  ======  ======================
tt       0.43953  0.34466  1.2752    7.13    5.05    +34.4
ss_cold  0.44545  0.35396  1.2585    6.32    3.97    +57.3
ff_hot   0.43461  0.33471  1.2984    7.83    6.15    +13.3
=======  =======  =======  ========  ======  ======  ======================

The fitted linear loop now grows at ff_hot as well, but part of that is
the ratio's move to 1.275 to 1.298, outside ``coeff_ab_ratio``, so the
array must be retrimmed from these figures before the loop's margin can
be judged. The growth bench was not run on this layout. At the crossing
ff_hot_low (``signoff sim crossings/hometone.toml coeff --corner
ff_hot_low --at vdd=1.62 --at temp=100``, same commit) the bench read
a_eff 0.42903, b_eff 0.33364, ratio_ab 1.2859, p3 7.94% and p4 6.18%.
C4's transfer gate and node 1's dummy were not resized.

The drawing had failed LVS for some counts before (v01 shorted to c4b,
for example C1 55.25 with C2 55.5). The bar that joins close metal1 pads
of one net in a channel also joined a pad to an array pin on metal4 and
crossed a neighbouring strap of v01, so only metal1 pads are joined now.
A strap across a gap that later took a trim's line is now served from
that gap. Over 47 sets of counts in the retrim range (C1 50 to 57, C2 51
to 58, C3 20 to 27, C4 24 to 31, CL 2 to 7, trims of 0 to 0.75 on C1, C2
and CL), every drawing passed LVS (``signoff extract``) and DRC
(``signoff run signoff/osc_core.toml --only drc``) except the largest
set (183 units and trims), which exceeds 3 pF. Over those sets c4t read
29.9 to 43.4 fF, c3t 36.5 to 60.1 fF, n1 66.5 to 91.0 fF and n2 90.5 to
105.3 fF.

A limit built from soft maxima in buffer1 (branch ``buffer1``, commits
dc9a545 and 2112a22) was measured against the present cell at commit
2e3cbec. The present cell read the following (``signoff sim
signoff/hometone.toml tone --corner C --samples 0 -j 1``, extracted core,
25 MHz), and its window bench (schematic) read an upper-corner overshoot
of 9.5 to 11.6 mV and window_edges_equal from -1.85 to 1.88% over the
three corners.

========  =======  ========  ========  ========  =========
Corner    Ratio    THD, dBc  H2, dBc   H3, dBc   amp02, V
========  =======  ========  ========  ========  =========
tt        16.015   -31.73    -33.72    -36.74    0.313
ss_cold   16.258   -30.53    -39.49    -31.41    0.364
========  =======  ========  ========  ========  =========

The new cell keeps every tail fixed. An NMOS group (pair A: inp and vlo
against out, pair B: vhi against out, pair D: out against inp and vhi)
forms min(x, vhi) = x + vhi - max(x, vhi), and a PMOS group (E, F, H)
forms the mirror image for the lower edge, where no lvt NMOS pair keeps
its tail (an lvt gate needs 0.63 V at 20 uA at ss_cold, against vlo at
0.575 V). PMOS sources on c1 and c2 and NMOS sinks on the PMOS group's
mirror nodes take most of the current that the edge pairs steer to one
side. A DC sweep of the cell with the window bias (reltol 1e-4, 5 mV
steps) compared the deviation from the ideal clip at the lower edge with
the mirrored deviation at the upper edge, within 150 mV of each edge. The
difference was nearly constant, twice the cell's offset, and varied by
2.6 mV at tt, 5.9 mV at ss_cold and 0.9 mV at ff_hot about that constant
(1.9 to 4.4, -7.9 to -2.0 and 9.8 to 10.7 mV). The corners themselves sat
38 to 52 mV off the ideal clip. Out never turned back, and the edge pairs
B, D, F and H kept 29 to 40 uA at every corner while A and E, the window
pairs, fell away outside the window. The drawn core matched in LVS. Figures of commit 2112a22:

- Window bench (schematic): window_edges_equal missed at -40 C and
  1.62 V, -3.19% at ss_cold and -2.05% at tt (met at ff_hot, 1.69%). The
  vs rows were met (361.4 to 373.1 mV). The cell's offset moves from
  -2 mV at ss_cold and 1.62 V to +5 mV at ff_hot and 1.98 V, and the upper
  clip sits 8 mV low at 1.62 V and -40 C, because the first stage's gain
  is about a fifth of the present cell's and XO1 has 0.31 V across it there.
- pm (extracted): 67.9 degrees at tt (edges 69.0), 82.4 at ss_cold
  (edges 77.4) and 68.8 at ff_hot (edges 64.6). pm_schematic: 83.5, 100.8
  and 76.5 (edges 86.5, 100.2, 73.7). Cc at 14 um with Rz at 9 um had left
  49.9 at tt and 46.8 at ff_hot on the drawn core.
- sampled at tt (schematic core): 0.22 mV at 2.5 MHz and 0.39 mV at 25 MHz.
- Tone at 25 MHz (extracted): at tt the tone decays from the precharge
  (v02's peak falls from 150 to 72 mV over the eight recorded periods,
  ratio 16.50, THD -54.1 dBc), so no figure of the limit comes from it. At
  ss_cold it still grows over the record (peak 256 to 311 mV, ratio 16.54,
  THD -41.6, H2 -48.6, H3 -42.7 dBc). At ff_hot it decays as at tt
  (amp02 0.050 V, ratio 16.85).

The cause of the decay is the small-signal gain. The present cell's gain
is 1.009 at vcm and about 1.05 just below the upper edge, because its
steering pulls out toward vhi before it clips. That expansion is the
source of H2 and also part of the loop's growth at tt, which is only 1.5%
a tone period. The new cell's gain is 0.9955 at vcm (a loop gain near 220),
which by a linear estimate costs about 20% a tone period against the
present cell. A symmetric limit
therefore needs either the loss and strays of the core reduced first or a
symmetric expansion ahead of the clip, and its first stage needs several
times more gain. Not merged.

A second round tried to raise the gain of that cell at vcm without
changing its limit. The figures below come from a DC deck outside the
project's benches: buffer1's schematic alone in unity gain with the
window bias and bias cells of the window bench, input at vbias, slope
over +-10 mV, reltol 1e-4. On that deck the first-round cell reads
0.9955 at tt, 0.9903 at ss_cold and 0.9933 at ff_hot. Two causes were
found. First, the loop gain is only about 220 (first stage 11, output
stage 20), because the mirror load (XL2 at 65 uA, L of 0.5 um) and XO1
carry most of the conductance on c2 and on out. Second, a common-mode
term of the same size: at ss_cold pair E's tail has 0.04 V across it at
vcm, so E's current follows the input level and reaches c1 and c2
through the XM mirrors, and c1's swing as the diode node leaks it into
c2. The open-loop gain then reads out/vcm of -0.65 at tt and -1.65 at
ss_cold, against a differential gain of about 780.

PMOS cascodes between the load (XL with K) and c1 and c2, biased from a
diode on vdd, with the XM mirrors' drains moved onto the cascodes'
sources, gave the best balance:

===========================================  =======  =======  =======
Variant                                      tt       ss_cold  ff_hot
===========================================  =======  =======  =======
first-round cell                             0.9955   0.9903   0.9933
cascoded load                                0.9979   0.9966   0.9925
and XM drains on the cascodes' sources       0.9985   0.9975   0.9946
and XO1 at L of 0.7 um                       0.9983   0.9956   0.9970
and XO1 at L of 1 um                         0.9981   0.9934   0.9972
===========================================  =======  =======  =======

None reaches 0.998 at every corner, because the corners pull c2 in
opposite directions. At ff_hot c2 sits only 0.455 V below vdd (XO1's
gate) and XL alone needs 0.34 V, so the cascode is in triode. At ss_cold
c2 sits 0.78 V below vdd and a longer XO1 lowers it further, which puts
the vhi pairs (B2, D3) into triode and drops the first stage's gain to
4. A folded first stage, whose pair drains sit near vdd and whose gain
node no longer sets XO1's gate, is the next step. None of these was
drawn. With the third variant in place of the cell, ``signoff sim
signoff/hometone.toml pm_schematic --corner tt --samples 0 -j 1`` read
buffer1's margin at 75.7 to 90.5 degrees and 77.4 to 84.8 at the edges
(schematic core, commit 5cce4ee with the cell replaced). No other pm,
window, sampled, growth or tone figure was taken.

The early phases kicked node 1
------------------------------

The first wiring of the early phases put the four far-side gates (S2, S4,
S6, S8) on p1e and p2e, so that they turned off about 0.7 ns ahead of the
node-side gates in both phases. The coefficient bench on the redrawn core
(commit 9be3b30, extracted, tt) then read a fit residual of 2.3 mV
against 0.4 mV, gain1 1.20 and a growth of 171% a tone period, and the
saved plates showed why. When S4 turned off, c4b floated with about
170 fF of wiring to vss while S3 still joined c4t to node 1, so S4's
channel charge lifted c4b by 0.12 V and node 1 by 23 mV, and node 1 kept
that step when S3 turned off. S4 sits at v01, which follows the signal,
so the step scaled with the signal (hold1_pct 2.8% read with the fit's
lead moved to 1.5 ns). Bottom-plate timing only helps where the gate that
turns off first sits at a constant level.

The gates on the early lines are now chosen by that rule. In p1 they are
the two at vcm, S2 on C4's far plate and S5 on C3's node-side plate, so
that the charge kept on each capacitor is set by a gate at vcm. In p2
they are the node-side gates S3 and S7 with their dummies, so that node 1
and node 2 are cut off before S4 and S8 let their plates float (commit
0fa2688). The coefficient bench then read a fit residual of 0.6 to 1.4 mV,
and the growth bench +23.9, +48.0 and +10.5% a tone period at tt, ss_cold
and ff_hot with the array unchanged (extracted core, 25 MHz). The plan's
wording, far-side gates first, holds for C4 only.

Retrim on the redrawn core
--------------------------

With the early phases wired, the array was retrimmed on the redrawn core
with the present buffer1. Each step below was measured on the extracted
core at 25 MHz with ``signoff sim signoff/hometone.toml BENCH --corner C
--samples 0 -j 1`` (tone for the ratio and THD, growth for the growth a
tone period). The first four steps ran on branch ``integ`` before it
merged; the last is commit 4ab4ca0.

=============================  ===================  ======================  ===================
C1, C2, C3, C4, loss           Ratio                Growth, %               THD, dBc
=============================  ===================  ======================  ===================
55.25, 56.5, 23, 27, 2         16.67, 16.85, 16.54  23.9, 48.0, 10.5        -29.5, -29.0, -29.2
55.25, 56.5, 24, 28, 2.5       16.31, 16.43, 16.23  26.6, 50.6, 14.0        -29.2, -28.8, -29.1
54.25, 55.5, 24, 28, 2.5       16.11, 16.23, 16.04  31.0, 48.6, 17.1        -28.9, -28.5, -28.9
53.75, 55, 24, 28, 2.75        15.53, 15.68, 15.41  12.4, not run, not run  -30.4, -30.4, -29.2
54.25, 55.5, 24.25, 28.5, 2.5  15.96, 16.07, 15.89  42.2, 22.8, 21.1        -28.6, -28.2, -28.8
=============================  ===================  ======================  ===================

Each cell gives tt, ss_cold and ff_hot in that order.

The fourth step read 3.5% low because its layout was not the same: the
drawing deals the band's units by their counts, and for some count sets
(C1 at 53 whole units, or C1 and C2 without trim units) c3t carries 48.8
to 49.8 fF and c4t 40.5 to 41.0 fF instead of 39.9 and 33.0 fF. Every count set was
therefore extracted before it was simulated, and the last step keeps C1
at 54 whole units and reaches the ratio with trim units on C3 and C4.
The ss_cold growth of the last step is low because v02 reaches 309 mV
within the record and clips, so the fit (4.3 mV residual) reads less
than the linear loop grows. The spread of the ratio over the corners,
0.2 at the second step and 0.18 at the last, follows the spread of the
loop's excess gain, since buffer1's limit lowers the loop's frequency
more the further it is driven. THD misses at every corner: H3 from the
excess gain at ss_cold (-28.4 dBc) and buffer1's H2 at ff_hot (-30.2
dBc) and tt (-33.0 dBc).

The redrawn core at the crossings and at start-up
-------------------------------------------------

On the redrawn core (commit 722383e, ``make crossings`` with the growth
and calib benches added, extracted core, no mismatch) every block row was
met at the three crossings, and the loop grows at each of them: growth
20.7, 11.6 and 23.4% a tone period at ff_hot_low, ss_cold_rc_low and
ff_hot_rc_high, where the first drawn core decayed at ss_cold_rc_low. The
early lines led p1 and p2 by 0.56 to 0.98 ns, buffer1's phase margin was
58.4 degrees at least (58.4 with node 1 beyond the upper edge, at
ff_hot_low) and buffer2's 56.5. The calib bench made no decision against
its comparator's input. Two rows missed:

- The calibrated amplitude at ff_hot_low read 219.5 mV with voff = -12 mV
  (238.6 mV with +12 mV; final codes 10 and 6) against 225 to 275. At
  ss_cold_rc_low it read 231.9 and 251.3 mV, at ff_hot_rc_high 236.5 and
  254.6 mV.
- The effective a/b read 1.2674, 1.2746 and 1.273 against 1.25 within
  1%, as at ff_hot (pending ``hometone:spec:coeff_ab_ratio``).

The tone bench at both clock ends read the ratio 15.897 and 15.942 at
ff_hot_low, 16.041 and 16.056 at ss_cold_rc_low and 15.917 and 15.951 at
ff_hot_rc_high (2.5 and 25 MHz), all within 1% of 16. THD read -28.78 and
-28.52 dBc at ff_hot_low, -30.92 and -31.23 dBc at ss_cold_rc_low and
-26.83 and -26.91 dBc at ff_hot_rc_high, where the MIM is high and the
loop's excess gain drives buffer1's limit hardest (H3 -28.78 dBc).

With the loop growing at ff_hot, the startup bench's figure there no
longer follows the simulator's tolerance: 0.287% at reltol 1e-2 (the
sign-off setting) and 0.36% at reltol 1e-3 (a copy of the deck with only
``.option reltol`` changed, ``signoff sim`` at commit 722383e, extracted
core), against the 18.1% and 0.57% of the first drawn core. A first 1e-3
run was stopped by ``signoff sim`` after 30 minutes on a loaded machine
and was run again with a longer allowance.

The clean-clone sign-off run of commit 722383e found three rows that the
redrawn core misses and that no bench of this round had run: buffer1's
sampled transfer at 25 MHz (8.99 mV at ff_hot and 5.52 mV at tt against
5, schematic core), buffer1's phase margin at ff_hot with node 1 50 mV
beyond the upper edge (54.57 degrees against 55, extracted core) and the
model's agreement with the transistors on the ratio (1.68% at ff_hot and
1.15% at tt against 1%). Their causes were not investigated in this
round. They stand in ``signoff/pending``.

Buffer1's margin beyond the upper edge on the redrawn core
----------------------------------------------------------

With node 1 held 50 mV beyond the upper window edge at ff_hot, buffer1 kept
54.57 degrees of phase margin on the redrawn core against 55 (clean-clone
sign-off run of commit 722383e, extracted core). The redrawn core moved the
load that buffer1 drives, and its nulling resistor (l = 5.5 um, about
3.3 kohm) no longer put the zero far enough below the output pole. XRz was
lengthened to l = 6.5 um, about 3.9 kohm, in the cell and in the layout
script. ``signoff sim`` of the pm bench on the re-extracted core (branch
commit 805f1fc, tt and ss_cold again at 7d7ee4d) then read, in degrees,
with buffer2's lowest margin over the three node 1 levels:

=======  ===========  ===========  =======  ========
Corner   Below edge   Above edge   At vcm   buffer2
=======  ===========  ===========  =======  ========
ff_hot   61.95        57.61        60.73    55.52
tt       75.19        69.44        73.01    66.61
ss_cold  84.12        82.26        91.11    80.65
=======  ===========  ===========  =======  ========

The schematic core (pm_schematic) read 69.24 and 64.37 degrees at ff_hot
below and above the edges. DRC, LVS and extraction of osc_core passed with
the longer resistor.

Buffer1's sampled transfer read the p1e edge and the solver
-----------------------------------------------------------

On the redrawn core the clean-clone sign-off run of commit 722383e read
buffer1's sampled transfer at 8.99 mV at ff_hot, 5.52 mV at tt and 4.38 mV
at ss_cold at 25 MHz (limit 5 mV), and its three 2.5 MHz runs had not
finished after 45 minutes. ``signoff sim`` of the bench at tt and 25 MHz on
commit 7d7ee4d read 5.434 mV and took 6 minutes. Three causes were found,
two in the bench and one in the simulator settings. All runs below are on
the schematic core.

The bench sampled the wrong instant. In p1 the gate between C3's
node-side plate and vcm (S5) runs on p1e, and the gate between v01 and the
far plate (S6) runs on p1. When p1e falls, the node-side plate floats and
the charge that C3 carries into node 2 is fixed. Until p1 falls, v01 only
moves the floating plate. The bench took v01 0.5 ns before p1 fell, which
at the early lines' lead of 0.56 to 0.98 ns lies in or just after the p1e
edge, where S5's channel charge kicks v01 through C3. Within 0.4 ns after
p1e crosses mid-supply, v01 moved against the copy by up to 4.1 mV at tt,
8.2 mV at ff_hot and 1.0 mV at ss_cold (``signoff sim`` records of commit
b421b94). The bench now samples 0.5 ns before p1e's falling edge, at the
last time point at or before that instant. A linear interpolation there
could reach a point inside the edge: at ss_cold and 2.5 MHz it read
0.714 mV, the last point before the instant 0.000 mV.

KLU did not converge at 2 ns steps. On copies of the tt deck, the solver
took about 30 Newton iterations a time point, and at 2.5 MHz it spent 3200
to 3500 time points a cycle once the reset ended (432 s for the first six
cycles), while node 2, which holds in p1, moved by 58 to 140 mV within the
phase (0.1 mV under Sparse 1.3). Node 1 at 300 ns, near a crest, over the
first eight cycles at tt and 25 MHz (ngspice on copies of the deck, only
the options changed):

=========================================  ==========  ===============  ======
Solver and options                         Node 1, V   Iterations/pt    Time
=========================================  ==========  ===============  ======
KLU, reltol 3e-3, step 2 ns, abstol 1 nA   1.2713      30.2             58 s
KLU, reltol 3e-3, step 2 ns, abstol 1 pA   0.8542      32.8             123 s
KLU, reltol 3e-3, step 0.1 ns              1.1668      3.5              16 s
Sparse, reltol 3e-3, step 2 ns             1.1670      4.9              8 s
Sparse, reltol 1e-4, step 0.1 ns           1.1663      2.9              18 s
KLU, reltol 1e-4, step 0.1 ns              1.1679      3.5              21 s
=========================================  ==========  ===============  ======

KLU agrees with Sparse once the step is short, so the fault shows only with
long steps. The bench now selects Sparse 1.3, as the offset bench does.
Other benches that run KLU with steps of 2 ns or longer (tone, drift,
hold, startup) were not checked against this here.

At 25 MHz a 2 ns step left v01 ringing from one step to the next by
+/-4 to 5 mV at the end of the phase at ff_hot (trapezoidal rule,
xmu = 0.49). With Sparse and the p1e instant, ff_hot at 25 MHz read
4.014 mV at a 2 ns step, 0.043 mV at 0.5 ns and 0.006 mV in a reference
copy (reltol 1e-4, abstol 1 pA, step 0.05 ns). Gear's method at 2 ns gave
a different tone, with only 23 sampling edges in the record. The step is
now at most 1/80 of a clock period and 2 ns, 0.5 ns at 25 MHz.

With Sparse, the p1e instant and the 0.5 ns step, the old instant (p1
less 0.5 ns) still read 8.01 mV at ff_hot and 2.32 mV at tt at 25 MHz, the
new one 0.043 and 0.139 mV (ngspice on copies of the decks, p1 saved as
well).

At ss_cold and 25 MHz these settings read 3.468 mV, a reference copy
(reltol 1e-4, abstol 1 pA, step 0.05 ns) 4.094 mV and a tighter one
(reltol 1e-5, step 25 ps) 4.081 mV. The bench at reltol 3e-3 therefore read
0.6 mV low. It now runs at reltol 1e-3, which reads 4.457 mV there and
takes 25 to 52 s a run. ``signoff sim`` of the bench at that reltol read,
in mV, with each reference a copy of the run's deck at reltol 1e-4,
abstol 1 pA and a step of 0.05 ns at 25 MHz or 0.2 ns at 2.5 MHz:

========  ========  ===========  ========  ===========
Corner    2.5 MHz   Reference    25 MHz    Reference
========  ========  ===========  ========  ===========
tt        0.000     0.000        0.129     0.118
ss_cold   0.000     0.000        4.457     4.094
ff_hot    0.000     0.000        0.005     0.006
========  ========  ===========  ========  ===========

What is left at ss_cold and 25 MHz is buffer1's own settling. The largest
differences fall in the three or four samples where the tone's trough
holds v01 at the lower window edge (0.574 to 0.587 V). There the input
pair's common mode is vlo, the lvt pair needs about 0.56 V of Vgs at
-40 C, and tail A sits at 17 mV, so its tail device is deep in triode and
the first stage runs on a fraction of its current. v01 then settles with a
time constant of about 5.5 ns, from -21 mV 11 ns before the sample. The
row is met there by about 0.5 mV on the bench and 0.9 mV on the reference.
Tail devices and tail mirrors four and eight times as wide (XTA and XTB
at w = 32 and 64 um, XS4 and XS5 at 8 and 16 um) read 3.960 and 3.753 mV
against 4.457 mV (ngspice on copies of the ss_cold deck of commit
7e0d951, schematic). That change was not taken: it gains little, and it
would move buffer1's phase margin and the drawn core. A wider input pair would lower
its Vgs but loads node 1 and would need the array retrimmed.

The model missed the ratio on the redrawn core
----------------------------------------------

On the redrawn core the model read the ratio low at every corner:
model_err_pct 1.15, 0.78 and 1.68% at tt, ss_cold and ff_hot in the
clean-clone sign-off run of commit 722383e, and 1.150, 0.806 and 1.673% at
commit 7d7ee4d (model bench, extracted core). Two errors added up, one in
where the bench read the core's levels and one in the model's equations.

The bench read the levels 0.5 ns before p1 and p2 fall. The early lines
fall 0.65 ns before them at tt and 0.535 ns at ff_hot (coefficient deck,
25 MHz), and the gates on them turn off first. At the end of the sampling
phase they fix the charge on C3 and C4, and at the end of the transfer
they cut node 1 and node 2 from C4 and C3. Buffer 1 is kicked as they turn
off, and the old instant fell 0.15 ns (tt) and 0.035 ns (ff_hot) after
that. There buffer 1's output left its static transfer by up to 10.5 mV at
tt and 25 mV at ff_hot, in a bow that the table's fitted line cannot
follow, while 0.5 ns before p1e falls it lies within 0.8 and 1.2 mV of it.
The fit and buffer 1's table then described a level that no capacitor
holds, and the model's THD at v02 read -26.8 dBc at tt and -23.7 dBc at
ff_hot against -28.7 and -28.8 dBc on transistors.

The model also stepped each node by a share of its own level only as the
gates open. The fit measures both nodes' shares, and the cross terms are
not small: at tt node 2 steps by +0.42% of node 1 against -0.93% of its
own level. Without them the fitted linear loop's ratio is 0.7% lower at
tt.

The coefficient deck now records p1e and p2e, ``tools/coeff.tcl --early``
takes each phase's end 0.5 ns before the early lines fall, and the model
bench reads every level of the core there and gives the model the cross
terms (hold1_node2 and hold2_node1). Neither change alone brings tt and
ff_hot within 1%. The table gives the model's ratio and model_err_pct.

=======  ===========  ================  ================  ================  ================
Corner   Transistors  Before            Cross terms only  Early lines only  Both
=======  ===========  ================  ================  ================  ================
tt       15.962       15.778 (1.150%)   15.896 (0.415%)   15.804 (0.990%)   15.933 (0.181%)
ss_cold  16.077       15.948 (0.806%)   16.038 (0.241%)   15.960 (0.728%)   16.048 (0.181%)
ff_hot   15.893       15.627 (1.673%)   15.748 (0.916%)   15.709 (1.158%)   15.850 (0.270%)
=======  ===========  ================  ================  ================  ================

The transistor ratios are the tone bench's in the model bench (``signoff
sim signoff/hometone.toml model --corner C --samples 0 -j 1``, extracted
core). "Before" is that run at commit 7d7ee4d at tt and ff_hot, and at
ss_cold the model of that commit on the records of the "Both" run
(``tools/model.tcl --reuse``). "Both" is that run at commit 7b9e203 at
ss_cold and ff_hot and at commit 6c73a0e at tt (``make logic-params``,
0.1816%). The other columns ran the model alone on the same records, with
the cross terms set to zero for "Early lines only" and with the levels
read before p1 and p2 for "Cross terms only". At tt the coefficient deck
was run once more for those columns, to record the early lines. With both
changes the model's THD at v02 reads -28.98, -27.73 and -28.76 dBc at tt,
ss_cold and ff_hot against -28.71, -28.18 and -28.76 dBc on transistors,
and its v02 peak lies within 3 mV of the transistors'.

The reference deck (``signoff sim signoff/hometone.toml reference --corner
C --at fclk=25e6 --at cycles=336``, reltol 1e-4, step limit 0.2 ns, the
deck and netlists of commit 6c73a0e, extracted core) read the transistor
ratio over cycles 64 to 200 as 15.965, 16.080 and 15.893 at tt, ss_cold
and ff_hot, against the tone bench's 15.962, 16.077 and 15.893, so the
comparison is not the simulator's. The coefficient deck already runs at
those options.

The coefficient bench's own rows still read the levels before p1 and p2
(its post command does not give ``--early``). On the same records the fit
at the early lines reads a/b 1.276 at tt and 1.294 at ff_hot against 1.254
and 1.317 before p1 and p2, buffer 1's clip levels 380 and 363 mV at tt
and 364 and 339 mV at ff_hot against 366 and 377 mV and 316 and 386 mV,
and node 1's step -0.51% at tt and -0.59% at ff_hot against -0.61% and
-1.29%. At ff_hot the fit residual on node 1 halves (0.39 against
0.72 mV rms). Much of the asymmetry that the fit read at ff_hot was
therefore the kick after the early gates and not buffer 1's limit.

The regenerated tt parameters made the logic bench fail one case (scale
1.0, voff +6 mV: code 12, table 11 only). The bench took each code's peak
out - rep over the last trial's strobes only. The tone is not a whole
number of clocks a period, so the crest that the strobes catch drifts over
the search: on the model at tt v02's sampled peak moves between 353.9 and
358.5 mV over the record, and the second trial, which tried code 12, saw
more of it than the last. The bench now takes each code's peak over each
trial's strobes and accepts the codes between those that the smallest and
the largest of the four give. With the deliberate test bug ctrl_hit_and
applied, the bench still reports 28 failures.

The tone bench reads the ratio 0.1% low at ff_hot and 2.5 MHz
-------------------------------------------------------------

On the redrawn core (commit af0cc7d, extracted core) the tone bench was
compared with the tight reference at ss_cold and ff_hot, 2.5 and 25 MHz
(simulation accuracy notes, "Redrawn core"). At ff_hot and 2.5 MHz it read
the ratio 15.8605 against the reference's 15.8767, 0.103% low, where the
comparison allows 0.1%. The other three points agree within 0.04%.

To tell the solver from the tolerance, a copy of the bench's ff_hot deck
ran with Sparse 1.3 in place of KLU, nothing else changed:

=====================  =========  ==========  ========  =======
Run                    Ratio      THD, dBc    v02, mV   Time
=====================  =========  ==========  ========  =======
tone bench, KLU        15.8605    -28.71      313.6     513 s
copy with Sparse 1.3   15.8604    -28.71      313.6     641 s
reference, 192 to 328  15.8767    -28.47      314.8     922 s
=====================  =========  ==========  ========  =======

Times are wall times with other runs sharing the machine. KLU is
therefore not the cause at the tone bench's steps. A copy at a
tighter reltol or a shorter step was not run, so the cause of the 0.1% is
open. The difference lowers the bench's ratio towards the row's limit of
15.84, so the tone_ratio row's pass at ff_hot is not owed to it.

The attenuator's range on the redrawn core
------------------------------------------

On the redrawn core v02 swings about 314 mV peak at ff_hot, 360 mV at tt
and 398 to 403 mV at ss_cold (tone bench), and the attenuator of 40 fixed
and 15 switched units ran out of range at ss_cold: the search ended on
code 15 with voff = -12 and +12 mV alike (247.1 mV, clean-clone sign-off
run of commit 722383e, extracted core).

The attenuator now has 26 fixed units besides the switched 1, 2, 4 and 8,
each a single 2.5 um unit, so that code 15 keeps 26/41 of code 0's gain.
An AC run of the attenuator and follower at tt (keeper connected,
1.56 MHz) found 9.3 units to ground on the top plate besides the 41
signal units: 2.6 from the keeper's Cs, 1.4 from the two wiring
estimates, 2 from the follower's gate capacitor and the rest from the
follower's gate, the reset gate and the keeper's switches. They cap the
largest gain, which v02 at ff_hot needs. Two changes were made there:

- The follower's 2-unit gate capacitor was removed and its resistor
  lengthened from 250 to 450 um. With the gate's own capacitance the
  low-pass then cuts more above 16 MHz (-30.6 against -26.7 dB at
  100 MHz, AC at tt) and less at the tone. This saves 1.4 units, since
  the longer resistor carries 0.6 unit of its own.
- The top plate's reset gate was a full tg, whose channel charge was taken
  to raise the top plate during the search. It is now a tgs with a tgd
  dummy clocked against it. The dummy's channel, on outside the reset,
  adds 1.2 units, and the level that the search meets rose by only
  about 4 mV (the threshold paragraph below gives the real cause).

The model bench at tt (commit 01028a6) read the gain at the top plate as
0.833 at code 0 and 0.535 at code 15, and atten_step_max_pct 3.713% at tt
and 3.757% at ss_cold against 4%. The calib bench (``signoff sim``, extracted core, 25 MHz,
circuit of commit 01028a6) read:

=======  ======  ==========  =========  ==============
Corner   voff    Final code  Amplitude  Code 8, before
=======  ======  ==========  =========  ==============
tt       -12 mV  10          227.74 mV  242.25 mV
tt       +12 mV  7           248.93 mV  242.25 mV
ss_cold  -12 mV  14          224.28 mV  268.53 mV
ss_cold  +12 mV  11          247.16 mV  268.52 mV
ff_hot   -12 mV  5           228.38 mV  206.59 mV
ff_hot   +12 mV  1           253.04 mV  206.52 mV
=======  ======  ==========  =========  ==============

No run made a decision against its comparator's input. A first step
with the old reset gate and follower (26 fixed units, same benches) read
220.40 mV on code 14 at ss_cold with voff = -12 mV and 247.84 mV on code 2
at ff_hot with +12 mV.

The search now ends inside the range at every corner, but it does not
hold v02 from 300 to 410 mV with margin. At ss_cold with voff = -12 mV
it ends one code from the end of the range, at ff_hot with +12 mV one
code from code 0, and the amplitude at ss_cold with voff = -12 mV misses
225 mV by 0.7 mV. The other five runs are met, with 2.7 mV to spare at
tt with -12 mV. Fewer fixed units cannot widen the range much. The last
step is about 1/(F + 1) of the gain for F fixed units, so the 4% limit
allows no fewer than 25, and each unit taken off the top plate raises
both ends of the table together.

The threshold that the search meets is low. From each record the load
passes the replica at the strobes with a tone of 216 to 224 mV at ss_cold
with voff = -12 mV, 221 to 228 mV at tt with -12 mV and 247 to 253 mV at
ff_hot with +12 mV. That is 3 to 17 mV below the follower's gain (0.978
in the model bench) times 250 mV + voff. The keeper makes the top plate
a high-pass of about 19 cycles (25 with the old top plate), which leads
the tone at f_clk/16 by about 0.13 rad. Each
reset sets the top plate to vbias plus the gain times (v02 - vcm), the
level without a keeper, and the difference from the keeper's steady state
then decays as a step. In the ss_cold record with voff = -12 mV the
load's mean against the replica sat 15 to 21 mV above its settled value
in the first 16 cycles of each trial and within 3 mV of it in the
second, so the comparator accepts a smaller tone than it would settled.
A copy of that run saving the top plate showed the release of the first
trial near a zero crossing of v02, where the step is largest, and a mean
of the top plate 21.6 mV above vbias over the first 16 cycles. The
search's trials all start on the same phase of the tone, so the error is
the same in every trial of a run and changes from run to run with the
phase at enable. The old attenuator at ss_cold ended on code 15 with
247.1 mV only because the range ran out above this threshold.

Not fixed. The keeper is needed only after the search, since each trial
resets the top plate within 32 cycles. A keeper switched off until the
search is done, or a slower keeper, would remove the step. Either needs
a signal or a clock phase that the attenuator does not have today, and
the hold row would have to be run again.

The reference copy of the ss_cold run with voff = -12 mV (reltol 1e-4,
0.1 ns step limit, nothing else changed) read 223.94 mV on code 14, with
the tone at code 8 at 268.32 mV and no decision against the comparator's
input, against 224.28 and 268.53 mV at the sign-off options. It ran for
50 minutes against about 15.

The hold bench read -0.23 mV at ss_cold and 0.14 mV at ff_hot against
5 mV (not run at tt). The attenuator and the follower are not drawn, so
no layout changed. Not run on the new attenuator: the model bench at
ff_hot, the offset, strobe, pm and tone benches. The offset bench's lumped
attenuator was set from 55 to 41 units and was not run again. The
follower's change reaches the replica and the offset bench. The model's
parameter file for tt still holds the old gain table and follower gain.

A slower keeper was tried next. Its Cs went from 36 fF (w=4 l=4) to one
2.5 um unit of 14 fF, a time constant of about 48 cycles on the top
plate. Both the high-pass's lead at f_clk/16 and the step that each reset
leaves fall with the time constant, so the error that a trial sees falls
to about 0.4 of the old one. The calib bench (``signoff sim
signoff/hometone.toml calib --corner C --samples 0 -j 1 --at voff=V``,
extracted core, 25 MHz, circuit of the commit that made this change)
read:

=======  ======  ==========  =========  ==============
Corner   voff    Final code  Amplitude  Code 8, before
=======  ======  ==========  =========  ==============
tt       -12 mV  10          229.88 mV  243.62 mV
tt       +12 mV  6           258.26 mV  243.60 mV
ss_cold  -12 mV  14          226.81 mV  271.70 mV
ss_cold  +12 mV  11          249.92 mV  271.71 mV
ff_hot   -12 mV  4           235.69 mV  207.98 mV
ff_hot   +12 mV  1           254.28 mV  207.98 mV
=======  ======  ==========  =========  ==============

Every point is met, and no decision went against the comparator's input.
The search ends one code inside each end of the range, on code 14 at
ss_cold with -12 mV and code 1 at ff_hot with +12 mV. The amplitudes with
-12 mV rose by 1.5 to 7.3 mV against the faster keeper, as the threshold
came closer to the follower's gain times 250 mV + voff. The hold bench at
ff_hot (2.5 MHz) read 0.404 mV against 5 mV with the smaller Cs, and
-0.332 and 0.521 mV at ss_cold and tt in the clean-clone sign-off run of
commit 9eaa648 (attenuator and follower on the schematic, 0.404 mV at
ff_hot there too).

A reference copy of the ss_cold run with voff = -12 mV (reltol 1e-4,
0.1 ns step limit, nothing else changed) read 226.45 mV on code 14, with
the tone at code 8 at 271.32 mV and no decision against the comparator's
input, so the sign-off options read 0.36 mV high there and the row holds
with 1.45 mV to spare against the reference. It ran for 59 minutes of
wall time with the clean-clone run sharing the machine.

The coefficient rows read at the early lines' fall
--------------------------------------------------

The model bench reads the core's levels 0.5 ns before the early lines
fall ("The model missed the ratio on the redrawn core"), and the
coefficient bench's rows (coeff_ab_ratio and the printed a, b, p3, p4
and clip levels) now take the same instant (``tools/coeff.tcl
--early``), so that the rows and the model's parameters describe the
same charge. Before, the rows read the levels 0.5 ns before p1 and p2
fall, after the early gates had turned off and kicked buffer 1. The
move changes what the rows print, not the circuit. The coefficient bench
(``signoff sim signoff/hometone.toml coeff --corner C --samples 0 -j 1``,
extracted core, 25 MHz) read:

=======  ================  ================  ============  ============
Corner   a/b, before       a/b, early        p4, early     p3, early
=======  ================  ================  ============  ============
tt       1.2549            1.2760            4.97%         7.90%
ss_cold  1.2443            1.2562            3.92%         7.14%
ff_hot   1.3176            1.2944            6.02%         8.54%
=======  ================  ================  ============  ============

"Before" is the run of commit 4ab4ca0, "early" the run of commit
14b7060. At the early instant the fitted a is 0.4670, 0.4740 and 0.4585
and b 0.3660, 0.3773 and 0.3543 at tt, ss_cold and ff_hot. The
coeff_ab_ratio row now misses at tt as well as at ff_hot (1.2375 to
1.2625), while the tone bench's ratio holds at every corner. The spread
of p4 over the corners is 2.10% and of p3 1.40%, against 1.86% and 0.85%
at the old instant; neither moves the pending rows stray_spread and
core_strays within their aim. The fitted linear loop's ratio reads
15.31, 15.18 and 15.48 without the cross terms that the model adds.

The drawn core's pm deck and the plots after the attenuator change
-----------------------------------------------------------------

The clean-clone run of commit 9eaa648 failed in the drawn core's own
configuration. Its pm deck includes each leaf cell that the top level
needs, because that configuration lists osc_core alone, and the new
attenuator's half-size reset gate and dummy (tgs, tgd) were missing, so
ngspice stopped on an unknown subcircuit at every corner. The hometone
configuration lists both cells and never saw it. The deck now includes
them, and ``signoff run signoff/osc_core.toml`` on that commit with the
mend ended SIGNOFF PASS.

``make plots`` on the same run stopped with "file 'file3' does not
exist". The netlist reader in the waveform tools called ``read`` inside
its own namespace, where the tools' record reader of that name answers
instead of Tcl's, so it took the channel for a file name. It now calls
``::read``, and the tools' tests read one extracted and one schematic
run folder.

The crossings with the new attenuator
-------------------------------------

The benches that the attenuator, follower and buffer1's nulling resistor
reach were run again at the three crossings (``signoff sim
crossings/hometone.toml calib offset hold`` and ``pm`` with each
crossing's supply and temperature, circuit of commit 9eaa648, extracted
core, no mismatch). The calib bench read:

==============  ======  ==========  =========  ==============
Crossing        voff    Final code  Amplitude  Code 8, before
==============  ======  ==========  =========  ==============
ff_hot_low      -12 mV  6           219.92 mV  203.32 mV
ff_hot_low      +12 mV  2           244.51 mV  203.26 mV
ss_cold_rc_low  -12 mV  7           233.38 mV  225.02 mV
ss_cold_rc_low  +12 mV  4           252.38 mV  225.03 mV
ff_hot_rc_high  -12 mV  11          238.37 mV  261.80 mV
ff_hot_rc_high  +12 mV  8           261.27 mV  261.78 mV
==============  ======  ==========  =========  ==============

No decision went against the comparator's input. The amplitude at
ff_hot_low with voff = -12 mV still misses 225 mV, by 5.1 mV (219.5 mV
with the old attenuator at commit 722383e). The search ends on code 6
there, inside the range, so the threshold that it meets is low, not the
range: the load's tone is 17 to 18 mV below 250 mV + voff at ff_hot_low
with both offsets, against 2 to 8 mV at ff_hot with 1.98 V. The cause
at 1.62 V and 100 C was not investigated. The top plate held within
0.41 mV of vbias, the path's nominal offset was -0.04 to 0.31 mV, and
buffer1's lowest phase margin was 61.3 degrees (node 1 beyond the upper
edge at ff_hot_low) and buffer2's 56.4 degrees. The tone, growth and
coefficient benches were not run again at the crossings; their figures
in "The redrawn core at the crossings and at start-up" come from commit
722383e, before buffer1's nulling resistor was lengthened.

The ratio with mismatch at ff_hot
---------------------------------

The drift bench of the clean-clone run of commit 9eaa648 holds three
mismatch samples a corner, each a 72-cycle segment at 2.5 MHz and one at
25 MHz. Measured again with the run's own drift.tcl command, the ratio at
ff_hot reads 15.854, 15.868 and 15.833 at 2.5 MHz and 15.892, 15.892 and
15.856 at 25 MHz, so the third sample falls 0.04% below 15.84 at 2.5 MHz.
The tone bench without mismatch reads 15.863 there, and it reads 0.103%
below the tight reference at that point ("The tone bench reads the ratio
0.1% low at ff_hot and 2.5 MHz"). Neither a longer window nor a reference
was run on the mismatch samples, so the miss is listed as it stands.
