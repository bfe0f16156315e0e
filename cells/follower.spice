* follower: deep n-well source follower
* The lvt device sits in its own p-well on deep n-well with the body tied to
* the source, so the gain is set by gm against the sink's output conductance.
.subckt follower in out ib vdd vss

* follower, weak inversion for the lowest Vgs at ss -40 C
XM1 vdd in out out sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* isolated p-well and deep n-well junctions, well area about 50 x 8 um. The
* p-well junction is the kit's resistor-free model (cells/well_diode.spice),
* since its pico-ohm series resistance made the answers at out wrong.
XD1 out vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=400 perim=116
XD2 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=600 perim=132

* sink, 60 uA, long channel for a follower gain near 0.985
XM2 out nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* bias: ib sinks 10 uA
XB0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends follower
