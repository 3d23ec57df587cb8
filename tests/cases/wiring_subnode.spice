* Two G2 legs on sub-nodes that wire resistors join to G2, and one on a sub-node that
* no resistor joins (an open piece), as Magic's rc extraction names them.
.subckt wiring_subnode VDD VVDD G2 GB
X1 VVDD G2__a VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X2 VVDD G2__b VDD__s VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X3 VVDD G2__open VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X4 VVDD GB VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X5 VDD VDD__g VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
Rw0 G2 G2__a 15.0005
Rw1 G2__a G2__b 2.25
Rw2 VDD__s VDD 6.15
Rw3 VDD__g VDD__s 0.5
Cw0 G2__a VDD 2.069e-17
.ends wiring_subnode
