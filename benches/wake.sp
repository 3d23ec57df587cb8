* wake: wake-up in-rush of rhogate_k4, GB falling with VVDD at 0 V, no DC load
*
* Measures the wake-up of the powered-down block: before the edge every gate is at VDD and
* VVDD is at 0 V; at t_edge GB falls from VDD to 0 V in t_fall. Load on VVDD: the block's own
* decap and a bench capacitor Cload of cload = 10 pF from VVDD to VSS (the protected block's
* own capacitance, stated here); no DC load. The block is fed from {vdd} by Vdd.
*
* VVDD starts at 0 V by an initial condition, .ic v(vvdd) = 0 without uic: ngspice holds the
* pin at 0 V for the operating point and lets go of it at t = 0. The extracted net's other
* pieces (VVDD__*) follow through the wiring, since every leg is off and no DC current flows
* in the net but the off current, tens of nA, through wires of ohms (microvolts at most).
*
* Four transients, one after the other in one run:
*   fast_off  GB falls in t_fall_fast = 100 ps; G0..G3 stay at VDD (bias leg alone)
*   fast_on   GB falls in 100 ps; G0..G3 fall with it on the same edge (code 15, the worst
*             case of a code register that holds 15 at wake-up)
*   slow_off  GB falls in t_fall_slow; G0..G3 stay at VDD
*   slow_on   GB falls in t_fall_slow; G0..G3 fall with it (code 15)
* t_fall_slow is the GB fall time that keeps the peak in-rush under i_rush_limit_ma = 5 mA
* (five times the 1 mA load of the specification's row rail_drop) at every corner. It was found
* by probe runs of the slow_on transient at ff, the corner and case of the largest in-rush
* (Benches, section wake): 30, 35, 40, 45 and 60 ns gave 5.84, 5.27, 4.82, 4.45 and
* 3.65 mA (at reltol 1e-4 and 20 ps steps); 40 ns is the shortest of them under 5 mA.
*
* For each transient the deck prints (CASE one of the four above):
*   i_peak_CASE_ma   peak current drawn from the VDD source, in mA
*   t99_CASE_ns      time from the GB edge's mid-point (GB at VDD / 2) to the last crossing
*                    of 99% of the final VVDD (VVDD at the end of the run), in ns
* and once: t_fall_fast_ns, t_fall_slow_ns, c_load_pf, i_rush_limit_ma, and
*   dvdt_peak_slow_off_v_per_ns  the largest dV/dt of VVDD in the slow_off transient, in V/ns,
*                    for the second computation C dV/dt (Second computations for the benches,
*                    section wake).
* The crossings are found by .meas, whose own lines go to wake_meas.txt in the run's folder.
* Sources and the load capacitor are bench-only.
*
* Tolerances (this deck's own; no other bench shares them): a peak current and a 99% time
* need no microvolt accuracy. Chosen by the convergence run in Benches, section wake:
* at tt and ff every figure of this setting lies within 0.6% of the run at reltol 1e-6, vntol
* 10 nV, abstol 0.1 pA and 10 ps steps (the largest move, -0.55%, is t99_fast_on_ns at ff).
* ngspice steps onto the corners of the PWL gate edges (breakpoints) at any largest step.
.options reltol=1e-3 vntol=1e-6 abstol=1e-12 method=gear
.param tstep_max = 100p

.param cload = 10p
.param i_rush_limit = 5m
.param t_edge = 1n
.param t_fall_fast = 100p
.param t_fall_slow = 40n
* time after the GB edge's end: 20 time constants of the slowest corner, ss (C / G(0) = 30.3 pF
* / 21.9 mS = 1.4 ns), so VVDD at the end of the run is its final value
.param t_after = 30n
* the transient's GB fall time and code: set by alterparam before each transient
.param t_fall = {t_fall_fast}
.param code_on = 0

.csparam vsup = {vdd}
.csparam cload_f = {cload}
.csparam i_limit = {i_rush_limit}
.csparam tedge = {t_edge}
.csparam tfast = {t_fall_fast}
.csparam tslow = {t_fall_slow}
.csparam tafter = {t_after}
.csparam tstep_max = {tstep_max}

Vdd vdd 0 {vdd}
Vgb gb 0 pwl(0 {vdd} {t_edge} {vdd} {t_edge + t_fall} 0)
Vg0 g0 0 pwl(0 {vdd} {t_edge} {vdd} {t_edge + t_fall} {vdd * (1 - code_on)})
Vg1 g1 0 pwl(0 {vdd} {t_edge} {vdd} {t_edge + t_fall} {vdd * (1 - code_on)})
Vg2 g2 0 pwl(0 {vdd} {t_edge} {vdd} {t_edge + t_fall} {vdd * (1 - code_on)})
Vg3 g3 0 pwl(0 {vdd} {t_edge} {vdd} {t_edge + t_fall} {vdd * (1 - code_on)})
Cload vvdd 0 {cload}
Xdut vdd vvdd 0 g0 g1 g2 g3 gb rhogate_k4

.ic v(vvdd) = 0

.save v(vvdd) v(gb) i(vdd)

.control
set numdgt = 12
let vhalf = vsup / 2

* fast_off
alterparam t_fall = $&tfast
alterparam code_on = 0
reset
let tstop = tedge + tfast + tafter
tran $&tstep_max $&tstop 0 $&tstep_max
* Vdd's branch current flows into its + terminal, so the block draws -i(vdd)
let i_peak_fast_off_ma = 1000 * vecmax(-i(vdd))
let v99 = 0.99 * v(vvdd)[length(v(vvdd)) - 1]
meas tran tmid_fast_off when v(gb) = $&vhalf fall = 1 >> wake_meas.txt
meas tran tcross_fast_off when v(vvdd) = $&v99 cross = last >> wake_meas.txt
let t99_fast_off_ns = 1e9 * (tcross_fast_off - tmid_fast_off)
print i_peak_fast_off_ma
print t99_fast_off_ns

* fast_on
alterparam t_fall = $&tfast
alterparam code_on = 1
reset
let tstop = tedge + tfast + tafter
tran $&tstep_max $&tstop 0 $&tstep_max
let i_peak_fast_on_ma = 1000 * vecmax(-i(vdd))
let v99 = 0.99 * v(vvdd)[length(v(vvdd)) - 1]
meas tran tmid_fast_on when v(gb) = $&vhalf fall = 1 >> wake_meas.txt
meas tran tcross_fast_on when v(vvdd) = $&v99 cross = last >> wake_meas.txt
let t99_fast_on_ns = 1e9 * (tcross_fast_on - tmid_fast_on)
print i_peak_fast_on_ma
print t99_fast_on_ns

* slow_off
alterparam t_fall = $&tslow
alterparam code_on = 0
reset
let tstop = tedge + tslow + tafter
tran $&tstep_max $&tstop 0 $&tstep_max
let i_peak_slow_off_ma = 1000 * vecmax(-i(vdd))
let v99 = 0.99 * v(vvdd)[length(v(vvdd)) - 1]
meas tran tmid_slow_off when v(gb) = $&vhalf fall = 1 >> wake_meas.txt
meas tran tcross_slow_off when v(vvdd) = $&v99 cross = last >> wake_meas.txt
let t99_slow_off_ns = 1e9 * (tcross_slow_off - tmid_slow_off)
let dvdt_peak_slow_off_v_per_ns = 1e-9 * vecmax(deriv(v(vvdd)))
print i_peak_slow_off_ma
print t99_slow_off_ns
print dvdt_peak_slow_off_v_per_ns

* slow_on
alterparam t_fall = $&tslow
alterparam code_on = 1
reset
let tstop = tedge + tslow + tafter
tran $&tstep_max $&tstop 0 $&tstep_max
let i_peak_slow_on_ma = 1000 * vecmax(-i(vdd))
let v99 = 0.99 * v(vvdd)[length(v(vvdd)) - 1]
meas tran tmid_slow_on when v(gb) = $&vhalf fall = 1 >> wake_meas.txt
meas tran tcross_slow_on when v(vvdd) = $&v99 cross = last >> wake_meas.txt
let t99_slow_on_ns = 1e9 * (tcross_slow_on - tmid_slow_on)
print i_peak_slow_on_ma
print t99_slow_on_ns

* the settings of the run
let t_fall_fast_ns = 1e9 * tfast
let t_fall_slow_ns = 1e9 * tslow
let c_load_pf = 1e12 * cload_f
let i_rush_limit_ma = 1000 * i_limit
print t_fall_fast_ns
print t_fall_slow_ns
print c_load_pf
print i_rush_limit_ma
.endc

.end
