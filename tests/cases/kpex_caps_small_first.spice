* Capacitors of 1 fF then 3 fF between VDD and VVDD, the second on a sub-node that a wire
* resistor joins to VDD, beside one to a floating piece and one on a sub-node that no
* resistor joins.
.subckt kpex_caps VDD VVDD G0
X1 VVDD G0 VDD VDD sg13_lv_pmos w=1u l=0.13u
R1 VDD__a VDD 0.5
C1 VDD VVDD 1f
C2 VDD__a VVDD 3f
C3 \$I7 VDD 0.25f
C4 VVDD__open VDD 0.5f
.ends
