# Oscillator capacitor array counts

# unit cap_mim_m3_1, square, in um
set unit_side 2.5

# whole units of C1 C2 C3 C4 and the loss CL
set counts {C1 54 C2 55 C3 24 C4 28 CL 2}

# fractional trims as a share of one unit's area; 0 means no trim unit
set trims {C1 0.25 C2 0.5 C3 0.25 C4 0.5 CL 0.5}

# plates: node side first, then far side. CL hangs on C3's node-side plate,
# so it is switched between vcm and node 2 with C3 and takes charge from
# node 2 as a loss.
set plates {C1 {n1 vss} C2 {n2 vss} C3 {c3t c3b} C4 {c4t c4b} CL {c3t vss}}
