* A unit leg for tests/test_wake.py: one kit sg13_lv_pmos on G, and a drain-side dummy that names a
* subcircuit the kit does not define (sg13_lv_pmos_nokit, on the kit's library by its prefix);
* the leg is found, ngspice fails, and the saturation run with it.
.subckt unit_no_kit_dummy VDD VVDD G
X0 VVDD G VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X1 VVDD VDD VVDD VDD sg13_lv_pmos_nokit w=1u l=0.13u pre_layout=0
.ends unit_no_kit_dummy
