* skew: VVDD excursion of rhogate_k4 beyond a code step when the G3 edge is late or early
*
* Measures, at a 0.5 mA DC load (the settle bench's) with the block's own decap, how far VVDD
* leaves the interval between its level before a code step and its level after it when the
* edge of G3 comes before or after the edges of G0..G2. Each case is one transient that starts
* at the DC operating point of its initial code; the gates are bench sources with 100 ps
* linear edges (as the settle bench's dac_bridge gives them). G0..G2 move at t_edge; G3 moves
* at t_edge + g3_skew_ps (late: above zero; early: below). GB is at VSS (bias leg on).
*
* Cases (one binary raw file each, named after the case, in the run's folder):
*   7 -> 8:  aligned; G3 late and early by 10, 25, 50, 75, 100, 150, 200, 500 and 1000 ps
*   15 -> 0: aligned; G3 late and early by 500 and 1000 ps
* On 7 -> 8 the legs of G0..G2 turn off and G3's turns on: a late G3 passes through code 0
* (the lowest conductance), an early G3 through code 15 (the highest). On 15 -> 0 every leg
* turns off and the passing code (8 or 7) lies inside the step.
*
* The post script, rhogate/measure/skew.py, reads each raw file's VVDD and gates and prints
* each step |V_final - V_initial|, each case's excursion beyond the step, and skew_max_ps.
* The deck itself prints the edge time of G0..G2, edge_time_ns, and the load, load_ma.
*
* Tolerances (this deck's own; no other bench shares them): the smallest step, 7 -> 8, is about
* 190 uV at tt, and the aligned 7 -> 8 excursion lies within a few uV of it. A convergence run
* at tt (Benches, section skew) read every excursion and step within 0.7 uV, and skew_max_ps
* within 0.11 ps, of reltol 1e-7 with 10 ps steps under the options and largest time step below.
.options reltol=1e-6 vntol=1e-7 abstol=1e-12 method=gear
* no print of each case's initial transient solution in the log
.options noinit
.param tstep_max = 20p

.param iload = 0.5m
* the edges of G0..G2; G3's edge sits g3_skew_ps from them
.param t_edge = 2n
.param t_ramp = 100p
.param g3_skew_ps = 0
* long enough to settle: the last edge ends by 3.1 ns, and tau = C / G(0) is about 0.62 ns
.param t_stop = 12n
.param code_from = 7
.param code_to = 8
.csparam tstep_max = {tstep_max}
.csparam t_stop = {t_stop}
.csparam t_edge = {t_edge}
.csparam iload = {iload}

* bit b of code c, and the level of its active-low gate: bit 1 drives the gate to 0 V
.func code_bit(c, b) {floor(c / pow(2, b)) - 2 * floor(c / pow(2, b + 1))}
.func gate_level(c, b) {vdd * (1 - code_bit(c, b))}

Vdd vdd 0 {vdd}
Vgb gb 0 0
Iload vvdd 0 {iload}
Vg0 g0 0 pwl(0 {gate_level(code_from, 0)} {t_edge} {gate_level(code_from, 0)}
+ {t_edge + t_ramp} {gate_level(code_to, 0)})
Vg1 g1 0 pwl(0 {gate_level(code_from, 1)} {t_edge} {gate_level(code_from, 1)}
+ {t_edge + t_ramp} {gate_level(code_to, 1)})
Vg2 g2 0 pwl(0 {gate_level(code_from, 2)} {t_edge} {gate_level(code_from, 2)}
+ {t_edge + t_ramp} {gate_level(code_to, 2)})
Vg3 g3 0 pwl(0 {gate_level(code_from, 3)} {t_edge + g3_skew_ps * 1p} {gate_level(code_from, 3)}
+ {t_edge + g3_skew_ps * 1p + t_ramp} {gate_level(code_to, 3)})
Xdut vdd vvdd 0 g0 g1 g2 g3 gb rhogate_k4

.control
set filetype = binary

* 7 -> 8: every edge aligned, then G3 late, then G3 early
alterparam code_from = 7
alterparam code_to = 8
alterparam g3_skew_ps = 0
reset
tran $&tstep_max $&t_stop 0 $&tstep_max
write c07_c08_aligned.raw v(vdd) v(vvdd) v(g0) v(g1) v(g2) v(g3)
foreach ps 10 25 50 75 100 150 200 500 1000
  alterparam g3_skew_ps = $ps
  reset
  tran $&tstep_max $&t_stop 0 $&tstep_max
  write c07_c08_g3_late_{$ps}ps.raw v(vdd) v(vvdd) v(g0) v(g1) v(g2) v(g3)
    alterparam g3_skew_ps = -$ps
  reset
  tran $&tstep_max $&t_stop 0 $&tstep_max
  write c07_c08_g3_early_{$ps}ps.raw v(vdd) v(vvdd) v(g0) v(g1) v(g2) v(g3)
  end

* 15 -> 0: every edge aligned, then G3 late and early by 0.5 and 1 ns
alterparam code_from = 15
alterparam code_to = 0
alterparam g3_skew_ps = 0
reset
tran $&tstep_max $&t_stop 0 $&tstep_max
write c15_c00_aligned.raw v(vdd) v(vvdd) v(g0) v(g1) v(g2) v(g3)
foreach ps 500 1000
  alterparam g3_skew_ps = $ps
  reset
  tran $&tstep_max $&t_stop 0 $&tstep_max
  write c15_c00_g3_late_{$ps}ps.raw v(vdd) v(vvdd) v(g0) v(g1) v(g2) v(g3)
    alterparam g3_skew_ps = -$ps
  reset
  tran $&tstep_max $&t_stop 0 $&tstep_max
  write c15_c00_g3_early_{$ps}ps.raw v(vdd) v(vvdd) v(g0) v(g1) v(g2) v(g3)
  end

let edge_time_ns = t_edge * 1e9
let load_ma = iload * 1e3
print edge_time_ns load_ma
.endc

.end
