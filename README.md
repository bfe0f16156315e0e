# hometone

hometone is a clock-locked sine test-tone generator for an optical-link
receiver in SKY130. After enable it drives a tone of 250 mV peak at
f_clk/16 into the receiver's 1 pF front end, so that the link can check its
own gain. The clock runs from 2.5 to 25 MHz, the supply from 1.62 to 1.98 V
and the temperature from -40 to 100 C.

The tone comes from a switched-capacitor sine oscillator with two unity-gain
buffers and no virtual ground. The first buffer limits softly at a window of
vbias +/- 1.5 (vref - vbias), so the oscillation amplitude follows the bench
references and not the transistor thresholds. A 4-bit capacitive
attenuator and a deep n-well source follower deliver the tone. A StrongARM
comparator compares the follower output with a replica follower at vref,
and a successive-approximation search in SystemVerilog sets the attenuator
code once after enable.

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

## Results

Every figure below comes from the schematic: the hand-written netlists with
estimated junction areas and wire loads, simulated by `signoff run
signoff/hometone.toml` inside `.ci/run` on a clean clone of commit
d91c742, the commit before the one that updated this table (reltol 3e-3, 30
fixed-seed mismatch samples for the offset rows and 3 for the drift row).
The drawn oscillator core (see "Oscillator core layout") is signed off on
its own and is not yet simulated in these rows, so no figure here is
extracted, and the real-number model is not written yet. The table is copied from the run's
`spec/table.md`. Each row that is missed stands in `signoff/pending` with
its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock-to-tone ratio f_clk/f_tone at both ends of the clock range, whole circuit on transistors | at least 15.84, at most 16.16 | 15.983 |  | tt fclk=2500000.0 | 15.983 | 15.985 | met on the schematic |
| clock-to-tone ratio f_clk/f_tone at both ends of the clock range, whole circuit on transistors | at least 15.84, at most 16.16 | 16.489 |  | ss_cold fclk=25000000.0 | 15.529 | 16.489 | missed on the schematic |
| clock-to-tone ratio at 25 MHz against its value at 2.5 MHz in the same run, with mismatch, extracted core | at least -1, at most 1 | 0.2332 | % | ff_hot sample 1 | -0.033 | 0.2332 | met on the schematic |
| harmonics 2 to 5 at the second integrator's output, Hann-windowed, eight steady-state tone periods, extracted core | at most -30 | -25.365 | dBc | ss_cold fclk=25000000.0 | -27.962 | -25.365 | missed on the schematic |
| tone peak at the 1 pF load after calibration at 25 MHz, logic in the loop, with the comparison offset applied at 3 sigma of the offset limit | at least 225, at most 275 | 292.77 | mV | ss_cold voff=0.012 | 244.96 | 292.77 | missed on the schematic |
| oscillator output amplitude 600 clock cycles after enable against its final amplitude, 25 MHz clock | at most 10 | 0.661 | % | ss_cold | 0.109 | 0.661 | met on the schematic |
| phase margin of the first buffer in each clock phase with its switched load, extracted core | at least 55 | 61.332 | deg | ff_hot | 61.332 | 96.873 | met on the schematic |
| phase margin of the second buffer in each clock phase with its switched load, extracted core | at least 55 | 72.588 | deg | tt | 72.588 | 102.89 | met on the schematic |
| phase margin of the first buffer in each clock phase with its switched load, schematic | at least 55 | 61.332 | deg | ff_hot | 61.332 | 96.873 | met on the schematic |
| phase margin of the second buffer in each clock phase with its switched load, schematic | at least 55 | 72.588 | deg | tt | 72.588 | 102.89 | met on the schematic |
| average supply power from enable to the end of the record, 25 MHz clock | at most 9 | 4.6389 | mW | tt voff=-0.012 | 4.6329 | 4.6389 | met on the schematic |
| StrongARM comparator input offset, one value per mismatch sample | at most 4 | 3.2944 | mV | ss_cold, sigma of 30 samples | 2.6468 | 3.2944 | met on the schematic |
| real-number model against transistors on the clock-to-tone ratio at 25 MHz, parameters from block runs at the same corner | at most 1 |  | % |  |  |  | not measured |
| failed checks of the self-checking bench around the model, and unknown outputs in the reset test | at most 0 |  |  |  |  |  | not measured |
| logic_reset | at most 0 |  |  |  |  |  | not measured |
| violations left after detailed routing in the kit's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| setup and hold slack at the slow and fast corners with a 5% derate, one value printed for each | at least 0 |  | ns |  |  |  | not measured |
| printed only: tone peak at the load before calibration, at the search's first code | no limit | 249.27 | mV | tt voff=-0.012 | 211.19 | 276.41 | measured on the schematic (stretch) |
| thd_stretch | at most -36 | -25.365 | dBc | ss_cold fclk=25000000.0 | -27.962 | -25.365 | missed on the schematic (stretch) |
| the main figure held at f_clk/16 within 1% at a 40 MHz clock | at least 15.84, at most 16.16 | 16.563 |  | ss_cold fclk=40000000.0 | 15.535 | 16.563 | missed on the schematic (stretch) |
| buffer1's upper clip level above vbias, 1.2 (vref - vbias) = 300 mV within 10% | at least 270, at most 330 | 303.65 | mV | ff_hot temp=100 vdd=1.98 | 299.3 | 303.65 | met on the schematic |
| buffer1's lower clip level below vbias, 1.2 (vref - vbias) = 300 mV within 10% | at least 270, at most 330 | 297.98 | mV | ff_hot temp=100 vdd=1.62 | 297.98 | 301.4 | met on the schematic |
| difference of the two clip levels about vbias, against their mean | at least -2, at most 2 | 1.7709 | % | ff_hot temp=100 vdd=1.98 | -0.69876 | 1.7709 | met on the schematic |
| worst on-resistance of the lvt transmission gate from 0 to vdd, for 6.2 time constants in 17 ns | at most 1700 | 1290.2 | ohm | ss_cold temp=-40 vdd=1.62 | 229.17 | 1290.2 | met on the schematic |
| node 1 moves up in the first transfer after the precharge | at least 10 | 92.435 | mV | tt | 92.435 | 92.435 | met on the schematic |
| node 2 moves down in the second transfer | at most -10 | -49.743 | mV | tt | -49.743 | -49.743 | met on the schematic |
| buffer2 in unity gain over vcm +/- 0.46 V, largest deviation from the unity line | at most 0.2 | 0.090508 | % | ss_cold temp=100 vdd=1.62 | 0.059029 | 0.090508 | met on the schematic |
| buffer2's phase margin with 2 pF, above the vcm buffer's largest load of C3, C4 and every attenuator unit | at least 55 | 51.298 | deg | ff_hot temp=100 vdd=1.98 | 51.298 | 72.283 | missed on the schematic |
| every cap_mim_m3_1 of the oscillator array, dummies included | at most 3 | 2.9428 | pF | tt | 2.9428 | 2.9428 | met on the schematic |
| offset of the whole comparison path, comparator and both loaded followers, one value per mismatch sample | at most 4 | 17.293 | mV | ff_hot, sigma of 30 samples | 4.4068 | 17.293 | missed on the schematic |
| mean offset of the whole comparison path over the mismatch samples | at least -2, at most 2 | -10.2 | mV | tt, mean of 30 samples | -10.2 | 5.45 | missed on the schematic |
| the attenuator top plate's level against vbias after the search at 2.5 MHz, where the keeper and the junction leakage balance | at least -5, at most 5 | 1.4992 | mV | ff_hot | -0.1438 | 1.4992 | met on the schematic |
| largest difference between v01 as C3 samples it in the running core and an unloaded copy of buffer1 on the same node 1 level; above the 3.6 mV tolerance of reltol 3e-3 on a 1.2 V node, far below the tens of mV of a crest left to slew | at most 5 | 2.779 | mV | ff_hot fclk=25000000.0 | 0.024 | 2.779 | met on the schematic |

That run ended SIGNOFF OPEN: every row it missed stands in `signoff/pending`.
The sign-off run of commit c6a57c0 before it ended SIGNOFF FAIL on
buffer1_sampled alone, whose 2.5 MHz runs at tt and ss_cold reached the
45-minute limit: over the bench's time step of 20 ns at 2.5 MHz the
trapezoidal rule rang. The bench now limits the step to 2 ns, sets abstol to
1 nA and resets the attenuator once (Design failures, "The sampled bench ran
past its time-out at 2.5 MHz"). The offset bench selects Sparse 1.3, as
88 of 90 offset runs stopped at their operating point under KLU in the run
of commit 35d6d4e.

### Comparison path and calibration since that run

The comparison path changed after that run (Design failures, from "The
offset bench read the simulator, not the comparison path" on): the
follower has an input low-pass and larger mirrors, the offset bench drives
the follower gate through the attenuator's impedance at reltol 1e-4, and
the calib bench applies voff at the replica's gate alone, with a 0.2 ns step
limit. The figures below come from `signoff sim` of single benches on the
schematic at the commit that added this section, not from a whole sign-off
run. Offset rows use 30 fixed-seed samples. Calib rows give voff = -12 and
+12 mV.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| comp_offset, sigma | at most 4 mV | 2.47 | 3.17 | 2.31 |
| path_offset_sigma | at most 4 mV | 2.57 | 2.68 | 2.52 |
| path_offset_mean | within 2 mV | 0.26 | 0.30 | 0.02 |
| amplitude (final code) | 225 to 275 mV | 241.6 (6), 265.5 (1) | 255.4 (8), 274.2 (4) | 241.7 (0), 241.8 (0) |
| calib_decisions | at most 0 | 0 | 0 | 0 |
| precal amplitude at code 8 | printed | 228.4 | 248.2 | 201.5 |

| strobe.kick_mv, load minus strobes, code 8 | printed | 0.62 | 0.18 | 1.33 |
| strobe.vgs_diff_mv, at the crest strobe | printed | -0.19 | 0.13 | 0.09 |
| top_plate_hold | within 5 mV | 0.10 | -0.25 | 0.11 |

Each offset run takes about 15 s, each calib run 7 to 9 minutes. At ff_hot
the search ends on code 0 with the present oscillator core, so the
amplitude there is the attenuator's largest gain and not a calibrated
figure.

### Simulation cost

The whole circuit costs about 3 s of CPU for each 25 MHz clock cycle at
reltol 1e-3 while the search runs (tone bench at tt, 200 cycles in about 10
minutes), and about 1 s a cycle with the logic replaced by a fixed code
(profile runs of 12 cycles). Each clock edge into the d_cosim bridge
restarts the analog time step, which doubles the time points. The logic's
clock is therefore gated once the search is done. At reltol 3e-3 the
`sampled` bench (core, clock generator and attenuator, no logic) took 175 s
for its first 24 cycles at tt and 25 MHz, operating point included.

`signoff`'s report.json gives the spec check's total time only, so `make
times` (tools/run_times.tcl) takes each run's time from its folder: from its
command file, written at the start, to the last write of its log. Each run
is one ngspice thread, so this is its CPU time where no more runs than cores
share the machine. Run times of the sign-off run above:

| Bench | Runs | Run time, min | Longest run, min | Longest run |
|---|---|---|---|---|
| buffer2_ac | 27 | 4.5 | 0.2 | ff_hot_temp_100_vdd_1.98 |
| buffer2_dc | 27 | 4.7 | 0.2 | tt_temp_100_vdd_1.8 |
| calib | 6 | 40.2 | 7.0 | ss_cold_voff_0.012 |
| core_start | 1 | 0.2 | 0.2 | tt |
| drift | 9 | 65.4 | 8.7 | ss_cold_sample_1 |
| hold | 3 | 1.7 | 0.7 | ff_hot |
| mim | 1 | 0.0 | 0.0 | tt |
| offset | 90 | 17.6 | 0.4 | ff_hot_sample_14 |
| pm | 3 | 0.3 | 0.1 | ss_cold |
| pm_schematic | 3 | 0.3 | 0.1 | ss_cold |
| sampled | 6 | 3.4 | 1.2 | tt_fclk_2500000.0 |
| startup | 3 | 41.6 | 14.1 | ff_hot |
| tg | 27 | 0.1 | 0.0 | tt_temp_27_vdd_1.8 |
| tone | 9 | 53.7 | 10.4 | ss_cold_fclk_2500000.0 |
| window | 27 | 46.7 | 1.9 | tt_temp_-40_vdd_1.62 |
| all | 242 | 280.6 | 14.1 | |

spec check: 35.7 min wall for 242 runs

The whole `.ci/run` took 36 minutes of wall time and 279 CPU-minutes
(`time` around it, 16726 s of user time), against the aim of 150
CPU-minutes, which stands in `signoff/pending` with the runs above 10
minutes (startup, tone). The sign-off run of commit 35d6d4e, with three
single-bench runs beside it for its first 30 minutes, took 113 minutes and
587 CPU-minutes, its longest run 23 minutes.

### Oscillator coefficients

The oscillator core changed after that run: the node-side plates of C3 and
C4 lost their reset gates, the node-side gates are half-size (`tgs`) with
half-size dummies (`tgd`) on node 1 and node 2, the loss is 8 MIM units on
C3's node-side plate and the window is 1.5 (vref - vbias). The `coeff`
bench runs the core alone from set levels for 40 cycles at reltol 1e-4 and
fits the charge that each transfer really moves against the state
equations

    (1 + a + p4) v1[n] - a f(v1[n]) = v1[n-1] + (a + p4) v2[n-1]
    (1 + p3) v2[n] = v2[n-1] - b f(v1[n-1])

using the levels of node 1, node 2, v01, v02 and vcm at the end of each
phase. It also prints the step of each node while its transfer gate opens
(hold1, hold2, as a share of the node's level and as an offset) and buffer1's
clip levels as C3 samples them. The real-number model is to take its parameters
from these figures once it is written. Figures from `signoff sim signoff/hometone.toml coeff`
at each corner (schematic, 25 MHz, about 55 s of CPU a run):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| a_eff | 0.4570 | 0.4648 | 0.4479 |
| b_eff | 0.3643 | 0.3701 | 0.3575 |
| p4_pct | 3.45 | 2.58 | 4.25 |
| p3_pct | 15.84 | 15.26 | 16.25 |
| hold1_pct | 1.50 | 1.10 | 1.65 |
| hold2_pct | 0.48 | 0.32 | 0.52 |
| clip_high_mv | 371.4 | 375.7 | 362.5 |
| clip_low_mv | 335.9 | 359.9 | 308.3 |
| amp02_mv | 303.6 | 328.4 | 276.6 |

p3 holds the 8-unit loss (about 13% of C2) and the strays on C3's
node-side plate. The tone bench reads 16.006, 15.999 and 15.999 at 25 MHz
and -31.0, -31.5 and -30.1 dBc at tt, ss_cold and ff_hot (schematic); the
reference runs behind the trim are in the design failures. After the
change, `signoff sim` (schematic) met the rows of `window` at tt 1.8 V 27 C,
ss_cold 1.62 V -40 C and ff_hot 1.98 V 100 C (edges 370 to 379 mV, within
-1.9% to 1.8% of each other), `pm_schematic` (61.4 degrees at least),
`core_start`, `mim` (2.936 pF) and `sampled` at 25 MHz (3.4 mV at most).
The whole sign-off run, `calib`, `startup`, `drift`, `pm` and the other
window points were not run after the change.

## Oscillator core layout

`make layout` draws osc_core in Magic from `layout/osc_core.tcl` and writes
`build/layout/osc_core.gds`. The script places every device with Magic's
sky130A generators and wires it with straps and one metal2 track per net
in the channel above and below each device row. Metal3 links join the
channels of a net.

![Drawn oscillator core](doc/osc_core.png)

The capacitor array sits at the bottom, with 12 x 15 unit sites in a ring
of narrower dummies. The units are placed in point-symmetric pairs, so
that every capacitor's centroid lies at the centre of the array. C3 and C4
take the centre columns and C1, C2 and the loss capacitor CL the outer
ones, which keeps the plate wiring short but does not interleave the
capacitors. The quarter-unit trims of C1 and C2 are square and sit near the
centre. The MIM top plate is on the node side (n1, n2, c3t, c4t). The
transmission gates form one row above the array, with their clock tracks
on the side away from it, and the two buffers follow in four rows, their
input pairs in ABBA order. The script stops with an error if the drawn
cap_mim_m3_1 exceeds 3 pF. Sizes, finger counts, unit counts and the order
of each row are variables at the top of the script.

`signoff run signoff/osc_core.toml` checks the drawn core: DRC (KLayout's
deck and Magic's full rules), LVS against `cells/osc_core.spice` without
its wiring estimates, the phase margin of both buffers on the extracted
core (bench `pm`) and one planted layout fault, which LVS must catch. The
run on the commit that added this text read:

| Item | Result |
|---|---|
| size | 134.4 x 252.6 um, 33944 um^2 |
| DRC, KLayout and Magic | 0 errors |
| LVS | match |
| drawn cap_mim_m3_1, dummies included | 2993.4 fF from the generator's area and edge terms |
| wiring capacitance, all nets | 2062 fF |
| planted fault (open via on S4b) | caught by LVS |

| Net | Wiring, fF | Net | Wiring, fF |
|---|---|---|---|
| n1 | 159.2 | p1, p1b | 19.8, 29.2 |
| n2 | 166.3 | p2, p2b | 31.1, 35.0 |
| c3t | 99.0 | rst, rstb | 23.0, 34.6 |
| c4t | 90.4 | vcm | 75.0 |
| c3b | 120.2 | vbias, vref | 0.7, 9.4 |
| c4b | 151.2 | vhi, vlo | 8.3, 3.5 |
| v01, o1 | 60.2, 48.0 | ib1, ib2 | 8.7, 148.9 |
| v02, o2 | 65.3, 119.9 | vdd, vss | 583.0, 1143.9 |

The wiring figures sum every extracted capacitor on the net, coupling
included.

| Phase margin, deg, extracted | tt | ss_cold | ff_hot |
|---|---|---|---|
| buffer1, both phases | 61.4, 68.5 | 76.6, 85.5 | 51.5, 59.0 |
| buffer2, both phases | 62.9, 69.9 | 77.7, 86.8 | 51.6, 56.9 |

Both rows miss 55 deg at ff_hot, so the drawn core is not signed off (see
the design failure notes). The extracted netlist holds capacitance only.
The wiring on nodes 1 and 2 and on the node-side plates is six to eleven
times the schematic's estimate of 15 fF, and no track is shielded yet.

`make picture` redraws `doc/osc_core.png` from the built GDS with KLayout.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 2.5 to 25 MHz, 50% duty |
| en | input | low holds the reset; high starts the tone and the search |
| ibias | input | 10 uA into the IP |
| vbias | input | 0.95 V; attenuator reset level and the oscillator's common mode |
| vref | input | vbias + 250 mV; replica gate, calibration threshold, and the window's half-width as 1.5 (vref - vbias) |
| out | output | tone into the receiver's 1 pF |
| code0 to code3, done | output | calibrated attenuator code and end of search |

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE,
Icarus Verilog, Tcl 8.6 and the project's sign-off command `signoff`.
`signoff` judges every row of the specification on the benches. Only a run
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failing item is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | compiles the search logic for d_cosim, checks the generated capacitor array and draws the oscillator core |
| `make test` | runs the measurement tools' tests, then `signoff run` on every configuration in `signoff/` |
| `make demo` | runs the whole circuit at tt and 25 MHz: enable, the search, the steady tone |
| `make layout` | draws the oscillator core in Magic into `build/layout/` |
| `make picture` | writes `doc/osc_core.png` from the drawn core |
| `make times` | prints each bench's run time in the last sign-off run (also the end of `make test`) |
| `signoff sim signoff/hometone.toml BENCH --corner tt` | one bench at one corner, while you work |

The test command is `make test`; `.ci/run` installs what it needs and calls it.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; `hometone.spice` joins them |
| rtl/ | the search logic and its build |
| benches/ | ngspice decks, sharing `sources.spice` |
| tools/ | tone ratio, distortion, amplitude, start-up, drift and oscillator coefficient measurement in Tcl |
| tests/ | tests of the tools, with their generated inputs in `tests/cases/` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the oscillator core's Magic script and its picture script |
| doc/ | design review findings, design failures and the core's picture |
