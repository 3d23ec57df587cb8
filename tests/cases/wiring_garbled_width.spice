* A leg whose width is no SPICE number.
.subckt wiring_garbled_width VDD VVDD G0
X1 VVDD G0 VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 VVDD G0 VDD VDD sg13_lv_pmos w=1x0u l=0.13u
.ends
