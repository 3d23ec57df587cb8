* tran_table: conductance of each code of rhogate_k4 in a transient, 1 mA load, for the table compare
*
* An XSPICE code register, a 4-bit counter of d_dff flip-flops, steps through the 16 codes
* 0, 1, ..., 15, one a code period, at the rising edges of a code clock at k * tper (k = 1..15);
* the flip-flops start at 0, so period 0 holds code 0. Each code bit, inverted to the active-low
* gate (the flip-flop's inverted output), drives G0..G3 through a dac_bridge with 100 ps edges.
* GB is at VSS (bias leg on). A 1 mA DC sink from VVDD to VSS is on from the start; the decap is
* the block's own. The block is fed from {vdd} by Vdd.
*
* The post script, rhogate/measure/tran_table.py, reads VDD, VVDD, the rail current (the current
* that Vdd delivers into the block's VDD pin) and the gates from tran_table.dat. For each period
* it reads the code from the gates and takes G_tran(c) = mean rail current / mean (VDD - VVDD)
* over the last 2 ns of the period, then compares G_tran(c) with the committed behavioural table
* of views/verilog/rhogate_k4.v. It prints g_tran_cNN_ms, dg_cNN_lsb and dg_max_lsb.
*
* Code period: the worst 1% settling of a one-code step is about 3 ns at tt and 5 ns at ss
* (docs/benches.md, section Settling), and each code here is reached by a one-code step; the
* averaging window starts 6.8 ns after the gate edge.
*
* Tolerances (this deck's own; no other bench shares them): the cheapest setting of the
* convergence run in docs/benches.md (section tran_table). There every code's G_tran lay within
* 0.02 LSB of the tightest setting run (reltol 1e-7, 10 ps steps, a 20 ns code period) at each
* setting; the figure is a settled level, not an edge.
.options reltol=1e-3 vntol=1e-6 abstol=1e-12 method=gear
.param tstep_max = 200p

.param iload = 1m
.param tper = 10n
.param nper = 16
.csparam tper = {tper}
.csparam nper = {nper}
.csparam tstep_max = {tstep_max}

Vdd vdd 0 {vdd}
Vgb gb 0 0
Iload vvdd 0 {iload}
Xdut vdd vvdd 0 g0 g1 g2 g3 gb rhogate_k4

* Code clock, rising edges at k * tper
Vclk clk 0 pulse(0 {vdd} {tper} 10p 10p {tper / 2 - 10p} {tper})
aclk [clk] [dclk] tran_table_adc

* Counter: q0 toggles at each edge, qi toggles when q0..q(i-1) are all 1
aq0 dnq0 dclk null null dq0 dnq0 tran_table_reg
aq1 dd1 dclk null null dq1 dnq1 tran_table_reg
aq2 dd2 dclk null null dq2 dnq2 tran_table_reg
aq3 dd3 dclk null null dq3 dnq3 tran_table_reg
ax1 [dq1 dq0] dd1 tran_table_xor
aa1 [dq1 dq0] dc1 tran_table_and
ax2 [dq2 dc1] dd2 tran_table_xor
aa2 [dq2 dc1] dc2 tran_table_and
ax3 [dq3 dc2] dd3 tran_table_xor

* Gate i is the inverse of code bit i (active low)
agate [dnq0 dnq1 dnq2 dnq3] [g0 g1 g2 g3] tran_table_dac

.model tran_table_adc adc_bridge(in_low = {0.3 * vdd} in_high = {0.7 * vdd} rise_delay = 1n fall_delay = 1n)
.model tran_table_dac dac_bridge(out_low = 0 out_high = {vdd} t_rise = 100p t_fall = 100p)
.model tran_table_reg d_dff(clk_delay = 100p rise_delay = 1p fall_delay = 1p ic = 0)
.model tran_table_xor d_xor(rise_delay = 10p fall_delay = 10p)
.model tran_table_and d_and(rise_delay = 10p fall_delay = 10p)

.save v(vdd) v(vvdd) i(vdd) v(g0) v(g1) v(g2) v(g3)

.control
let tstop = nper * tper
tran $&tstep_max $&tstop 0 $&tstep_max
* the rail current: Vdd's branch current flows into its + terminal, so the block takes -i(vdd)
let i_rail = -i(vdd)
set wr_singlescale
set wr_vecnames
* 12 digits: VVDD to 1 pV and the rail current to 1e-15 A near 1 mA, whatever the runner's numdgt
set numdgt = 12
wrdata tran_table.dat v(vdd) v(vvdd) i_rail v(g0) v(g1) v(g2) v(g3)
* the clock for the post script, which finds each period's end from it
let code_period_ns = tper * 1e9
let code_periods = nper
print code_period_ns code_periods
.endc

.end
