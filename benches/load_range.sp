* load_range: DC load range of rhogate_k4, VDD - VVDD against the sink current at codes 0 and 15
*
* Measures the rail drop VDD - VVDD of the block fed from {vdd} while a DC sink from VVDD to VSS
* is swept from 0 to 8 mA in 25 uA steps (321 operating points), once at code 0 (G0..G3 at VDD,
* GB at VSS: the bias leg alone, the lowest conductance) and once at code 15 (every gate at 0 V,
* the highest). The sweep is bounded by count; its top, 8 mA, lies past the load at which code 15
* reaches 100 mV at ff (about 0.1 V x 60.7 mS = 6.1 mA from the cond bench's G(15) at 1 mA).
*
* Each sweep is written to a binary raw file in the run's folder, load_range_c00.raw and
* load_range_c15.raw: the sweep (the sink current) with v(vdd) and v(vvdd). The post script,
* rhogate/measure/load_range.py, reads them and prints i_limit_c00_ma and i_limit_c15_ma, the
* load at which the drop reaches the specification's rail_drop limit (100 mV), and
* vdrop_2ma_c00_mv and vdrop_2ma_c15_mv, the drop at a 2 mA load. The deck itself prints, for each
* code, the drop at the top of its sweep (vdrop_top_cNN_mv, which must lie past 100 mV), the
* sweep's top load (i_top_ma) and its point count (sweep_points). Sources and the load are
* bench-only.

.param itop = 8m
.param istep = 25u
.csparam vsup = {vdd}
.csparam itop = {itop}
.csparam istep = {istep}

Vdd vdd 0 {vdd}
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}
Vg3 g3 0 {vdd}
Vgb gb 0 0
Iload vvdd 0 0
Xdut vdd vvdd 0 g0 g1 g2 g3 gb rhogate_k4

.control
set filetype = binary
set numdgt = 12

* code 0: G0..G3 at VDD (off), the bias leg alone
dc Iload 0 $&itop $&istep
let vdrop_top_c00_mv = 1000 * (v(vdd)[length(v(vdd)) - 1] - v(vvdd)[length(v(vvdd)) - 1])
let sweep_points = length(v(vvdd))
write load_range_c00.raw v(vdd) v(vvdd)
print vdrop_top_c00_mv
print sweep_points

* code 15: every gate at 0 V (on)
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
alter vg3 dc = 0
dc Iload 0 $&itop $&istep
let vdrop_top_c15_mv = 1000 * (v(vdd)[length(v(vdd)) - 1] - v(vvdd)[length(v(vvdd)) - 1])
write load_range_c15.raw v(vdd) v(vvdd)
print vdrop_top_c15_mv

let i_top_ma = 1000 * itop
print i_top_ma
.endc

.end
