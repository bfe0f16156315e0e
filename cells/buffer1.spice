* buffer1: limiting Miller OTA
* The non-inverting side has three inputs: inp, vlo and vhi. The output
* follows inp inside the window vlo..vhi and the nearer edge outside it, with
* rounded corners. Below vlo the clamp device takes tail A from inp. Above vhi
* the steering pair moves the tail current from pair A to pair B, whose
* non-inverting gate is vhi. The first stage keeps its 40 uA throughout.
.subckt buffer1 inp inn out vhi vlo ib vdd vss

* pair A: inp against out, with the lower clamp on the same tail
XA1 c1 inn taila vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XA2 c2 inp taila vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XA3 c2 vlo taila vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair B: vhi against out
XB1 c1 inn tailb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB2 c2 vhi tailb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tails, 4x the steered 10 uA
XTA taila ntaila vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTB tailb ntailb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering: inp and vhi shifted down one Vgs and compared by a wide PMOS pair.
* XF2 is narrower, so the steering starts just below vhi and out never
* turns back over the oscillator's swing.
XF1 vdd inp sinp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF2 vdd vhi shi vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XF3 sinp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF4 shi nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1 ntaila sinp steer vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XS2 ntailb shi steer vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XS3 steer ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4 ntaila ntaila vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5 ntailb ntailb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load
XL1 c1 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL2 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output stage, 120 uA for a second pole above 250 MHz
XO1 out c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XO2 out nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* compensation on the upper MIM, so that cap_mim_m3_1 holds the oscillator array alone
XCc zc out sky130_fd_pr__cap_mim_m3_2 w=14 l=14
* nulling resistor, about 3.9 kohm of poly: above 1/gm of XO1 (about 0.6 kohm
* at 120 uA, estimated), so the zero stays in the left half-plane. A triode PMOS here rose to tens of
* kohm at ss_cold and 1.62 V and left 5 degrees of margin. On the drawn core
* at ff_hot, with node 1 above the window, l=4.5 left 52.5 degrees and l=5
* 54.3 and l=5.5 56. The redrawn core left l=5.5 at 54.6 there, and l=6.5
* gives 57.6.
XRz c2 zc vss sky130_fd_pr__res_high_po w=0.69 l=6.5

* bias: ib sinks 10 uA
XG0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends buffer1
