* atten: 4-bit capacitive attenuator
* Bottom plates take in, or vcm where the code bit is set; a set bit removes
* that group from the signal. Reset holds every bottom plate at vcm and the top
* at vbias, and the top is released first. A 36 fF switched capacitor keeps
* the top plate's level at vbias against junction leakage once the search is
* done.
.subckt atten in vcm vbias top code0 code1 code2 code3 atop atopb abot abotb p1 p1b p2 p2b vdd vss

* 40 fixed units and switched units 1 2 4 8 (14 fF each). The 2 output-side
* units sit in the follower, behind its input low-pass.
XCF top botf sky130_fd_pr__cap_mim_m3_1 w=2.5 l=100
XC0 top bot0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XC1 top bot1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=5
XC2 top bot2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=10
XC3 top bot3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=20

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
XRT vbias top atop atopb vdd vss tg

* level keeper: Cs shares with top in p1 and with vbias in p2. The top plate
* settles where Cs restores each cycle what leakage and switch charge take:
* offset = q_switch/Cs, so the switches are minimum devices, whose channel
* charge of about 0.1 fC is 3 mV on Cs at most and cancels in part. Cs of
* 36 fF against the top plate's 0.9 pF gives a time constant of 25 cycles,
* and the keeper's loss of 4% a cycle costs the tone at f_clk/16 about 1%
* of amplitude, which the search absorbs.
XCS ks vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* 0.42/0.15 lvt: about 10 kohm, a time constant of 0.4 ns on Cs
XK1N top p1 ks vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2N vbias p2 ks vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42/0.35 lvt, the shortest pfet_01v8_lvt, for the top of the tone's swing
XK1P top p1b ks vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2P vbias p2b ks vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wiring
Cw1 top vss 10f
.ends atten
