* core_start: the oscillator's first cycles from the precharge
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6
.param ten={2.5/fclk}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice
.include $ROOT/cells/hometone.spice

Xdut clk en ibias vbias vref out code0 code1 code2 code3 done vdd 0 hometone

* reset is released at 120 ns; node states read late in each sampling phase
.tran 0.2n 600n 0 1n
.control
set num_threads=1
save v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.vcm)
run
let v1 = v(xdut.xcore.n1) - v(xdut.vcm)
let v2 = v(xdut.xcore.n2) - v(xdut.vcm)
meas tran v1_0 find v1 at=135n
meas tran v1_1 find v1 at=175n
meas tran v2_1 find v2 at=175n
meas tran v2_2 find v2 at=215n
meas tran v2_0 find v2 at=135n
meas tran v2_min min v2 from=135n to=455n
let v1_step_mv = 1000*(v1_1 - v1_0)
let v2_step_mv = 1000*(v2_2 - v2_1)
let precharge_mv = 1000*v2_0
let first_trough_ratio = -v2_min/v2_0
print v1_step_mv v2_step_mv precharge_mv first_trough_ratio
.endc
.end
