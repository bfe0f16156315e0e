* follower: deep n-well source follower
* The lvt device sits in its own p-well on deep n-well with the body tied to
* the source, so the gain is set by gm against the sink's output conductance.
.subckt follower in out ib vdd vss

* input low-pass, about 15 ns on the gate's own 34 fF
* C3 and C4 kick the attenuator's top plate by tens of mV in the first 5 ns
* of the sampling phase. The comparator strobes at the end of that phase and
* never sees the kick, so it is kept off the load here. No capacitor is added
* at the gate, because every fF there comes off the attenuator's largest gain.
XRF in gate vss sky130_fd_pr__res_high_po_0p35 l=450

* follower, weak inversion for the lowest Vgs at ss -40 C, 40 um2 of gate
* for a Vt sigma of 0.86 mV
XM1 vdd gate out out sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* isolated p-well and deep n-well junctions, well area about 50 x 8 um. The
* p-well junction is the kit's resistor-free model (cells/well_diode.spice),
* since its pico-ohm series resistance made the answers at out wrong.
XD1 out vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=400 perim=116
XD2 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=600 perim=132

* sink, 60 uA, long channel for a follower gain near 0.985
XM2 out nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* bias: ib sinks 10 uA
* The follower works in weak inversion, so 1% of sink current moves its Vgs
* by about 0.4 mV against the other follower. The mirror devices are large
* for that reason, and the pfets are lvt so that ib stays above the bias
* block's 0.3 V compliance at ss, -40 C and 1.62 V.
XB0 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XB1 nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends follower
