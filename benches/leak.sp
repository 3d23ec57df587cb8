* leak: off-state current of rhogate_k4, drawn from VDD
*
* The off state: G0..G3 and GB all at VDD, so every leg is off, and VVDD held at 0 V by a
* source, the worst case for a powered-down block (full VDD across every leg). The block is
* fed from {vdd}; VSS is at 0 V. One DC operating point; prints i_off_na, the current drawn
* from the VDD source in nA (specification row leak_off, at 27 C). Sources are bench-only.

Vdd vdd 0 {vdd}
Vvvdd vvdd 0 0
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}
Vg3 g3 0 {vdd}
Vgb gb 0 {vdd}
Xdut vdd vvdd 0 g0 g1 g2 g3 gb rhogate_k4

.control
op
* a source's current is positive into its + node, so the current it delivers is -i
let i_off_na = -1e9 * i(vdd)
let i_vvdd_na = 1e9 * i(vvvdd)
set numdgt = 12
print i_off_na
print i_vvdd_na
.endc

.end
