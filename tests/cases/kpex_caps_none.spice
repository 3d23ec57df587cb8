* A netlist of resistors and no capacitor, as kpex --mode R writes.
.subckt kpex_caps_none VDD VVDD G0
X1 VVDD__a G0 VDD VDD sg13_lv_pmos w=1u l=0.13u
R1 VVDD__a VVDD 0.5
.ends
