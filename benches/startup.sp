* startup: oscillator amplitude 600 cycles after enable against its final value
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6
.param ten={2.5/fclk}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice
.include $ROOT/cells/hometone.spice

Xdut clk en ibias vbias vref out code0 code1 code2 code3 done vdd 0 hometone

* 600 cycles after enable, then two tone periods for the final amplitude
* Run at reltol 1e-2. The figure compares two amplitudes in one run, and at
* 1e-2 it reads 0.16% at ss_cold and 1.0% at tt against 0.02% and 0.01% in
* runs at reltol 1e-4 and a 0.2 ns step limit, well inside its 10%. The
* amplitude itself wanders by about 1% from period to period at this
* setting, so read no other figure from this bench.
.option reltol=1e-2
.tran 0.4n 25.4u 0 2n
.control
set num_threads=1
save v(xdut.v02)
run
wrdata v02.txt v(xdut.v02)
.endc
.end
