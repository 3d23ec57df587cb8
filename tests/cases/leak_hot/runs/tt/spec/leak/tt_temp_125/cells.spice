* Test input of the leak_hot report (tests/test_leak_hot.py), a copy of the bench report's case in
* tests/cases/bench_runs/leak: a small extracted block beside the leak run's log, with two legs
* (one through wire pieces), a filler, a drain-side finger dummy, an edge dummy and a decap.
.subckt rhogate_k4 VDD VVDD VSS G0 G1 G2 G3 GB
X0 VVDD__a G0 VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X1 VDD__s GB__p VVDD__a VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X2 VVDD VDD__g VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X3 VVDD VDD VVDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X4 VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X5 VVDD VSS cap_cmim w=66.6u l=66.6u
Rw0 VVDD VVDD__a 0.5
Rw1 VDD VDD__s 0.5
Rw2 GB GB__p 15.0
Rw3 VDD__g VDD 15.0
.ends rhogate_k4
