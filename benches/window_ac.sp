* window_ac: closed-loop response of the window bias stages
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6 ten=0
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/vcm_buffer.spice

* bias and window as in the top level
Xbias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd 0 bias
Xvcm vbias vcm_out vcm_out vcm ib_vcm vdd 0 vcm_buffer
Xwin vbias vref vcm ib_win vhi vlo vdd 0 window_bias

* buffer1 on both edges, at mid-window
Vin in 0 0.95
Xbuf in o1 o1 vhi vlo ib_buf1 vdd 0 buffer1
Cload o1 0 0.5p

* follower on the front-end load, idle
Xfol vbias out ib_fol vdd 0 follower

* The stages' loops are closed inside the block, so their stability is read
* from the closed-loop peaking above the low-frequency gain. For a two-pole
* loop 0.9 dB of peaking is a phase margin of about 55 degrees.
.control
set num_threads=1

* vref to both edges
alter Vvref acmag=1
ac dec 40 1e3 1e10
let hi = db(v(vhi))
let lo = db(v(vlo))
let peak_vref_hi_db = vecmax(hi) - hi[0]
let peak_vref_lo_db = vecmax(lo) - lo[0]
let gain_vref_hi = mag(v(vhi))[0]
let gain_vref_lo = mag(v(vlo))[0]
print peak_vref_hi_db peak_vref_lo_db gain_vref_hi gain_vref_lo

* vbias to both edges, through the vcm buffer as well
alter Vvref acmag=0
alter Vvbias acmag=1
ac dec 40 1e3 1e10
let hi = db(v(vhi))
let lo = db(v(vlo))
let peak_vbias_hi_db = vecmax(hi) - hi[0]
let peak_vbias_lo_db = vecmax(lo) - lo[0]
print peak_vbias_hi_db peak_vbias_lo_db
.endc
.end
