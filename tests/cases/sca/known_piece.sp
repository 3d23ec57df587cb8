* known piece: six cycles of 10 ns with known current, VVDD and gates (tests/test_sca_features.py)
* Written for the tests of rhogate.sca.features; not a deck of the study and never run by signoff.
* It measures nothing: ideal sources make the traces that a piece of R writes, with
* known answers. Cycle k runs from k x 10 ns; the first three are the warm-up.
* - current drawn from VDD: 0.5 mA held, plus a triangle in cycle k from k T + 1 ns to
*   k T + 2 ns, peak (k + 1) mA at k T + 1.5 ns: charge 5 pC + (k + 1) x 0.5 pC, peak
*   0.5 mA + (k + 1) mA, minimum 0.5 mA; measured cycles 3, 4, 5: 7.0, 7.5, 8.0 pC
* - VVDD: 1.180 V + k x 1 mV in cycle k, stepping at k T + 100 ps over 50 ps: V_end of
*   cycles 3, 4, 5 is 1.183, 1.184, 1.185 V
* - codes 9, 9, 9, 3, 12, 6 (warm-up at the previous code 9), on the active-low gates:
*   Gb at 0 V while bit b is 1, edges at k T + 100 ps over 50 ps
Vdd vdd 0 1.2
Isink vdd 0 0.5m
Ipk vdd 0 pwl(0 0
+ 1n 0 1.5n 1m 2n 0
+ 11n 0 11.5n 2m 12n 0
+ 21n 0 21.5n 3m 22n 0
+ 31n 0 31.5n 4m 32n 0
+ 41n 0 41.5n 5m 42n 0
+ 51n 0 51.5n 6m 52n 0
+ )
Vvv vvdd 0 pwl(0 1.18 10.1n 1.18 10.15n 1.181 20.1n 1.181 20.15n 1.182 30.1n 1.182 30.15n 1.183 40.1n 1.183 40.15n 1.184 50.1n 1.184 50.15n 1.185)
Vg0 g0 0 pwl(0 0 40.1n 0 40.15n 1.2)
Vg1 g1 0 pwl(0 1.2 30.1n 1.2 30.15n 0 40.1n 0 40.15n 1.2 50.1n 1.2 50.15n 0)
Vg2 g2 0 pwl(0 1.2 40.1n 1.2 40.15n 0)
Vg3 g3 0 pwl(0 0 30.1n 0 30.15n 1.2 40.1n 1.2 40.15n 0 50.1n 0 50.15n 1.2)
.save i(vdd) v(vvdd) v(g0) v(g1) v(g2) v(g3)
.tran 10p 60n 0 100p
.end
