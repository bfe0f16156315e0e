# hometone

hometone is a clock-locked sine test-tone generator for an optical-link
receiver in SKY130. After enable it drives a tone of 250 mV peak at
f_clk/16 into the receiver's 1 pF front end, so that the link can check its
own gain. The clock runs from 2.5 to 25 MHz, the supply from 1.62 to 1.98 V
and the temperature from -40 to 100 C.

The tone comes from a switched-capacitor sine oscillator with two unity-gain
buffers and no virtual ground. The first buffer limits softly at a window of
vbias +/- 1.5 (vref - vbias), so the window follows the references and not
the transistor thresholds. The tone at v02 still moves with process, supply
and temperature. A 4-bit capacitive attenuator and a deep n-well source
follower deliver the tone. A StrongARM comparator compares the follower
output with a replica follower at vref, and a successive-approximation
search in SystemVerilog sets the attenuator code once after enable, which
takes out that movement at the supply and temperature of the moment.

```
 clk ──► clkgen ──p1/p2──────────────────┐
 en  ──►   │ rst, cmpclk, atop/abot       │     vbias ─► vcm buffer ─► vcm
           │                              │     vbias, vref ─► window bias ─► vlo
           ▼                              ▼
   ┌──────────────── osc_core ────────────────────┐
   │ C4: v02 → node 1   buffer1 (window) ─► v01   │
   │ C3: v01 → node 2   buffer2 ─────────► v02 ───┼─► atten ─► follower ─► out (1 pF)
   │ C1, C2 integrate; C2 precharged in reset     │    ▲ code      replica (vref, 1 pF)
   └──────────────────────────────────────────────┘    │              │
                                        ctrl (SystemVerilog) ◄─ comparator
```

The datasheet (`doc/datasheet.rst`) gives the pins, biasing, start-up
sequence, search timing and every parameter over the corners, with plots.
The real-number model is described in `doc/model.rst` and the search
logic, its testbench, reset test and stock-flow run in `doc/logic.rst`.

To set it up and see it run, use two commands:

```
make demo    # the whole circuit at tt and 25 MHz, about 10 to 15 minutes
make test    # the tools' tests, then every sign-off configuration
```

## Results

The figures in the text below come from `signoff run signoff/hometone.toml`
inside `.ci/run` on a clean clone of commit 9eaa648 (reltol 3e-3 unless a
bench sets tighter options, 30 fixed-seed mismatch samples for the offset
rows and 3 for the drift row). Every whole-circuit bench (tone, drift,
startup, calib, coeff, growth, pm, core_start, and the transistor records
of the model bench) simulates the oscillator core as extracted from its
layout, capacitance only. The other blocks are the hand-written netlists
with estimated junction areas and wire loads, and the benches
`pm_schematic` and `sampled` keep the core's schematic behind a thin
wrapper (`cells/osc_core_sch.spice`), whose wire loads on n1, n2, v01 and
v02 are the drawn core's extracted totals. The model bench compares the
real-number model with the transistors, the logic bench runs the search
RTL in Icarus and the flow bench times the routed logic. The sign-off
command's own table labels every row "on the schematic", so `make results`
(`tools/results_table.tcl`) rewrites its status column with the netlist
that each bench's runs hold, and the table below is its output. Rows that
are missed stand in `signoff/pending` with their reasons.

In that run the loop grows from a 20 mV start by at least 20.5% a tone
period at every corner, the clock-to-tone ratio holds 15.863 to 16.075 at
both clock ends, and the calibrated amplitude holds 226.8 to 258.3 mV with
the comparison offset at -12 and +12 mV. The search ends on codes 1 to
14, one code inside each end of the attenuator's range. Two rows miss.
THD reads -28.09 to -28.74 dBc at 25 MHz (-27.41 dBc at ss_cold and
2.5 MHz), because buffer1's limit is still asymmetric (H2 -29.99 dBc at
ff_hot) and the loop's excess gain at ss_cold drives it hard (H3
-28.35 dBc). The effective a/b reads 1.2760 at tt and 1.2944 at ff_hot
against 1.25 within 1%, now that the coefficient bench reads the levels
at the early lines' fall as the model does. Both stand in
`signoff/pending` with the attempts behind them (design failures,
"Retrim on the redrawn core" and "The coefficient rows read at the early
lines' fall"). With mismatch the ratio misses by a little at ff_hot: the
drift bench's third sample reads 15.833 at 2.5 MHz over its 72-cycle
segment, and it stands in `signoff/pending` as `ratio_mismatch`.

In the same `.ci/run` the drawn core's configuration
(`signoff/osc_core.toml`) failed, because its pm deck did not include the
half-size gate and dummy cells that the attenuator now uses. The deck was
mended, and `signoff run signoff/osc_core.toml` on that commit with the
mend then ended SIGNOFF PASS (section "Oscillator core layout").

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock-to-tone ratio f_clk/f_tone at both ends of the clock range, whole circuit on transistors | at least 15.84, at most 16.16 | 15.948 |  | tt fclk=2500000.0 | 15.948 | 15.964 | met on the extracted core |
| clock-to-tone ratio f_clk/f_tone at both ends of the clock range, whole circuit on transistors | at least 15.84, at most 16.16 | 15.863 |  | ff_hot fclk=2500000.0 | 15.863 | 16.075 | met on the extracted core |
| clock-to-tone ratio at 25 MHz against its value at 2.5 MHz in the same run, with mismatch, extracted core | at least -1, at most 1 | 0.2366 | % | ff_hot sample 1 | 0.0231 | 0.2366 | met on the extracted core |
| harmonics 2 to 5 at the second integrator's output, Hann-windowed, eight steady-state tone periods, extracted core | at most -30 | -28.092 | dBc | ss_cold fclk=25000000.0 | -28.736 | -28.092 | missed on the extracted core |
| tone peak at the 1 pF load after calibration at 25 MHz, logic in the loop, with the comparison offset applied at 3 sigma of the offset limit | at least 225, at most 275 | 226.81 | mV | ss_cold voff=-0.012 | 226.81 | 258.26 | met on the extracted core |
| oscillator output amplitude 600 clock cycles after enable against its final amplitude, 25 MHz clock | at most 10 | 0.618 | % | ss_cold | 0.299 | 0.618 | met on the extracted core |
| phase margin of the first buffer in each clock phase with its switched load, extracted core | at least 55 | 60.731 | deg | ff_hot | 60.731 | 101.93 | met on the extracted core |
| phase margin of the second buffer in each clock phase with its switched load, extracted core | at least 55 | 55.555 | deg | ff_hot | 55.555 | 90.891 | met on the extracted core |
| phase margin of the first buffer in each clock phase with its switched load, schematic | at least 55 | 67.85 | deg | ff_hot | 67.85 | 110.15 | met on the schematic |
| phase margin of the second buffer in each clock phase with its switched load, schematic | at least 55 | 66.265 | deg | ff_hot | 66.265 | 98.109 | met on the schematic |
| average supply power from enable to the end of the record, 25 MHz clock | at most 9 | 4.6995 | mW | tt voff=-0.012 | 4.6993 | 4.6995 | met on the extracted core |
| StrongARM comparator input offset, one value per mismatch sample | at most 4 | 3.3818 | mV | ss_cold, sigma of 30 samples | 2.52 | 3.3818 | met on the schematic |
| real-number model against transistors on the clock-to-tone ratio at 25 MHz, parameters from block runs at the same corner | at most 1 | 0.2705 | % | ff_hot | 0.1809 | 0.2705 | met on the model and extracted core |
| failed checks of the self-checking bench around the model, and unknown outputs in the reset test | at most 0 | 0 |  | tt | 0 | 0 | met on the RTL |
| logic_reset | at most 0 | 0 |  | tt | 0 | 0 | met on the RTL |
| violations left after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met on the routed layout |
| setup and hold slack at the slow and fast corners with a 5% derate, one value printed for each | at least 0 | 0.171 | ns | tt | 0.171 | 0.762 | met on the routed layout |
| printed only: tone peak at the load before calibration, at the search's first code | no limit | 243.62 | mV | tt voff=-0.012 | 207.98 | 271.71 | measured on the extracted core (stretch) |
| thd_stretch | at most -36 | -28.092 | dBc | ss_cold fclk=25000000.0 | -28.736 | -28.092 | missed on the extracted core (stretch) |
| the main figure held at f_clk/16 within 1% at a 40 MHz clock | at least 15.84, at most 16.16 | 16.289 |  | ss_cold fclk=40000000.0 | 15.907 | 16.289 | missed on the extracted core (stretch) |
| buffer1's upper clip level above vbias, 1.5 (vref - vbias) = 375 mV within 10% | at least 337.5, at most 412.5 | 370.44 | mV | ss_cold temp=-40 vdd=1.62 | 370.44 | 379.21 | met on the schematic |
| buffer1's lower clip level below vbias, 1.5 (vref - vbias) = 375 mV within 10% | at least 337.5, at most 412.5 | 372.14 | mV | ff_hot temp=100 vdd=1.98 | 372.14 | 377.37 | met on the schematic |
| difference of the two clip levels about vbias, against their mean | at least -2, at most 2 | 1.8839 | % | ff_hot temp=100 vdd=1.98 | -1.853 | 1.8839 | met on the schematic |
| worst on-resistance of the lvt transmission gate from 0 to vdd, for 6.2 time constants in 17 ns | at most 1700 | 1290.2 | ohm | ss_cold temp=-40 vdd=1.62 | 229.17 | 1290.2 | met on the schematic |
| p1e falls this long before p1 at mid-supply, so that the gates on p1e (at vcm) turn off before the other gates of the phase | at least 0.4, at most 1.2 | 0.5604 | ns | ff_hot | 0.5604 | 0.9644 | met on the schematic |
| p2e falls this long before p2 at mid-supply | at least 0.4, at most 1.2 | 0.5715 | ns | ff_hot | 0.5715 | 0.9752 | met on the schematic |
| early line past 10% (its complement past 90%) before the main line of the same phase leaves its rail, the worse of both phases and both polarities | at least 0.2 | 0.4677 | ns | ff_hot | 0.4677 | 0.8549 | met on the schematic |
| non-overlap at mid-supply between p1e and p2e, p1e and p2, and p2e and p1, as the gap between p1 and p2 | at least 0.5 | 0.8793 | ns | ff_hot | 0.8793 | 1.6027 | met on the schematic |
| node 1 moves up in the first transfer after the precharge | at least 10 | 76.989 | mV | tt | 76.989 | 76.989 | met on the extracted core |
| node 2 moves down in the second transfer | at most -10 | -42.094 | mV | tt | -42.094 | -42.094 | met on the extracted core |
| buffer2 in unity gain over vcm +/- 0.46 V, largest deviation from the unity line | at most 0.2 | 0.090508 | % | ss_cold temp=100 vdd=1.62 | 0.059029 | 0.090508 | met on the schematic |
| the vcm buffer's phase margin (buffer2 with its series resistor) with 2 pF, above its largest load of C3, C4 and every attenuator unit | at least 55 | 64.215 | deg | ff_hot temp=100 vdd=1.62 | 64.215 | 88.079 | met on the schematic |
| every cap_mim_m3_1 of the oscillator array, dummies included | at most 3 | 2.9091 | pF | tt | 2.9091 | 2.9091 | met on the schematic |
| comparator decisions of the search whose sign disagrees with the comparator's input at the strobe by more than 1 mV | at most 0 | 0 |  | tt voff=-0.012 | 0 | 0 | met on the extracted core |
| offset of the whole comparison path, comparator and both loaded followers, one value per mismatch sample | at most 4 | 3.8474 | mV | ss_cold, sigma of 30 samples | 3.298 | 3.8474 | met on the schematic |
| mean offset of the whole comparison path over the mismatch samples | at least -2, at most 2 | 0.069633 | mV | tt, mean of 30 samples | -0.0199 | 0.069633 | met on the schematic |
| the attenuator top plate's level against vbias after the search at 2.5 MHz, where the keeper and the junction leakage balance | at least -5, at most 5 | 0.5209 | mV | tt | -0.3317 | 0.5209 | met on the schematic |
| largest difference between v01 as C3 samples it in the running core and an unloaded copy of buffer1 on the same node 1 level; above the 1.2 mV tolerance of the bench's reltol 1e-3 on a 1.2 V node, far below the tens of mV of a crest left to slew | at most 5 | 4.456 | mV | ss_cold fclk=25000000.0 | 0 | 4.456 | met on the schematic |
| phase margin of the first buffer in each clock phase with node 1 held 50 mV beyond the lower (side -1) or upper (side 1) window edge, extracted core | at least 55 | 57.613 | deg | ff_hot side=1 | 57.613 | 85.084 | met on the extracted core |
| phase margin of the first buffer in each clock phase with node 1 held 50 mV beyond the lower (side -1) or upper (side 1) window edge, schematic | at least 55 | 64.369 | deg | ff_hot side=1 | 64.369 | 93.338 | met on the schematic |
| closed-loop peaking of the window bias's upper edge from vref, about 55 degrees of phase margin for a two-pole loop | at most 0.9 | 0 | dB | tt temp=-40 vdd=1.62 | 0 | 0 | met on the schematic |
| closed-loop peaking of the window bias's lower edge from vref, about 55 degrees of phase margin for a two-pole loop | at most 0.9 | 0 | dB | tt temp=-40 vdd=1.62 | 0 | 0 | met on the schematic |
| effective (C4/C1)/(C3/C2) of the running core, as the coefficient bench fits it, 1.25 within 1% | at least 1.2375, at most 1.2625 | 1.2944 |  | ff_hot | 1.2562 | 1.2944 | missed on the extracted core |
| printed only: effective a = C4/C1 of the running core, coefficient bench | no limit | 0.46696 |  | tt | 0.45854 | 0.47402 | measured on the extracted core (stretch) |
| printed only: effective b = C3/C2 of the running core, coefficient bench | no limit | 0.36597 |  | tt | 0.35426 | 0.37734 | measured on the extracted core (stretch) |
| printed only: node-2 loss p3, the loss capacitor and the strays on C3's node-side plate against C2, coefficient bench | no limit | 7.9037 | % | tt | 7.1447 | 8.5445 | measured on the extracted core (stretch) |
| printed only: stray p4 on C4's node-side plate against C1, coefficient bench | no limit | 4.9653 | % | tt | 3.9185 | 6.022 | measured on the extracted core (stretch) |
| printed only: buffer1's upper clip level above vcm as C3 samples it, coefficient bench | no limit | 380.35 | mV | tt | 363.52 | 380.35 | measured on the extracted core (stretch) |
| printed only: buffer1's lower clip level below vcm as C3 samples it, coefficient bench | no limit | 363.36 | mV | tt | 339.14 | 387.43 | measured on the extracted core (stretch) |
| growth of v02's envelope a tone period from a 20 mV start on both nodes, linear loop, extracted core; at least 10% (about 0.6% a cycle) so that the tone starts from noise and does not live on its precharge | at least 10 | 20.545 | % | ff_hot | 20.545 | 41.894 | met on the extracted core |
| printed only: growth a tone period of the coefficient bench's fitted linear loop (a, b, p3, p4, the buffers' small-signal gains and the hold steps), to agree in sign with the growth row | no limit | 42.037 | % | tt | 24.293 | 62.311 | measured on the extracted core (stretch) |
| largest gain step between adjacent attenuator codes, from the gain table that the model bench measures on transistors (codes 0 and 15, the line checked at code 8), against the smaller gain | at most 4 | 3.744 | % | tt | 3.72 | 3.744 | met on the schematic |
| printed only: second harmonic of v02 against the fundamental, same window as thd; at most -38 dBc is aimed for at tt | no limit | -33.156 | dBc | tt fclk=25000000.0 | -43.982 | -29.985 | measured on the extracted core (stretch) |
| printed only: third harmonic of v02 against the fundamental, same window as thd | no limit | -30.811 | dBc | tt fclk=25000000.0 | -35.154 | -28.351 | measured on the extracted core (stretch) |

The crossings beyond the three corners (ff at 1.62 V and 100 C, ss at
-40 C with resistors and capacitors low, ff at 100 C with them high) are
run by `make crossings` outside the sign-off run. The calib, offset, hold
and pm benches were run there again on the circuit of commit 9eaa648: the
calibrated amplitude reads 233.4 to 261.3 mV at two crossings but misses
at ff at 1.62 V (219.9 mV with voff = -12 mV, on code 6), every phase
margin holds 56.4 degrees or more, and the top plate holds within 0.41 mV
of vbias. The tone, growth and coefficient benches there date from commit
722383e: the loop grows at all three (11.6% a tone period at least), the
ratio stays within 15.84 to 16.16, and THD misses (-26.91 dBc at ff with
1.98 V). The results are in the design failures ("The crossings with the
new attenuator") and stand in `signoff/pending`.

### Run time

`make times` takes each run's time from its folder. Each run is one ngspice
thread, except the model bench, which runs two ngspice processes at once,
so this is its CPU time where no more runs than cores share the machine.
The clean-clone `.ci/run` of commit 9eaa648, on 8 cores, with one
reference run of the calib bench sharing the machine for its first
55 minutes:

| Bench | Runs | Run time, min | Longest run, min | Longest run |
|---|---|---|---|---|
| buffer2_ac | 27 | 5.3 | 0.2 | tt_temp_100_vdd_1.98 |
| buffer2_dc | 27 | 6.5 | 0.2 | tt_temp_100_vdd_1.98 |
| calib | 6 | 128.3 | 25.8 | tt_voff_-0.012 |
| clkgen_tran | 3 | 2.3 | 0.8 | ss_cold |
| coeff | 3 | 6.8 | 2.6 | ss_cold |
| core_start | 1 | 0.5 | 0.5 | tt |
| drift | 9 | 168.0 | 21.4 | ff_hot_sample_3 |
| flow | 1 | 2.3 | 2.3 | tt |
| growth | 3 | 18.9 | 6.6 | ss_cold |
| hold | 3 | 1.1 | 0.4 | tt |
| logic | 1 | 1.4 | 1.4 | tt |
| mim | 1 | 0.0 | 0.0 | tt |
| model | 3 | 22.5 | 7.6 | ff_hot |
| offset | 90 | 27.1 | 0.4 | ff_hot_sample_30 |
| pm | 9 | 2.3 | 0.3 | ss_cold |
| pm_schematic | 9 | 1.5 | 0.2 | ss_cold_side_1 |
| sampled | 6 | 4.7 | 0.9 | ss_cold_fclk_2500000.0 |
| startup | 3 | 44.1 | 17.6 | tt |
| tg | 27 | 0.1 | 0.0 | tt_temp_27_vdd_1.8 |
| tone | 9 | 97.9 | 13.2 | tt_fclk_2500000.0 |
| window | 27 | 8.4 | 0.6 | tt_temp_-40_vdd_1.62 |
| window_ac | 12 | 0.3 | 0.0 | tt_temp_100_vdd_1.98 |
| all | 280 | 550.5 | 25.8 | |

spec check: 72.3 min wall for 280 runs

The spec check took 72.3 minutes of wall time for 280 runs, the three
planted faults of the hometone configuration 4.2 minutes, and the whole
`.ci/run` 77 minutes and 519 CPU-minutes (31167 s of user time), against
the aim of 30 minutes and 150 CPU-minutes. Four benches have runs longer
than 10 minutes: calib (25.8 minutes at most), drift (21.4), startup
(17.6) and tone (13.2). They ran two to three times longer than in the
run of commit 576fb1f on the first drawn core (calib 6.9, drift 6.2,
startup 5.6 and tone 5.6 minutes at most). The new attenuator is not the
cause: the tone bench at tt and 25 MHz took 511 s with it and 518 s with
the attenuator and follower of commit 722383e, two runs sharing the
machine. The same machine has run the same benches 15 to 30% faster or
slower from one run to the next. The window sweep steps 50 mV, calib steps
0.5 ns with breakpoints at the strobes and startup runs at reltol 1e-2,
each compared with a tight run in the design failures ("The window, calib
and startup benches ran long"). The CPU time and the long runs stand in
`signoff/pending` under `signoff_cpu`.

## Real-number model

`model/hometone_model.sv` steps the oscillator's state equations once a
clock with the effective coefficients, buffer 1's sampled transfer and
the path's gains from block runs at the same corner, and runs the search
RTL unchanged (`doc/model.rst`). In the model bench of the run above it
held the ratio at 25 MHz within 0.199%, 0.181% and 0.271% of the
transistors on the extracted core at tt, ss_cold and ff_hot. It took 1.6
to 1.8 ms of CPU a cycle against 1.85 to 1.88 s for the whole circuit on
transistors over the same record, about 1100 times faster. `make model-records` runs the
records too long for CI on it (calibration over every offset from -12 to
+12 mV, a 64-period spectrum, the start-up envelope and the ratio from 2.5
to 40 MHz), and `doc/model.rst` gives their results.

## Oscillator coefficients

The node-side plates of C3 and C4 carry no reset gate, the node-side gates
are half-size (`tgs`) with half-size dummies (`tgd`) on node 1 and node 2,
the loss is 2.5 MIM units on C3's node-side plate and the window is
1.5 (vref - vbias). The gates at vcm in p1 (S2, S5) and the node-side
gates in p2 (S3, S7, with their dummies) run on the clock generator's
early phases p1e and p2e, which turn off 0.5 to 1 ns ahead of p1 and p2.
The array holds C1 = 54.25, C2 = 55.5, C3 = 24.25 and C4 = 28.5 units,
trimmed on the extracted core. The `coeff`
bench runs the core alone from set levels for 40 cycles at reltol 1e-4 and
fits the charge that each transfer really moves against the state
equations

    (1 + a + p4) v1[n] - a f(v1[n]) = v1[n-1] + (a + p4) v2[n-1]
    (1 + p3) v2[n] = v2[n-1] - b f(v1[n-1])

using the levels of node 1, node 2, v01, v02 and vcm 0.5 ns before the
early lines fall, where the model reads them too. It also prints the step
of each node while its transfer gate opens (hold1, hold2, as a share of
the node's level and as an offset), buffer1's clip levels as C3 samples
them, and the growth a tone period of the fitted linear loop. The
`growth` bench starts the same circuit 20 mV off vbias and reads the
growth of v02's envelope a tone period on transistors. Figures from the
coeff and growth runs of the sign-off run of commit 9eaa648 (extracted
core, 25 MHz):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| a_eff | 0.4670 | 0.4740 | 0.4585 |
| b_eff | 0.3660 | 0.3773 | 0.3543 |
| a/b | 1.2760 | 1.2562 | 1.2944 |
| p4_pct | 4.97 | 3.92 | 6.02 |
| p3_pct | 7.90 | 7.14 | 8.54 |
| hold1_pct | -0.51 | -0.46 | -0.59 |
| hold2_pct | -0.93 | -0.83 | -1.05 |
| clip_high_mv | 380.4 | 379.5 | 363.5 |
| clip_low_mv | 363.4 | 387.4 | 339.1 |
| amp02_mv | 356.9 | 401.1 | 308.9 |
| loop_period_growth_pct | 42.0 | 62.3 | 24.3 |
| growth_pct (growth bench) | 41.9 | 22.6 | 20.5 |

p3 holds the 2.5-unit loss (about 4.5% of C2) and the strays on C3's
node-side plate, and p4 the strays on C4's. Both are partly wiring and
junctions, so they still move between ss_cold and ff_hot, where the MIM
moves by +19.6% and -17.3%, and the loop's excess gain moves with them.
The growth bench's figure at ss_cold is lower than the linear loop's
because v02 reaches the limit within the record, so its fit reads less
than the linear loop grows. The sign-off run prints the same figures at
every corner as printed-only rows and holds the effective a/b at 1.25
within 1% (`coeff_ab_ratio`), which misses at tt and ff_hot and stands in
`signoff/pending`. Read 0.5 ns before p1 and p2 fall instead, the same
core gave 1.2549, 1.2443 and 1.3176 (design failures, "The coefficient
rows read at the early lines' fall"). The retrim on the redrawn core is
in the design failures ("Retrim on the redrawn core"), and the tone
bench's agreement with the reference in the page on simulation accuracy
(doc/simulation_accuracy.rst).

## Oscillator core layout

`make layout` draws osc_core in Magic from `layout/osc_core.tcl` and writes
`build/layout/osc_core.gds`. The script places every device with Magic's
sky130A generators and wires it with straps and one metal2 track per net
in the channel above and below each device row. Metal3 links join the
channels of a net.

![Drawn oscillator core](doc/osc_core.png)

The capacitor array sits at the bottom, with 12 x 15 unit sites in a ring
of narrower dummies. The unit counts and trims are kept in
`cells/osc_counts.tcl`, which both the array netlist script and the layout
script read, so you retrim the array by editing that file alone (a trim of
0 draws no trim unit). The units are placed in point-symmetric pairs, so
that every capacitor's centroid lies at the centre of the array. C3, C4
and the loss capacitor CL form a band in the centre columns, with C4 as a
block at the middle and C3 and CL around it, and C1 and C2 take the outer
columns. The odd units and trims of C1 and C2 pair up at the border
between the C1 and C2 columns, so that neither n1 nor n2 enters the band. The MIM top plate is on the node
side (n1, n2, c3t, c4t) and is contacted through a 0.5 um via patch at its
centre, because a plate covered with metal4 adds about 1 fF of fringe to
its own bottom plate.

Each top net has its own metal4 lines in the gaps between the columns,
one line for two columns of the same net. A column left alone beside a
column of its own net, and a unit on another net's column, is strapped in
metal4 to a neighbour of its net in the row. Where unlike nets share a
gap, a vss line runs between them. The far-side spines run at the array's
edges, c3b on the left and c4b on the right, which keeps them and their
shields out of the band at the cost of longer row tracks on c3b and c4b.
The count of drawn sites grows by a row where the single units do not pair
up, and spare sites are left undrawn, outermost first, while the array
with its ring would exceed 3 pF. An array that needs a 13th row, which
happens past 180 units and trims, exceeds 3 pF even with its spare sites
empty, and the script stops there with an error.
Note that the dealing changes with the counts, and the wiring on c3t and
c4t with it: some count sets (C1 at 53 whole units, or C1 and C2 without
trim units) draw 49 to 50 fF on c3t and 40 to 41 fF on c4t instead of 40
and 33 fF, so extract a new count set before you simulate it.

The gates form one row above the array, with their clock tracks on the
side away from it and the node-side gates (S3, S1, S5, S7) above the band.
S3 and S1 share one pfet diffusion on c4t, and S5 and S7 one on c3t. The
nfets of these gates stay apart, because two gate contacts of 0.15 um
devices do not fit on one side of a shared diffusion. The gates at vcm in
p1 (S2, S5) and the node-side gates in p2 (S3, S7, D3, D7) take the early
phases p1e, p1eb, p2e and p2eb, which are ports of osc_core after vss. A testbench that makes its phases from
sources ties them to p1, p1b, p2 and p2b. In the row's lower channel the
tracks of nets with many gate pins lie nearest the gates, and no two
node-side tracks are neighbours. The two buffers follow in five rows,
their input pairs in ABBA order. The NMOS rows of both buffers are drawn
upside down, so that their drains face the PMOS row's drains across one
channel pair. Sizes, finger counts and the order of each row are
variables at the top of the script.

`signoff run signoff/osc_core.toml` checks the drawn core: DRC (KLayout's
deck and Magic's full rules), LVS against `cells/osc_core.spice` without
its wiring estimates, the phase margin of both buffers on the extracted
core (bench `pm`) and one planted layout fault, which LVS must catch. Its
run on commit 9eaa648 with the pm deck's mend read as below. The
clean-clone run of that commit had passed DRC, LVS, extraction and the
planted fault, and stopped on the deck.

| Item | Result |
|---|---|
| size | 131.9 x 256.8 um, 33867 um^2 |
| DRC, KLayout and Magic | 0 errors |
| LVS | match |
| wiring capacitance, all nets | 1991 fF |
| phase margins, extracted (rows core_buffer1_pm, core_buffer2_pm) | at least 60.73 and 55.55 degrees |
| drawn cap_mim_m3_1, dummies included | 2966.1 fF |
| planted fault (open via on S4b) | caught by LVS |
| verdict | SIGNOFF PASS |

| Net | Wiring, fF | Net | Wiring, fF |
|---|---|---|---|
| n1 | 77.8 | p1, p1b | 8.5, 12.2 |
| n2 | 102.6 | p2, p2b | 16.4, 20.7 |
| c3t | 40.2 | p1e, p1eb | 12.2, 14.0 |
| c4t | 33.4 | p2e, p2eb | 23.7, 20.7 |
| c3b | 188.4 | rst, rstb | 22.4, 32.9 |
| c4b | 178.3 | vcm | 63.7 |
| v01, o1 | 63.2, 46.6 | vbias, vref | 1.7, 13.2 |
| v02, o2 | 63.2, 138.5 | vhi, vlo | 6.3, 2.4 |
| ib1, ib2 | 8.6, 151.6 | vdd, vss | 576.6, 1187.8 |

The wiring figures sum every extracted capacitor on the net, coupling
included. Of c4t, 14.7 fF lies to its own far plate c4b and 6.7 fF to vss,
and of c3t 12.0 fF to c3b and 10.4 fF to vss. The couplings that bridge a
switch or join the two integrators are 2.2 fF (c4t to n1), 3.0 fF (c3t to
n2), 3.4 fF (c3t to c4t) and 1.9 fF (n1 to n2). Most of the rest of n1 and
n2 lies to vss (46 and 55 fF). The links of n1 and n2 keep 2 um from other
links.

The phase margins below come from the pm runs of the same sign-off run
(extracted core, lowest of both phases, node 1 at vcm). With node 1 held
50 mV beyond the upper window edge buffer1 reads 57.61 degrees at ff_hot
(row buffer1_pm_edges).

| Phase margin, deg, extracted, lowest of both phases | buffer1 | buffer2 |
|---|---|---|
| tt | 73.01 | 66.49 |
| ss_cold | 91.11 | 80.56 |
| ff_hot | 60.73 | 55.55 |

The extracted netlist holds capacitance only. These margins need the
larger nulling resistor in buffer1 and Miller capacitor in buffer2 that
the design failure notes describe.

`make picture` redraws `doc/osc_core.png` from the built GDS with KLayout.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 2.5 to 25 MHz, 50% duty |
| en | input | low holds the reset; high starts the tone and the search; lower and raise again to repeat the search |
| ibias | input | 10 uA into the IP |
| vbias | input | 0.95 V; attenuator reset level and the oscillator's common mode |
| vref | input | vbias + 250 mV; replica gate, calibration threshold, and the window's half-width as 1.5 (vref - vbias) |
| out | output | tone into the receiver's 1 pF |
| code0 to code3, done | output | calibrated attenuator code and end of search |

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE,
Icarus Verilog, Magic, Tcl 8.6 with tcllib, the OpenROAD flow scripts
under `$FLOW_HOME` (with Yosys and OpenROAD), gnuplot for the plots and
the project's sign-off command `signoff`, which the project needs for its
test. `.ci/run` installs the Debian packages among these.
`signoff` judges every row of the specification on the benches. Only a run
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failing item is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | compiles the search logic for d_cosim, checks the generated capacitor array and draws the oscillator core |
| `make test` | runs the measurement tools' tests, then `signoff run` on every configuration in `signoff/` |
| `make demo` | runs the whole circuit at tt and 25 MHz (enable, the search, the steady tone) in about 10 to 15 minutes, prints the amplitude, power, ratio and THD, and leaves its decks and logs in `build/demo`; it ends with exit 0 while rows stand in `signoff/pending`, since a demo is not a sign-off |
| `make reference` | runs the tight-option reference of the ratio, THD and v02 at every corner and both clock ends into `build/reference` (six runs of about 10 minutes) |
| `make crossings` | runs each block's shortest bench, and the tone bench at 2.5 and 25 MHz, at the crossings beyond the three corners into `build/crossings` |
| `make layout` | draws the oscillator core in Magic into `build/layout/` |
| `make picture` | writes `doc/osc_core.png` from the drawn core |
| `make times` | prints each bench's run time in the last sign-off run (also the end of `make test`) |
| `make results` | prints the last sign-off run's results table with the netlist of each row |
| `make logic` | runs the search logic's reset test and its testbench on the model in Icarus (about a minute) |
| `make flow` | puts the search logic through the stock OpenROAD flow on sky130hd into `build/flow` (about two minutes) |
| `make model-params` | runs the model bench at tt, ss_cold and ff_hot and over the clock range into `build/model` (about 40 minutes) |
| `make model-records` | runs the records too long for CI on the model (calibration over the offset range, long spectrum, start-up, clock sweep) |
| `make logic-params` | runs the model bench at tt and writes its parameters into `model/params/tt.txt`, the file that the logic testbench reads |
| `make plots RUN_NAME="..."` | redraws the datasheet's plots in `doc/plots` from a sign-off run's folder (`RUN_DIR`, default `build/signoff/hometone`) |
| `signoff sim signoff/hometone.toml BENCH --corner tt` | one bench at one corner, while you work |

The test command is `make test`; `.ci/run` installs what it needs and calls it.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; `hometone.spice` joins them |
| rtl/ | the search logic and its build |
| model/ | the real-number model, its record testbench and the logic testbench's parameter file |
| flow/ | the stock OpenROAD flow's script, settings and constraints for the search logic |
| benches/ | ngspice decks, sharing `sources.spice` |
| tools/ | tone ratio, distortion, amplitude, start-up, drift and oscillator coefficient measurement in Tcl |
| tests/ | tests of the tools, with their generated inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| signoff/ | the sign-off configurations (the whole IP, and the drawn core), the locked limits and the pending list |
| crossings/ | the configuration that adds the crossing corners for `make crossings` |
| layout/ | the oscillator core's Magic script and its picture script |
| doc/ | datasheet and its plots (`doc/plots`), model and logic guides, design review findings, design failures, simulation accuracy and the core's picture |
