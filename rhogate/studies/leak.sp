* leak: off current of rhogate_k4 drawn from VDD, every gate at VDD, VVDD held at 0 V
*
* One DC operating point with no load: G0..G3 and GB at VDD (every leg off), VVDD held
* at 0 V by a source, VSS at 0 V, the block fed from {vdd}. Prints:
*   i_off_na     current drawn from VDD in nA (channel and junction leakage of every
*                device whose source, drain or body is on VDD)
*   i_gates_na   current drawn from the five gate sources together in nA, for reference
* Sources are bench-only.

Vdd vdd 0 {vdd}
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}
Vg3 g3 0 {vdd}
Vgb gb 0 {vdd}
Vvvdd vvdd 0 0
Xdut vdd vvdd 0 g0 g1 g2 g3 gb rhogate_k4

.control
op
let i_off_na = -1e9 * i(vdd)
let i_gates_na = -1e9 * (i(vg0) + i(vg1) + i(vg2) + i(vg3) + i(vgb))
echo "i_off_na = $&i_off_na"
echo "i_gates_na = $&i_gates_na"
.endc

.end
