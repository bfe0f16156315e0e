* calib: amplitude after the search, with the comparison offset at the replica
* The blocks of cells/hometone.spice are placed here, connected as there,
* except that the replica's gate has its own reference at vref + voff through
* 1 kohm like vref. The offset then moves the comparison alone and leaves the
* oscillator's window, which vref also sets, where it is.
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6
.param tc={1/fclk} ten={2.5*tc}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice

* bias and references
Xbias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd 0 bias
Xvcm vbias vcm_out vcm_out vcm ib_vcm vdd 0 vcm_buffer
Xwin vbias vref vcm ib_win vhi vlo vdd 0 window_bias

* clocks and search
Xclk clk en arst cmpen p1 p1b p2 p2b rst rstb cmpclk atop atopb abot abotb vdd 0 p1e p1eb p2e p2eb clkgen
Xctrl clk en cmp code0 code1 code2 code3 done arst cmpen vdd 0 ctrl vhigh={vdd}

* oscillator, attenuator and output follower
Xcore p1 p1b p2 p2b rst rstb vcm vbias vref vhi vlo ib_buf1 ib_buf2 v01 v01 v02 v02 vdd 0 p1e p1eb p2e p2eb osc_core
Xatt v02 vcm vbias top code0 code1 code2 code3 atop atopb abot abotb p1 p1b p2 p2b vdd 0 atten
Xfol top out ib_fol vdd 0 follower

* replica on its own reference, and the comparator
Vvrep vrep_src 0 {vbias_dc + vref_step + voff}
Rvrep vrep_src vrep 1k
Xrep vrep rep ib_rep vdd 0 follower
Xrload rep 0 replica_load
Xcmp out rep cmpclk cmp cmpn vdd 0 comparator

* estimated wiring on the follower gate and vcm
Cw1 top 0 10f
Cw2 vcm 0 30f

* clock period as a vector for the measures
Vperiod period 0 {tc}
Rperiod period 0 1k

* breakpoints before each strobe
* The comparator strobes about 1 ns after the falling clock edge and its latch
* regenerates in about 0.1 ns. Each corner of this pulse is a breakpoint that
* cuts the step to tens of ps, so the four corners from 0.5 to 1.4 ns after
* the edge resolve each decision.
Vmark mark 0 pulse(0 0.1 {0.5*tc+0.5n} 0.3n 0.3n 0.3n {tc})
Rmark mark 0 1k

* Limit the step to 0.5 ns. With 2 ns the trapezoidal rule carried charge
* errors through every switch edge and v02 settled 3% high. At 0.5 ns the
* amplitude reads within 0.1 mV of the former 0.2 ns limit at tt, and within
* 0.3 mV of a run at 0.1 ns and reltol 1e-4 at ss_cold. At 0.8 ns the search
* ended on another code.
.param step_limit=0.5n
.tran {0.01*tc} {335*tc} 0 {step_limit}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out rep cmp cmpclk period done code0 code1 code2 code3 vdd i(Vdd)
run
let tc = v(period)[0]

* comparator record for the decision check
wrdata decisions.txt v(cmpclk) v(out) v(rep) v(cmp)

* end of the search
meas tran tdone when v(done)=0.9 rise=1
let t1 = tdone + 4*tc
let t2 = t1 + 128*tc
let t0 = 2.5*tc
let tend = 335*tc

* tone at the load, period by period over eight periods after the search
* The level at the load still falls after the last code change, so the peak
* is taken within each 16-cycle period and averaged, not across the record.
let amp_sum = 0
let amp_low_mv = 1e9
let amp_high_mv = 0
let k = 0
repeat 8
  let ta = t1 + 16*k*tc
  let tb = ta + 16*tc
  meas tran load_max max v(out) from=$&ta to=$&tb
  meas tran load_min min v(out) from=$&ta to=$&tb
  let amp_period = 1000*(load_max - load_min)/2
  let amp_sum = amp_sum + amp_period
  if amp_period < amp_low_mv
    let amp_low_mv = amp_period
  end
  if amp_period > amp_high_mv
    let amp_high_mv = amp_period
  end
  let k = k + 1
end
let amp_mv = amp_sum/8

* tone at code 8, before the search
let tpre1 = 36*tc
let tpre2 = 68*tc
meas tran pre_max max v(out) from=$&tpre1 to=$&tpre2
meas tran pre_min min v(out) from=$&tpre1 to=$&tpre2
let amp_precal_mv = 1000*(pre_max - pre_min)/2

* supply power from enable to the end
let supply_power = -i(Vdd)*v(vdd)
meas tran power_w avg supply_power from=$&t0 to=$&tend
let power_mw = 1000*power_w

* final code
let half = v(vdd)[0]/2
let code = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
let final_code = code[length(code)-1]
let done_cycles = (tdone - t0)/tc
print amp_mv amp_low_mv amp_high_mv amp_precal_mv power_mw final_code done_cycles
.endc
.end
