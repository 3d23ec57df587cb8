* A subcircuit with wires and no device.
.subckt wiring_wires_only VDD VVDD G0
Rw0 G0 G0__a 15
Cw0 G0__a VDD 1f
.ends
