hometone datasheet
==================

hometone is a clock-locked sine test-tone generator for an optical-link
receiver in the SKY130 PDK. After you raise ``en`` it drives a tone of
250 mV peak at f_clk/16 into the receiver's 1 pF front end, so that the link
can check its own gain. A switched-capacitor sine oscillator with two
unity-gain buffers makes the tone. The first buffer limits softly at a
window set from ``vref`` and ``vbias`` rather than from the transistor
thresholds. The oscillator's tone (v02) still moves with process, supply and
temperature. A 4-bit capacitive attenuator and a deep n-well source follower
deliver the tone to ``out``. A StrongARM comparator compares ``out`` with a
replica follower whose gate sits at ``vref``, and a successive-approximation
search sets the attenuator code once after enable, which takes out that
movement at the supply and temperature of the moment.

The figures on this sheet come from the clean-clone sign-off run of commit
9eaa648 (``signoff run signoff/hometone.toml`` inside ``.ci/run``, reltol
3e-3 unless a bench sets tighter options, 30 fixed-seed mismatch samples for
the offset rows and 3 for the drift row), unless a figure names another
run. Each figure says whether it comes from the model, the schematic or the
extracted oscillator core. In the whole-circuit benches (tone, drift,
startup, calib, coeff, growth, core_start, pm, and the transistor records of
the model bench) the oscillator core is the Magic extraction of its layout,
capacitance only, and the other blocks are hand-written netlists with
estimated junction areas and wire loads. The model bench compares the
real-number model, with its parameters from block runs at the same corner,
against the transistors. Note that the sign-off command's own results table
labels every row as schematic. The netlist named here is read from each
run's netlist instead, as ``make results`` prints it.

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
       tone and the search, lower and raise again to repeat the search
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
     - about 0.18 to 0.69 V at tt after the search, centred near 0.43 V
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

The block benches window, tg, buffer2_dc and buffer2_ac run each corner's
devices at 1.62, 1.8 and 1.98 V and at -40, 27 and 100 C. The window_ac
bench runs them at 1.62 and 1.98 V and at -40 and 100 C.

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
first rising clock edge after ``en`` rises. The loop then grows by itself,
and its envelope settles within about 50 cycles at every corner (see the
start-up plot). From a 20 mV start the growth bench reads a growth of 41.9%
a tone period at tt, 22.6% at ss_cold and 20.5% at ff_hot.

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

The code is held once ``done`` rises and is not tracked afterwards. If the
supply or the temperature has moved since the search, lower ``en`` and raise
it again. The oscillator is reset, the tone restarts from its precharge and
the search runs again as in the table above.

Electrical characteristics
--------------------------

Typical figures are at tt, 1.8 V and 27 C. Where the typical corner holds
more than one run (two clocks, two offsets, two clock phases or three
mismatch samples), the typical column gives their range. The limit column
holds the sign-off row's limit, which is the specification's for the
whole-circuit rows and the design's own for the block rows. A figure marked
"printed only" has no limit. The figures come from the run's results table
and its values, except the tone peak at v02 (the tone runs' post-processing
logs), the final codes and the power at ss_cold and ff_hot (the calib runs'
logs) and the model's ratio, THD and tone (the model runs' logs).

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
     - 15.863 (ff_hot)
     - 15.948
     - 16.075 (ss_cold)
     -
     - 15.84 to 16.16
     - extracted, tone
   * - Clock-to-tone ratio f_clk/f_tone
     - 25 MHz, search running
     - 15.894 (ff_hot)
     - 15.964
     - 16.075 (ss_cold)
     -
     - 15.84 to 16.16
     - extracted, tone
   * - Clock-to-tone ratio f_clk/f_tone (stretch)
     - 40 MHz, search running
     - 15.907 (ff_hot)
     - 15.977
     - 16.289 (ss_cold)
     -
     - 15.84 to 16.16
     - extracted, tone
   * - Ratio at 25 MHz against 2.5 MHz in one run
     - 3 mismatch samples a corner
     - 0.023 (ss_cold)
     - 0.097 to 0.192
     - 0.237 (ff_hot)
     - %
     - -1 to 1
     - extracted, drift
   * - THD, harmonics 2 to 5 at v02
     - 25 MHz, Hann window, 8 periods
     - -28.74 (ff_hot)
     - -28.64
     - -28.09 (ss_cold)
     - dBc
     - at most -30 (stretch -36)
     - extracted, tone
   * - Second harmonic at v02
     - 25 MHz, as for THD
     - -43.98 (ss_cold)
     - -33.16
     - -29.99 (ff_hot)
     - dBc
     - printed only
     - extracted, tone
   * - Third harmonic at v02
     - 25 MHz, as for THD
     - -35.15 (ff_hot)
     - -30.81
     - -28.35 (ss_cold)
     - dBc
     - printed only
     - extracted, tone
   * - Tone peak at v02
     - 25 MHz, last eight periods
     - 313.4 (ff_hot)
     - 360.1
     - 403.1 (ss_cold)
     - mV
     - printed only
     - extracted, tone
   * - Tone peak at the load after calibration
     - 25 MHz, 1 pF, offset +/-12 mV
     - 226.8 (ss_cold)
     - 229.9 to 258.3
     - 258.3 (tt)
     - mV
     - 225 to 275
     - extracted, calib
   * - Tone peak at the load before calibration
     - 25 MHz, code 8
     - 208.0 (ff_hot)
     - 243.6
     - 271.7 (ss_cold)
     - mV
     - printed only
     - extracted, calib
   * - Final code of the search
     - offset -12 and +12 mV
     - 1 (ff_hot, +12 mV)
     - 10 and 6
     - 14 (ss_cold, -12 mV)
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
     - 0.299 (tt)
     - 0.299
     - 0.618 (ss_cold)
     - %
     - at most 10
     - extracted, startup
   * - Growth of v02's envelope a tone period
     - linear loop, 20 mV start, 25 MHz
     - 20.5 (ff_hot)
     - 41.9
     - 41.9 (tt)
     - %
     - at least 10
     - extracted, growth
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
     - 60.7 (ff_hot)
     - 73.0
     - 91.1 (ss_cold)
     - deg
     - at least 55
     - extracted, pm
   * - Phase margin, buffer2, lower of the two phases
     - switched load
     - 55.6 (ff_hot)
     - 66.5
     - 80.6 (ss_cold)
     - deg
     - at least 55
     - extracted, pm
   * - Phase margin, buffer1, lower of the two phases
     - switched load
     - 67.9 (ff_hot)
     - 81.2
     - 99.5 (ss_cold)
     - deg
     - at least 55
     - schematic, pm_schematic
   * - Phase margin, buffer2, lower of the two phases
     - switched load
     - 66.3 (ff_hot)
     - 77.0
     - 90.2 (ss_cold)
     - deg
     - at least 55
     - schematic, pm_schematic
   * - Phase margin, buffer1, node 1 50 mV beyond a window edge
     - each phase, both edges
     - 57.6 (ff_hot)
     - 69.4 to 77.3
     - 85.1 (ss_cold)
     - deg
     - at least 55
     - extracted, pm
   * - Phase margin, buffer1, node 1 50 mV beyond a window edge
     - each phase, both edges
     - 64.4 (ff_hot)
     - 77.2 to 84.7
     - 93.3 (ss_cold)
     - deg
     - at least 55
     - schematic, pm_schematic
   * - Comparison path offset, sigma
     - 30 mismatch samples a corner
     - 3.30 (ff_hot)
     - 3.40
     - 3.85 (ss_cold)
     - mV
     - at most 4
     - schematic, offset
   * - Comparison path offset, mean
     - 30 mismatch samples a corner
     - -0.02 (ff_hot)
     - 0.07
     - 0.07 (tt)
     - mV
     - -2 to 2
     - schematic, offset
   * - Comparator offset alone, sigma
     - 30 mismatch samples a corner
     - 2.52 (ff_hot)
     - 2.80
     - 3.38 (ss_cold)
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
   * - Lead of p1e's fall before p1's
     - mid-supply
     - 0.56 (ff_hot)
     - 0.68
     - 0.96 (ss_cold)
     - ns
     - 0.4 to 1.2
     - schematic, clkgen_tran
   * - Lead of p2e's fall before p2's
     - mid-supply
     - 0.57 (ff_hot)
     - 0.69
     - 0.98 (ss_cold)
     - ns
     - 0.4 to 1.2
     - schematic, clkgen_tran
   * - Early line off before the main line leaves its rail
     - 10% and 90%, both phases and polarities
     - 0.47 (ff_hot)
     - 0.58
     - 0.85 (ss_cold)
     - ns
     - at least 0.2
     - schematic, clkgen_tran
   * - Non-overlap of the early and main phases
     - mid-supply, worst pair
     - 0.88 (ff_hot)
     - 1.10
     - 1.60 (ss_cold)
     - ns
     - at least 0.5
     - schematic, clkgen_tran
   * - buffer1 output as C3 samples it, against an unloaded copy
     - 2.5 and 25 MHz
     - 0.000 (2.5 MHz, every corner)
     - 0.000 and 0.129
     - 4.456 (ss_cold, 25 MHz)
     - mV
     - at most 5
     - schematic, sampled
   * - Attenuator top plate against vbias after the search
     - 2.5 MHz
     - -0.332 (ss_cold)
     - 0.521
     - 0.521 (tt)
     - mV
     - -5 to 5
     - schematic, hold
   * - Largest gain step between adjacent attenuator codes
     - against the smaller gain
     - 3.720 (ss_cold)
     - 3.744
     - 3.744 (tt)
     - %
     - at most 4
     - schematic, model
   * - Effective (C4/C1)/(C3/C2)
     - 25 MHz, running core
     - 1.2562 (ss_cold)
     - 1.2760
     - 1.2944 (ff_hot)
     -
     - 1.2375 to 1.2625
     - extracted, coeff
   * - Effective a = C4/C1
     - 25 MHz, running core
     - 0.4585 (ff_hot)
     - 0.4670
     - 0.4740 (ss_cold)
     -
     - printed only
     - extracted, coeff
   * - Effective b = C3/C2
     - 25 MHz, running core
     - 0.3543 (ff_hot)
     - 0.3660
     - 0.3773 (ss_cold)
     -
     - printed only
     - extracted, coeff
   * - Node-2 loss p3
     - 25 MHz, running core
     - 7.14 (ss_cold)
     - 7.90
     - 8.54 (ff_hot)
     - %
     - printed only
     - extracted, coeff
   * - Stray p4 on C4's node-side plate
     - 25 MHz, running core
     - 3.92 (ss_cold)
     - 4.97
     - 6.02 (ff_hot)
     - %
     - printed only
     - extracted, coeff
   * - buffer1's upper clip level above vcm as C3 samples it
     - 25 MHz, running core
     - 363.5 (ff_hot)
     - 380.4
     - 380.4 (tt)
     - mV
     - printed only
     - extracted, coeff
   * - buffer1's lower clip level below vcm as C3 samples it
     - 25 MHz, running core
     - 339.1 (ff_hot)
     - 363.4
     - 387.4 (ss_cold)
     - mV
     - printed only
     - extracted, coeff
   * - Growth a tone period of the fitted linear loop
     - 25 MHz, running core
     - 24.3 (ff_hot)
     - 42.0
     - 62.3 (ss_cold)
     - %
     - printed only
     - extracted, coeff
   * - First transfers after the precharge, node 1 and node 2
     - tt only
     -
     - +77.0 and -42.1
     -
     - mV
     - at least +10, at most -10
     - extracted, core_start
   * - cap_mim_m3_1 of the oscillator array, dummies included
     - count of devices at typical capacitance
     -
     - 2.91
     -
     - pF
     - at most 3
     - schematic, mim
   * - Model against transistors on the ratio at 25 MHz
     - 100 abs(K_model / K_transistor - 1)
     - 0.1809 (ss_cold)
     - 0.1985
     - 0.2705 (ff_hot)
     - %
     - at most 1
     - model and extracted, model
   * - Model ratio at 25 MHz
     - cycles 64 to 200
     - 15.851 (ff_hot)
     - 15.932
     - 16.046 (ss_cold)
     -
     - printed only
     - model, model
   * - Model THD at v02
     - 25 MHz, 8 periods
     - -28.98 (tt)
     - -28.98
     - -27.74 (ss_cold)
     - dBc
     - printed only
     - model, model
   * - Model tone at the load after calibration
     - 25 MHz, voff 0
     - 248.9 (tt)
     - 248.9
     - 250.0 (ff_hot)
     - mV
     - printed only
     - model, model
   * - Failed checks of the logic's testbench on the model
     - 37 searches, en toggled and clock stopped among them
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
spans the search's trials. The phase-margin figures give the lower of the
two clock phases at each corner. The tone peak before calibration is half
the peak-to-peak swing at the load from 33.5 to 65.5 cycles after enable,
at code 8. The amplitude after calibration is the mean of half the
peak-to-peak swing in each of the eight tone periods that start four cycles
after ``done``. The coefficient bench reads the node levels 0.5 ns before
the early lines fall, the instant at which the model reads them.

The search ended inside the aim of codes 1 to 14 in all six calib runs. With
the -12 and +12 mV offsets it ended on codes 10 and 6 at tt, 14 and 11 at
ss_cold, and 4 and 1 at ff_hot, and the amplitude after calibration read
229.9 and 258.3 mV, 226.8 and 249.9 mV, and 235.7 and 254.3 mV.

The stretch rows gate nothing. THD misses the stretch limit of -36 dBc at
every corner, and the ratio at 40 MHz reads 16.289 at ss_cold against
15.84 to 16.16.

Power
-----

The calib bench averages the supply power from enable to the end of its
record at a 25 MHz clock, search included. At tt it reads 4.70 mW with
either comparison offset, against the specification's 9 mW at typical. The
same runs read 3.82 mW at ss_cold and 5.52 mW at ff_hot. No power figure was
taken at 2.5 MHz.

Layout
------

Only the oscillator core is drawn. The other blocks are netlists and have no
area yet. In the run of commit 9eaa648 the core's own sign-off configuration
(``signoff/osc_core.toml``) passed DRC, LVS, extraction and the planted
fault, but it failed because its pm deck did not include the tgs and tgd
cells that the attenuator now uses. With that deck mended, the same
configuration on commit 9eaa648 ended SIGNOFF PASS. Its DRC was clean in
KLayout and Magic, LVS matched 308 devices and 23 ports, all 3 spec items
passed (buffer1 and buffer2 margins of 60.7 and 55.6 degrees at ff_hot), and
LVS caught the planted open via. The figures below come from that mended
run, with the drawn MIM counted from its extracted netlist at typical
capacitance.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - osc_core size
     - 131.9 x 256.8 um, 33867 um^2
   * - drawn cap_mim_m3_1 of the array, dummies included
     - 2966.1 fF
   * - extracted wiring capacitance, all nets
     - 1991 fF

.. image:: osc_core.png
   :alt: Drawn oscillator core

The capacitor array sits at the bottom in a ring of dummies, with the
transmission gates in one row above it and the two buffers above the gates.

Plots
-----

``make plots RUN_DIR=... RUN_NAME="..."`` draws these from a sign-off run's
folder. Every plot comes from the run of commit 9eaa648 and names its
netlist, and ``doc/plots/README.rst`` lists the run folder of each.

The tone at the load after the search at tt, with the replica's output that
the comparator compares it with, and v02 at the end of the tone bench's
record (the calib bench does not save v02):

.. image:: plots/tone.png
   :alt: Tone at the load and v02

The spectrum of v02 at tt and 25 MHz as the THD row takes it, sampled once a
clock over eight tone periods with a Hann window:

.. image:: plots/spectrum.png
   :alt: Spectrum of v02

The ratio over the clock at each corner, with the 1% limits. Only the
stretch point at ss_cold and 40 MHz lies outside them:

.. image:: plots/ratio.png
   :alt: Ratio over the clock

The search at tt with the -12 mV offset. The code is rebuilt from the
comparator's decisions, because the calib bench writes the decisions and not
the code pins. The rebuilt final code of 10 matches the code that the run
printed:

.. image:: plots/search.png
   :alt: Search trace

The start-up envelope of v02 at each corner, from the startup bench at
reltol 1e-2. Each corner holds its level from about 50 cycles after enable
to the 600-cycle mark:

.. image:: plots/startup.png
   :alt: Start-up envelope

The comparison path's offset over the 30 mismatch samples of each corner:

.. image:: plots/offset.png
   :alt: Histogram of the path offset

The ratio at both clocks in each mismatch sample of the drift bench. With
three samples a corner the values are shown one by one rather than as a
histogram. Note that ff_hot sample 3 reads 15.833 at 2.5 MHz, just below
the 15.84 of the ratio rows, which the tone bench judges without mismatch:

.. image:: plots/drift.png
   :alt: Ratio over the mismatch samples

Known limits
------------

The run of commit 9eaa648 ended SIGNOFF OPEN. Of its 42 spec items 40
passed, and only the thd and coeff_ab_ratio rows failed, both of them listed
in ``signoff/pending``. These items stand open there, each with its best
figure:

- THD. The row reads -28.74 to -28.09 dBc at 25 MHz against -30 dBc, worst
  at ss_cold, and the tone bench reads -27.41 dBc at ss_cold and 2.5 MHz.
  H3 comes from the loop's excess gain at ss_cold (-28.35 dBc at 25 MHz)
  and from buffer1's asymmetric limit, and H2 reads -29.99 dBc at ff_hot
  and -33.16 dBc at tt. The growth row needs the excess gain at ff_hot, and
  no symmetric limit for buffer1 has been merged after three attempts
  (design failures, "Retrim on the redrawn core").
- Effective a/b. The coefficient bench reads 1.2760 at tt, 1.2562 at
  ss_cold and 1.2944 at ff_hot against 1.2375 to 1.2625, with the levels
  read at the early lines' fall as the model reads them. The fit gives a
  0.4670 and b 0.3660 at tt and 0.4585 and 0.3543 at ff_hot, with p4 4.97
  and 6.02% and p3 7.90 and 8.54%. At the old instant, 0.5 ns before p1 and
  p2 fall, the same core read 1.2549, 1.2443 and 1.3176 (commit 4ab4ca0).
  The tone bench's ratio holds 15.84 to 16.16 at every corner (design
  failures, "The coefficient rows read at the early lines' fall").
- Crossings. The calibrated amplitude misses at ff_hot_low, where it reads
  219.92 mV with the -12 mV offset against 225 mV, on code 6 (calib bench
  on the circuit of commit 9eaa648, extracted core, no mismatch). The other
  crossings read 233.4 to 261.3 mV. THD reads -26.91 dBc at ff_hot_rc_high
  and -28.52 dBc at ff_hot_low against -30 dBc, and the effective a/b reads
  1.267 to 1.275 against 1.25 within 1%. These two figures come from the
  tone and coeff benches at commit 722383e, which have not been run again
  since buffer1's nulling resistor was lengthened. At that commit the loop
  grows at all three crossings (20.7, 11.6 and 23.4% a tone period) and the
  ratio reads 15.897 to 16.056 (design failures, "The crossings with the
  new attenuator" and "The redrawn core at the crossings and at
  start-up").
- Sign-off time. The run of commit 9eaa648 took 77 minutes of wall time
  and 519 CPU-minutes (31167 s of user time) on 8 cores against 30 minutes
  and 150 CPU-minutes, with one reference ngspice run sharing the machine
  for 55 minutes. Four benches have runs over 10 minutes (at most calib
  25.8, drift 21.4, startup 17.6 and tone 13.2 minutes), two to three times
  their figures on the first drawn core (commit 576fb1f). The attenuator is
  not the cause, because the tone run at tt and 25 MHz took 511 s with it
  and 518 s with the attenuator and follower of commit 722383e. Drift
  (168 minutes for 9 runs), calib (128 for 6), tone (98 for 9) and startup
  (44 for 3) carry most of it (README, "Run time").
- Spread of the strays. Over tt, ss_cold and ff_hot p4 runs from 3.92 to
  6.02% and p3 from 7.14 to 8.54%, spreads of 2.10% and 1.40% against a
  budget of 0.3% each. The wiring, junctions and channel charge on the
  node-side plates do not follow the MIM's corner (design failures, "The
  coefficient rows read at the early lines' fall").
- Strays of the redrawn core. The extraction of commit 4ab4ca0 gives 40.2 fF
  of wiring on c3t and 33.4 fF on c4t, 0.66 to 0.75 of the first drawn
  core's 53.8 and 50.6 fF, short of the 0.4 to 0.6 aimed for. About 14 fF
  of each couples to its own far plate under the units' contacts. The
  coefficient bench reads p4 4.97, 3.92 and 6.02% at tt, ss_cold and ff_hot
  (design failures, "The loop does not grow at ff_hot").
- buffer1's asymmetric limit. The tone bench reads H2 -33.16 dBc at tt and
  -29.99 dBc at ff_hot at 25 MHz against about -38 dBc aimed for. Three
  attempts are
  recorded, and none is merged: a symmetric steering limit (H2 -45.9 dBc,
  but THD -27.93 dBc at ss_cold), mirrored soft-maximum pairs with fixed
  tails (symmetric in a DC sweep, but with a small-signal gain of 0.990 to
  0.9955 at vcm, so the tone decays at tt and ff_hot and the window's edges
  differ by more than 2% at 1.62 V and -40 C), and that cell with a
  cascoded load (a gain of 0.9975 to 0.9985 at tt and ss_cold but 0.9946 at
  ff_hot). See the design failures, "The loop does not grow at ff_hot".
- Ratio with mismatch. The drift bench's third mismatch sample at ff_hot
  reads the ratio 15.833 at 2.5 MHz against 15.84 (15.854 and 15.868 in
  the other two samples, 15.856 to 15.892 at 25 MHz). Each of its segments
  is 72 cycles, shorter than the tone bench's window, and the tone bench
  itself reads 0.103% below the tight reference at ff_hot and 2.5 MHz. No
  longer window or reference was run on the mismatch samples.
- Netlist labels. The sign-off command's results table and values label
  every row "on the schematic", also those whose decks simulate the
  extracted core. Each figure on this sheet takes its netlist from the
  run's own netlist file instead, as ``make results`` prints it.
