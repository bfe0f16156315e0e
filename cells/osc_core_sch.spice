* osc_core_sch: schematic view of the oscillator core
* A thin wrapper, so the schematic bench keeps simulating the schematic once
* osc_core itself is taken from its layout.
.subckt osc_core_sch p1 p1b p2 p2b rst rstb vcm vbias vref vhi vlo ib1 ib2 o1 v01 o2 v02 vdd vss
+ p1e p1eb p2e p2eb
Xcore p1 p1b p2 p2b rst rstb vcm vbias vref vhi vlo ib1 ib2 o1 v01 o2 v02 vdd vss p1e p1eb p2e p2eb osc_core
.ends osc_core_sch
