* Stand-in for the bench tests that lacks rhogate_k4: it holds a block of another name only.
.subckt rhogate_k2 VDD VVDD VSS G0 G1 GB
Rheader VDD VVDD 33
.ends
