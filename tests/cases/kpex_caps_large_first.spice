* Capacitors of 3 fF then 1 fF between VVDD and VDD, the first on a sub-node that a wire
* resistor joins to VDD, written with VVDD first, beside one to a floating piece and one on
* a sub-node that no resistor joins.
.subckt kpex_caps VDD VVDD G0
X1 VVDD G0 VDD VDD sg13_lv_pmos w=1u l=0.13u
C4 VDD VVDD__open 0.5f
C3 VDD \$I7 0.25f
C2 VVDD VDD__a 3f
R1 VDD VDD__a 0.5
C1 VVDD VDD 1f
.ends
