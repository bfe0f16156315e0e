* osc_core: switched-capacitor sine oscillator
* p1 samples, p2 transfers. While rst is high both phases are off, node 1 and
* the far plates sit at vcm and node 2 at the precharge tap.
.subckt osc_core p1 p1b p2 p2b rst rstb vcm vbias vref vhi vlo ib1 ib2 o1 v01 o2 v02 vdd vss
+ p1e p1eb p2e p2eb

* capacitor array, with the loss capacitor on C3's node-side plate
Xarray n1 n2 c3t c3b c4t c4b vss osc_array

* Node-side gates are the half-size tgs, whose junction and channel charge
* enter the coefficients. Far-side gates see only buffer outputs and vcm, so
* each is two tg in parallel for settling.
*
* The gates on the early phases (p1e, p2e) turn off first. In p1 these are the
* two at vcm (S2, S5), so that the charge kept on C3 and C4 is set by a gate
* at a constant level. In p2 they are the node-side gates (S3, S7) and their
* dummies, so that a far-side gate turning off later on a floating plate can't
* kick a node that is still joined to its capacitor.

* C4: v02 against vcm, then onto node 1 against v01
XS1 v02 c4t p1 p1b vdd vss tgs
XS2a vcm c4b p1e p1eb vdd vss tg
XS2b vcm c4b p1e p1eb vdd vss tg
XS3 c4t n1 p2e p2eb vdd vss tgs
XS4a c4b v01 p2 p2b vdd vss tg
XS4b c4b v01 p2 p2b vdd vss tg

* C3 and the loss: vcm against v01, then onto node 2 against v02
XS5 vcm c3t p1e p1eb vdd vss tgs
XS6a v01 c3b p1 p1b vdd vss tg
XS6b v01 c3b p1 p1b vdd vss tg
XS7 c3t n2 p2e p2eb vdd vss tgs
XS8a c3b v02 p2 p2b vdd vss tg
XS8b c3b v02 p2 p2b vdd vss tg

* dummies on the nodes for the channel charge of XS3 and XS7
XD3 n1 p2eb p2e vdd vss tgd
XD7 n2 p2eb p2e vdd vss tgd

* buffers, outputs brought out apart from the nets they drive
Xbuf1 n1 v01 o1 vhi vlo ib1 vdd vss buffer1
Xbuf2 n2 v02 o2 ib2 vdd vss buffer2

* reset of the nodes and the far plates only. The node-side plates of C3 and
* C4 take no reset gate, whose junctions would add to their strays: the
* reset releases into a sampling phase, which sets them afresh.
XR1 vcm n1 rst rstb vdd vss tg
XR2 pre n2 rst rstb vdd vss tg
XR4 vcm c3b rst rstb vdd vss tg
XR6 vcm c4b rst rstb vdd vss tg

* precharge tap at vbias + 0.16 V, drawing from vref only during reset
XR7 vref tapt rst rstb vdd vss tg
XRt tapt pre vss sky130_fd_pr__res_high_po w=0.35 l=18
XRb pre vbias vss sky130_fd_pr__res_high_po w=0.35 l=32

* wiring of the schematic, each the sum of the drawn core's extracted
* capacitance on that net; make layout leaves these lines out of the drawn
* core's LVS source, whose extraction carries its own wiring
Cw1 n1 vss 70f
Cw2 n2 vss 96f
Cw3 v01 vss 64f
Cw4 v02 vss 63f
.ends osc_core
