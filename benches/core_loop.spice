* core_loop: oscillator core from set levels
* Shared by the coefficient and growth benches. The including deck sets
* fclk, level1 and level2 (node 1 and node 2 against vbias at the start).
* The core runs with its clock generator, bias, vcm buffer, window bias and
* the attenuator on v02, and its reset is held off so that the set levels
* stand.
.param voff=0 ncycles1=1e9 fclk2=25e6
.param ten={0.5/fclk}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice

* references and bias as in the top level
Xbias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd 0 bias
Xvcm vbias vcm_out vcm_out vcm ib_vcm vdd 0 vcm_buffer
Xwin vbias vref vcm ib_win vhi vlo vdd 0 window_bias

* phases from the clock generator, the core's reset held off
Xclk clk en 0 0 p1 p1b p2 p2b rst rstb cmpclk atop atopb abot abotb vdd 0 p1e p1eb p2e p2eb clkgen
Rrst rst_off 0 200
Rrstb rstb_on vdd 200
Xcore p1 p1b p2 p2b rst_off rstb_on vcm vbias vref vhi vlo ib_buf1 ib_buf2 v01 v01 v02 v02 vdd 0 p1e p1eb p2e p2eb osc_core

* the attenuator at code 8 and the follower on v02
Xatt v02 vcm vbias top 0 0 0 vdd atop atopb abot abotb p1 p1b p2 p2b vdd 0 atten
Xfol top out ib_fol vdd 0 follower

* set levels about vbias; the plates start at vbias
.ic v(xcore.n1)={vbias_dc+level1} v(xcore.n2)={vbias_dc+level2}
+ v(xcore.c3t)={vbias_dc} v(xcore.c3b)={vbias_dc} v(xcore.c4t)={vbias_dc} v(xcore.c4b)={vbias_dc} v(top)={vbias_dc}
