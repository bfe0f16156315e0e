* bias: cascoded mirror of the ibias reference
.subckt bias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd vss

* self-biased cascode input
* The drop across XR0 (about 0.2 V at 10 uA) sets the vds of every bottom device, so outputs comply down to about 0.3 V.
XR0 ibias gate vss sky130_fd_pr__res_high_po_0p35 l=18
XMC0 gate ibias s0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vdsat well under the drop of XR0
XMN0 s0 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ L=2 for matching and output resistance

* outputs, 10 uA each
XMC1 ib_buf1 ibias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of XMC0
XMN1 s1 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of XMN0
XMC2 ib_buf2 ibias s2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of XMC0
XMN2 s2 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of XMN0
XMC3 ib_vcm ibias s3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of XMC0
XMN3 s3 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of XMN0
XMC4 ib_win ibias s4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of XMC0
XMN4 s4 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of XMN0
XMC5 ib_fol ibias s5 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of XMC0
XMN5 s5 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ XMN0's W/L, four times the area for the followers' match
XMC6 ib_rep ibias s6 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of XMC0
XMN6 s6 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ XMN0's W/L, four times the area for the followers' match
XMC7 ib_spare ibias s7 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of XMC0
XMN7 s7 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of XMN0
.ends bias
