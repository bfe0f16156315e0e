hometone datasheet
==================

hometone is a clock-locked sine test-tone generator for an optical-link
receiver in the SKY130 PDK. After you raise ``en`` it drives a tone of
250 mV peak at f_clk/16 into the receiver's 1 pF front end, so that the link
can check its own gain. A switched-capacitor sine oscillator with two
unity-gain buffers makes the tone. The first buffer limits softly at a
window set from your reference voltages, so the amplitude follows ``vref``
and ``vbias`` rather than the transistor thresholds. A 4-bit capacitive
attenuator and a deep n-well source follower deliver the tone to ``out``. A
StrongARM comparator compares ``out`` with a replica follower whose gate
sits at ``vref``, and a successive-approximation search sets the attenuator
code once after enable.

The figures on this sheet come from two clean-clone sign-off runs
(``signoff run signoff/hometone.toml`` inside ``.ci/run``, reltol 3e-3
unless a bench sets tighter options, 30 fixed-seed mismatch samples for the
offset rows and 3 for the drift row). The rows from the clock-to-tone ratio
to the supply power in the characteristics table come from the run of
commit 722383e, with the redrawn core, its early phases and the retrimmed
array. Every other figure comes from the run of commit 576fb1f, on the
first drawn core, unless it names another run, and has not been read again
on the redrawn core. The README's results table gives every row of the run
of commit 722383e.
Each figure says whether it comes from the model, the schematic or the
extracted oscillator core. In the whole-circuit benches (tone, drift,
startup, calib, coeff, core_start, pm, and the transistor records of the
model bench) the oscillator core is the Magic extraction of its layout,
capacitance only, and the other blocks are hand-written netlists with
estimated junction areas and wire loads. The model bench compares the
real-number model, with its parameters from block runs at the same corner,
against the transistors. Note that the sign-off run's own results table
labels every row as schematic. The netlist named here is read from each
run's netlist.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - analog and logic supply
   * - vss
     - supply
     - 0 V
     - ground
   * - clk
     - input
     - 2.5 to 25 MHz, 50% duty, 0 to vdd
     - sets the tone at f_clk/16 and clocks the search
   * - en
     - input
     - logic level
     - low holds the reset and precharges the oscillator, high starts the
       tone and the search
   * - ibias
     - input
     - 10 uA into the pin
     - reference current for every bias in the IP, the pin sits near
       0.95 V at tt
   * - vbias
     - input
     - 0.9 to 1.0 V, 0.95 V in every bench
     - common mode of the oscillator and reset level of the attenuator
   * - vref
     - input
     - vbias + 250 mV
     - gate of the replica follower (the calibration threshold), and the
       window's half-width of 1.5 (vref - vbias)
   * - out
     - output
     - about 0.19 to 0.68 V at tt after the search, centred near 0.44 V
     - tone into the receiver's 1 pF
   * - code0 to code3
     - output
     - logic level
     - calibrated attenuator code, code3 the MSB
   * - done
     - output
     - logic level
     - high once the search has ended

The digital outputs are driven by the PDK's sky130_fd_sc_hd__buf_2 cells.
``en`` and the comparator's decision enter the search logic through
sky130_fd_sc_hd__buf_1 cells.

Operating conditions
--------------------

The benches drive ``clk`` and ``en`` through 50 ohm with 1 ns edges,
``vbias`` and ``vref`` through 1 kohm, and ``ibias`` from a 10 uA source
with 10 Mohm in parallel. The typical condition is the tt corner. Minimum
and maximum figures are taken over the three sign-off corners below, and
over supply and temperature where a block bench sweeps them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors and capacitors
     - Supply
     - Temperature
   * - tt
     - typical
     - typical
     - 1.8 V
     - 27 C
   * - ss_cold
     - slow
     - high
     - 1.62 V
     - -40 C
   * - ff_hot
     - fast
     - low
     - 1.98 V
     - 100 C

The block benches (window, window_ac, tg, buffer2_dc, buffer2_ac) run each
corner's devices at 1.62, 1.8 and 1.98 V and at -40, 27 and 100 C.

Biasing
-------

You supply three references. ``ibias`` takes 10 uA into a cascoded NMOS
mirror, which copies it to every block. ``vbias`` sets the common mode of
the oscillator (through an on-chip buffer that drives ``vcm``) and the level
to which the attenuator's top plate is reset. ``vref`` must sit 250 mV above
``vbias``. It sets three things at once: the replica follower's gate and so
the calibration threshold, the half-width of buffer1's limiting window as
1.5 (vref - vbias) = 375 mV, and the precharge tap. Because the window is
referenced to ``vref - vbias``, an error in that difference moves the
oscillator's amplitude and the threshold together.

The comparison offset is never applied on ``vref``. The calib bench applies
it as a separate source of +/-12 mV (3 sigma of the 4 mV offset limit) on
the replica's gate only, since ``vref`` also sets the window.

Start-up and calibration
------------------------

While ``en`` is low, the oscillator is held in reset and C2 is precharged to
about half the final amplitude from a resistor tap at vbias + 0.16 V, which
draws from ``vref`` only during the reset. The reset is released on the
first rising clock edge after ``en`` rises. The loop then grows by itself
and settles within about 100 cycles at tt and ss_cold (see the start-up
plot). At ff_hot it has almost no excess gain (see the known limits).

The search runs from the same clock. Its timing, counted in clock cycles
after ``en`` rises, is:

.. list-table::
   :header-rows: 1

   * - Cycles
     - Code
     - What happens
   * - 0 to 65.5
     - 8
     - the tone settles at code 8
   * - 65.5 to 97.5
     - 8
     - trial of bit 3
   * - 97.5 to 129.5
     - kept bits, with bit 2 set
     - trial of bit 2
   * - 129.5 to 161.5
     - kept bits, with bit 1 set
     - trial of bit 1
   * - 161.5 to 193.5
     - kept bits, with bit 0 set
     - trial of bit 0
   * - 193.5
     - final
     - the attenuator is reset once more at the final code
   * - 194.5
     - final
     - ``done`` rises and the comparator clock stops

The logic waits 64 cycles at code 8 and then holds each trial code for 32
cycles. Its two-flop synchroniser on ``en`` adds 1.5 cycles when ``en``
rises half-way through a clock cycle, as in the benches, which the table
includes. A set bit adds attenuation. The first cycle of each trial resets the
attenuator (every bottom plate at ``vcm`` and the top plate at ``vbias``,
the top released first), so that a code change moves no DC level. Cycles 4
to 31 of a trial strobe the comparator once each, late in the phase in which
v02 is held, and the bit is kept if any decision finds ``out`` above the
replica's output. ``done`` rose at 194.54 to 194.55 cycles after ``en`` in
all six calib runs. Once ``done`` is high the comparator clock stops, so no
kickback reaches the tone. Within the attenuator's range the calibrated
tone lies between the threshold and one attenuator step above it.

Electrical characteristics
--------------------------

Typical figures are at tt, 1.8 V and 27 C. Where the typical corner holds
more than one run (two clocks, two offsets, two clock phases or three
mismatch samples), the typical column gives their range. The limit column
holds the sign-off row's limit, which is the specification's for the
whole-circuit rows and the design's own for the block rows. A figure marked
"printed only" has no limit. The figures come from the run's results table
and its values, except the tone peak at v02 (the tone runs' post-processing
logs) and the final code and power at ss_cold and ff_hot (the calib runs'
logs).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Netlist, bench
   * - Clock-to-tone ratio f_clk/f_tone
     - 2.5 MHz, search running
     - 15.861 (ff_hot)
     - 15.945
     - 16.075 (ss_cold)
     -
     - 15.84 to 16.16
     - extracted, tone
   * - Clock-to-tone ratio f_clk/f_tone
     - 25 MHz, search running
     - 15.893 (ff_hot)
     - 15.962
     - 16.072 (ss_cold)
     -
     - 15.84 to 16.16
     - extracted, tone
   * - Clock-to-tone ratio f_clk/f_tone (stretch)
     - 40 MHz, search running
     - 15.898 (ff_hot)
     - 15.959
     - 16.269 (ss_cold)
     -
     - 15.84 to 16.16
     - extracted, tone
   * - Ratio at 25 MHz against 2.5 MHz in one run
     - 3 mismatch samples a corner
     - -0.032 (ss_cold)
     - 0.100 to 0.178
     - 0.206 (ff_hot)
     - %
     - -1 to 1
     - extracted, drift
   * - THD, harmonics 2 to 5 at v02
     - 25 MHz, Hann window, 8 periods
     - -28.85 (ff_hot)
     - -28.65
     - -28.17 (ss_cold)
     - dBc
     - at most -30 (stretch -36)
     - extracted, tone
   * - Tone peak at v02
     - 25 MHz, last eight periods
     - 314.0 (ff_hot)
     - 359.6
     - 403.0 (ss_cold)
     - mV
     - printed only
     - extracted, tone
   * - Tone peak at the load after calibration
     - 25 MHz, 1 pF, offset +/-12 mV
     - 227.1 (ff_hot)
     - 230.4 to 252.4
     - 252.4 (tt)
     - mV
     - 225 to 275
     - extracted, calib
   * - Tone peak at the load before calibration
     - 25 MHz, code 8
     - 228.5 (ff_hot)
     - 262.5
     - 287.1 (ss_cold)
     - mV
     - printed only
     - extracted, calib
   * - Final code of the search
     - offset -12 and +12 mV
     - 5 (ff_hot)
     - 14 and 10
     - 15 (ss_cold)
     -
     - 1 to 14, design aim
     - extracted, calib
   * - Decisions against the comparator's input
     - every strobe of the search, 1 mV margin
     - 0
     - 0
     - 0
     - errors
     - 0
     - extracted, calib
   * - Amplitude error 600 cycles after enable
     - 25 MHz
     - 0.287 (ff_hot)
     - 0.603
     - 0.660 (ss_cold)
     - %
     - at most 10
     - extracted, startup
   * - Supply power
     - 25 MHz, from enable to the end of the record
     - 3.82 (ss_cold)
     - 4.70
     - 5.52 (ff_hot)
     - mW
     - at most 9 at tt
     - extracted, calib
   * - Phase margin, buffer1, lower of the two phases
     - switched load
     - 59.3 (ff_hot)
     - 71.2
     - 89.0 (ss_cold)
     - deg
     - at least 55
     - extracted, pm
   * - Phase margin, buffer2, lower of the two phases
     - switched load
     - 55.5 (ff_hot)
     - 66.6
     - 80.6 (ss_cold)
     - deg
     - at least 55
     - extracted, pm
   * - Phase margin, buffer1, lower of the two phases
     - switched load
     - 64.5 (ff_hot)
     - 77.4
     - 96.5 (ss_cold)
     - deg
     - at least 55
     - schematic, pm_schematic
   * - Phase margin, buffer2, lower of the two phases
     - switched load
     - 66.4 (ff_hot)
     - 77.1
     - 90.2 (ss_cold)
     - deg
     - at least 55
     - schematic, pm_schematic
   * - Phase margin, buffer1, node 1 50 mV beyond a window edge
     - each phase, both edges
     - 56.0 (ff_hot)
     - 67.6 to 74.9
     - 84.0 (ss_cold)
     - deg
     - at least 55
     - extracted, pm
   * - Phase margin, buffer1, node 1 50 mV beyond a window edge
     - each phase, both edges
     - 61.0 (ff_hot)
     - 74.0 to 81.3
     - 90.7 (ss_cold)
     - deg
     - at least 55
     - schematic, pm_schematic
   * - Comparison path offset, sigma
     - 30 mismatch samples a corner
     - 2.52 (ff_hot)
     - 2.57
     - 2.68 (ss_cold)
     - mV
     - at most 4
     - schematic, offset
   * - Comparison path offset, mean
     - 30 mismatch samples a corner
     - 0.02 (ff_hot)
     - 0.26
     - 0.30 (ss_cold)
     - mV
     - -2 to 2
     - schematic, offset
   * - Comparator offset alone, sigma
     - 30 mismatch samples a corner
     - 2.31 (ff_hot)
     - 2.47
     - 3.17 (ss_cold)
     - mV
     - at most 4
     - schematic, offset
   * - Window's upper edge above vbias
     - 27 points a corner
     - 370.4 (ss_cold, -40 C, 1.62 V)
     - 375.2
     - 379.2 (ff_hot, 100 C, 1.98 V)
     - mV
     - 337.5 to 412.5
     - schematic, window
   * - Window's lower edge below vbias
     - 27 points a corner
     - 372.1 (ff_hot, 100 C, 1.98 V)
     - 374.8
     - 377.4 (ss_cold, -40 C, 1.62 V)
     - mV
     - 337.5 to 412.5
     - schematic, window
   * - Difference of the window's edges against their mean
     - 27 points a corner
     - -1.85 (ss_cold, -40 C, 1.62 V)
     - 0.12
     - 1.88 (ff_hot, 100 C, 1.98 V)
     - %
     - -2 to 2
     - schematic, window
   * - Window bias peaking, upper and lower edge
     - 1.62 and 1.98 V, -40 and 100 C
     - 0
     - 0
     - 0
     - dB
     - at most 0.9
     - schematic, window_ac
   * - buffer2 deviation from unity gain
     - vcm +/- 0.46 V, 27 points a corner
     - 0.059 (ss_cold, -40 C, 1.98 V)
     - 0.078
     - 0.091 (ss_cold, 100 C, 1.62 V)
     - %
     - at most 0.2
     - schematic, buffer2_dc
   * - vcm buffer phase margin
     - 2 pF, 27 points a corner
     - 64.2 (ff_hot, 100 C, 1.62 V)
     - 76.3
     - 88.1 (ss_cold, -40 C, 1.62 V)
     - deg
     - at least 55
     - schematic, buffer2_ac
   * - Transmission gate on-resistance, worst over 0 to vdd
     - 27 points a corner
     - 229 (ff_hot, -40 C, 1.98 V)
     - 386
     - 1290 (ss_cold, -40 C, 1.62 V)
     - ohm
     - at most 1700
     - schematic, tg
   * - buffer1 output as C3 samples it, against an unloaded copy
     - 2.5 and 25 MHz
     - 0.008 (ss_cold, 2.5 MHz)
     - 0.018 and 2.04
     - 2.96 (ss_cold, 25 MHz)
     - mV
     - at most 5
     - schematic, sampled
   * - Attenuator top plate against vbias after the search
     - 2.5 MHz
     - -0.253 (ss_cold)
     - 0.103
     - 0.113 (ff_hot)
     - mV
     - -5 to 5
     - schematic, hold
   * - Effective (C4/C1)/(C3/C2)
     - 25 MHz, running core
     - 1.2417 (ss_cold)
     - 1.2490
     - 1.2597 (ff_hot)
     -
     - 1.2375 to 1.2625
     - extracted, coeff
   * - Effective a = C4/C1
     - 25 MHz, running core
     - 0.4227 (ff_hot)
     - 0.4311
     - 0.4391 (ss_cold)
     -
     - printed only
     - extracted, coeff
   * - Effective b = C3/C2
     - 25 MHz, running core
     - 0.3355 (ff_hot)
     - 0.3451
     - 0.3536 (ss_cold)
     -
     - printed only
     - extracted, coeff
   * - Node-2 loss p3
     - 25 MHz, running core
     - 8.12 (ss_cold)
     - 9.22
     - 10.22 (ff_hot)
     - %
     - printed only
     - extracted, coeff
   * - Stray p4 on C4's node-side plate
     - 25 MHz, running core
     - 5.76 (ss_cold)
     - 7.12
     - 8.49 (ff_hot)
     - %
     - printed only
     - extracted, coeff
   * - buffer1's clip levels about vcm as C3 samples them, upper and lower
     - 25 MHz, running core
     - 341.7 and 284.8 (ff_hot)
     - 366.0 and 335.4
     - 378.9 and 373.3 (ss_cold)
     - mV
     - printed only
     - extracted, coeff
   * - First transfers after the precharge, node 1 and node 2
     - tt only
     -
     - +80.7 and -42.4
     -
     - mV
     - at least +10, at most -10
     - extracted, core_start
   * - cap_mim_m3_1 of the oscillator array, dummies included
     - count of devices at typical capacitance
     -
     - 2.93
     -
     - pF
     - at most 3
     - schematic, mim
   * - Model against transistors on the ratio at 25 MHz
     - 100 abs(K_model / K_transistor - 1)
     - 0.019 (tt)
     - 0.019
     - 0.077 (ss_cold)
     - %
     - at most 1
     - model and extracted, model
   * - Model ratio at 25 MHz
     - cycles 64 to 200
     - 15.765 (ff_hot)
     - 16.004
     - 16.264 (ss_cold)
     -
     - printed only
     - model, model
   * - Model THD at v02
     - 25 MHz, 8 periods
     - -32.66 (tt)
     - -32.66
     - -31.12 (ss_cold)
     - dBc
     - printed only
     - model, model
   * - Model tone at the load after calibration
     - 25 MHz, voff 0
     - 170.9 (ff_hot)
     - 255.8
     - 255.8 (tt)
     - mV
     - printed only
     - model, model
   * - Failed checks of the logic's testbench on the model
     - 35 searches, en toggled, clock stopped
     - 0
     - 0
     - 0
     - failures
     - 0
     - model and RTL, logic
   * - Unknown outputs after reset
     - 10 checks of 7 output bits
     - 0
     - 0
     - 0
     -
     - 0
     - RTL in Icarus, logic
   * - Routing violations of the logic
     - stock OpenROAD flow, sky130hd
     - 0
     - 0
     - 0
     -
     - 0
     - routed layout, flow
   * - Worst of setup and hold slack of the logic
     - 40 ns clock, 5% derate
     - 0.171 (ff, 1.95 V, -40 C)
     -
     - 0.762 (ss, 1.60 V, -40 C)
     - ns
     - at least 0
     - routed layout, flow

The tone bench runs the whole circuit with the search and reads v02 from
61.5 to 197.5 cycles after enable, sampled once a clock, so its record
spans the search's trials. The phase-margin
figures at tt give the lower of the two clock phases. The
tone peak before calibration is half the peak-to-peak swing at the load
from 33.5 to 65.5 cycles after enable, at code 8. The amplitude after
calibration is the mean of half the peak-to-peak swing in each of the eight
tone periods that start four cycles after ``done``. At ff_hot
the search ended on code 0 with both offsets, so the attenuator ran out of
range there (see the known limits).

Power
-----

The calib bench averages the supply power from enable to the end of its
record at a 25 MHz clock, search included. At tt it reads 4.68 mW with
either comparison offset, against the specification's 9 mW at typical. The
same runs read 3.80 mW at ss_cold and 5.49 mW at ff_hot (their logs). No
power figure was taken at 2.5 MHz.

Layout
------

Only the oscillator core is drawn. Its sign-off configuration passed in the
same run (DRC clean in KLayout and Magic, LVS match with 308 devices and 19
ports, the planted open via caught by LVS). The other blocks are netlists
and have no area yet. The drawn MIM total is the count in the README's
section "Oscillator core layout".

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - osc_core size
     - 134.4 x 248.9 um, 33447 um^2
   * - drawn cap_mim_m3_1, dummies included
     - 2759.2 fF
   * - extracted wiring capacitance, all nets
     - 1922 fF

.. image:: osc_core.png
   :alt: Drawn oscillator core

The capacitor array sits at the bottom in a ring of dummies, with the
transmission gates in one row above it and the two buffers above the gates.

Plots
-----

``make plots RUN_DIR=... RUN_NAME="..."`` draws these from a sign-off run's
folder. Each plot names its run and its netlist, and ``doc/plots/README.rst``
lists the run folder of each.

The tone at the load after the search, with the replica's output that the
comparator compares it with, and v02 at the end of the tone bench's record
(the calib bench does not save v02):

.. image:: plots/tone.png
   :alt: Tone at the load and v02

The spectrum of v02 as the THD row takes it, sampled once a clock over eight
tone periods with a Hann window:

.. image:: plots/spectrum.png
   :alt: Spectrum of v02

The ratio over the clock at each corner, with the 1% limits:

.. image:: plots/ratio.png
   :alt: Ratio over the clock

The search at tt with the -12 mV offset. The code is rebuilt from the
comparator's decisions, because the calib bench writes the decisions and not
the code pins. The rebuilt final code matches the code that the run printed:

.. image:: plots/search.png
   :alt: Search trace

The start-up envelope of v02 at each corner. The startup bench runs at
reltol 1e-2, and at ff_hot its envelope is not converged: at reltol 1e-3
v02 holds near 215 mV there, and at 3e-3 it decays (see the known limits):

.. image:: plots/startup.png
   :alt: Start-up envelope

The comparison path's offset over the 30 mismatch samples of each corner:

.. image:: plots/offset.png
   :alt: Histogram of the path offset

The ratio at both clocks in each mismatch sample of the drift bench. With
three samples a corner the values are shown one by one rather than as a
histogram:

.. image:: plots/drift.png
   :alt: Ratio over the mismatch samples

Known limits
------------

The sign-off run ended SIGNOFF OPEN. These items stand open in
``signoff/pending``, each with its best figure:

- Clock-to-tone ratio. It reads 15.726 at ff_hot and 2.5 MHz and 16.251 at
  ss_cold and 25 MHz against 15.84 to 16.16, while tt reads 15.979 and
  16.001. The strays on the node-side plates of C3 and C4 are wiring and
  junctions, which do not follow the MIM's corner, so the ratio moves by
  about 3% between ss_cold and ff_hot. Three attempts are recorded in the
  design failures ("The extracted core spreads the ratio over the corners").
- Tone amplitude after calibration. It reads 140.9 and 152.7 mV at ff_hot
  with the +12 and -12 mV offsets against 225 to 275 mV (233.8 to 257.4 mV
  at tt and ss_cold). v02 swings only 195 mV peak at ff_hot against 311 mV
  at tt and 364 mV at ss_cold, so the search ends on code 0, the
  attenuator's largest gain. A smaller loss capacitor (1 unit) raised v02
  to 303 mV at ff_hot but worsened THD to -27.6 dBc at ss_cold (design
  failures, "The extracted core spreads the ratio over the corners").
- Attenuator range. The range is to be set again once v02 holds at least
  272 mV at every corner. Until then the search ends on code 0 at ff_hot.
- Spread of the strays. p4 runs from 5.76 to 8.49% and p3 from 8.12 to
  10.22% over the corners, against a budget of 0.3% each.
- Loop gain at ff_hot and at the crossings. The loop has almost no excess
  gain where the strays are largest against the MIM. At ff_hot a tight
  reference still loses 0.3% of amplitude a period at cycle 600, and the
  startup bench's figure there depends on the simulator's tolerance
  (settle_err_pct 18.1% at reltol 3e-3, 0.57% at 1e-3, met at the
  sign-off setting of 1e-2), so that row's pass at ff_hot is not converged.
  At ss with 1.62 V, -40 C and the passives low (a crossing outside the
  sign-off corners) the oscillation decays, v02 falling from 105 to 32 mV
  peak over eight periods at 2.5 MHz. At ff with 1.62 V, 100 C and the
  passives low the effective a/b reads 1.228 against 1.25 within 1%, and
  at ff with 1.98 V, 100 C and the passives high THD reads -29.45 dBc
  (design failures, "Crossings" and "The loop has almost no excess gain at
  ff_hot").
- THD at ff_hot. The row passes on the tone bench's -30.42 dBc at 2.5 MHz
  and -30.12 dBc at 25 MHz, but tight references of the same netlists read
  -29.74 and -29.84 dBc (simulation accuracy notes, "Extracted core").
- Sign-off time. The whole ``.ci/run`` took 33 minutes of wall time and
  234 CPU-minutes (14066 s of user time) on 8 cores against the aim of 150 CPU-minutes. The drift,
  calib and tone runs take most of it.
- Netlist labels. The sign-off command's results table labels every row
  "on the schematic", also those whose decks simulate the extracted core.
  Each figure on this sheet takes its netlist from the run's own netlist
  file instead.
- Stretch rows. THD reads -30.1 to -31.5 dBc against the stretch limit of
  -36 dBc, and the ratio at 40 MHz reads 15.857 to 16.352 against 15.84 to
  16.16. Stretch rows gate nothing.
