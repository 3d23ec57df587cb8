* A unit whose leg names a subcircuit that the kit does not define (sg13_lv_pmos_nokit, on the
* kit's library by its prefix): ngspice fails, and the bench report with it.
.subckt bench_unit_no_model VDD VVDD G
X0 VVDD G VDD VDD sg13_lv_pmos_nokit w=1u l=0.13u pre_layout=0
.ends bench_unit_no_model
