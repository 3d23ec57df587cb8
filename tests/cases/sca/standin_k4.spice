* Stand-in rhogate_k4 for the tests of the transistor-level study's decks (tests/test_sca_decks.py):
* the header as a conductance chosen by its gates, so that the end-of-cycle VVDD of each code is
* known in closed form, VDD - I / G(c). Never part of a signed-off cell.
*
* G(c) = 32.515 mS + c x 0.5169 mS, the cond bench's G(0) and LSB at tt (docs/benches.md, cond),
* with c the code of the gates: bit i is 1 while Gi is below 0.6 V (VDD / 2 at tt), smoothed over
* a few tens of mV so that the solver meets no step. GB is left open: the bias leg is always on,
* as GB at VSS holds it in the decks. The decap is the block's 20 pF; each gate carries the
* gate_cap bench's input capacitance at 0 V (21, 30, 40 and 75 fF).
.subckt rhogate_k4 VDD VVDD VSS G0 G1 G2 G3 GB
Bhdr VDD VVDD I = V(VDD, VVDD) * (32.515m + 0.5169m * (
+ 1 * (0.5 + 0.5 * tanh((0.6 - V(G0, VSS)) / 0.02))
+ + 2 * (0.5 + 0.5 * tanh((0.6 - V(G1, VSS)) / 0.02))
+ + 4 * (0.5 + 0.5 * tanh((0.6 - V(G2, VSS)) / 0.02))
+ + 8 * (0.5 + 0.5 * tanh((0.6 - V(G3, VSS)) / 0.02))))
Cdecap VVDD VSS 20p
Cg0 G0 VSS 21f
Cg1 G1 VSS 30f
Cg2 G2 VSS 40f
Cg3 G3 VSS 75f
.ends rhogate_k4
