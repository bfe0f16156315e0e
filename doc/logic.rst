Search logic
============

The search logic (``hometone_ctrl``, written in SystemVerilog) sets the
attenuator code at start-up. After en rises it waits 64 cycles at code 8,
then tries each bit from the MSB for 32 cycles and keeps it if any
comparator decision in cycles 4 to 31 of the trial is high. The search ends
at cycle 192, and done is asserted from cycle 193.

========= ========= ==========================================================
Port      Direction Function
========= ========= ==========================================================
clk       input     clock, 2.5 to 25 MHz
en        input     enable; low clears the logic at once, and the release is
                    synchronised over two clock edges
cmp       input     comparator decision, high when the follower output is
                    above the replica's
code[3:0] output    attenuator code: 8 while waiting, the trial code during
                    the search, the kept bits once done
done      output    search finished
arst      output    attenuator reset, in the first cycle of each trial
cmpen     output    comparator strobe enable, cycles 3 to 30 of each trial
========= ========= ==========================================================

Reset test and testbench
------------------------

``make logic`` compiles and runs two Icarus simulations, and the logic
bench of the sign-off configuration runs the same target in its own run
folder.

``tests/ctrl_reset.sv`` holds en low from power-up with the comparator
input unknown, and checks every output bit (code[3:0], done, arst and
cmpen) for x or z before the first clock, after it and four clocks later.
It repeats the check after a release and 80 clocks of search, after en
falls in the middle of a trial, and after en falls while the clock is
high. It prints ``unknown_outputs``, the count of unknown bits over the
ten checks.

``tests/ctrl_bench.sv`` runs the search against the real-number model
(``model/hometone_model.sv``) at 25 MHz with the model's typical
parameters. For every amplitude scale (0.6, 0.8, 0.9, 1.0, 1.1, 1.2 and
1.4 times the characterised oscillator) it first builds the model's own
amplitude table: the same model held at each of the 16 codes, with the
largest out - rep over the strobes of the last trial's window. For every
comparison offset (-12, -6, 0, +6 and +12 mV) the codes that a search may
end on then run from the highest code whose margin, out - rep + voff,
exceeds +1 mV to the highest code whose margin exceeds -1 mV. The bench
raises en and checks the following.

- The code is 8 through the 64 waiting cycles.
- done rises exactly 195 clocks after en (two synchroniser clocks, 64
  waiting cycles, four trials of 32 and the final cycle).
- The final code lies in the table's range.
- The code, done and cmpen hold for 64 clocks after done.

Two more cases drop en for three clocks in the middle of the second trial
and check that the code returns to 8 at once and that the search starts
again, and stop the clock for 20 us low and 20 us high in the middle of the
search. A failed check prints its case, and the bench ends with
``failures``.

In the clean-clone sign-off run of commit 576fb1f the logic bench printed
``failures = 0`` over its 37 cases and ``unknown_outputs = 0``, with the
model's parameters in ``model/params/tt.txt`` (the model bench at tt on the
extracted core, commit cc8751a). The same run applied the planted fault
that combines the decisions with AND in place of OR, and the bench then
printed ``failures = 20``.

Stock flow
----------

The logic is put through the kit's stock OpenROAD flow on sky130hd, from
synthesis to the routed and filled layout. You run it from the project's
root with ``make flow`` (``tclsh flow/ctrl.tcl``), or as the flow bench:

.. code-block:: sh

   signoff sim signoff/hometone.toml flow --corner tt

FLOW_HOME and PDK_ROOT must be set. The script deletes ``build/flow``,
runs the stages there with two threads and points HOME at
``build/flow/home``, so that nothing outside the build folder is read. Each
stage leaves its log as ``build/flow/make_STAGE.log``. The whole run takes
about two minutes.

The flow's settings are in ``flow/config.mk`` and its constraints in
``flow/ctrl.sdc``:

================= ============================================================
Setting           Value
================= ============================================================
clock             40 ns (25 MHz, the fastest clock the IP takes), 0.2 ns
                  uncertainty
cmp               input delay at most 20 ns, at least 0
outputs           output delay at most 8 ns, at least 0, 10 fF load
en                false path, since it only clears the synchroniser
derate            0.95 early and 1.05 late on cells and nets
slow corner       ss, 1.60 V, -40 C (``sky130_fd_sc_hd__ss_n40C_1v60``)
fast corner       ff, 1.95 V, -40 C (``sky130_fd_sc_hd__ff_n40C_1v95``)
hold margin       0.1 ns in the flow's repair
floorplan         30% core utilisation, placement density 0.6
synthesis         slang front end, generic pass without ABC
================= ============================================================

Both corners are cold. At 1.6 V the ss cells are slower at -40 C than at
100 C, and the ff cells at 1.95 V are faster at -40 C than at 100 C. On the
layout of the run below, setup slack at ss and 100 C reads 18.06 ns against
17.99 ns at -40 C, and hold slack at ff and 100 C 0.19 ns against 0.17 ns at
-40 C (the script's timing session with the 100 C Liberty in place). The
kit has no Liberty at 1.98 V, so the fast corner runs 30 mV below the
specification's highest supply.

After the flow, the script counts the violations left by the detailed
router (its last iteration, checked against ``5_route_drc.rpt``). It then
opens ``6_final.odb`` in OpenROAD once for each corner with only that
corner's Liberty loaded, reads ``flow/ctrl.sdc`` and the flow's SPEF,
propagates the clock, and prints the worse of setup and hold slack as
``slack_ns``, first for the slow corner and then for the fast one.
Recovery and removal checks on the synchronised reset are included. The
paths are kept in ``build/flow/sta_slow.rpt`` and ``build/flow/sta_fast.rpt``.

Note that the SPEF comes from the platform's single OpenRCX rule set, so
both corners are timed with nominal wire RC and no RC corner is applied.

Results
-------

The flow bench at commit 12c00a7 (``signoff sim`` with ``--corner tt``,
which the bench ignores, with HOME empty) printed the figures below in
1 minute 39 seconds. An earlier run with the same settings printed the
same figures.

======================== ============ ============
Figure                   Slow corner  Fast corner
======================== ============ ============
setup slack              17.99 ns     19.27 ns
hold slack               0.76 ns      0.17 ns
slack_ns                 0.76 ns      0.17 ns
======================== ============ ============

========================================= ==============
Figure                                    Value
========================================= ==============
route_violations                          0
logic cells (without fill and tap cells)  133
logic cell area                           1433 um²
die                                       65.4 x 65.4 um
========================================= ==============

Synthesis keeps all 22 registers. At both corners the worst setup path runs
from cmp into the hit register. The worst hold check is the removal of the
synchronised reset at the slow corner and the hit register's own feedback
at the fast corner. The flow inserted delay cells on the synchronised reset
and on cmp to meet hold with its margin.

The flow's DRC and LVS targets were not run, and the routed netlist was not
simulated.
