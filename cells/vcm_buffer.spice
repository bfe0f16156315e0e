* vcm_buffer: common-mode buffer for the oscillator and attenuator
* buffer2 in unity gain, fed back from its own output ahead of a series
* resistor. The resistor hides the up to 2 pF of switched load on vcm from the
* loop: with the load straight on the output the margin fell to 51 degrees at
* ff and 100 C. Its 0.8 ns with 2 pF is short against a 17 ns phase. fb and
* out are separate ports so that a bench can break the loop; the top level
* joins them.
.subckt vcm_buffer in fb out vcm ib vdd vss
Xamp in fb out ib vdd vss buffer2

* about 0.41 kohm, one square of 2.85 um poly
XR out vcm vss sky130_fd_pr__res_high_po_2p85 l=2.85
.ends vcm_buffer
