* G1 with a 1 um leg then a 3 um leg, joined through a resistor written sub-node last.
.subckt wiring_unequal VDD VVDD G1
X1 VVDD G1 VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 VVDD G1__a VDD VDD sg13_lv_pmos w=3u l=0.13u
R1 G1 G1__a 10
.ends
