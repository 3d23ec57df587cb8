* A line that is no SPICE at all.
.subckt wiring_garbled_text VDD VVDD G0
X1 VVDD G0 VDD VDD sg13_lv_pmos w=1u l=0.13u
gate width of G0 is one micron
.ends
