* calib: amplitude after the search, with the comparison offset on vref
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6
.param ten={2.5/fclk}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/osc_core.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice
.include $ROOT/cells/hometone.spice

Xdut clk en ibias vbias vref out code0 code1 code2 code3 done vdd 0 hometone

.tran 0.4n 13.4u 0 2n
.control
set num_threads=1
save v(out) v(done) v(code0) v(code1) v(code2) v(code3) v(vdd) i(Vdd)
run

* end of the search
meas tran tdone when v(done)=0.9 rise=1
let t1 = tdone + 4*40n
let t2 = t1 + 128*40n
let t0 = 2.5*40n

* tone at the load over eight periods after the search, and before it at code 8
meas tran load_max max v(out) from=$&t1 to=$&t2
meas tran load_min min v(out) from=$&t1 to=$&t2
let amp_mv = 1000*(load_max - load_min)/2
meas tran pre_max max v(out) from=1.44u to=2.72u
meas tran pre_min min v(out) from=1.44u to=2.72u
let amp_precal_mv = 1000*(pre_max - pre_min)/2

* supply power from enable to the end
let supply_power = -i(Vdd)*v(vdd)
meas tran power_w avg supply_power from=$&t0 to=13.4u
let power_mw = 1000*power_w

* final code
let code = (v(code0) gt 0.9) + 2*(v(code1) gt 0.9) + 4*(v(code2) gt 0.9) + 8*(v(code3) gt 0.9)
let final_code = code[length(code)-1]
let done_cycles = (tdone - t0)/40n
print amp_mv amp_precal_mv power_mw final_code done_cycles
.endc
.end
