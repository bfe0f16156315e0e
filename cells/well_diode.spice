* well_diode: capacitance multipliers of the resistor-free p-well junction
* The combined models give diode_pw2dn a series resistance of 900e-12 ohm per
* um^2, which the well's area divides to pico-ohms and which leaves the matrix
* ill-conditioned. The follower uses the kit's resistor-free variant of the
* same junction instead, whose multipliers are set here from the corner's own
* parameters, so that its capacitance follows the corner as before.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}


* the kit gives the resistor-free junction as a model only; this calls it as
* the kit's other diodes are called
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor a c area=1 perim=1
D1 a c sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perim}
.ends
