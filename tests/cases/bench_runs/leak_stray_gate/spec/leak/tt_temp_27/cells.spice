* Test input of the bench report: an extracted block with a device from VDD to VVDD whose gate
* is on a net that is neither a weight's nor VDD, which the off-unit count must refuse.
.subckt rhogate_k4 VDD VVDD VSS G0 G1 G2 G3 GB
X0 VVDD G0 VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X1 VVDD N1 VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
.ends rhogate_k4
