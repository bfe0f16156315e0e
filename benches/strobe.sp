* strobe: the load against what the comparator sees, at a fixed code
* The blocks of the calib bench with code 8 held, the attenuator reset once
* in cycle 3 and the comparator strobed in every cycle. Over cycles 64 to 96
* it prints the load's half peak-to-peak, the half peak-to-peak of the load
* at the strobes, and the two followers' Vgs at the strobe nearest the crest.
.param fclk=25e6 voff=0 ncycles1=1e9 fclk2=25e6 tmax=0.2n
.param tc={1/fclk} ten={2.5*tc}
.include $ROOT/benches/sources.spice
.include $ROOT/cells/window_bias.spice
.include $ROOT/cells/atten.spice
.include $ROOT/cells/vcm_buffer.spice

* bias and references
Xbias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd 0 bias
Xvcm vbias vcm_out vcm_out vcm ib_vcm vdd 0 vcm_buffer
Xwin vbias vref vcm ib_win vhi vlo vdd 0 window_bias

* clocks; arst in cycle 3 as the logic drives it, strobe always enabled
Varst arst_src 0 pwl(0 0 {3*tc+0.6n} 0 {3*tc+0.8n} {vdd} {4*tc+0.6n} {vdd} {4*tc+0.8n} 0)
Rarst arst_src arst 200
Xclk clk en arst vdd p1 p1b p2 p2b rst rstb cmpclk atop atopb abot abotb vdd 0 p1e p1eb p2e p2eb clkgen

* oscillator, attenuator at code 8 and output follower
Xcore p1 p1b p2 p2b rst rstb vcm vbias vref vhi vlo ib_buf1 ib_buf2 v01 v01 v02 v02 vdd 0 p1e p1eb p2e p2eb osc_core
Xatt v02 vcm vbias top 0 0 0 vdd atop atopb abot abotb p1 p1b p2 p2b vdd 0 atten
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

.tran {0.01*tc} {96*tc} 0 {tmax}
.control
set num_threads=1
save out rep cmpclk vrep xfol.gate xrep.gate period vdd
run
let tc = v(period)[0]
let half = v(vdd)[0]/2
let t1 = 64*tc
let t2 = 96*tc

* load over two tone periods
meas tran load_max max v(out) from=$&t1 to=$&t2
meas tran load_min min v(out) from=$&t1 to=$&t2
let load_span_mv = 1000*(load_max - load_min)/2

* load at each strobe; cmpclk rises once a cycle from cycle 0
let strobe_max = -1
let strobe_min = 10
let vgs_main = 0
let vgs_rep = 0
let k = 65
while k <= 96
  meas tran s_out find v(out) when v(cmpclk)=$&half rise=$&k
  meas tran s_gate find v(xfol.gate) when v(cmpclk)=$&half rise=$&k
  meas tran s_rep find v(rep) when v(cmpclk)=$&half rise=$&k
  meas tran s_vrep find v(xrep.gate) when v(cmpclk)=$&half rise=$&k
  if s_out > strobe_max
    let strobe_max = s_out
    let vgs_main = s_gate - s_out
    let vgs_rep = s_vrep - s_rep
  end
  if s_out < strobe_min
    let strobe_min = s_out
  end
  let k = k + 1
end
let strobe_span_mv = 1000*(strobe_max - strobe_min)/2
let kick_mv = load_span_mv - strobe_span_mv
let vgs_diff_mv = 1000*(vgs_main - vgs_rep)
print load_span_mv strobe_span_mv kick_mv vgs_diff_mv
.endc
.end
