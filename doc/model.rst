Real-number model
=================

The model in ``model/hometone_model.sv`` steps the oscillator's state
equations once a clock cycle with ``real`` signals, passes the tone through
the attenuator and follower as gains and levels, and runs the search logic
(``rtl/hometone_ctrl.sv``) unchanged. Its parameters come from block runs at
the corner and clock that it stands for. It runs in Icarus Verilog
(``iverilog -g2012``) and in Verilator 5 with ``--timing``, and both give
the same record to the last printed digit.

Oscillator
----------

Node voltages are taken against vcm. A rising clock edge ends the transfer
of the cycle before and starts a sampling phase. In the transfer, node 1 is
solved from

    (1 + a + p4) node1[n] - a f_t(node1[n]) = node1'[n-1] + (a + p4) v02'[n-1] + offset1

by 48 bisection steps, since C4 returns buffer 1's output to node 1 within
the same phase. Node 2 follows from

    (1 + b + p3) node2[n] - b v02[n] = node2'[n-1] - b f_s(node1'[n-1]) + offset2

with buffer 2's output at the end of the transfer,
v02[n] = (1 - e2) g2(node2[n]) + e2 v02'[n-1], where g2 is buffer 2's
static transfer and e2 the share of its step left at the end of the phase.
The primed values are those at the end of the sampling phase. When the
node-side gates open, each node steps by a small fraction of its level
(hold1, hold2), and buffer 1 and buffer 2 are then sampled
(f_s(node1'), v02').

f_s and f_t are buffer 1's transfer at the end of the sampling and of the
transfer phase. Each is the buffer's static transfer under the window bias,
as a table every 10 mV over +/-0.6 V, plus a straight line fitted to the
difference between the running core's samples and that curve. Beyond the
table the output is held at its end values. While en is low node 1 sits at
vcm and node 2 at the precharge tap, vbias + 0.16 V.

Output path
-----------

The attenuator's top plate follows
vbias + atten_offset + atten_gain[code] (v02 - vcm), and sits at vbias in
a cycle with arst high and while en is low. The follower gives
out = follower_level + follower_gain (top - vbias), and the replica a fixed
level rep. The comparator decides out - rep + voff > 0 at the falling clock
edge of each cycle with cmpen high, which is the end of the phase in which
v02 is held, and the logic reads the decision at the next rising edge.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``hometone_analog``
     - oscillator, attenuator, follower, replica and comparator; task
       ``load_parameters(path)``
   * - ``hometone_model``
     - ``hometone_analog`` with ``hometone_ctrl``
   * - ``hometone_model_tb``
     - clock, enable at 2.5 cycles, one record line a cycle at 0.45 of the
       cycle (``model/hometone_model_tb.sv``)

.. list-table:: Ports of ``hometone_analog``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - one model step at each rising edge
   * - en
     - input
     - low holds the precharge and the attenuator reset
   * - code[3:0]
     - input
     - attenuator code
   * - arst
     - input
     - attenuator reset cycle
   * - cmpen
     - input
     - the comparator strobes at the falling edge of this cycle
   * - voff
     - input, real
     - comparison offset at the comparator input, V
   * - scale
     - input, real
     - multiplies the oscillator's output (1.0 as characterised)
   * - v02
     - output, real
     - buffer 2 output, V
   * - out
     - output, real
     - tone at the load, V
   * - rep
     - output, real
     - replica output, V
   * - cmp
     - output
     - last decision, 1 when out lies above rep

``hometone_model`` has clk, en, voff and scale as inputs and v02, out,
code[3:0] and done as outputs. If the plusarg ``+model_params=FILE`` is
given, ``hometone_analog`` loads that file at time 0. A testbench can call
``load_parameters`` itself instead, once at time 0.

Parameters
----------

The parameter file holds one ``name value`` pair a line, and ``#`` starts
a comment. Table entries carry their index in the name (``buffer1_in_7``,
``atten_gain_12``). ``tools/model.tcl`` writes the file from four block
runs at the row's corner and clock. Each run includes the corner's models
and netlists from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the core
is the extracted one wherever the configuration gives it a layout.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Meaning
     - Block run
   * - a, b, p3, p4, offset1, offset2
     - effective C4/C1 and C3/C2, the loss and stray on node 2 and node 1,
       and the constant charge of each transfer
     - core: the coefficient deck (``benches/coeff.sp``, 42 cycles, reltol
       1e-4), fitted by ``tools/coeff.tcl``
   * - hold1_node1, hold1_offset, hold2_node2, hold2_offset
     - step of each node as its gates open
     - core, ``tools/coeff.tcl``
   * - clip_high, clip_low
     - buffer 1's clip levels as C3 samples them (printed; the table sets
       the limit)
     - core, ``tools/coeff.tcl``
   * - vcm
     - mean vcm at the end of the sampling phases
     - core
   * - buffer1_in, buffer1_out, buffer1_transfer_out, buffer1_points
     - f_s and f_t as tables
     - buffers: buffer 1 in unity gain from the bias, vcm buffer and window
       bias, on a 40 us input ramp; corrected by a line fitted to the core's
       samples at the end of each phase
   * - buffer2_gain, buffer2_offset, buffer2_clip_high, buffer2_clip_low
     - buffer 2's static transfer and output range
     - buffers, the same ramp
   * - buffer2_settle
     - share of buffer 2's step left at the end of the transfer phase
     - core
   * - vbias, atten_offset, atten_gain_0 to atten_gain_15
     - bias level, top plate level and gain per code
     - output: buffer 2 drives the attenuator with a 300 mV tone at
       f_clk/16, at codes 0, 15 and 8, each after a reset cycle; the gain is
       the line through codes 0 and 15, and code 8 checks it
   * - follower_gain, follower_level, replica_level
     - follower gain and level at vbias, replica level
     - output, with both followers loaded by 1 pF and the comparator
   * - precharge
     - node 2 in reset, vbias + 0.16 V against vcm
     - the tap's design value, not simulated

Running it
----------

The ``model`` bench runs the block runs, the model and the whole circuit
as the tone bench runs it (200 cycles at the sign-off options), and takes
both ratios with ``tools/tone.tcl`` over cycles 64 to 200::

    signoff sim signoff/hometone.toml model --corner tt

It prints ``model_err_pct``, 100 |K_model / K_transistor - 1|, with the
model's ratio, THD at v02 and calibrated amplitude at the load, the
transistor ratio and THD, and the fitted parameters that the rows do not
judge. Its folder keeps ``model_params.txt`` and each deck with its log.
Two ngspice runs go at a time (``--jobs``).

To run the model alone on a parameter file::

    iverilog -g2012 -o model.vvp model/hometone_model.sv model/hometone_model_tb.sv rtl/hometone_ctrl.sv
    vvp -n model.vvp +model_params=model_params.txt +fclk=25e6 +cycles=340 +voff=0.012 +record=model.txt

With Verilator, build the same three files with
``verilator --binary --timing -Wno-ZERODLY --top-module hometone_model_tb``.
The record holds time, v02, out, rep, code and done, one line a cycle.

``make model-params`` runs the bench at tt, ss_cold and ff_hot and at tt
over the clocks in ``MODEL_CLOCKS`` into ``build/model``, one run at a
time, in about 40 minutes. ``make model-records`` then runs the records
below on the model in about a minute and writes them to
``build/model/records/records.txt``.

Results
-------

The figures below come from ``make model-params`` and ``make
model-records`` at commit 7314696. The model bench ran through ``signoff
sim`` with the core extracted from its layout (capacitance only) and the
other blocks from their netlists, at the sign-off options for the whole
circuit and reltol 1e-4 for the coefficient deck.

Model bench at 25 MHz
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Model ratio
     - Transistor ratio
     - model_err_pct
     - THD at v02, model / transistors, dBc
     - v02 peak, model / transistors, mV
     - Calibrated tone at the load, model, mV
     - ngspice CPU, s
   * - tt
     - 16.002
     - 16.001
     - 0.0061
     - -32.66 / -31.54
     - 311.2 / 310.9
     - 255.8 (code 1)
     - 363
   * - ss_cold
     - 16.264
     - 16.251
     - 0.0767
     - -31.12 / -30.50
     - 362.6 / 364.0
     - 250.6 (code 10)
     - 400
   * - ff_hot
     - 15.787
     - 15.753
     - 0.2194
     - -34.28 / -30.12
     - 158.7 / 194.9
     - 105.5 (code 0)
     - 394

The model holds the ratio within 0.22% at every corner, against the 1% of
the model agreement row. At tt and ss_cold it also holds the peak of v02
within 1.5 mV and THD within 1.2 dB. At ff_hot the model's oscillation is
still decaying in the measured window (see Limits below), so its amplitude
and THD there are not the transistors'. The bench's four ngspice runs take
6.0 to 6.7 CPU-minutes a corner, three quarters of it in the whole-circuit
record.

Model speed
~~~~~~~~~~~

The whole circuit took 1.33, 1.42 and 1.43 s of CPU a cycle at tt, ss_cold
and ff_hot in the bench's 200-cycle record. The model took 1.9 to 2.8 ms a
cycle over the same search and tone, including its start-up and the reading
of its parameters (340 cycles in the bench, 1288 in the long record), so it
runs about 500 to 700 times faster.

Ratio over the clock range
~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench ran at tt at each clock with every block run at that
clock (``make model-params``, the ``clocks`` runs), so each row compares
the model with the whole circuit at the same clock.

.. list-table::
   :header-rows: 1

   * - Clock, MHz
     - Model ratio
     - Transistor ratio
     - model_err_pct
     - v02 peak, model / transistors, mV
   * - 2.5
     - 16.0007
     - 15.9788
     - 0.1367
     - 312.1 / 309.9
   * - 5
     - 16.0018
     - 15.9888
     - 0.0815
     - 312.1 / 309.7
   * - 10
     - 16.0016
     - 15.9933
     - 0.0521
     - 311.8 / 311.9
   * - 25
     - 16.0020
     - 16.0010
     - 0.0061
     - 311.2 / 310.9
   * - 40
     - 16.0156
     - 16.0174
     - 0.0111
     - 312.0 / 318.0

From 2.5 to 25 MHz the model's ratio moves by 0.01% and the transistors'
by 0.14%, so most of the transistors' small drift between the clock ends
is not in the model. From 25 to 40 MHz both rise by about 0.1%, as the
buffers' settling error grows (buffer 2 leaves 0.35% of its step at
40 MHz against 0.02% at 25 MHz). At 40 MHz the line through buffer 1's
samples leaves up to 10.4 mV, against 2.5 mV at 25 MHz, so a table fitted
with the phase's settling would serve that clock better.

Calibration over the comparison offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search ran on the model for every voff from -12 to +12 mV in 1 mV steps
at each corner's parameters (340 cycles, amplitude as half the
peak-to-peak at the load over the 128 cycles after done).

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Tone at the load, mV
     - Result against 225 to 275 mV
   * - tt
     - 0 (voff -12 to -4 mV) to 4 (voff +10 to +12 mV)
     - 241.9 to 260.4
     - met
   * - ss_cold
     - 8 (voff -12 to -3 mV) to 11 (voff +8 to +12 mV)
     - 245.1 to 261.5
     - met
   * - ff_hot
     - 0 at every offset
     - 105.5
     - missed at all 25 offsets

At tt the search ends on code 0, the attenuator's largest gain, for every
offset below -3 mV, so the tone there is the range's upper end and not the
comparison. The ff_hot misses come from the model's decaying oscillation,
not from the search. The transistors end on code 0 at ff_hot as well, with
140.9 and 152.7 mV at voff = +12 and -12 mV (calib bench in the clean-clone
sign-off run of commit e184f55), so both place the ff_hot tone below the
range.

Long spectrum and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~

The long record runs 1288 cycles at 25 MHz with voff = 0. The ratio and
THD are taken over 64 periods from cycle 200 and, for comparison, over the
tone bench's window (cycles 64 to 200, eight periods for THD). The
start-up error is that of the startup bench's measure, the amplitude at
cycle 600 after enable against the last two periods up to cycle 728.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio, 64 to 200
     - Ratio, 64 periods
     - THD, 8 periods, dBc
     - THD, 64 periods, dBc
     - Start-up error at cycle 600, %
   * - tt
     - 16.0020
     - 16.0041
     - -32.66
     - -32.73
     - 0.154
   * - ss_cold
     - 16.2637
     - 16.2643
     - -31.12
     - -31.11
     - 0.025
   * - ff_hot
     - 15.7872
     - (decaying)
     - -34.28
     - (decaying)
     - 107.6 (missed)

Half the peak-to-peak of v02 over each tone period from enable, in mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - Period 0
     - 1
     - 2
     - 3
     - 4
     - 6
     - 10
     - 20
     - 37
   * - tt
     - 180.9
     - 219.7
     - 265.2
     - 294.0
     - 305.7
     - 310.6
     - 311.1
     - 311.0
     - 310.7
   * - ss_cold
     - 198.2
     - 283.2
     - 342.3
     - 351.5
     - 358.2
     - 361.1
     - 360.3
     - 362.3
     - 360.1
   * - ff_hot
     - 167.6
     - 164.3
     - 162.6
     - 161.4
     - 158.7
     - 151.4
     - 135.5
     - 77.9
     - 16.2

The startup bench at ff_hot (``signoff sim signoff/hometone.toml startup
--corner ff_hot``, extracted core, reltol 1e-2 as that deck sets it) gives
the transistors' envelope over the same periods: 208.6, 226.0, 241.0,
249.9, 255.3, 266.5, 267.5, 263.0 and 256.6 mV. That deck warns that its
amplitude wanders by about 1% from period to period, but it shows the
transistors growing from the precharge where the model decays. The same
635-cycle record took about 460 s of CPU on transistors at that setting
(0.72 s a cycle) and 2.6 ms a cycle on the model.

Limits
------

The coefficients are effective values over the running amplitude, which
is how the coefficient deck measures them. At small signal the model's loop
grows by 0.4% a cycle at tt and 1.5% at ss_cold, and decays by 0.7% a cycle
at ff_hot (the largest eigenvalue of the one-cycle map about vcm). At ff_hot
the model therefore holds a limit cycle of about 207 mV at v02 when it
starts from the coefficient deck's levels, but from the precharge
(about 160 mV) it decays to zero. The transistors settle at 195 mV from
the same precharge. Raising the small-signal growth to zero at ff_hot would
take the loss p3 1.5 points lower than its fit (10.2%), far beyond the fit's
residual (0.15 and 0.21 mV rms on node 1 and node 2), so the error lies in
the strays' dependence on level, which a constant p3 and p4 cannot
represent. Trial fits on the ff_hot bench records, with buffer 1's
correction as a quadratic or a cubic in place of a line and with the hold
steps' cross terms, left the decay in place.

The model leaves out the comparator's kickback, the follower's input
low-pass, the attenuator's droop between resets, noise and mismatch other
than voff. Its comparator sees out at the strobe as a level.
