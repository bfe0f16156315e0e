* coeff: effective coefficients of the oscillator core
* Node 1 and node 2 start from set levels near the running amplitude, and
* tools/coeff.tcl fits the node levels against the state equations with the
* strays p3 and p4. The levels before the first transfer are not used.
* reltol 1e-4 with a 0.2 ns step limit: at the sign-off options the
* fixed-code runs read the ratio up to 6% wrong.
.param fclk=25e6
.param level1=0.25 level2=0.15
.param cycles=42
.param tstart={1/fclk} tstop={cycles/fclk}
.include $ROOT/benches/core_loop.spice

.option reltol=1e-4 abstol=1e-10
.tran {0.005/fclk} {tstop} {tstart} {0.005/fclk}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(p2) v(xcore.n1) v(xcore.n2) v(v01) v(v02) v(vcm) v(p1e) v(p2e)
run
let n1 = v(xcore.n1)
let n2 = v(xcore.n2)
wrdata coeff.txt v(p1) v(p2) n1 n2 v(v01) v(v02) v(vcm) v(p1e) v(p2e)
.endc
.end
