* startup: oscillator amplitude 600 cycles after enable against its final value
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6
.param ten={2.5/fclk}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice
.include $ROOT/cells/hometone.spice

Xdut clk en ibias vbias vref out code0 code1 code2 code3 done vdd 0 hometone

* 600 cycles after enable, then eight tone periods
.tran 0.4n 29.3u 0 2n
.control
set num_threads=1
save v(xdut.v02)
run
wrdata v02.txt v(xdut.v02)
.endc
.end
