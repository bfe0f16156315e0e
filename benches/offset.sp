* offset: comparator offset alone and through both loaded followers
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6 ten=0
.param tc={1/fclk} tedge=1n
.param vstep=0.5e-3 vspan=16e-3 pstep=1.5e-3 pspan=48e-3
.include $ROOT/benches/sources.spice

* staircase levels, zero through cycle 1, then one step a cycle
.func stair(n, span, step) {n < 2 ? 0 : -span + step*(n - 2)}
.func ramp(u) {min(1, (u - floor(u))*tc/tedge)}

* bias for both followers
Xbias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd 0 bias

* comparator clock, high in the low half of each cycle as in clkgen
Vstrobe strobe_src 0 pulse(0 {vdd} {0.5*tc} 0.2n 0.2n {0.5*tc-0.4n} {tc})
Rstrobe strobe_src strobe 50

* Force time points over each staircase step's 1 ns edge, and 50 ps apart
* for 1.5 ns after each strobe edge. The latch regenerates in about 0.1 ns,
* and a longer step can flip a decision. Stepped across, a staircase edge
* left a charge error on the follower's floating gate, and one sample read
* its path offset 1.4 mV off a tight run.
Vfine fine 0 pwl(0 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1n 0
+ 1.2n 0 1.5n 0 2n 0
+ {0.5*tc} 0 {0.5*tc+0.05n} 0 {0.5*tc+0.1n} 0 {0.5*tc+0.15n} 0 {0.5*tc+0.2n} 0
+ {0.5*tc+0.25n} 0 {0.5*tc+0.3n} 0 {0.5*tc+0.35n} 0 {0.5*tc+0.4n} 0 {0.5*tc+0.45n} 0 {0.5*tc+0.5n} 0
+ {0.5*tc+0.55n} 0 {0.5*tc+0.6n} 0 {0.5*tc+0.65n} 0 {0.5*tc+0.7n} 0 {0.5*tc+0.75n} 0 {0.5*tc+0.8n} 0
+ {0.5*tc+0.85n} 0 {0.5*tc+0.9n} 0 {0.5*tc+0.95n} 0 {0.5*tc+1n} 0 {0.5*tc+1.1n} 0 {0.5*tc+1.2n} 0
+ {0.5*tc+1.3n} 0 {0.5*tc+1.4n} 0 {0.5*tc+1.5n} 0 {tc} 0) r=0
Rfine fine 0 1k

* path staircase with 1 ns edges, from buffer2's output impedance
Bpath pstair_src 0 v = stair(floor(time*fclk) - 1, pspan, pstep)
+ + (stair(floor(time*fclk), pspan, pstep) - stair(floor(time*fclk) - 1, pspan, pstep))*ramp(time*fclk)
Rpath pstair_src pstair 200

* Attenuator seen from the follower gate: one finger of 41 units' area from
* the bottom plates, and the wiring to ground. A bleed to vref, about three
* times weaker than the attenuator's keeper at 25 MHz, sets the gate's level
* without a reset switch, whose charge moved the staircase by 20 to 30 mV.
XCatt pstair gate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=102.5
Cwire gate 0 20f
Rbleed vref gate 10Meg

* path: main follower on the attenuator, replica at vref with its own load
Xmain gate out ib_fol vdd 0 follower
Xrep vref rep ib_rep vdd 0 follower
Xrload rep 0 replica_load
Xpath out rep strobe path_p path_n vdd 0 comparator

* comparator alone, inputs at the crest level through 500 ohm into 1 pF each
Vcm cm_src 0 0.7
Bin in_src 0 v = 0.7 + stair(floor(time*fclk) - 1, vspan, vstep)
+ + (stair(floor(time*fclk), vspan, vstep) - stair(floor(time*fclk) - 1, vspan, vstep))*ramp(time*fclk)
Rin in_src cin 500
Rref cm_src cref 500
Cin cin 0 1p
Cref cref 0 1p
Xalone cin cref strobe alone_p alone_n vdd 0 comparator

* Sparse 1.3, not KLU: with KLU the operating point and the first steps fail
* at the followers' p-well diodes (timestep too small) in most samples.
* reltol 1e-4: at 3e-3 a node may stop 3.6 mV from its answer, and behind
* the followers' input resistors the offsets moved by up to 9 mV.
.option sparse reltol=1e-4
.tran 0.1n {66*tc} 0 0.5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save strobe gate vref path_p cin cref alone_p
run
wrdata decisions.txt v(strobe) v(gate) v(vref) v(path_p) v(cin) v(cref) v(alone_p)
.endc
.end
