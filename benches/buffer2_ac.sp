buffer2 loop gain and step response

.param vmid=0.95 vstep=0.4 vhalf=0.46
.csparam vmid={vmid} vstep={vstep} vhalf={vhalf}
.options reltol=1e-4

.include $ROOT/cells/vcm_buffer.spice
vdd vdd 0 {vdd}
vin inp 0 {vmid}

* loop broken at the OTA output, 0.3 pF
iib1 ib1 0 10u
xlight inp fb1 o1 ib1 vdd 0 buffer2
vprobe1 o1 fb1 dc 0 ac 1
iprobe1 0 fb1 dc 0 ac 0
cl1 fb1 0 0.3p

* vcm buffer, loop broken at the OTA output, 2 pF behind its resistor
iib2 ib2 0 10u
xheavy inp fb2 o2 vn ib2 vdd 0 vcm_buffer
vprobe2 o2 fb2 dc 0 ac 1
iprobe2 0 fb2 dc 0 ac 0
cl2 vn 0 2p

* follower for the steps, 2 pF
iib3 ib3 0 10u
vstep stp 0 pwl(0 {vmid-vstep/2} 5n {vmid-vstep/2} 5.2n {vmid+vstep/2} 45n {vmid+vstep/2} 45.2n {vmid-vstep/2}
+ 85n {vmid-vstep/2} 85.2n {vmid-vhalf} 125n {vmid-vhalf} 125.2n {vmid+vhalf} 165n {vmid+vhalf} 165.2n {vmid-vhalf})
xstep stp outs outs ib3 vdd 0 buffer2
cl3 outs 0 2p

.control
set num_threads=1

* voltage injection, then current injection (Tian)
echo "buffer2_ac: loop gain, voltage injection"
ac dec 40 1e3 1e10
let tv1 = -v(o1)/v(fb1)
let tv2 = -v(o2)/v(fb2)
alter vprobe1 acmag=0
alter vprobe2 acmag=0
alter iprobe1 acmag=1
alter iprobe2 acmag=1
echo "buffer2_ac: loop gain, current injection"
ac dec 40 1e3 1e10
let ti1 = -i(vprobe1)/(1 + i(vprobe1))
let ti2 = -i(vprobe2)/(1 + i(vprobe2))
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)

* crossover and margin
let mag1 = db(t1)
let mag2 = db(t2)
let ph1 = 180 + 180/pi*cph(t1)
let ph2 = 180 + 180/pi*cph(t2)
meas ac ugb_0p3 when mag1=0 fall=1
meas ac pm_0p3 find ph1 when mag1=0 fall=1
meas ac ugb_2p when mag2=0 fall=1
meas ac pm_2p find ph2 when mag2=0 fall=1
let dc_gain_db = mag2[0]
let ugb_mhz_0p3pf = ugb_0p3 / 1e6
let pm_deg_0p3pf = pm_0p3
let ugb_mhz_2pf = ugb_2p / 1e6
let pm_deg_2pf = pm_2p
print dc_gain_db ugb_mhz_0p3pf pm_deg_0p3pf ugb_mhz_2pf pm_deg_2pf

echo "buffer2_ac: 0.4 V steps, then full-range steps, into 2 pF"
tran 10p 205n 0 10p
linearize v(outs)
let vo = v(outs)
let tt = time
meas tran vrise find v(outs) at=44.9n
meas tran vfall find v(outs) at=84.9n

* slew from the 20-80 % slope of the full-range steps
* A 0.4 V step would read about 110 V/us from linear settling alone at 100 MHz, so it cannot show the slew limit.
let v20 = const.vmid - 0.6 * const.vhalf
let v80 = const.vmid + 0.6 * const.vhalf
meas tran tr20 when v(outs)=$&v20 rise=1 td=125n
meas tran tr80 when v(outs)=$&v80 rise=1 td=125n
meas tran tf80 when v(outs)=$&v80 fall=1 td=165n
meas tran tf20 when v(outs)=$&v20 fall=1 td=165n
let slew_rise_vus = (v80 - v20) / (tr80 - tr20) / 1e6
let slew_fall_vus = (v80 - v20) / (tf20 - tf80) / 1e6
let slew_vus = min(slew_rise_vus, slew_fall_vus)

* last time outside 0.2 % of the 0.4 V step, from mid-edge
let tol = 0.002 * const.vstep
let n = length(tt)
let k = 0
let last_r = 5.1n
let last_f = 45.1n
while k < n
  if tt[k] > 5.1n
    if tt[k] < 45.1n
      if abs(vo[k] - vrise) > tol
        let last_r = tt[k]
      end
    else
      if tt[k] < 85n
        if abs(vo[k] - vfall) > tol
          let last_f = tt[k]
        end
      end
    end
  end
  let k = k + 1
end
let settle_rise_ns = (last_r - 5.1n) * 1e9
let settle_fall_ns = (last_f - 45.1n) * 1e9
let settle_ns = max(settle_rise_ns, settle_fall_ns)
print slew_rise_vus slew_fall_vus slew_vus settle_rise_ns settle_fall_ns settle_ns
.endc
.end
