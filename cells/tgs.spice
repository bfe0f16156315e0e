* tgs: node-side lvt transmission gate
.subckt tgs a b on onb vdd vss
* half the tg: about 2.7 kohm worst at ss, -40 C, 1.62 V, with half its junction and channel charge
XN a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends tgs
