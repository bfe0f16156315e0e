* window: buffer1's clip levels against vbias +/- Vs
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6 ten=0
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/vcm_buffer.spice

* bias and window as in the top level
Xbias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd 0 bias
Xvcm vbias vcm_out vcm_out vcm ib_vcm vdd 0 vcm_buffer
Xwin vbias vref vcm ib_win vhi vlo vdd 0 window_bias

* buffer1 in unity gain, input swept about vbias
Vin in 0 0.95
Xbuf in o1 o1 vhi vlo ib_buf1 vdd 0 buffer1
Cload o1 0 0.5p

* follower on the front-end load, idle
Xfol vbias out ib_fol vdd 0 follower

.control
set num_threads=1

* Sweep in 50 mV steps. Under the sign-off's ngspice start-up file every
* point goes through gmin stepping (0.5 to 1.5 s each), and the clip levels
* are read at grid points (0.4, 0.95 and 1.5 V) in any case.
dc Vin 0.35 1.55 0.05
let vb = v(vbias)
meas dc clip_hi_v find v(o1) at=1.5
meas dc clip_lo_v find v(o1) at=0.4
meas dc vbias_v find vb at=0.95
let vs_hi_mv = 1000*(clip_hi_v - vbias_v)
let vs_lo_mv = 1000*(vbias_v - clip_lo_v)
let edge_mismatch_pct = 200*(vs_hi_mv - vs_lo_mv)/(vs_hi_mv + vs_lo_mv)
meas dc out_max max v(o1)
meas dc out_min min v(o1)
let reversal_mv = 1000*max(out_max - clip_hi_v, clip_lo_v - out_min)
print vs_hi_mv vs_lo_mv edge_mismatch_pct reversal_mv
.endc
.end
