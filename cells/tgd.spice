* tgd: dummy for a tgs, both terminals on one node
.subckt tgd a on onb vdd vss
* half a tgs, clocked against it, so that it takes back the channel charge
* that the tgs leaves on this node when it opens
XN a on a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP a onb a vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends tgd
