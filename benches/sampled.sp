* sampled: buffer1's transfer as C3 samples it, against an unloaded copy

* record from cycle 16 to 40, a tone period and a half
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6
.param ten={2.5/fclk}
.param tstart={16/fclk} tstop={40/fclk}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice

* references and bias as in the top level
Xbias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd 0 bias
Xvcm vbias vcm_out vcm_out vcm ib_vcm vdd 0 vcm_buffer
Xwin vbias vref vcm ib_win vhi vlo vdd 0 window_bias

* phases from the clock generator; no search, but the attenuator is reset
* once, in cycle 3 as the search's first code is, so that its top plate
* starts at vbias and the follower conducts; arst changes 0.6 ns after a
* rising edge through 200 ohm, as the logic drives it
Varst arst_src 0 pwl(0 0 {3/fclk+0.6e-9} 0 {3/fclk+0.8e-9} {vdd} {4/fclk+0.6e-9} {vdd} {4/fclk+0.8e-9} 0)
Rarst arst_src arst 200
Xclk clk en arst 0 p1 p1b p2 p2b rst rstb cmpclk atop atopb abot abotb vdd 0 p1e p1eb p2e p2eb clkgen
Xcore p1 p1b p2 p2b rst rstb vcm vbias vref vhi vlo ib_buf1 ib_buf2 v01 v01 v02 v02 vdd 0 p1e p1eb p2e p2eb osc_core_sch

* the attenuator at code 8 and the follower on v02
Xatt v02 vcm vbias top 0 0 0 vdd atop atopb abot abotb p1 p1b p2 p2b vdd 0 atten
Xfol top out ib_fol vdd 0 follower

* reference buffer1 on node 1's copy, from the spare copy of buffer1's bias
Ex x 0 xcore.xcore.n1 0 1
Xref x xo xo vhi vlo ib_spare vdd 0 buffer1
Cref xo 0 50f

* Trapezoidal integration with xmu = 0.49, because at 0.5 v01 rings by
* +/-4 mV from step to step, which the unloaded copy does not. abstol is
* 1 nA, since at 1 pA the step control follows sub-nA capacitor currents.
* Held for a 200 ns phase, 1 nA moves node 1 (C1, 0.76 pF) by 0.3 mV.
.option xmu=0.49 abstol=1e-9

* Sparse 1.3, not KLU. With KLU at reltol 3e-3 and 2 ns steps the solver
* took about 30 Newton iterations a time point, the held nodes 1 and 2
* wandered by up to 2 and 140 mV within a phase, and eight cycles at 25 MHz
* ended 100 mV from a reltol 1e-4 run. A 2.5 MHz record then ran past 45
* minutes.
.option sparse

* reltol 1e-3, because at 3e-3 ss_cold read 3.47 mV at 25 MHz where a
* reltol 1e-5 run with 25 ps steps read 4.08 mV. At 1e-3 it read 4.46 mV.
.option reltol=1e-3

* The step is at most 1/80 of a clock period and 2 ns. At 25 MHz a 2 ns step
* left v01 ringing from step to step by +/-4 mV at the end of the phase. At
* 2.5 MHz a 20 ns step let C3's plates and the load ring by +/-7 mV.
.tran {0.01/fclk} {tstop} {tstart} {min(2e-9, 0.0125/fclk)}

* Record p1e, not p1, for the sampling instants. When p1e falls, S5 lets go
* of C3's node-side plate at vcm, and the charge C3 carries into node 2 is
* fixed. v01 only moves the floating plate after that, through to p1.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1e) v(v01) v(xo)
run
wrdata tran.txt v(p1e) v(v01) v(xo)
.endc
.end
