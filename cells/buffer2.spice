* buffer2: complementary-input Miller OTA
.subckt buffer2 inp inn out ib vdd vss

* pmos mirrors from ib
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ unit of 10 uA, L=1 keeps DIBL errors under 10 %
XMPT tailp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=5 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ 5 units, 50 uA shared by both pairs
XMPS1 topl ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 4.5 units, above half the tail with margin
XMPS2 topr ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ matches XMPS1
XMPO out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=208 l=1 nf=26 ad=30.16 as=32.48 pd=223.08 ps=240.24 $ 26 units, rising slew of 100 V/us into 2 pF
XMPR1 vsteer ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ half unit, 5 uA bias branch
XMPR2 vcasn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ quarter unit, 2.5 uA bias branch

* the output swing couples into ib through XMPO, so ib is held to vdd
XCB ib vdd sky130_fd_pr__cap_mim_m3_2 w=22 l=22

* bias voltages
XRSW vsteer vgsn vss sky130_fd_pr__res_high_po_0p35 l=40
XMNB vgsn vgsn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ density of the nmos pair, so vsteer tracks its threshold
XMNCN vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=2 ad=0.22 as=0.22 pd=2.66 ps=2.66 $ weak diode, sinks sit 0.2 to 0.3 V above vss
XMNCP vcasp vgsn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ half of XMNB
XMPCP vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ weak diode, fold sources keep about 0.3 V

* pmos pair and tail steering
XMP1 botl inn srcp1 tailp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ weak inversion for headroom at 1.62 V
XMP2 botr inp srcp2 tailp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ matches XMP1
XRP1 tailp srcp1 vss sky130_fd_pr__res_high_po_0p35 l=1
XRP2 tailp srcp2 vss sky130_fd_pr__res_high_po_0p35 l=1
XMPW steer vsteer tailp tailp sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=84.64 ps=105.8 $ twice the pair, hands the tail over within about 0.1 V
XMNW steer steer vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ matches XMNT

* nmos pair
XMNT tailn steer vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ low vdsat under the pair at 0.8 V input
XRN1 srcn1 tailn vss sky130_fd_pr__res_high_po_0p35 l=1
XRN2 srcn2 tailn vss sky130_fd_pr__res_high_po_0p35 l=1
XMN1 topl inn srcn1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ weak inversion for headroom at 1.62 V
XMN2 topr inp srcn2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ matches XMN1

* folded cascode summing stage
XMPC1 mirror vcasp topl vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=25.16 ps=50.32 $ L=0.5 trades gm*ro against the pole at topl
XMPC2 first vcasp topr vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=25.16 ps=50.32 $ matches XMPC1
XMNC1 mirror vcasn botl vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=25.16 ps=50.32 $ L=0.35 trades gm*ro against the pole at botl
XMNC2 first vcasn botr vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=25.16 ps=50.32 $ matches XMNC1
XMNS1 botl mirror vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=41.16 ps=82.32 $ L=1 keeps the offset flat while the sink current moves with the input level
XMNS2 botr mirror vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=41.16 ps=82.32 $ matches XMNS1

* output stage and compensation
XMNO out first vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=16 ad=11.6 as=13.05 pd=89.28 ps=100.44 $ gm near 5 mS keeps the second pole clear of the crossover with 2 pF
XRZ first zero vss sky130_fd_pr__res_high_po_0p35 l=3
XCC zero out sky130_fd_pr__cap_mim_m3_2 w=12.75 l=12.75 $ 12.5 left the drawn core's buffer2 at 53.7 deg at ff_hot
.ends buffer2
