* drift: clock-to-tone ratio at 25 MHz against 2.5 MHz in one run
.param fclk=2.5e6 voff=0 ncycles1=184 fclk2=25e6
.param ten={2.5/fclk}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice
.include $ROOT/cells/hometone.spice

Xdut clk en ibias vbias vref out code0 code1 code2 code3 done vdd 0 hometone

* 184 cycles at 2.5 MHz (73.6 us), then 96 at 25 MHz (3.84 us); each ratio
* is taken over the last 72 cycles of its clock, four and a half periods.
* With mismatch the amplitude can still grow until cycle 90 or so, and a
* ratio taken while it grows reads up to 1.2% off the settled one.
.tran 1n 77.44u 0 20n
.control
set num_threads=1
save v(xdut.v02)
run
wrdata v02.txt v(xdut.v02)
.endc
.end
