* G1 with a 3 um leg then a 1 um leg, joined through a resistor written sub-node first.
.subckt wiring_unequal VDD VVDD G1
X2 VVDD G1__a VDD VDD sg13_lv_pmos w=3u l=0.13u
X1 VVDD G1 VDD VDD sg13_lv_pmos w=1u l=0.13u
R1 G1__a G1 10
.ends
