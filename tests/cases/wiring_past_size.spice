* G2 with four legs, the last just past a size: w=0.5u instead of 1u.
.subckt wiring_past_size VDD VVDD G2
X1 VVDD G2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
X2 VVDD G2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
X3 VVDD G2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
X4 VVDD G2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
