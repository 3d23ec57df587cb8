* settle: VVDD of rhogate_k4 after each code step, 0.5 mA load, the block's own decap
*
* The code comes from the LFSR and its code register as XSPICE digital models (the
* generated subcircuit rg_lfsr of benches/rg_lfsr_xspice.sp) or, while the bench forces
* it, from a bench register. A 10 MHz code clock loads a new code at every rising edge;
* each code bit, inverted to the active-low gates, drives G0..G3 through a dac_bridge with
* 100 ps edges. GB is at VSS (bias leg on). A 0.5 mA sink from VVDD to VSS comes on at
* 10 ns, before the first code edge at 100 ns, and is held. The decap is the block's own.
*
* Codes, one a code period of 100 ns (the short form, nper = 8):
*   period     0   1   2   3   4   5   6   7
*   code       0  15   0   7   8   7  15  14
*   from       forced by the bench        LFSR
* The forced steps are 0->15, 15->0, 0->7, 7->8 and 8->7. The LFSR is loaded with seed 7
* at the fourth edge, so from the fifth edge on its code register gives 7, 15, 14: the
* sequence's largest step (7->15) and a smallest one (15->14) follow each other.
* `make settle-full` runs nper = 21: periods 5 to 20 give a whole LFSR period,
* 7 15 14 12 8 1 2 4 9 3 6 13 10 5 11 7.
*
* The post script, rhogate/measure/settle.py, reads VVDD and the gates from settle.dat
* and, for each step, takes V_final as the mean of VVDD over the last 10 ns of the code
* period and t_settle as the last time after the gate edge at which |VVDD - V_final| >
* 1% of |V_final - V_initial|. It prints t_settle_ns (the worst step) and that step's codes.
*
* Tolerances (this deck's own; no other bench shares them): the 1% band of the
* smallest step is 1 to 3 uV, at the solver's noise. They were chosen by the convergence
* run in docs/benches.md (section Settling): reltol, vntol and the largest time step
* below give t_settle within 0.5 ns of the tightest setting run there, at tt and at ss.
.options reltol=1e-6 vntol=1e-7 abstol=1e-12 method=gear
.param tstep_max = 20p

.param iload = 0.5m
.param tper = 100n
.param nper = 8
.csparam tper = {tper}
.csparam nper = {nper}
.csparam tstep_max = {tstep_max}

.include $ROOT/benches/rg_lfsr_xspice.sp

Vdd vdd 0 {vdd}
Vgb gb 0 0
Iload vvdd 0 pwl(0 0 10n 0 11n {iload})
Xdut vdd vvdd 0 g0 g1 g2 g3 gb rhogate_k4

* Code clock, rising edges at k * tper
Vclk clk 0 pulse(0 {vdd} {tper} 10p 10p {tper / 2 - 10p} {tper})
* LFSR reset until mid period 0; load of seed 7 (0111) at the fourth edge only
Vrst rst_n 0 pwl(0 0 {0.5 * tper} 0 {0.5 * tper + 10p} {vdd})
Vload load 0 pwl(0 0 {3.5 * tper} 0 {3.5 * tper + 10p} {vdd} {4.5 * tper} {vdd} {4.5 * tper + 10p} 0)
Vs0 s0 0 {vdd}
Vs1 s1 0 {vdd}
Vs2 s2 0 {vdd}
Vs3 s3 0 0
* Forced codes for edges 1 to 4: 15, 0, 7, 8; each value is set half a period before its edge
Vf0 f0 0 pwl(0 {vdd} {1.5 * tper} {vdd} {1.5 * tper + 10p} 0 {2.5 * tper} 0 {2.5 * tper + 10p} {vdd}
+ {3.5 * tper} {vdd} {3.5 * tper + 10p} 0)
Vf1 f1 0 pwl(0 {vdd} {1.5 * tper} {vdd} {1.5 * tper + 10p} 0 {2.5 * tper} 0 {2.5 * tper + 10p} {vdd}
+ {3.5 * tper} {vdd} {3.5 * tper + 10p} 0)
Vf2 f2 0 pwl(0 {vdd} {1.5 * tper} {vdd} {1.5 * tper + 10p} 0 {2.5 * tper} 0 {2.5 * tper + 10p} {vdd}
+ {3.5 * tper} {vdd} {3.5 * tper + 10p} 0)
Vf3 f3 0 pwl(0 {vdd} {1.5 * tper} {vdd} {1.5 * tper + 10p} 0 {3.5 * tper} 0 {3.5 * tper + 10p} {vdd})
* The bench forces the code for edges 1 to 4, then hands it to the LFSR
Vforce force 0 pwl(0 {vdd} {4.5 * tper} {vdd} {4.5 * tper + 10p} 0)

aclk [clk rst_n load s0 s1 s2 s3 f0 f1 f2 f3 force]
+ [dclk drst_n dload ds0 ds1 ds2 ds3 df0 df1 df2 df3 dforce] settle_adc
Xlfsr dclk drst_n dload ds0 ds1 ds2 ds3 dc0 dc1 dc2 dc3 rg_lfsr

* Bench register of the forced code and of the select, clocked with the code register;
* in period 0 it holds code 0 forced
arf0 df0 dclk null null dr0 dnr0 settle_reg_0
arf1 df1 dclk null null dr1 dnr1 settle_reg_0
arf2 df2 dclk null null dr2 dnr2 settle_reg_0
arf3 df3 dclk null null dr3 dnr3 settle_reg_0
arfs dforce dclk null null dsel dnsel settle_reg_1

* code = sel ? forced : LFSR code; a gate is the inverse of its code bit (active low)
am0a [dsel dr0] dm0a settle_and
am0b [dnsel dc0] dm0b settle_and
am0 [dm0a dm0b] dng0 settle_nor
am1a [dsel dr1] dm1a settle_and
am1b [dnsel dc1] dm1b settle_and
am1 [dm1a dm1b] dng1 settle_nor
am2a [dsel dr2] dm2a settle_and
am2b [dnsel dc2] dm2b settle_and
am2 [dm2a dm2b] dng2 settle_nor
am3a [dsel dr3] dm3a settle_and
am3b [dnsel dc3] dm3b settle_and
am3 [dm3a dm3b] dng3 settle_nor
agate [dng0 dng1 dng2 dng3] [g0 g1 g2 g3] settle_dac

.model settle_adc adc_bridge(in_low = {0.3 * vdd} in_high = {0.7 * vdd} rise_delay = 1n fall_delay = 1n)
.model settle_dac dac_bridge(out_low = 0 out_high = {vdd} t_rise = 100p t_fall = 100p)
.model settle_reg_0 d_dff(clk_delay = 100p rise_delay = 1p fall_delay = 1p ic = 0)
.model settle_reg_1 d_dff(clk_delay = 100p rise_delay = 1p fall_delay = 1p ic = 1)
.model settle_and d_and(rise_delay = 10p fall_delay = 10p)
.model settle_nor d_nor(rise_delay = 10p fall_delay = 10p)

.save v(vvdd) v(g0) v(g1) v(g2) v(g3)

.control
let tstop = nper * tper
tran $&tstep_max $&tstop 0 $&tstep_max
set wr_singlescale
set wr_vecnames
* 12 digits: time to 1e-19 s near 100 ns and VVDD to 1 pV, whatever the runner's numdgt
set numdgt = 12
wrdata settle.dat v(vvdd) v(g0) v(g1) v(g2) v(g3)
* the clock for the post script, which finds the code edges from it
let code_period_ns = tper * 1e9
let code_periods = nper
print code_period_ns code_periods
.endc

.end
