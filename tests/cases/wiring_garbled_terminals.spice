* A leg with three terminals.
.subckt wiring_garbled_terminals VDD VVDD G0
X1 VVDD G0 VDD sg13_lv_pmos w=1u l=0.13u
.ends
