Simulation accuracy
===================

The clock-to-tone ratio is a small difference between large charge
transfers, so a loose simulator setting can move it by more than its 1%
limit. A ratio, THD or amplitude figure is trusted only after the bench's
own settings have been compared with a reference run at tight settings.

The reference
-------------

``make reference`` runs the core-only coefficient deck (``benches/coeff.sp``:
oscillator, clock generator, bias, vcm buffer, window bias, attenuator at
code 8 and follower, no search logic, so that no bridge edge forces time
points) at tt, ss_cold and ff_hot, each at 2.5 and 25 MHz, over 336 cycles
at reltol 1e-4 with a 0.2 ns step limit at 25 MHz (0.005 of a cycle). Six
runs go ``REFERENCE_CORES`` at a time and leave their results in
``build/reference``. ``tools/reference.tcl`` takes the ratio over cycles 64
to 200 (the tone bench's window), over cycles 192 to 328 and over the whole
record, and THD and the peak of v02 over the last eight periods of the first
window. A run takes 10 to 11 minutes with several runs sharing the machine,
so the target is never part of the sign-off run.

You compare each bench with it at the same netlist: the ratio must agree
within 0.1%, THD within 0.5 dB and the amplitude within 2 mV. What is left
of the ratio's difference stays in its budget as a simulator term.

Results
-------

The first comparison was made on the netlist of commit f26cf69, before the
oscillator core changed, with the reference deck of that time
(``benches/reference.sp`` at commit ec97cc0: the same blocks from the
precharge, step limit 0.01 of a cycle, 4094 s for 328 cycles at 25 MHz). At
2.5 MHz that deck had not finished after 90 minutes, which is why the
reference now uses the coefficient deck. All figures are from the schematic
at tt, run with ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Run
     - Clock
     - Ratio, cycles 64 to 200
     - Ratio, 192 to 328
     - THD, dBc
     - v02 peak, mV
   * - reference (reltol 1e-4, step 0.01/fclk)
     - 25 MHz
     - 15.990
     - 15.990
     - -26.60
     - 316.5
   * - tone bench, sign-off settings (reltol 3e-3, KLU, step 0.05/fclk)
     - 25 MHz
     - 15.993
     -
     - -26.18
     - 319.6
   * - tone bench with step 2 ns, abstol 1 nA, xmu 0.49
     - 25 MHz
     - 15.998
     -
     - -26.17
     - 318.6
   * - tone bench, sign-off settings
     - 2.5 MHz
     - 15.996
     -
     - -26.12
     - 319.8
   * - tone bench with step 2 ns, abstol 1 nA, xmu 0.49
     - 2.5 MHz
     - 15.996
     -
     - -26.20
     - 319.6

At 25 MHz the sign-off settings read the ratio 0.02% above the reference
and THD 0.42 dB high, both within their bounds, and the peak of v02 3.1 mV
high, outside the 2 mV bound. The two windows of the reference agree within
0.005%, so at tt the window term is far below the 0.3 to 0.4% that a
loop near a mode-locking band can show. The tone bench keeps its settings.
The amplitude at v02 is printed only; the amplitude row is taken at the load
by the calib bench, whose own convergence is in the design failures.

Reference of the present core
-----------------------------

``make reference`` at commit ed13b2b (schematic, the core with its
half-size node-side gates, the 8-unit loss and the vcm buffer's series
resistor; the follower as it was before its input filter, which loads v02
only through the attenuator):

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock
     - Ratio, 64 to 200
     - Ratio, 192 to 328
     - Ratio, 64 to 328
     - THD, dBc
     - v02 peak, mV
   * - tt
     - 25 MHz
     - 16.006
     - 16.006
     - 16.006
     - -31.66
     - 306.2
   * - tt
     - 2.5 MHz
     - 15.990
     - 15.989
     - 15.989
     - -31.65
     - 308.8
   * - ss_cold
     - 25 MHz
     - 16.001
     - 16.000
     - 16.000
     - -32.06
     - 331.2
   * - ss_cold
     - 2.5 MHz
     - 15.983
     - 15.978
     - 15.981
     - -31.83
     - 331.9
   * - ff_hot
     - 25 MHz
     - 16.003
     - 16.003
     - 16.003
     - -30.94
     - 273.3
   * - ff_hot
     - 2.5 MHz
     - 15.983
     - 15.983
     - 15.983
     - -30.84
     - 274.3

The two windows agree within 0.03% at every corner. The tone bench's
figures of the same netlist, at its sign-off settings, are in the README's
results, from the clean-clone sign-off run that the README names.

Extracted core
--------------

Once the whole-circuit benches took the extracted core, the same
reference ran at 25 MHz at each corner (``signoff sim signoff/hometone.toml
reference --at fclk=25e6 --at cycles=336``, commit 15f7462, array C1 55.25,
C2 56.5 units, loss 2 units). The tone bench's figures beside it come from
``signoff sim`` of the tone bench at commit 08dc63c, whose netlists are the
same.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio, 64 to 200
     - Ratio, 192 to 328
     - Ratio, 64 to 328
     - THD, dBc
     - Tone bench ratio
     - Tone bench THD, dBc
   * - tt
     - 16.005
     - 16.006
     - 16.005
     - -31.59
     - 16.000
     - -31.55
   * - ss_cold
     - 16.250
     - 16.250
     - 16.250
     - -30.67
     - 16.248
     - -30.40
   * - ff_hot
     - 15.771
     - 15.762
     - 15.766
     - -29.84
     - 15.769
     - -29.77

The tone bench holds the reference within 0.03% on the ratio and 0.3 dB
on THD at every corner, so the misses at ss_cold and ff_hot are the
circuit's, not the simulator's.

The reference ran at 2.5 MHz on the extracted core of commit 62856f3
(``signoff sim signoff/hometone.toml reference --corner tt,ss_cold,ff_hot
--at fclk=2.5e6 --at cycles=336``). The tone bench's figures beside it come
from the clean-clone sign-off run of the same commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio, 64 to 200
     - Ratio, 192 to 328
     - Ratio, 64 to 328
     - THD, dBc
     - Tone bench ratio
     - Tone bench THD, dBc
   * - tt
     - 15.979
     - 15.983
     - 15.981
     - -31.41
     - 15.979
     - -31.45
   * - ss_cold
     - 16.233
     - 16.232
     - 16.233
     - -30.17
     - 16.233
     - -30.09
   * - ff_hot
     - 15.731
     - 15.720
     - 15.725
     - -29.74
     - 15.726
     - -30.42

The ratio agrees within 0.04% at every corner. THD agrees within 0.1 dB at
tt and ss_cold, but at ff_hot the reference reads -29.74 dBc against the
tone bench's -30.42, 0.68 dB apart and on the other side of the -30 dBc
limit. At 25 MHz and ff_hot a 600-cycle reference of the same commit
(``--at fclk=25e6 --at cycles=600``) read -29.84 dBc against the sign-off
run's -30.12 dBc, with the ratio at 15.772 over cycles 64 to 200 against
15.753. The THD row's pass at ff_hot therefore rests on figures that are
not converged to its margin, and ``signoff/pending`` lists it.

Redrawn core
------------

The core was redrawn with the early phases and the array retrimmed (C1
54.25, C2 55.5, C3 24.25 and C4 28.5 units, loss 2.5 units), and the
comparison was made again on the extracted core of commit af0cc7d. The
reference ran with ``signoff sim signoff/hometone.toml reference --corner C
--samples 0 -j 1 --at fclk=F --at cycles=336``, and the tone bench beside
it with ``signoff sim signoff/hometone.toml tone --corner C --samples 0 -j 1
--at fclk=F`` at its sign-off settings (reltol 3e-3, KLU, step 0.05 of a
cycle). Both runs carry the same extracted ``osc_core``.

The reference starts node 1 and node 2 at 250 and 150 mV from vbias. At
ss_cold v02 settles near 400 mV, so over cycles 64 to 200 the reference's
tone is still growing (ratio 16.059 and v02 394.4 mV at 2.5 MHz, 16.072
and 397.3 mV over cycles 192 to 328), while the tone bench's oscillator has
settled by cycle 64. The reference's THD and amplitude in the table are
therefore read over cycles 192 to 328, with ``tools/tone.tcl --vector
'v(v02)' --start`` at cycle 192 ``--cycles 136`` on the reference's record.
Note also that the reference holds the attenuator at code 8, while the
search ends at code 15 at ss_cold, so v02 drives a slightly different load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock
     - Tone bench ratio
     - Reference ratio, 64 to 200
     - Reference ratio, 192 to 328
     - Tone bench THD, dBc
     - Reference THD, dBc
     - Tone bench v02, mV
     - Reference v02, mV
   * - ss_cold
     - 2.5 MHz
     - 16.0746
     - 16.0590
     - 16.0716
     - -27.49
     - -27.50
     - 397.7
     - 397.3
   * - ff_hot
     - 2.5 MHz
     - 15.8605
     - 15.8768
     - 15.8767
     - -28.71
     - -28.47
     - 313.6
     - 314.8
   * - ss_cold
     - 25 MHz
     - 16.0772
     - 16.0797
     - 16.0828
     - -28.18
     - -27.97
     - 402.8
     - 403.1
   * - ff_hot
     - 25 MHz
     - 15.8932
     - 15.8930
     - 15.8930
     - -28.76
     - -28.60
     - 313.5
     - 313.9

Against the settled reference the tone bench agrees within 0.04% on the
ratio, 0.25 dB on THD and 1.2 mV on v02 at three of the four points. At
ff_hot and 2.5 MHz it reads the ratio 0.103% low (15.8605 against 15.8767,
with the reference's two windows within 0.001% of each other), just
outside the 0.1% bound. A copy of that run's deck with KLU replaced by
Sparse 1.3 and nothing else changed read 15.8604, THD -28.71 dBc and v02
313.6 mV in 641 s, so the solver is not the cause. The bench's tolerance
and step were not tightened in this round. The bench errs towards the
row's lower limit of 15.84 there, and the reference would put the ratio
0.037 rather than 0.021 above it, so the row's pass does not rest on the
difference. The tone bench keeps its settings.

The drift and startup benches ran at ff_hot on the same commit and the
extracted core (``signoff sim signoff/hometone.toml BENCH --corner ff_hot
--samples 0 -j 1``, no mismatch). The drift bench (KLU, reltol 3e-3, 20 ns
step limit) read 0.136% against its row's 1% in 11 minutes of wall time,
and the startup bench (reltol 1e-2, 2 ns step limit) read 0.182% against
10% in 10.6 minutes, both with other runs sharing the machine. Neither was
compared with a tight copy of its own deck in this round: a copy of each
with Sparse 1.3 in place of KLU was started, and neither finished before
the round ended. The startup figure stands beside the 0.287% (reltol 1e-2)
and 0.36% (reltol 1e-3) of commit 722383e in the design failures ("The
redrawn core at the crossings and at start-up"). The drift bench runs KLU
at steps of up to 20 ns, longer than the 2 ns at which the sampled bench
found KLU taking about 30 Newton iterations a time point, so its figure is
not yet shown to be converged.
