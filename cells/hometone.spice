* hometone: clock-locked test-tone generator
.subckt hometone clk en ibias vbias vref out code0 code1 code2 code3 done vdd vss

* bias and references
Xbias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd vss bias
Xvcm vbias vcm_out vcm_out vcm ib_vcm vdd vss vcm_buffer
Xwin vbias vref vcm ib_win vhi vlo vdd vss window_bias

* clocks and search
Xclk clk en arst cmpen p1 p1b p2 p2b rst rstb cmpclk atop atopb abot abotb vdd vss p1e p1eb p2e p2eb clkgen
Xctrl clk en cmp code0 code1 code2 code3 done arst cmpen vdd vss ctrl vhigh={vdd}

* oscillator, each OTA output joined to the net it drives
Xcore p1 p1b p2 p2b rst rstb vcm vbias vref vhi vlo ib_buf1 ib_buf2 v01 v01 v02 v02 vdd vss p1e p1eb p2e p2eb osc_core

* attenuator and output follower
Xatt v02 vcm vbias top code0 code1 code2 code3 atop atopb abot abotb p1 p1b p2 p2b vdd vss atten
Xfol top out ib_fol vdd vss follower

* replica at vref with the receiver's load, and the comparator
Xrep vref rep ib_rep vdd vss follower
Xrload rep vss replica_load
Xcmp out rep cmpclk cmp cmpn vdd vss comparator

* estimated wiring on the follower gate and vcm
Cw1 top vss 10f
Cw2 vcm vss 30f
.ends hometone
