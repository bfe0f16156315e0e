* window_bias: edges of buffer1's window
* vhi = vcm + 1.5 (vref - vbias) and vlo = vcm - 1.5 (vref - vbias). vref
* reaches a gate only. The factor 1.5 keeps v02 above 272 mV at every corner
* with the oscillator's loss in place and the window 10% narrow.
.subckt window_bias vbias vref vcm ib vhi vlo vdd vss

* bias: ib sinks 10 uA, copied as three 10 uA sinks
XP0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 iba nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3 ibb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 ibc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffered vref, so the resistor stages draw nothing from vref
Xfol vref vrb vrb iba vdd vss buffer2

* inverting stage about vbias, gain 1.5, about 5 uA in the resistors
Xinv vbias sumlo vlo ibb vdd vss buffer2
XR1 vrb sumlo vss sky130_fd_pr__res_high_po w=0.35 l=50
XR2 sumlo vlo vss sky130_fd_pr__res_high_po w=0.35 l=75

* non-inverting stage on vrb, returning to vcm, gain 1.5 about vcm
Xnon vrb sumhi vhi ibc vdd vss buffer2
XR3 vhi sumhi vss sky130_fd_pr__res_high_po w=0.35 l=23.6
XR4 sumhi vcm vss sky130_fd_pr__res_high_po w=0.35 l=50
.ends window_bias
