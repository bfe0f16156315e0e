* drift: clock-to-tone ratio at 25 MHz against 2.5 MHz in one run
.param fclk=2.5e6 voff=0 ncycles1=112 fclk2=25e6
.param ten={2.5/fclk}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/osc_core.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice
.include $ROOT/cells/hometone.spice

Xdut clk en ibias vbias vref out code0 code1 code2 code3 done vdd 0 hometone

* 112 cycles at 2.5 MHz (44.8 us), then 96 at 25 MHz (3.84 us); each ratio
* is taken over the last 72 cycles of its clock, four and a half periods
* Limit the step to 2 ns at both clocks, with abstol 1 nA and the damped
* trapezoidal rule, as in the sampled bench. With a 20 ns step at 2.5 MHz one
* mismatch sample at ss_cold read 15.83 there and a drift of 1.24%; the same
* deck with these settings read 15.96 and 0.29%.
.option xmu=0.49 abstol=1e-9
.tran 1n 48.64u 0 2n
.control
set num_threads=1
save v(xdut.v02)
run
wrdata v02.txt v(xdut.v02)
.endc
.end
