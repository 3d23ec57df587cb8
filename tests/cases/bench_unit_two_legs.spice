* A unit with two legs on G, one through a wire piece: the bench report takes one leg only.
.subckt bench_unit_two_legs VDD VVDD G
X0 VVDD G VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X1 VVDD G__a VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
Rw0 G G__a 15.0005
.ends bench_unit_two_legs
