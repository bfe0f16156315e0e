* hold: the attenuator top plate's level after the search, slowest clock
* The search is done: both resets are off and the code is fixed at 8. The
* top plate starts 100 mV above vbias, and the 36 fF keeper must pull it back
* against the junction leakage of every device on it. The offset halves in
* each 16-cycle tone period (a time constant of about 23 cycles, read from
* this run at ss_cold), so the last 128 cycles of a 384-cycle run show the
* level at which keeper, switch charge and leakage balance, the level that a
* hold of any length ends at. Without a keeper the top plate falls by about
* 7 mV a millisecond at ff_hot (a run of this bench with the first keeper of
* the earlier design, a full transmission gate, removed).
.param fclk=2.5e6 voff=0 ncycles1=1e9 fclk2=2.5e6 ten=0
.param fhold=2.5e6
.param tc={1/fhold}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice

* bias and vcm as in the top level; vbias through the sources' 1 kohm
Xbias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd 0 bias
Xvcm vbias vcm_out vcm_out vcm ib_vcm vdd 0 vcm_buffer

* tone from buffer2: 300 mV peak at f_clk/16 about vcm, through 200 ohm, an
* estimate of buffer2's closed-loop output impedance at the tone
Vin in_src 0 sin(0.95 0.3 {fhold/16})
Rin in_src in 200

* non-overlapping phases as clkgen makes them, 2 ns gaps
Vp1 p1 0 pulse(0 {vdd} 2n 0.5n 0.5n {tc/2-5n} {tc})
Vp2 p2 0 pulse(0 {vdd} {tc/2+2n} 0.5n 0.5n {tc/2-5n} {tc})
Bp1b p1b 0 v = {vdd} - v(p1)
Bp2b p2b 0 v = {vdd} - v(p2)

* done: resets off, code 8
Vatop atop 0 0
Vatopb atopb 0 {vdd}
Vabot abot 0 0
Vabotb abotb 0 {vdd}
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 {vdd}

Xatt in vcm vbias top code0 code1 code2 code3 atop atopb abot abotb p1 p1b p2 p2b vdd 0 atten
* the follower into the receiver's 1 pF (Cfe in the sources)
Xfol top out ib_fol vdd 0 follower

.ic v(top)=1.05
.tran 2n {384*tc} 0 {tc/40}
.control
set num_threads=1
save v(top) v(out) v(vbias)
run
meas tran top_start avg v(top) from=0 to=6.4u
meas tran top_end avg v(top) from=102.4u to=153.6u
meas tran vb avg v(vbias) from=102.4u to=153.6u
meas tran out_min_v min v(out) from=102.4u to=153.6u
let top_start_mv = 1000*(top_start - vb)
let top_offset_mv = 1000*(top_end - vb)
print top_start_mv top_offset_mv out_min_v
.endc
.end
