* coeff: effective coefficients of the oscillator core
* Core-only testbench for the charge each transfer really moves. Node 1 and
* node 2 start from set levels near the running amplitude, the core runs
* for 40 cycles with its clock generator, bias, vcm buffer, window bias and
* the attenuator on v02, and tools/coeff.tcl fits the node levels against
* the state equations with the strays p3 and p4. The reset is held off so
* that the set levels stand; the levels before the first transfer are not
* used. reltol 1e-4 with a 0.2 ns step limit: at the sign-off options the
* fixed-code runs read the ratio up to 6% wrong.
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6
.param ten={0.5/fclk}
.param level1=0.25 level2=0.15
.param cycles=42
.param tstart={1/fclk} tstop={cycles/fclk}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice

* references and bias as in the top level
Xbias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd 0 bias
Xvcm vbias vcm_out vcm_out vcm ib_vcm vdd 0 vcm_buffer
Xwin vbias vref vcm ib_win vhi vlo vdd 0 window_bias

* phases from the clock generator, the core's reset held off
Xclk clk en 0 0 p1 p1b p2 p2b rst rstb cmpclk atop atopb abot abotb vdd 0 clkgen
Rrst rst_off 0 200
Rrstb rstb_on vdd 200
Xcore p1 p1b p2 p2b rst_off rstb_on vcm vbias vref vhi vlo ib_buf1 ib_buf2 v01 v01 v02 v02 vdd 0 osc_core

* the attenuator at code 8 and the follower on v02
Xatt v02 vcm vbias top 0 0 0 vdd atop atopb abot abotb p1 p1b p2 p2b vdd 0 atten
Xfol top out ib_fol vdd 0 follower

* set levels about vbias; the plates start at vbias
.ic v(xcore.n1)={0.95+level1} v(xcore.n2)={0.95+level2}
+ v(xcore.c3t)=0.95 v(xcore.c3b)=0.95 v(xcore.c4t)=0.95 v(xcore.c4b)=0.95 v(top)=0.95

.option reltol=1e-4 abstol=1e-10
.tran {0.005/fclk} {tstop} {tstart} {0.005/fclk}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(p2) v(xcore.n1) v(xcore.n2) v(v01) v(v02) v(vcm)
run
let n1 = v(xcore.n1)
let n2 = v(xcore.n2)
wrdata coeff.txt v(p1) v(p2) n1 n2 v(v01) v(v02) v(vcm)
.endc
.end
