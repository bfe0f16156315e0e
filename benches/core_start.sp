* core_start: the oscillator's first cycles from the precharge
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6
.param tc={1/fclk} ten={2.5*tc}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice
.include $ROOT/cells/hometone.spice

Xdut clk en ibias vbias vref out code0 code1 code2 code3 done vdd 0 hometone
Vperiod period 0 {tc}

.tran {0.005*tc} {15*tc} 0 {0.025*tc}
.control
set num_threads=1
save v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.vcm) v(period)
run
let tc = v(period)[0]
let v1 = v(xdut.xcore.n1) - v(xdut.vcm)
let v2 = v(xdut.xcore.n2) - v(xdut.vcm)

* reset is released on the clock edge at 3 tc; read each node late in a
* sampling phase, 0.375 tc after its start
let t0 = 3.375*tc
let t1 = t0 + tc
let t2 = t1 + tc
let tlast = t0 + 8*tc
meas tran v1_0 find v1 at=$&t0
meas tran v1_1 find v1 at=$&t1
meas tran v2_1 find v2 at=$&t1
meas tran v2_2 find v2 at=$&t2
meas tran v2_0 find v2 at=$&t0
meas tran v2_min min v2 from=$&t0 to=$&tlast
let v1_step_mv = 1000*(v1_1 - v1_0)
let v2_step_mv = 1000*(v2_2 - v2_1)
let precharge_mv = 1000*v2_0
let first_trough_ratio = -v2_min/v2_0
print v1_step_mv v2_step_mv precharge_mv first_trough_ratio
.endc
.end
