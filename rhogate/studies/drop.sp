* drop: VDD - VVDD of rhogate_k4 at a 1 mA DC load, code 0
*
* One DC operating point with a 1 mA sink from VVDD to VSS and the block fed from {vdd}.
* Code 0: G0..G3 at VDD (every binary leg off), GB at VSS (the bias leg on), the lowest
* conductance of the block. Prints:
*   vdrop_mv   VDD - VVDD in mV
* Sources and the load are bench-only.

.param iload = 1m

Vdd vdd 0 {vdd}
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}
Vg3 g3 0 {vdd}
Vgb gb 0 0
Iload vvdd 0 {iload}
Xdut vdd vvdd 0 g0 g1 g2 g3 gb rhogate_k4

.control
op
let vdrop_mv = 1000 * (v(vdd) - v(vvdd))
echo "vdrop_mv = $&vdrop_mv"
.endc

.end
