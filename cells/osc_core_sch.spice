* osc_core_sch: schematic view of the oscillator core
* A thin wrapper, so the schematic bench keeps simulating the schematic once
* osc_core itself is taken from its layout.
.subckt osc_core_sch p1 p1b p2 p2b rst rstb vcm vbias vref vhi vlo ib1 ib2 o1 v01 o2 v02 vdd vss
Xcore p1 p1b p2 p2b rst rstb vcm vbias vref vhi vlo ib1 ib2 o1 v01 o2 v02 vdd vss osc_core

* estimated wiring on the buffer outputs; the drawn core carries its own
Cw3 v01 vss 20f
Cw4 v02 vss 20f
.ends osc_core_sch
