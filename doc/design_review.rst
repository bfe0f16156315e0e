Design review findings
======================

The oscillator plan was reviewed before any circuit was drawn, by working
concrete cases through it (headroom, range, stability and start-up at the
worst corner, the search sequence, run lengths). A second pass over the plan
and the specification added cases 13 to 17, and a review of the oscillator change
after the first circuit (stray charge, loss, amplitude and run accuracy)
added cases 18 to 22, and a review of the drawn core added cases 31 to 36. The table gives each failing
case, its severity, what the design does about it, and the run that covers
it. "Pending" in the last column means that the run exists but its figure is
not yet met, and the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run
   * - 1
     - An input pair's natural common-mode window follows vdd and the
       thresholds while vcm is fixed, so the limit level, the ratio and the
       precal amplitude move by tens of percent over the corners.
     - critical
     - Both window edges are bench-referenced: vcm +/- 1.5 (vref - vbias),
       from the window bias block through a buffered copy of vref. buffer1
       switches its input pair over to these levels outside the window. The
       factor 1.5 (375 mV) replaces the plan's 250 mV, because the softer
       limit left v02 too small for the attenuator, and the oscillator's
       loss (case 20) shrinks it further (see the design failures).
     - Project rows ``window_vs_high``, ``window_vs_low`` and
       ``window_edges_equal`` (bench ``window``: both clip levels at tt,
       ss_cold and ff_hot, each at 1.62, 1.8 and 1.98 V and at -40, 27 and
       100 C, which takes in the crossings of process, supply and
       temperature); ``tone`` and ``calib`` at every corner.
   * - 2
     - A limit made by starving the tail leaves buffer1 slew-limited at the
       crest, so the sampled transfer differs between 2.5 and 25 MHz.
     - critical
     - buffer1 keeps its 40 uA first-stage current at every input. Outside
       the window the tail current is steered to a second pair whose
       non-inverting gate is the edge level, so the output is driven to
       the edge with full loop gain instead of being left to slew.
     - Project row ``buffer1_sampled`` (bench ``sampled``: v01 as C3
       samples it in the running core, against an unloaded copy of buffer1
       on the same node 1 level, at 2.5 and 25 MHz); row ``ratio_drift``
       (bench ``drift``).
   * - 3
     - v02 spans about +/-0.45 V about vcm; a single input pair at 1.62 V
       and -40 C limits, so buffer2 clips and the ratio falls.
     - critical
     - buffer2 and the vcm buffer use a complementary lvt input stage with
       a folded summing stage.
     - ``benches/buffer2_dc.sp`` at tt, ss_cold and ff_hot (gain error
       0.059 to 0.091 % over 1.62 to 1.98 V and -40 to 100 C in the
       sign-off run of commit d91c742, limit 0.2 %).
   * - 4
     - At ss_cold and 1.62 V a standard transmission gate has a mid-rail
       dead zone that holds vcm.
     - critical
     - Every transmission gate is lvt: ``tg`` (nfet 8/0.15, pfet 20/0.35)
       and, on the node-side plates, ``tgs`` (nfet 4/0.15, pfet 10/0.35).
     - Project row ``tg_resistance`` (bench ``tg``: worst on-resistance
       from 0 to vdd).
   * - 5
     - Without a plate-by-plate switch table both transfers take one sign
       and the state runs to a rail.
     - major
     - osc_core follows the table in the oscillator description: C4 samples
       v02 against vcm and transfers onto node 1 against v01, C3 samples
       v01 against vcm and transfers onto node 2 against v02.
     - Project row ``startup_sign`` (bench ``core_start``: v1 up in cycle 1,
       v2 down in cycle 2, growth per cycle).
   * - 6
     - With no output-side capacitor the attenuator cannot bring every
       corner's precal amplitude to 250 mV.
     - critical
     - atten has 26 fixed units and switched units of 1, 2, 4 and 8, all
       of one 2.5 um shape, so that code 15 keeps 26/41 of code 0's gain
       for v02 from about 300 to 410 mV and the largest step is about
       1/27.
     - Row ``amplitude`` (bench ``calib``) at every corner.
   * - 7
     - The amplitude budget left out the staircase phase and the mean of
       v02, and summed wrongly.
     - critical
     - amp_mv is half the peak-to-peak at the load over eight periods after
       the search, and the budget is the stack of the oscillator
       description.
     - Row ``amplitude`` with voff = +/-12 mV.
   * - 8
     - The replica output carried only the comparator input, so kickback
       gave a systematic offset of 10 mV or more.
     - major
     - The replica follower carries its own 1 pF (replica_load).
     - Bench ``offset``: path offset per sample, with project rows
       ``path_offset_sigma`` and ``path_offset_mean``.
   * - 9
     - The run counts behind the rows exceeded the CPU budget.
     - major
     - Runs are bounded by cycle count (tone 200, calib 335, startup 635,
       drift 184 at 2.5 MHz and 96 at 25 MHz), and the search logic's clock
       is gated once it is done. The measured cost is in the README.
     - The CPU and wall time per bench, from ``report.json`` of the whole
       run.
   * - 10
     - 145 units with a dummy ring of 20 fF units need 4.2 pF of
       cap_mim_m3_1.
     - minor
     - Units of 14 fF (2.5 x 2.5 um): 168 active units, quarter-unit
       trims on C1 and C2 and 40 dummies fill 210 sites.
     - Project row ``mim_total`` (bench ``mim``: every cap_mim_m3_1 in
       osc_core).
   * - 11
     - At 40 MHz a phase is 10 ns, too short for 0.2 % settling.
     - minor
     - None. The row is a stretch row.
     - ``tone`` at 40 MHz (row ``ratio_40mhz_stretch``).
   * - 12
     - At a ratio of 16 with a/b = 1.25 only a limit that compresses from
       the origin reaches -30 dBc.
     - critical
     - None yet. The softest limit that buffer1 can make is the open
       design task.
     - Row ``thd`` (bench ``tone``).
   * - 13
     - After the search the attenuator's top plate floats, and junction
       leakage at 100 C moves the follower's bias by about 1 V/s.
     - major
     - A one-unit (14 fF) switched capacitor with minimum switches ties
       the top plate to vbias every clock, about 2.8 Mohm at 25 MHz and
       28 Mohm at 2.5 MHz, with a time constant of about 48 cycles. Without it the
       top plate falls by about 7 mV a millisecond at ff_hot.
     - Project row ``top_plate_hold`` (bench ``hold``: the level at which
       keeper and leakage balance at 2.5 MHz, within 5 mV of vbias at every
       corner).
   * - 14
     - No row limits the offset of the whole comparison path.
     - major
     - Project rows on the path offset: sigma at most 4 mV, mean within
       2 mV, at every corner.
     - Bench ``offset``.
   * - 15
     - A decision left in the SR latch by the previous code can be read at
       cycle 4.
     - major
     - The comparator is strobed at the falling clock edge and read at the
       next rising edge, and the first strobe of each code is in cycle 3,
       so every read belongs to the present code.
     - ``benches/ctrl_cosim.sp`` and ``calib``.
   * - 16
     - The vcm buffer's stability is never shown, and its load is largest
       in the attenuator's reset cycle.
     - major
     - buffer2's loop is shown for 0.3 pF to 2 pF, which holds the vcm
       buffer's largest load (C3, C4 and every attenuator unit).
     - Project row ``vcm_buffer_pm`` (bench ``buffer2_ac``, 2 pF behind
       the vcm buffer's series resistor, at each corner over 1.62 to
       1.98 V and -40 to 100 C: 62.7 degrees at worst); rows
       ``window_bias_peaking`` and ``window_bias_peaking_low`` for the
       window bias's two resistive stages (case 30).
   * - 17
     - The array with its dummy ring exceeds 3 pF with 16 fF units.
     - minor
     - Units of 14 fF, as case 10.
     - Project row ``mim_total``.
   * - 18
     - A 9% loss leaves v02 near 1.0 Vs. With Vs 10% low v02 is about
       227 mV and the search runs out of codes below 225 mV at the load.
     - critical
     - The window is 1.5 (vref - vbias), about 375 mV each side, and the
       precharge tap stays at vbias + 0.16 V, half of v02's amplitude.
       At ff_hot v02 is 273 mV at the nominal Vs, so 10% low leaves it
       short of 272 mV (see the design failures).
     - Project rows ``window_vs_high``, ``window_vs_low`` and
       ``window_edges_equal`` (375 mV within 10%, edges within 2%);
       ``coeff.amp02_mv``; row ``amplitude``.
   * - 19
     - Node-side strays below 1% of C4 need gates too slow to settle, and
       gates that settle carry 6% of C4 in junction and channel charge,
       which follows the corner.
     - critical
     - No reset gate on a node-side plate, half-size node-side gates
       (``tgs``) with half-size dummies (``tgd``) on node 1 and node 2,
       double far-side gates. The spread of p3 and p4 over the corners
       is bounded at 0.3% each.
     - Bench ``coeff`` at every corner (a_eff, b_eff, p3_pct, p4_pct).
       Pending: the spread is 1.7% for p4 and 1.0% for p3.
   * - 20
     - A 4.5% loss clips near 70% and gives about -25.7 dBc; -30 dBc
       needs about 9% and clips near 84%.
     - major
     - The loss is set from THD and amplitude: 8 MIM units on C3's
       node-side plate, about 16% of C2 with the strays.
     - Row ``thd`` (bench ``tone``); ``coeff.clip_high_mv`` and
       ``coeff.clip_low_mv``.
   * - 21
     - A reference run costs about 30 CPU-minutes for 200 cycles of the
       whole circuit, and one window of 136 cycles can sit 0.4% off the
       long-run ratio.
     - major
     - Trims are made on the core-only ``coeff`` deck at reltol 1e-4
       (about 1.3 s of CPU a cycle), with the ratio from two windows
       (cycles 64 and 72 on), and the tone bench at its CI settings is
       compared with it.
     - The reference study in the design failures.
   * - 22
     - One 14 fF loss unit is 1.7% of C2 and moves the ratio by about
       1.4%.
     - minor
     - The ratio is trimmed on C1 and C2 with quarter units, and the loss
       stays in whole units.
     - Bench ``coeff`` (ratio from its long record).

Findings on the first circuit
-----------------------------

The first circuit that ran at every corner was reviewed again from
``signoff sim`` runs of its netlists on the schematic, and from the ideal
state equations where noted. Cases 23 to 30 give what was found, with the
fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run
   * - 23
     - The follower's p-well diode carries a series resistance of
       900e-12 ohm per um^2 in the combined models, a few pico-ohms for
       the follower's well. The matrix was ill-conditioned: the replica's
       output wandered by 13 to 31 mV with its gate held, and one ff_hot
       offset deck read -14.25 or +5.25 mV depending on the saved vectors.
     - critical
     - The junction uses the kit's resistor-free model with the corner's own
       capacitance multipliers (``cells/well_diode.spice``). Its capacitance
       is unchanged (143.4 fF at tt in both models).
     - Bench ``offset`` (rows ``comp_offset``, ``path_offset_sigma``,
       ``path_offset_mean``), ``hold`` and ``calib``, all measured again
       after the change.
   * - 24
     - The latch regenerates in about 0.1 ns, and at a 0.5 ns step
       ngspice recorded decisions of the wrong sign with 4 mV at the input,
       which pulled the offset mean negative.
     - major
     - The offset bench runs at reltol 1e-4 with time points 50 ps apart
       for 1.5 ns after each strobe. The calib bench checks every decision
       of the search against the sign of the comparator's input at the
       strobe (``tools/decisions.tcl``).
     - Row ``calib_decisions`` (at most 0 disagreements beyond 1 mV);
       bench ``offset``, which also forces time points over each
       staircase edge since one sample moved by 1.4 mV at reltol 1e-5
       without them (design failures, "The offset bench was not
       converged to 1 mV").
   * - 25
     - A fixed-code deck at the sign-off options read the ratio 6% wrong at
       ff_hot, and the array had been trimmed in such decks.
     - major
     - ``make reference`` runs the core-only coefficient deck at reltol
       1e-4 over 336 cycles and takes the ratio over two windows. Trims
       are made against it, and the tone bench at its sign-off options is
       compared with it (ratio within 0.1%, THD within 0.5 dB).
     - The page on simulation accuracy and the design failures ("The
       ratio was trimmed on reference runs").
   * - 26
     - The ratio read 16.49 at ss_cold and 15.50 at ff_hot: the node-side
       plates of C3 and C4 carried about 40 fF of switch junction each,
       and the gates' channel charge followed the signal.
     - critical
     - No reset gate on a node-side plate, half-size node-side gates
       (``tgs``) with half-size dummies (``tgd``) on nodes 1 and 2, double
       far-side gates, and the array retrimmed against the reference.
     - Rows ``tone_ratio`` and ``coeff_ab_ratio``; bench ``coeff``
       (p3, p4). Pending ``stray_spread``: p4 spreads by 1.7% and p3 by
       1.0% over the corners, against 0.3% each.
   * - 27
     - The loop's loss was made of junctions (near 9% a cycle), so it moved
       with the corner, and it set the clip point and THD.
     - critical
     - The loss is CL, 8 MIM units on C3's node-side plate, switched with
       C3, and the window is 1.5 (vref - vbias).
     - Row ``thd`` (bench ``tone``); ``coeff_p3``.
   * - 28
     - The calibrated amplitude read 245.0 to 292.8 mV. The load peaked on
       a kick 3 ns into the sampling phase that the strobe never saw, the
       two followers differed by 12 to 21 mV at the strobe, the bench
       applied voff on vref, which also sets the window, and the followers'
       sinks sat at 0.19 V at ss_cold.
     - critical
     - Each follower has an input low-pass of about 10 ns (250 kohm with
       28 fF), the followers' mirrors are larger and their sink bias sits
       at 0.52 V at ss_cold, voff is applied at the replica's gate alone,
       and the calib bench limits its step to 0.5 ns with breakpoints
       around each strobe.
     - Row ``amplitude`` (bench ``calib``); bench ``strobe`` (load against
       the strobe's view, 0.18 to 1.33 mV). Pending ``atten_range``.
   * - 29
     - Buffer1's phase margin was shown only with node 1 at vcm, while at
       the crest it works through its second pair or its clamp.
     - major
     - Node 1 is held 50 mV beyond each window edge in the phase-margin
       benches.
     - Rows ``buffer1_pm_edges`` and ``buffer1_pm_edges_schematic``.
   * - 30
     - Open from the first circuit: the vcm buffer's margin (51.3 degrees
       at ff and 100 C), the window bias's resistive loops, the path
       offset rows and THD.
     - major
     - The vcm buffer is buffer2 behind a 0.41 kohm series resistor; the
       window bias's stages are judged by their closed-loop peaking; the
       path offset and THD as in cases 24, 27 and 28.
     - Rows ``vcm_buffer_pm``, ``window_bias_peaking``,
       ``window_bias_peaking_low``, ``path_offset_sigma``,
       ``path_offset_mean`` and ``thd``.
   * - 31
     - From a 20 mV start the drawn core's v02 falls by about 11% a tone
       period at ff_hot (+1.5% at tt, +17% at ss_cold), so the tone there
       lives on its precharge and no row caught it.
     - critical
     - Fixed with the redrawn core, the early phases and the retrim. A
       growth bench and row (at least 10% a period) show it, and the
       coefficient bench prints the growth of its fitted linear loop
       beside a, b, p3 and p4.
     - Row ``growth`` (bench ``growth``) at every corner, and ``make
       crossings``; printed ``coeff_loop_growth``. The first drawn core
       read +1.39, +18.08 and -11.25% at tt, ss_cold and ff_hot (design
       failures, "Retrim on the redrawn core", gives the present figures).
   * - 32
     - The non-MIM charge on the node-side plates (p4 about 7.1% of C1, about
       6% of C2 on C3's plate) and on the nodes does not follow the MIM's
       corner, so the ratio spreads by +1.6%/-1.7%.
     - critical
     - Partly fixed: a centre band for C3, C4 and the loss with shared
       plate diffusions brings the wiring on c3t and c4t to 0.66 to 0.75
       of the first drawn core's, and the array is retrimmed on it. The
       ratio's spread now follows the spread of the loop's excess gain.
     - Bench ``coeff`` at every corner; row ``tone_ratio``; pending
       ``core_strays`` and ``stray_spread``.
   * - 33
     - No MIM loss meets both ends: the THD ceiling at ss_cold and the
       growth floor at ff_hot, with buffer1's asymmetric limit adding
       about -32 dBc of H2.
     - critical
     - Not fixed after three attempts: a symmetric steering limit, and
       mirrored soft-maximum pairs with and without a cascoded load, whose
       small-signal gain at vcm fell short (0.990 to 0.9985), so the tone
       decayed. None is merged.
     - Row ``thd`` with the printed ``thd_h2`` and ``thd_h3``; pending
       ``buffer1_symmetric``.
   * - 34
     - The half-size gates alone carry about 3.4% of p4, and a standard
       PMOS would leave a dead zone at ss_cold and 1.62 V.
     - critical
     - lvt gates kept; each node-side pair shares its pfet plate
       diffusion, and the clock generator's early phases turn off the
       gates at vcm first in p1 and the node-side gates first in p2. The
       plan's far-side gates first would have left a floating plate to be
       kicked in p2 (design failures, "The early phases kicked node 1").
     - Bench ``tg`` at every corner; rows ``early_lead_p1``,
       ``early_lead_p2``, ``early_off_first`` and ``early_gap`` on bench
       ``clkgen_tran``.
   * - 35
     - Scaling every stray with the MIM alone misses the crossings, where
       junctions follow the transistor corner and C4's transfer is short
       at ff, 100 C and 1.62 V.
     - major
     - Not done in this round: C4's transfer gate and node 1's dummy are
       not resized.
     - ``make crossings`` (coeff and tone at the three crossings); pending
       ``crossings``.
   * - 36
     - The balance of plate and node strays is two-sided: too little plate
       charge over-compensates the ratio.
     - major
     - The array is retrimmed on the redrawn core with the coefficient,
       growth and tone benches at every corner (design failures, "Retrim
       on the redrawn core").
     - Row ``tone_ratio``; pending ``core_strays``.
