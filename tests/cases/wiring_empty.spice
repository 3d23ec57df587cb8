* A subcircuit with ports and no device.
.subckt wiring_empty VDD VVDD G0
.ends
