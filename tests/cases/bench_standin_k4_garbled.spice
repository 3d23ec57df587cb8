* Stand-in rhogate_k4 for the bench tests with a garbled value: the header's resistance
* written as a word.
.subckt rhogate_k4 VDD VVDD VSS G0 G1 G2 G3 GB
Rheader VDD VVDD thirty
.ends
