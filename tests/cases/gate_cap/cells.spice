* Extracted-netlist stand-in of rhogate_k4 for tests/test_gate_cap_report.py, written for those
* tests in the shape of Magic's netlist: one sg13_lv_pmos a gate pin with m = the pin's units of
* the unit leg, wire resistors joining a pin to its pieces (NET__piece), and wiring capacitors.
* Wiring by pin: G0 10 + 5 = 15 fF, G1 5 + 20 = 25 fF, G2 30 fF, G3 60 fF, GB 100 fF; the
* capacitor from GB to its own piece and the one from VDD to VSS are on no pin's bus.
.subckt rhogate_k4 VDD VVDD VSS G0 G1 G2 G3 GB
X0 VVDD G0__p1 VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 pre_layout=0
X1 VVDD G1 VDD VDD sg13_lv_pmos w=1u l=0.13u m=2 pre_layout=0
X2 VVDD G2 VDD VDD sg13_lv_pmos w=1u l=0.13u m=4 pre_layout=0
X3 VVDD G3 VDD VDD sg13_lv_pmos w=1u l=0.13u m=8 pre_layout=0
X4 VVDD GB__p1 VDD VDD sg13_lv_pmos w=1u l=0.13u m=64 pre_layout=0
R0 G0 G0__p1 10
R1 GB GB__p1 10
C0 G0 VSS 10f
C1 G0__p1 G1 5f
C2 G1 VDD 20f
C3 G2 VSS 30f
C4 G3 VVDD 60f
C5 GB VDD 100f
C6 GB__p1 GB 1f
C7 VDD VSS 1p
.ends
