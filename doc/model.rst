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
node-side gates open, each node steps by a small share of both nodes'
levels,

    node1'[n] = node1[n] + h11 node1[n] + h12 node2[n] + d1
    node2'[n] = node2[n] + h21 node1[n] + h22 node2[n] + d2

and buffer 1 and buffer 2 are then sampled (f_s(node1'), v02'). All four
shares are fitted on the running core, and the cross terms h12 and h21
matter as much as the others (h21 is about +0.4% at tt against -0.9% for
h22).

A phase ends where its early line falls (p1e, p2e). The gates on the
early lines turn off first, so they fix the charge on C3 and C4 and cut
the nodes from the capacitors, and the buffers are kicked after them.
The core's levels that the coefficients, the steps and buffer 1's tables
are fitted to are therefore read 0.5 ns before an early line falls, not
before p1 or p2.

f_s and f_t are buffer 1's transfer at the end of the sampling and of the
transfer phase. Each is the buffer's static transfer under the window bias,
as a table every 10 mV over +/-0.6 V, plus a straight line fitted to the
difference between the running core's samples and that curve. Beyond the
table the output is held at its end values.

While en is low, and through the first sampling phase after it, node 1
and node 2 hold their levels at the end of that phase in the whole
circuit. Node 2 then carries the precharge (vbias + 0.16 V) and the charge
that the reset's release injects, 6 to 29 mV over the corners (see Limits
for why it matters).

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
``atten_gain_12``). ``tools/model.tcl`` writes the file from five block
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
       1e-4), fitted by ``tools/coeff.tcl --early``
   * - hold1_node1, hold1_node2, hold1_offset, hold2_node1, hold2_node2,
       hold2_offset
     - step of each node as its gates open, per volt of node 1 and of
       node 2 (h11, h12, h21, h22) and as an offset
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
   * - start_node1, start_node2
     - node levels late in the first sampling phase after enable
     - start: the whole circuit over its first six cycles, as the
       core_start bench runs it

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

The model bench figures below come from the redrawn core (``signoff sim
signoff/hometone.toml model --corner C --samples 0 -j 1`` at commit
7b9e203 at ss_cold and ff_hot, and ``make logic-params`` at commit 6c73a0e
at tt, whose model and tools are the same). The bench ran with the core extracted
from its layout (capacitance only) and the other blocks from their
netlists, at the sign-off options for the whole circuit and reltol 1e-4 for
the coefficient deck. The later sections come from ``make model-params`` at
commit cc8751a and ``make model-records`` on its parameter files, on the
first drawn core, and have not been run again.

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
     - 15.933
     - 15.962
     - 0.1816
     - -28.98 / -28.71
     - 358.7 / 359.9
     - 247.0 (code 10)
     - 538
   * - ss_cold
     - 16.048
     - 16.077
     - 0.1808
     - -27.73 / -28.18
     - 399.9 / 402.8
     - 246.2 (code 15)
     - 633
   * - ff_hot
     - 15.850
     - 15.893
     - 0.2697
     - -28.76 / -28.76
     - 312.7 / 313.6
     - 237.2 (code 5)
     - 603

The model holds the ratio within 0.27% at every corner, against the 1% of
the model agreement row, and reads it low at each. It holds the peak of v02
within 3 mV and THD within 0.5 dB. The reference deck read the transistor
ratio 15.965, 16.080 and 15.893 at tt, ss_cold and ff_hot over the same
cycles (design failures, "The model missed the ratio on the redrawn
core").

Model speed
~~~~~~~~~~~

The whole circuit took 1.36, 1.11 and 0.95 s of CPU a cycle at tt, ss_cold
and ff_hot in the bench's 200-cycle record. The model took 1.3 to 1.4 ms a
cycle over the 1288-cycle long record and 1.4 to 2.4 ms over the bench's
340 cycles, which include reading the parameters. It runs about 700 to
1000 times faster than the transistors on the same stretch of search and
tone.

Ratio over the clock range
~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench ran at tt at each clock with every block run at that clock
(the ``clocks`` runs of ``make model-params`` at commit 7314696, before the
model took its start levels from a block run). For the figures below the
start deck was then run at each clock and the model run again on the same
records (``tools/model.tcl --reuse`` at commit cc8751a). The 25 MHz row is
the tt bench run above.

.. list-table::
   :header-rows: 1

   * - Clock, MHz
     - Model ratio
     - Transistor ratio
     - model_err_pct
     - v02 peak, model / transistors, mV
   * - 2.5
     - 16.0026
     - 15.9788
     - 0.1490
     - 312.1 / 309.9
   * - 5
     - 16.0038
     - 15.9888
     - 0.0936
     - 312.1 / 309.7
   * - 10
     - 16.0036
     - 15.9933
     - 0.0644
     - 311.8 / 311.9
   * - 25
     - 16.0041
     - 16.0010
     - 0.0190
     - 311.2 / 310.9
   * - 40
     - 16.0174
     - 16.0174
     - 0.0001
     - 312.0 / 318.0

The bench runs at commit 7314696 read 0.1367, 0.0815, 0.0521 and 0.0111%
at 2.5, 5, 10 and 40 MHz. From 2.5 to 25 MHz the model's ratio moves by
0.01% and the transistors' by 0.14%, so most of the transistors' small
drift between the clock ends is not in the model. From 25 to 40 MHz both
rise by about 0.1%, as the buffers' settling error grows (buffer 2 leaves
0.35% of its step at 40 MHz against 0.02% at 25 MHz). At 40 MHz the line
through buffer 1's samples leaves up to 10.4 mV, against 2.5 mV at
25 MHz, so a table fitted with the phase's settling would serve that clock
better.

Calibration over the comparison offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search ran on the model for every voff from -12 to +12 mV in 1 mV steps
at each corner's parameters (340 cycles, amplitude as half the
peak-to-peak at the load over the 128 cycles after done). The tone before
calibration is taken at code 8 over cycles 48 to 63.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Tone at the load, mV
     - Before calibration, mV
     - Result against 225 to 275 mV
   * - tt
     - 0 (voff -12 to -4 mV) to 4 (voff +10 to +12 mV)
     - 241.9 to 260.4
     - 211.9
     - met
   * - ss_cold
     - 8 (voff -12 to -3 mV) to 12 (voff +12 mV)
     - 239.6 to 261.6
     - 254.4
     - met
   * - ff_hot
     - 0 at every offset
     - 170.9
     - 144.7
     - missed at all 25 offsets

At tt the search ends on code 0, the attenuator's largest gain, for every
offset below -3 mV, so the tone there is the range's upper end and not the
comparison. At ff_hot the model, like the transistors, ends on code 0 with
the tone below the range. The transistors read 140.9 and 152.7 mV there at
voff = +12 and -12 mV, and 145.8 to 258.2 mV before calibration over the
corners (calib bench in the clean-clone sign-off run of commit e184f55).
The model's ff_hot tone is higher because its v02 is 5% high.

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
     - 16.0041
     - 16.0041
     - -32.66
     - -32.73
     - 0.154
   * - ss_cold
     - 16.2638
     - 16.2643
     - -31.12
     - -31.11
     - 0.087
   * - ff_hot
     - 15.7648
     - 15.7668
     - -31.20
     - -31.16
     - 0.512

Half the peak-to-peak of v02 over each tone period from enable, in mV:

.. list-table::
   :header-rows: 1

   * - Run
     - Period 0
     - 1
     - 2
     - 3
     - 4
     - 6
     - 10
     - 20
     - 37
   * - model, tt
     - 201.2
     - 246.2
     - 283.9
     - 302.0
     - 308.3
     - 310.9
     - 311.1
     - 311.0
     - 310.7
   * - model, ss_cold
     - 209.1
     - 296.5
     - 346.7
     - 352.5
     - 358.1
     - 361.3
     - 360.6
     - 362.2
     - 360.3
   * - model, ff_hot
     - 200.3
     - 202.2
     - 203.1
     - 202.1
     - 199.9
     - 204.0
     - 204.6
     - 204.8
     - 204.3
   * - transistors, ff_hot
     - 208.6
     - 226.0
     - 241.0
     - 249.9
     - 255.3
     - 266.5
     - 267.5
     - 263.0
     - 256.6

The transistor row comes from the startup bench at ff_hot (``signoff sim
signoff/hometone.toml startup --corner ff_hot`` at commit 7314696,
extracted core), which runs at reltol 1e-2 and warns that its amplitude
wanders by about 1% from period to period. From the reset's release its
first eight cycles agree with the model's within 6 mV, but it settles about 60 mV above both the
model and the tone bench (194.9 mV at reltol 3e-3 over cycles 64 to 200),
which is more than that warning covers. The same 635-cycle record took
about 460 s of CPU on transistors at that setting (0.72 s a cycle) against
1.4 ms a cycle on the model.

Limits
------

The coefficients are effective values over the running amplitude, which
is how the coefficient deck measures them. At small signal the model's loop
grows by 0.4% a cycle at tt and 1.5% at ss_cold, and decays by 0.7% a cycle
at ff_hot (the largest eigenvalue of the one-cycle map about vcm, from a
trial iteration of the same equations). At ff_hot the model therefore
holds its limit cycle only from a start near the whole circuit's. From the
tap's design level alone (node 2 at 158 mV, node 1 at vcm) it decays to
zero, while from the measured start (187 mV) it settles at 205 mV. The
release of the reset adds 14, 6 and 29 mV to node 2 at tt, ss_cold and
ff_hot. Raising the small-signal growth to zero at ff_hot would take the
loss p3 1.5 points below its fit (10.2%), far beyond the fit's residual
(0.15 and 0.21 mV rms on node 1 and node 2), so the error lies in the
strays' dependence on level, which a constant p3 and p4 cannot represent.

The model leaves out the comparator's kickback, the follower's input
low-pass, the attenuator's droop between resets, noise and mismatch other
than voff. Its comparator sees out at the strobe as a level.
