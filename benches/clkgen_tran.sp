hometone clock generator, phases and strobes at 25 MHz

.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* Clock through 50 ohm, rising edges at 20 ns + k 40 ns
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 19n 40n)
rclk clk_src clk 50

* Enable between the edges at 100 ns and 140 ns
ven en_src 0 pwl(0 0 110n 0 111n {vdd})
ren en_src en 50

* arst and cmpen change 0.6 ns after a rising edge, as the logic drives them
varst arst_src 0 pwl(0 {vdd} 220.6n {vdd} 220.8n 0 300.6n 0 300.8n {vdd} 340.6n {vdd} 340.8n 0)
rarst arst_src arst 200
vcmpen cmpen_src 0 pwl(0 0 340.6n 0 340.8n {vdd} 420.6n {vdd} 420.8n 0)
rcmpen cmpen_src cmpen 200

xdut clk en arst cmpen p1 p1b p2 p2b rst rstb cmpclk atop atopb abot abotb vdd vss p1e p1eb p2e p2eb clkgen

* Loads: wiring and the attenuator's keeper on the main lines, comparator clock, attenuator switches
cp1 p1 0 60f
cp1b p1b 0 60f
cp2 p2 0 60f
cp2b p2b 0 60f
crst rst 0 60f
crstb rstb 0 60f
ccmpclk cmpclk 0 20f
catop atop 0 30f
catopb atopb 0 30f
cabot abot 0 30f
cabotb abotb 0 30f

* Core gates, the buffer outputs at their crest
vvcm vcm 0 {vdd/2}
vcrest crest 0 {vdd/2+0.5}

* p1: S1 and S6 on the main line, S2 and S5 (at vcm) on the early line
xm1a crest crest p1 p1b vdd vss tgs
xm1b crest crest p1 p1b vdd vss tg
xm1c crest crest p1 p1b vdd vss tg
xe1a vcm vcm p1e p1eb vdd vss tg
xe1b vcm vcm p1e p1eb vdd vss tg
xe1c vcm vcm p1e p1eb vdd vss tgs

* p2: S4 and S8 on the main line, S3, S7 and their dummies on the early line
xm2a crest crest p2 p2b vdd vss tg
xm2b crest crest p2 p2b vdd vss tg
xm2c crest crest p2 p2b vdd vss tg
xm2d crest crest p2 p2b vdd vss tg
xe2a crest crest p2e p2eb vdd vss tgs
xe2b crest crest p2e p2eb vdd vss tgs
xe2c crest p2eb p2e vdd vss tgd
xe2d crest p2eb p2e vdd vss tgd
cp1e p1e 0 20f
cp1eb p1eb 0 20f
cp2e p2e 0 20f
cp2eb p2eb 0 20f

.control
set num_threads=1
save vdd clk en p1 p1b p2 p2b p1e p1eb p2e p2eb rst rstb cmpclk atop abot
echo "clkgen_tran: 12 cycles at 25 MHz"
tran 10p 480n

meas tran vsupply find v(vdd) at=1n
let vmid = vsupply/2
let vlow = 0.1*vsupply
let vhigh = 0.9*vsupply

* Phases held low in reset
meas tran p1_reset_max max v(p1) from=20n to=139n
meas tran p2_reset_max max v(p2) from=20n to=139n
meas tran p1e_reset_max max v(p1e) from=20n to=139n
meas tran p2e_reset_max max v(p2e) from=20n to=139n

* Reset release
meas tran t_en when v(en)=$&vmid rise=1
meas tran t_edge when v(clk)=$&vmid rise=1 td=111n
meas tran t_rst when v(rst)=$&vmid fall=1
let rst_release_ns = (t_rst - t_en)/1n
let rst_edge_ns = (t_rst - t_edge)/1n
print rst_release_ns rst_edge_ns

* Non-overlap on the falling and the rising clock edge
meas tran t_p1_fall when v(p1)=$&vmid fall=1 td=350n
meas tran t_p2_rise when v(p2)=$&vmid rise=1 td=350n
meas tran t_p2_fall when v(p2)=$&vmid fall=1 td=370n
meas tran t_p1_rise when v(p1)=$&vmid rise=1 td=370n
meas tran t_p1_fall2 when v(p1)=$&vmid fall=1 td=390n
let gap_fall = (t_p2_rise - t_p1_fall)/1n
let gap_rise = (t_p1_rise - t_p2_fall)/1n
let gap_ns = min(gap_fall, gap_rise)
let gap_max_ns = max(gap_fall, gap_rise)
let phase_p1 = (t_p1_fall2 - t_p1_rise)/1n
let phase_p2 = (t_p2_fall - t_p2_rise)/1n
let phase_ns = min(phase_p1, phase_p2)
print gap_ns gap_max_ns phase_ns

* Edges of the phase lines, 10% to 90%
meas tran t_p1_up trig v(p1) val=$&vlow rise=1 td=370n targ v(p1) val=$&vhigh rise=1 td=370n
meas tran t_p1_down trig v(p1) val=$&vhigh fall=1 td=390n targ v(p1) val=$&vlow fall=1 td=390n
meas tran t_p2_up trig v(p2) val=$&vlow rise=1 td=350n targ v(p2) val=$&vhigh rise=1 td=350n
meas tran t_p2_down trig v(p2) val=$&vhigh fall=1 td=370n targ v(p2) val=$&vlow fall=1 td=370n
let edge_ns = max(max(t_p1_up, t_p1_down), max(t_p2_up, t_p2_down))/1n
print edge_ns

* Skew of each complement pair
meas tran t_p1b_fall when v(p1b)=$&vmid fall=1 td=370n
meas tran t_p2b_fall when v(p2b)=$&vmid fall=1 td=350n
let skew_ns = max(abs(t_p1b_fall - t_p1_rise), abs(t_p2b_fall - t_p2_rise))/1n
print skew_ns

* Early falling edges against the main ones
meas tran t_p1e_fall when v(p1e)=$&vmid fall=1 td=350n
meas tran t_p2e_fall when v(p2e)=$&vmid fall=1 td=370n
let early_lead_p1 = (t_p1_fall - t_p1e_fall)/1n
let early_lead_p2 = (t_p2_fall - t_p2e_fall)/1n
print early_lead_p1 early_lead_p2

* Early gates fully off before the main line leaves its rail
meas tran t_p1e_off when v(p1e)=$&vlow fall=1 td=350n
meas tran t_p1eb_off when v(p1eb)=$&vhigh rise=1 td=350n
meas tran t_p1_leave when v(p1)=$&vhigh fall=1 td=350n
meas tran t_p1b_leave when v(p1b)=$&vlow rise=1 td=350n
meas tran t_p2e_off when v(p2e)=$&vlow fall=1 td=370n
meas tran t_p2eb_off when v(p2eb)=$&vhigh rise=1 td=370n
meas tran t_p2_leave when v(p2)=$&vhigh fall=1 td=370n
meas tran t_p2b_leave when v(p2b)=$&vlow rise=1 td=370n
let off_p1 = min(t_p1_leave - t_p1e_off, t_p1b_leave - t_p1eb_off)
let off_p2 = min(t_p2_leave - t_p2e_off, t_p2b_leave - t_p2eb_off)
let early_off_first = min(off_p1, off_p2)/1n
print early_off_first

* Early lines against the other phase's lines
meas tran t_p2e_rise when v(p2e)=$&vmid rise=1 td=350n
meas tran t_p1e_rise when v(p1e)=$&vmid rise=1 td=370n
let gap_early = min(t_p2e_rise - t_p1e_fall, t_p1e_rise - t_p2e_fall)
let gap_mixed = min(t_p2e_rise - t_p1_fall, t_p1e_rise - t_p2_fall)
let gap_main_early = min(t_p2_rise - t_p1e_fall, t_p1_rise - t_p2e_fall)
let early_gap = min(min(gap_early, gap_mixed), gap_main_early)/1n
print early_gap

* Time both gates of a phase are on
let early_phase_ns = min(t_p1e_fall - t_p1_rise + 40n, t_p2e_fall - t_p2_rise)/1n
print early_phase_ns

* Early edges and skew
meas tran t_p1e_up trig v(p1e) val=$&vlow rise=1 td=370n targ v(p1e) val=$&vhigh rise=1 td=370n
meas tran t_p1e_down trig v(p1e) val=$&vhigh fall=1 td=350n targ v(p1e) val=$&vlow fall=1 td=350n
meas tran t_p1eb_up trig v(p1eb) val=$&vlow rise=1 td=350n targ v(p1eb) val=$&vhigh rise=1 td=350n
meas tran t_p1eb_down trig v(p1eb) val=$&vhigh fall=1 td=370n targ v(p1eb) val=$&vlow fall=1 td=370n
meas tran t_p2e_up trig v(p2e) val=$&vlow rise=1 td=350n targ v(p2e) val=$&vhigh rise=1 td=350n
meas tran t_p2e_down trig v(p2e) val=$&vhigh fall=1 td=370n targ v(p2e) val=$&vlow fall=1 td=370n
meas tran t_p2eb_up trig v(p2eb) val=$&vlow rise=1 td=370n targ v(p2eb) val=$&vhigh rise=1 td=370n
meas tran t_p2eb_down trig v(p2eb) val=$&vhigh fall=1 td=350n targ v(p2eb) val=$&vlow fall=1 td=350n
let edge_true = max(max(t_p1e_up, t_p1e_down), max(t_p2e_up, t_p2e_down))
let edge_comp = max(max(t_p1eb_up, t_p1eb_down), max(t_p2eb_up, t_p2eb_down))
let early_edge_ns = max(edge_true, edge_comp)/1n
meas tran t_p1eb_rise when v(p1eb)=$&vmid rise=1 td=350n
meas tran t_p2eb_rise when v(p2eb)=$&vmid rise=1 td=370n
let early_skew_ns = max(abs(t_p1eb_rise - t_p1e_fall), abs(t_p2eb_rise - t_p2e_fall))/1n
print early_edge_ns early_skew_ns

* Strobe ahead of the transfer phase
meas tran t_cmp_rise when v(cmpclk)=$&vmid rise=1 td=350n
meas tran t_cmp_fall when v(cmpclk)=$&vmid fall=1 td=350n
let cmp_lead_ns = (t_p2_rise - t_cmp_rise)/1n
print cmp_lead_ns
meas tran cmpclk_idle_max max v(cmpclk) from=140n to=340n

* Top plate released at the falling edge, bottom plates after the next rising edge
meas tran t_top_fall when v(atop)=$&vmid fall=1 td=300n
meas tran t_bot_fall when v(abot)=$&vmid fall=1 td=300n
let top_first_ns = (t_bot_fall - t_top_fall)/1n
print top_first_ns
meas tran atop_after_max max v(atop) from=340n to=360n

* Time after the rising edge in which arst may still fall without a pulse on atop
meas tran t_clk_arst when v(clk)=$&vmid rise=1 td=299n
meas tran t_top_rise when v(atop)=$&vmid rise=1 td=299n
let atop_blank_ns = (t_top_rise - t_clk_arst)/1n
print atop_blank_ns
.endc
.end
