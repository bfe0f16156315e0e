* tone: clock-to-tone ratio and distortion of the whole circuit
* The record starts at cycle 64, where the search leaves code 8, and holds
* the 136 cycles that eight periods need at the largest allowed ratio.
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6
.param ten={2.5/fclk}
.param tstart={64/fclk} tstop={200/fclk}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice
.include $ROOT/cells/hometone.spice

Xdut clk en ibias vbias vref out code0 code1 code2 code3 done vdd 0 hometone

.tran {0.01/fclk} {tstop} {tstart} {0.05/fclk}
.control
set num_threads=1
save v(xdut.v02)
run

* v02 over the window, for the ratio and distortion
wrdata v02.txt v(xdut.v02)

.endc
.end
