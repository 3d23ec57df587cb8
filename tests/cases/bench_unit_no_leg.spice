* A unit with its leg's gate on VDD: no sg13_lv_pmos on G, so the bench report has no leg.
.subckt bench_unit_no_leg VDD VVDD G
X0 VVDD VDD VVDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X1 VVDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
Cw0 G VDD 2.069e-17
.ends bench_unit_no_leg
