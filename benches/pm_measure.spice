* pm_measure: loop gain of buffer1 and buffer2 in each clock phase
* The including deck breaks each loop at the OTA output with a series source
* (Vz1, Vz2) and a shunt current source (Iz1, Iz2), and drives the phases from
* Vp1, Vp1b, Vp2 and Vp2b, and probes node 1 as node1. Middlebrook's double
* injection gives the loop gain
* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(o)/v(v0) from the voltage run
* and Ti = (1 + i(Vz))/(-i(Vz)) from the current run.

.control
set num_threads=1
op
let vdd_level = v(vdd)
set vdd_level = "$&vdd_level"

* sampling phase
alter Vp1 dc=$vdd_level
alter Vp1b dc=0
alter Vp2 dc=0
alter Vp2b dc=$vdd_level

* buffer1 in the sampling phase
alter Vz1 acmag=1
ac dec 50 1e5 3e9
let tv = -v(o1)/v(v01)
alter Vz1 acmag=0
alter Iz1 acmag=1
ac dec 50 1e5 3e9
let ti = (1 + i(Vz1))/(-i(Vz1))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
alter Iz1 acmag=0
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=ugf_hz
let pm_buffer1_deg = 180 + loop_phase
let ugf_buffer1_mhz = ugf_hz/1e6
print pm_buffer1_deg ugf_buffer1_mhz

* buffer2 in the sampling phase
alter Vz2 acmag=1
ac dec 50 1e5 3e9
let tv = -v(o2)/v(v02)
alter Vz2 acmag=0
alter Iz2 acmag=1
ac dec 50 1e5 3e9
let ti = (1 + i(Vz2))/(-i(Vz2))
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
alter Iz2 acmag=0
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=ugf_hz
let pm_buffer2_deg = 180 + loop_phase
let ugf_buffer2_mhz = ugf_hz/1e6
print pm_buffer2_deg ugf_buffer2_mhz

* transfer phase
alter Vp1 dc=0
alter Vp1b dc=$vdd_level
alter Vp2 dc=$vdd_level
alter Vp2b dc=0

* buffer1 in the transfer phase
alter Vz1 acmag=1
ac dec 50 1e5 3e9
let tv = -v(o1)/v(v01)
alter Vz1 acmag=0
alter Iz1 acmag=1
ac dec 50 1e5 3e9
let ti = (1 + i(Vz1))/(-i(Vz1))
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
alter Iz1 acmag=0
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=ugf_hz
let pm_buffer1_deg = 180 + loop_phase
let ugf_buffer1_mhz = ugf_hz/1e6
print pm_buffer1_deg ugf_buffer1_mhz

* buffer2 in the transfer phase
alter Vz2 acmag=1
ac dec 50 1e5 3e9
let tv = -v(o2)/v(v02)
alter Vz2 acmag=0
alter Iz2 acmag=1
ac dec 50 1e5 3e9
let ti = (1 + i(Vz2))/(-i(Vz2))
let loop = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
alter Iz2 acmag=0
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=ugf_hz
let pm_buffer2_deg = 180 + loop_phase
let ugf_buffer2_mhz = ugf_hz/1e6
print pm_buffer2_deg ugf_buffer2_mhz

* node 1 and the window edges in each phase, after the loop runs so that
* the plots above keep their numbers
op
let node1_mv = 1000*(v(node1) - v(vcm))
let edge_high_mv = 1000*(v(vhi) - v(vcm))
let edge_low_mv = 1000*(v(vlo) - v(vcm))
print node1_mv edge_high_mv edge_low_mv
alter Vp1 dc=$vdd_level
alter Vp1b dc=0
alter Vp2 dc=0
alter Vp2b dc=$vdd_level
op
let node1_mv = 1000*(v(node1) - v(vcm))
print node1_mv
.endc
