Simulation accuracy
===================

The clock-to-tone ratio is a small difference between large charge
transfers, so a loose simulator setting can move it by more than its 1%
limit. A ratio, THD or amplitude figure is trusted only after the bench's
own settings have been compared with a reference run at tight settings.

The reference
-------------

``make reference`` runs ``benches/reference.sp`` at tt, ss_cold and ff_hot,
each at 2.5 and 25 MHz (six runs, ``REFERENCE_CORES`` at a time, results in
``build/reference``). The deck holds the oscillator, clock generator, bias,
vcm buffer, window bias, attenuator and follower, with the attenuator code
held at 8 and reset once in cycle 3, and no search logic, so that no bridge
edge forces time points. It runs at reltol 1e-4 with the step limited to
1% of a clock cycle, to cycle 328. ``tools/reference.tcl`` takes the ratio
over cycles 64 to 200 (the tone bench's window), over cycles 192 to 328 and
over the whole record, and THD and the peak of v02 over the last eight
periods of the first window. A run takes 60 to 70 minutes of CPU, so the
target is never part of the sign-off run.

You compare each bench with it at the same netlist: the ratio must agree
within 0.1%, THD within 0.5 dB and the amplitude within 2 mV. What is left
of the ratio's difference stays in its budget as a simulator term.

Results
-------

All figures below are from the schematic at commit f26cf69 (the netlist
before the vcm buffer's series resistor), tt, run with ``signoff sim`` one
run to a core.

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
