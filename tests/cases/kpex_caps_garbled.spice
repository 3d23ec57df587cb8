* A capacitor whose value is no number.
.subckt kpex_caps_garbled VDD VVDD G0
X1 VVDD G0 VDD VDD sg13_lv_pmos w=1u l=0.13u
C1 VDD VVDD 1x0f
.ends
