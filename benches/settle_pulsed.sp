* settle_pulsed: VVDD of rhogate_k4 after each code step into a pulsed load of 0.5 mA mean
*
* Measures the settling of each code step under a clocked load (the requirement's "code-step
* settling into a pulsed load current"; architecture, section 11), judged stroboscopically.
* Load: a 100 MHz train of triangular charge packets from VVDD to VSS, 5 pC each over a 1 ns
* base (0.5 ns rise, 0.5 ns fall, a top 1 fs wide: 10 mA peak), 0.5 mA mean; the decap is the
* block's own. GB is at VSS (bias leg on). The block is fed from {vdd} by Vdd.
*
* Codes, one a code period of 100 ns, forced by the bench (no LFSR):
*   period     0   1   2   3   4   5
*   code      15   0  15   7   8   7
* steps 15 -> 0, 0 -> 15, 15 -> 7, 7 -> 8, 8 -> 7. The short form, nper = 2 (the default, which
* CI runs at tt), holds only 15 -> 0, the worst step of the held-load settle bench; `make
* settle-pulsed` runs nper = 6 at tt, ss and ff.
* A 10 MHz code clock loads the forced code into a bench register (d_dff, starting at code 15) at
* each rising edge, k * tper; each register's inverted output, the active-low gate, drives G0..G3
* through a dac_bridge with 100 ps edges, as in the settle bench.
*
* Phase. The load clock is the code clock times ten, from one clock as in use: a packet starts at
* every code clock edge and every 10 ns between, so packet m runs from m * tload to
* m * tload + 1 ns.
* The gate edge comes about 1.16 ns after the code clock edge (the adc_bridge's 1 ns, the
* register's 101 ps, half the dac_bridge's 100 ps edge), 0.16 ns after the end of the packet
* that starts with the code clock edge, while VVDD recovers from that packet's droop.
*
* The post script, rhogate/measure/settle_pulsed.py, reads VVDD and the gates from the binary
* raw file settle_pulsed.raw and strobes VVDD at the end of every packet (m * tload + 1 ns, a
* breakpoint of the load source, so a time point of the solver in every cycle). Strobe there, not
* just before a packet: there VVDD carries the droop of the packet just drawn, which depends on
* the code (17.3 mV from code 15 to code 0 at tt), while just before the next packet VVDD has
* recovered for 9 ns, 10 to 15 time constants of C / G, and the codes differ there by 0.06 uV
* at tt and 8 uV at ss (one R and one C under the same packets), no more than the strobes'
* solver noise of a few uV: no step could be read there (design review R3 found the same).
* Each step is judged against the new code's periodic steady state, the strobe of the
* last load cycle of its code period, within 1% of the step; t_settle runs from the gate edge
* to the first strobe after which every strobe of the period stays in the band, so its
* resolution is one load cycle, 10 ns. It also prints droop_peak_mv, the largest VDD - VVDD.
*
* Tolerances (this deck's own; no other bench shares them): the settle deck's, kept after the
* convergence run of `make settle-pulsed` (docs/settle/pulsed-full.txt): at tt and ff every step's
* t_settle lay within 0.003 ns of reltol 1e-7 with 10 ps steps (the same strobe), the settled
* strobes within 0.30 of the band of V_final; reltol 1e-4 with 50 ps steps read a small step as
* not settled.
.options reltol=1e-6 vntol=1e-7 abstol=1e-12 method=gear
.param tstep_max = 20p

.param tper = 100n
.param nper = 2
.param tload = 10n
.param qpacket = 5p
.param tbase = 1n
.param ipeak = {2 * qpacket / tbase}
.param twidth = 1f
.csparam tper = {tper}
.csparam nper = {nper}
.csparam tstep_max = {tstep_max}
.csparam tload = {tload}
.csparam tbase = {tbase}
.csparam qpacket = {qpacket}

Vdd vdd 0 {vdd}
Vgb gb 0 0
* The packet train: 0.5 ns up to ipeak, 0.5 ns down, a packet every tload from t = 0. The top
* is 1 fs wide (twidth): ngspice takes a zero width as no width given and holds ipeak for its
* default width; 1 fs at 10 mA adds 1e-17 C to a packet of 5e-12 C.
Iload vvdd 0 pulse(0 {ipeak} 0 {tbase / 2} {tbase / 2} {twidth} {tload})
Xdut vdd vvdd 0 g0 g1 g2 g3 gb rhogate_k4

* Code clock, rising edges at k * tper
Vclk clk 0 pulse(0 {vdd} {tper} 10p 10p {tper / 2 - 10p} {tper})
* Forced code bits for edges 1 to 5: 0, 15, 7, 8, 7; each value is set half a period before its edge
Vf0 f0 0 pwl(0 {vdd} {0.5 * tper} {vdd} {0.5 * tper + 10p} 0 {1.5 * tper} 0 {1.5 * tper + 10p} {vdd}
+ {3.5 * tper} {vdd} {3.5 * tper + 10p} 0 {4.5 * tper} 0 {4.5 * tper + 10p} {vdd})
Vf1 f1 0 pwl(0 {vdd} {0.5 * tper} {vdd} {0.5 * tper + 10p} 0 {1.5 * tper} 0 {1.5 * tper + 10p} {vdd}
+ {3.5 * tper} {vdd} {3.5 * tper + 10p} 0 {4.5 * tper} 0 {4.5 * tper + 10p} {vdd})
Vf2 f2 0 pwl(0 {vdd} {0.5 * tper} {vdd} {0.5 * tper + 10p} 0 {1.5 * tper} 0 {1.5 * tper + 10p} {vdd}
+ {3.5 * tper} {vdd} {3.5 * tper + 10p} 0 {4.5 * tper} 0 {4.5 * tper + 10p} {vdd})
Vf3 f3 0 pwl(0 {vdd} {0.5 * tper} {vdd} {0.5 * tper + 10p} 0 {1.5 * tper} 0 {1.5 * tper + 10p} {vdd}
+ {2.5 * tper} {vdd} {2.5 * tper + 10p} 0 {3.5 * tper} 0 {3.5 * tper + 10p} {vdd}
+ {4.5 * tper} {vdd} {4.5 * tper + 10p} 0)

aclk [clk f0 f1 f2 f3] [dclk df0 df1 df2 df3] settle_pulsed_adc

* Bench register of the forced code, starting at code 15; gate i is the inverted output of bit i
ar0 df0 dclk null null dr0 dng0 settle_pulsed_reg
ar1 df1 dclk null null dr1 dng1 settle_pulsed_reg
ar2 df2 dclk null null dr2 dng2 settle_pulsed_reg
ar3 df3 dclk null null dr3 dng3 settle_pulsed_reg
agate [dng0 dng1 dng2 dng3] [g0 g1 g2 g3] settle_pulsed_dac

.model settle_pulsed_adc adc_bridge(in_low = {0.3 * vdd} in_high = {0.7 * vdd} rise_delay = 1n fall_delay = 1n)
.model settle_pulsed_dac dac_bridge(out_low = 0 out_high = {vdd} t_rise = 100p t_fall = 100p)
.model settle_pulsed_reg d_dff(clk_delay = 100p rise_delay = 1p fall_delay = 1p ic = 1)

.save v(vdd) v(vvdd) v(g0) v(g1) v(g2) v(g3)

.control
let tstop = nper * tper
tran $&tstep_max $&tstop 0 $&tstep_max
* ngspice's own CPU time of the run, for the CI budget, as the line of words "Total analysis
* time (seconds) = ..." (not a figure)
rusage time
* the waveforms for the post script, in ngspice's binary raw format
set filetype = binary
write settle_pulsed.raw v(vdd) v(vvdd) v(g0) v(g1) v(g2) v(g3)
* the clocks and the load for the post script: code edges at k * code_period, packets from
* every load_period start, each packet_base long
let code_period_ns = tper * 1e9
let code_periods = nper
let load_period_ns = tload * 1e9
let packet_base_ns = tbase * 1e9
let packet_charge_pc = qpacket * 1e12
print code_period_ns code_periods load_period_ns packet_base_ns packet_charge_pc
.endc

.end
