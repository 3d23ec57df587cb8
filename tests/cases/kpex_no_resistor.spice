* A netlist of capacitors and no resistor, as kpex --mode CC writes.
.subckt kpex_no_resistor VDD VVDD VSS G0 G1 G2 G3 GB
X1 VVDD GB VDD VDD sg13_lv_pmos w=1u l=0.13u
C1 VDD VVDD 1f
.ends
