* pm: phase margin of buffer1 and buffer2 in each phase, core with its loads
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6 ten=0
.param side=0
.include $ROOT/benches/sources.spice
* leaf cells too, so that the drawn core's own configuration can run this deck;
* where a configuration lists a cell, its copy here is dropped
.include $ROOT/cells/bias.spice
.include $ROOT/cells/buffer2.spice
.include $ROOT/cells/tg.spice
.include $ROOT/cells/tgs.spice
.include $ROOT/cells/tgd.spice
.include $ROOT/cells/inv.spice
.include $ROOT/cells/nor2.spice
.include $ROOT/cells/follower.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice

* references and bias as in the top level
Xbias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd 0 bias
Xvcm vbias vcm_out vcm_out vcm ib_vcm vdd 0 vcm_buffer
Xwin vbias vref vcm ib_win vhi vlo vdd 0 window_bias

* static phases, reset released
Vp1 p1 0 0
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* core, both loops broken at the OTA outputs
Xcore p1 p1b p2 p2b rst rstb vcm vbias vref vhi vlo ib_buf1 ib_buf2 o1 v01 o2 v02 vdd 0 p1 p1b p2 p2b osc_core
Vz1 v01 o1 dc 0 ac 0
Iz1 0 o1 dc 0 ac 0
Vz2 v02 o2 dc 0 ac 0
Iz2 0 o2 dc 0 ac 0

* the attenuator's input and the next stage on v02
Xatt v02 vcm vbias top 0 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 atten
Xfol top out ib_fol vdd 0 follower

* floating nodes held for the operating point: node 2 at vcm, and node 1,
* through 1 Mohm against the off gates' leakage, at vcm (side 0) or 50 mV beyond
* the upper (side 1) or lower (side -1) window edge, where buffer1 works through
* its second pair or its clamp
Bhold hold 0 v = side > 0.5 ? v(vhi) + 0.05 : (side < -0.5 ? v(vlo) - 0.05 : v(vcm))
Rdc1 xcore.n1 hold 1e6
Rdc2 xcore.n2 vcm 1e9
Eprobe node1 0 xcore.n1 0 1
.include $ROOT/benches/pm_measure.spice
.end
