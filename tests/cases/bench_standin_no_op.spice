* Stand-ins for the bench tests whose DC operating point cannot be found: each holds, beside
* its element, a node n with a 1 kohm resistor to VSS and a current of 1 mA out of n when
* V(n) > 0 and into n otherwise. V(n) > 0 asks V(n) = -1 V, and V(n) <= 0 asks V(n) = +1 V,
* so no DC solution exists.
.subckt rhogate_k4 VDD VVDD VSS G0 G1 G2 G3 GB
Rheader VDD VVDD 33
Rn n VSS 1k
Bn n VSS I = V(n, VSS) > 0 ? 1m : -1m
.ends
.subckt rg_decap_tile TOP BOT
Ctile TOP BOT 6.8p
Rn n BOT 1k
Bn n BOT I = V(n, BOT) > 0 ? 1m : -1m
.ends
