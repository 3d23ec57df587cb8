* sca_load8: the study's load, 8 inverters of core devices each into 1 pF (bench stimulus of the
* transistor-level leakage study, architecture section 12; never part of a signed-off cell)
*
* Ports: vp (the load's supply: VVDD through rhogate_k4, or VDD itself in the set-up U), vn, and
* the data inputs x0 .. x7. An output rises when its input falls and then draws 1 pF x its
* supply from vp; a falling output returns its charge to vn. The inverter is 4 um / 2 um at the
* least length, which moves 1 pF by 1.2 V within about 1 ns at tt, inside a 10 ns cycle.

.subckt sca_inv a y vp vn
Xp y a vp vp sg13_lv_pmos w=4u l=0.13u ng=2
Xn y a vn vn sg13_lv_nmos w=2u l=0.13u ng=1
.ends sca_inv

.subckt sca_load8 vp vn x0 x1 x2 x3 x4 x5 x6 x7
Xi0 x0 y0 vp vn sca_inv
Xi1 x1 y1 vp vn sca_inv
Xi2 x2 y2 vp vn sca_inv
Xi3 x3 y3 vp vn sca_inv
Xi4 x4 y4 vp vn sca_inv
Xi5 x5 y5 vp vn sca_inv
Xi6 x6 y6 vp vn sca_inv
Xi7 x7 y7 vp vn sca_inv
Cl0 y0 vn 1p
Cl1 y1 vn 1p
Cl2 y2 vn 1p
Cl3 y3 vn 1p
Cl4 y4 vn 1p
Cl5 y5 vn 1p
Cl6 y6 vn 1p
Cl7 y7 vn 1p
.ends sca_load8
