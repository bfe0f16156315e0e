* sampled: buffer1's transfer as C3 samples it, against an unloaded copy
* The core runs with its real clock generator, C3 and C4 switching and v02
* loaded by the attenuator. At the end of each sampling phase node 1 is held
* on C1 alone, and C3 takes v01. A second buffer1 on the same window nodes
* follows node 1 through a unity copy, with only 50 fF on its output, so at
* the same instant it has reached the transfer that the loaded v01 should
* reach. The record holds cycles 16 to 40, a tone period and a half, so it
* holds at least one crest and one trough; the oscillation reaches the
* window within its first period. Trapezoidal integration with xmu = 0.49:
* at the default 0.5, v01 rings by +/-4 mV from one time step to the next at
* reltol 3e-3, which the unloaded copy does not. The time step is at most
* 2 ns at both clocks: at 2.5 MHz a step of 0.05/fclk (20 ns) lets C3's
* plates and the load ring from step to step by +/-6 to 7 mV and the top
* plate by +/-1 mV, and the step control then spends 500 to 2000 points a
* cycle on it. abstol = 1 nA: at the default 1 pA the step control follows
* the residue of that ringing in sub-nA capacitor currents. A 1 nA error
* held for the 200 ns of a 2.5 MHz phase moves node 1 (C1, 0.76 pF) by
* 0.3 mV. What is left is the tolerance of reltol 3e-3, about 3.6 mV on a
* 1.2 V node.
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

.option xmu=0.49 abstol=1e-9
.tran {0.01/fclk} {tstop} {tstart} 2e-9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(v01) v(xo)
run
wrdata tran.txt v(p1) v(v01) v(xo)
.endc
.end
