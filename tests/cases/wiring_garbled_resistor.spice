* A wire resistor with no value.
.subckt wiring_garbled_resistor VDD VVDD G0
X1 VVDD G0__a VDD VDD sg13_lv_pmos w=1u l=0.13u
Rw0 G0 G0__a
.ends
