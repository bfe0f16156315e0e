* reference: the tone at tight simulator options, code held at 8
* The search is replaced by a fixed code and the attenuator is reset once in
* cycle 3, as in the sampled bench, so that no bridge edge forces time
* points. reltol is 1e-4 and the step at most 1% of a clock cycle. The record
* runs to cycle 328, so that the ratio can be taken over two windows (64 to
* 200, the tone bench's own, and 192 to 328). About 9 s of CPU a cycle: this
* bench runs from make reference only, never in the sign-off run.
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6
.param ten={2.5/fclk}
.param tstart={64/fclk} tstop={328/fclk}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/osc_core.spice
.include $ROOT/cells/osc_core_sch.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice

* references and bias as in the top level
Xbias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd 0 bias
Xvcm vbias vcm_out vcm_out vcm ib_vcm vdd 0 vcm_buffer
Xwin vbias vref vcm ib_win vhi vlo vdd 0 window_bias

* phases from the clock generator, attenuator reset once in cycle 3
Varst arst_src 0 pwl(0 0 {3/fclk+0.6e-9} 0 {3/fclk+0.8e-9} {vdd} {4/fclk+0.6e-9} {vdd} {4/fclk+0.8e-9} 0)
Rarst arst_src arst 200
Xclk clk en arst 0 p1 p1b p2 p2b rst rstb cmpclk atop atopb abot abotb vdd 0 clkgen
Xcore p1 p1b p2 p2b rst rstb vcm vbias vref vhi vlo ib_buf1 ib_buf2 v01 v01 v02 v02 vdd 0 osc_core_sch

* the attenuator at code 8, the follower and the receiver's load
Xatt v02 vcm vbias top 0 0 0 vdd atop atopb abot abotb p1 p1b p2 p2b vdd 0 atten
Xfol top out ib_fol vdd 0 follower
Cw1 top 0 10f
Cw2 vcm 0 30f

.option reltol=1e-4
.tran {0.002/fclk} {tstop} {tstart} {0.01/fclk}
.control
set num_threads=1
save v(v02)
run
wrdata v02.txt v(v02)
.endc
.end
