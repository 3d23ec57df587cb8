* sca_gate_drivers: the code's drivers into G0 .. G3 of rhogate_k4 (bench stimulus of the
* transistor-level leakage study, architecture section 12; never part of a signed-off cell)
*
* The code register's bits c0 .. c3 (high = 1) reach the active-low gates through one inverter
* each, fed from the VDD that the attacker measures (vp): a leg turned off charges its gate
* (25 to 79 fF at tt, the gate_cap bench) from vp, a leg turned on discharges it into vn. The
* inverter is 2 um / 1 um at the least length, a gate edge of about 0.1 ns into G3.

.subckt sca_drv a y vp vn
Xp y a vp vp sg13_lv_pmos w=2u l=0.13u ng=1
Xn y a vn vn sg13_lv_nmos w=1u l=0.13u ng=1
.ends sca_drv

.subckt sca_gate_drivers vp vn c0 c1 c2 c3 g0 g1 g2 g3
Xd0 c0 g0 vp vn sca_drv
Xd1 c1 g1 vp vn sca_drv
Xd2 c2 g2 vp vn sca_drv
Xd3 c3 g3 vp vn sca_drv
.ends sca_gate_drivers
