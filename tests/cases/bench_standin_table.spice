* Stand-in for the bench tests: a conductance table from VDD to VVDD chosen by the gates.
* Leg i is on when V(Gi) < V(VDD) / 2 and code c has bit i = 1 for each leg i on; the bias
* leg is on when V(GB) < V(VDD) / 2. The run deck's header sets the table as parameters:
*   g_c00_s .. g_c15_s  G(c) in S with the bias leg on
*   g_off_s             G in S with every leg off
* With the bias leg off, G = g_off_s + G(c) - G(0), so code 0 gives g_off_s.
.subckt standin_table VDD VVDD VSS G0 G1 G2 G3 GB
.func on(vg, vs) {vg < vs / 2 ? 1 : 0}
.func code(v0, v1, v2, v3, vs) {on(v0, vs) + 2 * on(v1, vs) + 4 * on(v2, vs) + 8 * on(v3, vs)}
.func g(x) {g_c00_s * (abs(x - 0) < 0.5) + g_c01_s * (abs(x - 1) < 0.5) + g_c02_s * (abs(x - 2) < 0.5) +
+ g_c03_s * (abs(x - 3) < 0.5) + g_c04_s * (abs(x - 4) < 0.5) + g_c05_s * (abs(x - 5) < 0.5) +
+ g_c06_s * (abs(x - 6) < 0.5) + g_c07_s * (abs(x - 7) < 0.5) + g_c08_s * (abs(x - 8) < 0.5) +
+ g_c09_s * (abs(x - 9) < 0.5) + g_c10_s * (abs(x - 10) < 0.5) + g_c11_s * (abs(x - 11) < 0.5) +
+ g_c12_s * (abs(x - 12) < 0.5) + g_c13_s * (abs(x - 13) < 0.5) + g_c14_s * (abs(x - 14) < 0.5) +
+ g_c15_s * (abs(x - 15) < 0.5)}
Bheader VDD VVDD I = (V(VDD, VSS) - V(VVDD, VSS))
+ * (on(V(GB, VSS), V(VDD, VSS)) ? g(code(V(G0, VSS), V(G1, VSS), V(G2, VSS), V(G3, VSS), V(VDD, VSS)))
+ : g_off_s + g(code(V(G0, VSS), V(G1, VSS), V(G2, VSS), V(G3, VSS), V(VDD, VSS))) - g_c00_s)
.ends
