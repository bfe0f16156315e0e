* growth: the oscillator's growth from a small start
* Both nodes start 20 mV off vbias, far inside buffer1's window, so the
* loop runs linear for the whole record and tools/growth.tcl reads the
* growth of v02's envelope a tone period. The options are the coefficient
* bench's: at the sign-off options the envelope of a loop with little
* excess gain follows the integration error.
.param fclk=25e6
.param level1=0.02 level2=0.02
.param cycles=112
.param tstart={1/fclk} tstop={cycles/fclk}
.include $ROOT/benches/core_loop.spice

.option reltol=1e-4 abstol=1e-10
.tran {0.005/fclk} {tstop} {tstart} {0.005/fclk}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(v02) v(vcm)
run
wrdata growth.txt v(p1) v(v02) v(vcm)
.endc
.end
