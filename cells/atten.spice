* atten: 4-bit capacitive attenuator
* Bottom plates take in, or vcm where the code bit is set; a set bit removes
* that group from the signal. Reset holds every bottom plate at vcm and the top
* at vbias, and the top is released first. A one-unit (14 fF) switched
* capacitor keeps the top plate's level at vbias against junction leakage
* once the search is done.
.subckt atten in vcm vbias top code0 code1 code2 code3 atop atopb abot abotb p1 p1b p2 p2b vdd vss

* Every capacitor of the ratio is a 2.5 um unit (14 fF), so that the MIM's
* edge term leaves the ratio alone at every corner. The top plate carries
* about 7 units more to ground at tt (keeper, reset gates, follower and
* wiring), which holds the largest gain near 0.85.

* fixed: 26 units, so that code 15 has 26/41 of code 0's gain, for v02
* from about 300 to 410 mV, and the last step, about 1/27 of the gain,
* stays below 4%
XCF1 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF2 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF3 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF4 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF5 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF6 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF7 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF8 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF9 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF10 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF11 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF12 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF13 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF14 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF15 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF16 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF17 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF18 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF19 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF20 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF21 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF22 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF23 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF24 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF25 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCF26 top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* switched groups of 1, 2, 4 and 8 units
XC0 top bot0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC1A top bot1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC1B top bot1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC2A top bot2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC2B top bot2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC2C top bot2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC2D top bot2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC3A top bot3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC3B top bot3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC3C top bot3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC3D top bot3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC3E top bot3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC3F top bot3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC3G top bot3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC3H top bot3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* group selects: to in when neither the bit nor abot is set
XG0 sel0 code0 abot vdd vss nor2
XG1 sel1 code1 abot vdd vss nor2
XG2 sel2 code2 abot vdd vss nor2
XG3 sel3 code3 abot vdd vss nor2
XI0 sel0b sel0 vdd vss inv
XI1 sel1b sel1 vdd vss inv
XI2 sel2b sel2 vdd vss inv
XI3 sel3b sel3 vdd vss inv

* bottom plate switches
XSF in botf abotb abot vdd vss tg
XRF vcm botf abot abotb vdd vss tg
XS0 in bot0 sel0 sel0b vdd vss tg
XR0 vcm bot0 sel0b sel0 vdd vss tg
XS1 in bot1 sel1 sel1b vdd vss tg
XR1 vcm bot1 sel1b sel1 vdd vss tg
XS2 in bot2 sel2 sel2b vdd vss tg
XR2 vcm bot2 sel2b sel2 vdd vss tg
XS3 in bot3 sel3 sel3b vdd vss tg
XR3 vcm bot3 sel3b sel3 vdd vss tg

* top plate reset
* A full tg leaves its channel charge on the top plate at release. The
* half-size gate settles the top in 8 time constants at ss_cold, and its
* dummy, clocked against it, takes the charge back.
XRT vbias top atop atopb vdd vss tgs
XDT top atopb atop vdd vss tgd

* level keeper: Cs shares with top in p1 and with vbias in p2. The top plate
* settles where Cs restores each cycle what leakage and switch charge take:
* offset = q_switch/Cs, so the switches are minimum devices, whose channel
* charge of about 0.1 fC is 7 mV on Cs at most and cancels in part. Cs is
* one 14 fF unit against the top plate's 0.67 pF, a time constant of about
* 48 cycles. The keeper is a high-pass, and each trial of the search starts
* the tone from a reset top plate, so its level steps off vbias and decays
* back with that time constant while the strobes look for the crest. At 19
* cycles (36 fF) the load sat 15 to 21 mV high in a trial's first 16 cycles
* at ss_cold. Its exchange of 2% a cycle moves the tone at f_clk/16 by
* well under 1%, which the search absorbs.
XCS ks vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* 0.42/0.15 lvt: about 10 kohm, a time constant of 0.4 ns on Cs
XK1N top p1 ks vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2N vbias p2 ks vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42/0.35 lvt, the shortest pfet_01v8_lvt, for the top of the tone's swing
XK1P top p1b ks vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2P vbias p2b ks vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wiring
Cw1 top vss 10f
.ends atten
