* A wire resistor between two ports: no single net name for the pair.
.subckt wiring_ports_joined VDD VVDD G0
X1 VVDD G0 VDD VDD sg13_lv_pmos w=1u l=0.13u
Rw0 VDD VVDD 0.5
.ends
