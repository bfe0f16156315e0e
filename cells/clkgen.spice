* hometone two-phase clock generator

.subckt clkgen clk en arst cmpen p1 p1b p2 p2b rst rstb cmpclk atop atopb abot abotb vdd vss p1e p1eb p2e p2eb

* Receive the clock
xck_in   clk  ck_b vdd vss clkgen_inv_small
xck_buf  ck_b ck   vdd vss clkgen_inv_small

* Release the reset on the first rising clock edge after en
xrst_ff  ck vdd en vss vss vdd vdd run sky130_fd_sc_hd__dfrtp_1
xrst_inv run rst_i vdd vss clkgen_inv_small
xrst_drv rst_i rst rstb vdd vss clkgen_driver

* Cross-couple the phases through a delay
* The other phase waits on the late main line, so that it opens only after
* both gates of this phase are off.
xp1_gate ck_b p2_late rst_i p1_n vdd vss clkgen_nor3
xp2_gate ck   p1_late rst_i p2_n vdd vss clkgen_nor3
xp1_dly  p1 p1_late vdd vss clkgen_delay_gap
xp2_dly  p2 p2_late vdd vss clkgen_delay_gap

* Drive the early phases straight from the gates
xp1e_drv p1_n p1e p1eb vdd vss clkgen_driver_early
xp2e_drv p2_n p2e p2eb vdd vss clkgen_driver_early

* Hold back the falling edge of the main phases
xp1_hold p1_n p1_h vdd vss clkgen_hold
xp2_hold p2_n p2_h vdd vss clkgen_hold
xp1_drv  p1_h p1 p1b vdd vss clkgen_driver
xp2_drv  p2_h p2 p2b vdd vss clkgen_driver

* Strobe the comparator while clk is low
xcmp_inv cmpen cmpen_b vdd vss clkgen_inv_small
xcmp_nor ck cmpen_b cmpclk_n vdd vss clkgen_nor2
xcmp_b1  cmpclk_n cmpclk_b vdd vss clkgen_inv_small
xcmp_b2  cmpclk_b cmpclk vdd vss clkgen_inv_big

* Reset the top plate in the high half of an arst cycle
* The gate sees the rising clock edge late, so that arst, which falls just after
* that edge, can't open a short pulse at the start of the next cycle.
xtop_dly  ck ck_late vdd vss clkgen_delay
xtop_nand ck ck_late arst top_n vdd vss clkgen_nand3
xtop_inv  top_n top_p vdd vss clkgen_inv_small
xtop_drv  top_p atop atopb vdd vss clkgen_driver

* Reset the bottom plates for the whole arst cycle
xbot_inv arst bot_n vdd vss clkgen_inv_small
xbot_buf bot_n bot_p vdd vss clkgen_inv_small
xbot_drv bot_p abot abotb vdd vss clkgen_driver

.ends clkgen


.subckt clkgen_inv_small a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ one gate of fanout
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ twice n for equal edges
.ends clkgen_inv_small

.subckt clkgen_inv_big a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ 60 fF line in 0.3 ns at ss_cold
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ twice n for equal edges
.ends clkgen_inv_big

.subckt clkgen_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ one gate of fanout
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ one gate of fanout
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ stack of two
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ stack of two
.ends clkgen_nor2

.subckt clkgen_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ one gate of fanout
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ one gate of fanout
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ one gate of fanout
xpc m1 c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ stack of three
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ stack of three
xpa y a m2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ clock input next to the output
.ends clkgen_nor3

.subckt clkgen_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ one gate of fanout
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ one gate of fanout
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ one gate of fanout
xnc m1 c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ stack of three
xnb m2 b m1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ stack of three
xna y a m2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ stack of three
.ends clkgen_nand3

* True and complement outputs. The pass gate matches the delay of the first
* inverter, so that both outputs switch together and cross near mid-supply.
.subckt clkgen_driver a y yb vdd vss
xfirst a a_b vdd vss clkgen_inv_small
xtrue a_b y vdd vss clkgen_inv_big
xpn a vdd a_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ always on, matches the first inverter
xpp a vss a_d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ always on, matches the first inverter
xcomp a_d yb vdd vss clkgen_inv_big
.ends clkgen_driver

* Early phases, whose complement carries the wide pfet gates
.subckt clkgen_driver_early a y yb vdd vss
xin   a a_b vdd vss clkgen_inv_small
xbuf  a_b a_s vdd vss clkgen_inv_big
xpn   a_b vdd a_d vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16 $ always on, matches xbuf
xpp   a_b vss a_d vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ always on, matches xbuf
xtrue a_d y vdd vss clkgen_inv_big
xcomp a_s yb vdd vss clkgen_inv_early
.ends clkgen_driver_early

.subckt clkgen_inv_early a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ on p1eb two 20/0.35 and one 10/0.35 pfet gates and wiring
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ twice n for equal edges
.ends clkgen_inv_early

* Rises with a and falls a lead after it
.subckt clkgen_hold a y vdd vss
xdly a a_late vdd vss clkgen_delay_lead
xnor a a_late y_b vdd vss clkgen_nor2
xinv y_b y vdd vss clkgen_inv_small
.ends clkgen_hold

* Sets the early lines' lead on the main phases
.subckt clkgen_delay_lead a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=2 ps=2 $ L=0.8 gives a lead of 0.56 to 0.98 ns over the corners, inside 0.4 to 1.2 ns
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ long channel for delay
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=2 ps=2 $ long channel for delay
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ long channel for delay
.ends clkgen_delay_lead

* Sets the non-overlap gap and the strobe's lead on p2
* Shorter than clkgen_delay because the early lead comes out of the time
* both gates of a phase are on. With L=1 that time was 17.0 ns and the gap
* 1.99 ns at ss_cold.
.subckt clkgen_delay_gap a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=2 ps=2 $ long channel for delay
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.85 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ long channel for delay
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=2 ps=2 $ long channel for delay
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.85 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ long channel for delay
.ends clkgen_delay_gap

* Delays the clock for the top-plate reset
.subckt clkgen_delay a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=2 ps=2 $ long channel for delay
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ long channel for delay
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=2 ps=2 $ long channel for delay
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ long channel for delay
.ends clkgen_delay
