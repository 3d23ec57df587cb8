* Stand-in rhogate_k4 for tests/test_gate_cap_bench.py, written for those tests.
* The conductance table of bench_standin_table.spice from VDD to VVDD, chosen by the gates, and
* gate capacitors of known values, which the run deck's header sets as parameters, in F:
*   c_fix_g0 .. c_fix_gb  from the pin to VSS, in every state
*   c_on_g0 .. c_on_gb    from the pin to VDD through a switch closed while V(pin) < V(VDD) / 2,
*                         the pin's leg on (its channel)
*   c_g0_g1               from G0 to G1 (the two buses side by side)
*   c_gb_up               from GB to VSS through a switch closed while V(VVDD) > V(VDD) / 2, so it
*                         counts only while the bench holds VVDD up
* A switch is a behavioural conductance, 1 S closed and 1e-15 S open, so that the AC analysis
* takes it at its operating point (in a probe run made while these tests were written, ngspice's
* sw switch read open in an AC analysis with its control past its threshold). At 1 MHz a few fF
* in series with 1e-15 S draw an imaginary current under 1e-21 A.
.include ../bench_standin_table.spice
.subckt rhogate_k4 VDD VVDD VSS G0 G1 G2 G3 GB
Xtable VDD VVDD VSS G0 G1 G2 G3 GB standin_table
.func closed(vc, vs) {vc > vs / 2 ? 1 : 1e-15}
Cfix0 G0 VSS {c_fix_g0}
Cfix1 G1 VSS {c_fix_g1}
Cfix2 G2 VSS {c_fix_g2}
Cfix3 G3 VSS {c_fix_g3}
Cfixb GB VSS {c_fix_gb}
Con0 G0 on0 {c_on_g0}
Bon0 on0 VDD I = V(on0, VDD) * closed(V(VDD, G0), V(VDD, VSS))
Con1 G1 on1 {c_on_g1}
Bon1 on1 VDD I = V(on1, VDD) * closed(V(VDD, G1), V(VDD, VSS))
Con2 G2 on2 {c_on_g2}
Bon2 on2 VDD I = V(on2, VDD) * closed(V(VDD, G2), V(VDD, VSS))
Con3 G3 on3 {c_on_g3}
Bon3 on3 VDD I = V(on3, VDD) * closed(V(VDD, G3), V(VDD, VSS))
Conb GB onb {c_on_gb}
Bonb onb VDD I = V(onb, VDD) * closed(V(VDD, GB), V(VDD, VSS))
C01 G0 G1 {c_g0_g1}
Cup GB up {c_gb_up}
Bup up VSS I = V(up, VSS) * closed(V(VVDD, VSS), V(VDD, VSS))
.ends
