* gate_cap: input capacitance of the gate pins G0..G3 and GB of rhogate_k4, each gate at 0 V and at VDD
*
* Measures the small-signal capacitance that a driver sees on each gate pin: one AC point at
* f_ac (1 MHz), a 1 V AC source on the pin under test and every other source AC-grounded,
* C = Im(I) / (2 pi f V), as benches/decap.sp does. The block is fed from {vdd} and loaded as in
* use: a 1 mA DC sink from VVDD to VSS (the cond and drop benches' load) and the block's own
* decap on VVDD. Prints, in fF, for X = g0, g1, g2, g3 and gb:
*   c_X_0v_ff   the pin's capacitance with that gate at 0 V (its leg on)
*   c_X_vdd_ff  the pin's capacitance with that gate at VDD (its leg off)
*
* What the other gates hold in each case:
*   Gi at 0 V    the other code gates at VDD, GB at VSS: code 2^i, bias leg on, as in use
*   Gi at VDD    every code gate at VDD, GB at VSS: code 0, bias leg on, as in use
*   GB at 0 V    G0..G3 at VDD, code 0: the bias leg alone carries the load, as in use
*   GB at VDD    the bias leg off, so G0..G3 are held at 0 V (code 15): the 15 code units keep
*                VVDD up under the 1 mA load (143 mV below VDD at tt) instead of the sink
*                pulling it to VSS, which would put the bias leg's drains, and its gate-drain
*                overlap, at a bias the block never sees with VVDD powered
* The other gates are DC sources, so the pin's wiring capacitance to them counts in its figure,
* as it does for a driver whose neighbours are held by their own drivers.
*
* The frequency: a gate pin is a capacitor to AC ground in series with the resistance of its
* bus, a few ps of RC, and in parallel with the gate oxide's tunnelling conductance, which Im(I)
* leaves out. `signoff sim signoff/rhogate.toml gate_cap --corner tt --at f_ac=1e5,1e7` runs the
* deck at 100 kHz and 10 MHz; the figures there are in docs/benches.md (section gate_cap).
* Sources and the load are bench-only.

.param f_ac = 1meg
.param iload = 1m
.csparam vsup = {vdd}
.csparam freq = {f_ac}

Vdd vdd 0 {vdd}
Vg0 g0 0 dc {vdd} ac 0
Vg1 g1 0 dc {vdd} ac 0
Vg2 g2 0 dc {vdd} ac 0
Vg3 g3 0 dc {vdd} ac 0
Vgb gb 0 dc 0 ac 0
Iload vvdd 0 {iload}
Xdut vdd vvdd 0 g0 g1 g2 g3 gb rhogate_k4

.control
set numdgt = 12

* --- code gates, each at 0 V: code 2^i, bias leg on ---------------------------------------
* a source's current is positive into its + node, so the current the pin draws is -i
alter vg0 dc = 0
alter @vg0[acmag] = 1
ac lin 1 $&freq $&freq
let c_g0_0v_ff = real(1e15 * imag(-i(vg0)) / (2 * pi * frequency))
print c_g0_0v_ff
alter vg0 dc = $&vsup
alter @vg0[acmag] = 0

alter vg1 dc = 0
alter @vg1[acmag] = 1
ac lin 1 $&freq $&freq
let c_g1_0v_ff = real(1e15 * imag(-i(vg1)) / (2 * pi * frequency))
print c_g1_0v_ff
alter vg1 dc = $&vsup
alter @vg1[acmag] = 0

alter vg2 dc = 0
alter @vg2[acmag] = 1
ac lin 1 $&freq $&freq
let c_g2_0v_ff = real(1e15 * imag(-i(vg2)) / (2 * pi * frequency))
print c_g2_0v_ff
alter vg2 dc = $&vsup
alter @vg2[acmag] = 0

alter vg3 dc = 0
alter @vg3[acmag] = 1
ac lin 1 $&freq $&freq
let c_g3_0v_ff = real(1e15 * imag(-i(vg3)) / (2 * pi * frequency))
print c_g3_0v_ff
alter vg3 dc = $&vsup
alter @vg3[acmag] = 0

* --- code gates, each at VDD: code 0, bias leg on -----------------------------------------
alter @vg0[acmag] = 1
ac lin 1 $&freq $&freq
let c_g0_vdd_ff = real(1e15 * imag(-i(vg0)) / (2 * pi * frequency))
print c_g0_vdd_ff
alter @vg0[acmag] = 0

alter @vg1[acmag] = 1
ac lin 1 $&freq $&freq
let c_g1_vdd_ff = real(1e15 * imag(-i(vg1)) / (2 * pi * frequency))
print c_g1_vdd_ff
alter @vg1[acmag] = 0

alter @vg2[acmag] = 1
ac lin 1 $&freq $&freq
let c_g2_vdd_ff = real(1e15 * imag(-i(vg2)) / (2 * pi * frequency))
print c_g2_vdd_ff
alter @vg2[acmag] = 0

alter @vg3[acmag] = 1
ac lin 1 $&freq $&freq
let c_g3_vdd_ff = real(1e15 * imag(-i(vg3)) / (2 * pi * frequency))
print c_g3_vdd_ff
alter @vg3[acmag] = 0

* --- the bias gate at 0 V: code 0 ----------------------------------------------------------
alter @vgb[acmag] = 1
ac lin 1 $&freq $&freq
let c_gb_0v_ff = real(1e15 * imag(-i(vgb)) / (2 * pi * frequency))
print c_gb_0v_ff

* --- the bias gate at VDD: bias leg off, code 15 holds VVDD up -----------------------------
alter vgb dc = $&vsup
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
alter vg3 dc = 0
ac lin 1 $&freq $&freq
let c_gb_vdd_ff = real(1e15 * imag(-i(vgb)) / (2 * pi * frequency))
print c_gb_vdd_ff
.endc

.end
