# Second computations for the benches

The project checks every kind of bench figure that signoff does not simulate again. It compares
each one, at one point, with a closed-form estimate or with a second simulation. The comparison
is tight enough to catch a factor of 2, a swapped edge or a swapped sense. This page covers the
four kinds that the cond, drop and leak benches print, the settle bench's t_settle, the snr
bench's ratio_low_noise and, in its last section, the integrator's figures of release 1.0 (load
range, hot off current, gate capacitance, pulsed-load settling and droop, wake-up, code skew) (rhogate-primitives: architecture, sections 3, 4 and 6). Each
comparison is at tt (1.2 V, 27 C) on the extracted netlists.

| figure, tt | block figure | second figure | ratio | tolerance | made by, 2026-12-19 |
|------------|--------------|---------------|-------|-----------|---------------------|
| G(0), cond.g_c00_ms | 32.5146 mS | 64 x 0.510006 mS = 32.6404 mS | 0.996146 | 0.97 to 1.01 | `signoff sim signoff/rhogate.toml cond`, `... drop --corner tt`; `make bench-report` (unit deck rg_pmos_unit_on) |
| drop at 1 mA, code 0, drop.vdrop_mv | 30.7554 mV | 1 mA / G(0) = 30.7554 mV | 1 | 0.995 to 1.005 | `signoff sim signoff/rhogate.toml drop --corner tt`, `... cond`; `make bench-report` |
| off current at 27 C, leak.i_off_na | 3.78788 nA | 81 x 1 um x 46.7522 pA/um = 3.78693 nA | 1.00025 | 0.95 to 1.05 | `signoff sim signoff/rhogate.toml leak --corner tt`; `make bench-report` (unit deck rg_pmos_unit_off) |
| sigma of the 7 -> 8 DNL over 30 samples, cond.dnl_c07_lsb | 0.0767162 LSB | sqrt(15) x 2.00831% = 0.0777814 LSB | 0.986304 | 0.6 to 1.5 | `signoff sim signoff/rhogate.toml cond`; `make bench-report` (unit deck rg_pmos_unit_step) |

| t_settle of the 7 -> 8 step, settle.s04_c07_c08_t_settle_ns | 3.06224 ns | ln(100) x 20.2765 pF / 36.6525 mS = 2.54762 ns | 1.202 | 0.9 to 1.5 | `bash .ci/run` of 2026-12-20 (commit 633c628): `signoff run`, then `make bench-report` |
| SNR ratio at sigma = 1e-3, snr.ratio_low_noise | 78485.89671 (1e5 samples) | closed forms: 2e6 / 25.65925132 = 77944.59687 | 1.00694 | 0.95 to 1.05 | `signoff sim signoff/rhogate.toml snr --corner tt` of 2026-12-20 (commit 88e8d2a); the ratio of the two figures of its post.log, as `make bench-report` takes it |

Every figure in the table comes from one sequence of runs on 2026-12-19, in this order:

    make -j8 gds spice views
    signoff sim signoff/rhogate.toml cond
    signoff sim signoff/rhogate.toml drop --corner tt
    signoff sim signoff/rhogate.toml leak --corner tt
    make bench-report BENCH_RUNS="build/signoff/rhogate.sim.cond build/signoff/rhogate.sim.drop build/signoff/rhogate.sim.leak"

The cond run covers tt, ss, ff and the 30 mismatch samples at tt. It took 2 min 44 s of wall
time on the 8 shared cores. `make bench-report` took 2.8 s of wall time, including its
`signoff extract`.

These runs were on the block before its TopMetal1 plate over the decap tiles was redrawn at
full height (docs/block.md). CI runs `make bench-report` after `signoff run` on every build; on
the current layout, `bash .ci/run` of 2026-12-20 printed the ratios g0_ratio = 0.996146,
vdrop_ratio = 0.999999, i_off_ratio = 1.00019 and dnl_sigma_ratio = 0.98631.

The settling row came later: `make bench-report` reads t_settle of the 7 -> 8 step at tt from the
settle bench's post script (post.log beside run.log), G(8) from the cond run at tt and the decap
from the decap run at tt, and compares the step with ln(100) R C, the 1% settling of one R and
one C with R = 1 / G(8). Its figures in the table come from the 2-core stand-in CI run of
2026-12-20 on commit 633c628 (docs/ci-budget.md). The block is 20% slower than the lone R C: the
gates' 100 ps edges, the charge they put on VVDD through their overlap capacitance, the wiring
between the legs and the decap, and the legs' own capacitance on VVDD all slow it. The tolerance,
0.9 to 1.5, lets none of these through as a factor of 2: half or twice the closed form fails, as
does a t_settle measured from the clock edge instead of the gate edge (1.18 ns more, a ratio of
1.67). tests/test_bench_report.py runs the check just past each end of its tolerance, at half
and twice, and on missing logs and a settle log with the step missing or printed twice.

The SNR row came last. The snr bench's post script prints ratio_low_noise, the unprotected SNR
over the randomized one (literal form, k = 4) from 1e5 samples of the leakage model at
sigma = 1e-3, and ratio_low_noise_closed, the same ratio from the model's closed forms;
`make bench-report` reads both from the snr bench's post.log at tt. The sampled SNRs' standard
errors are 0.57% (unprotected) and 0.59% (literal) at tt; 3 standard errors of each, added,
come to 3.5%, inside the tolerance of 0.95 to 1.05, which still catches half or twice the closed form and the ratio taken the
other way up (about 1e-5). The figure in the table is the ratio of the two figures of the tt run's
post.log, which the report's snr_check gave as 1.0069447 when called on that run's folder.
`bash .ci/run` of 2026-12-20 on commit d98c7d1 then ran `make bench-report` after its whole
`signoff run` and printed snr_ratio_low_noise_block = 78485.9,
snr_ratio_low_noise_closed = 77944.6 and snr_ratio = 1.00694. tests/test_bench_report.py
runs the check just past each end of its tolerance, at half and twice, on the ratio swapped, and
on a missing log and a log without ratio_low_noise_closed.

For comparison, architecture section 1 gives probe figures for the block as first drawn at tt:
G(0) = 32.5 mS, LSB = 0.517 mS, drop 30.8 mV and off current 3.8 nA at 27 C. The cond run above
printed lsb_ms = 0.516884 at tt.

## How to run it

    make bench-report                      # reads the last `signoff run`, build/signoff/rhogate
    make bench-report BENCH_RUNS="A B C"   # reads the folders of `signoff sim` runs

The target runs `signoff extract signoff/rhogate.toml rg_pmos_unit`, which writes Magic's
extracted netlist of the unit leg, and then `python3 -m rhogate.reports.benches` on the folders.
The report reads each bench's figures from FOLDER/spec/BENCH/CORNER/run.log, and each log must
be in exactly one of the folders. It reads the cond runs at tt and tt_sample_1 to tt_sample_30,
the drop run at tt, and the leak run at tt_temp_27 (the leak_off row runs at 27 C). It then
simulates the unit leg three times, each in its own deck under build/bench-report. These decks
share their model and run code with the wiring report. Each deck holds the tt model header
(`.lib cornerMOSlv.lib mos_tt`), the extracted rg_pmos_unit, `.temp 27`, and one source on each
of VDD, VVDD and G.

The report prints every figure as `name = number`. It exits non-zero when any of these happens:
- a ratio falls outside its tolerance;
- a run log is missing or found in two folders;
- a figure is missing, printed twice, or on a line whose value is not a finite number;
- the unit's netlist has other than one leg on G;
- the extracted block's count of off units differs from the placement map's;
- a simulation fails.

`tests/test_bench_report.py` tests each of these on inputs in tests/cases: run logs in
bench_runs, and small unit netlists. Each ratio is tested just inside and just past both ends of
its tolerance, and at half and twice its second figure. The sample sigma is tested on three
unequal samples in both orders. `python3 -m pytest -q tests/test_bench_report.py` passed its 42
tests on 2026-12-19.

## G(0) against 64 unit legs

The unit deck puts the gate at 0 V, VDD at 1.2 V and VVDD at 1.2 V - 30.7554 mV, which is the
block's code-0 drop at tt (drop.vdrop_mv). The current that leaves at VVDD, divided by that
voltage, gives 0.510006 mS. The bias leg has 64 units (architecture, section 1), so the
second figure is 32.6404 mS. The block's G(0) is 0.39% under it. The unit's extracted
netlist already holds its own contacts and strips, so the difference lies mostly in the wiring
outside the units. For comparison, the wiring report of 2026-12-19 gives 0.402% for the array's
straps alone (Wiring of the leg array, section "Resistance at code 0").

The tolerance is 0.97 to 1.01. Wiring only lowers G(0). The 15 off legs and the 2 fillers each
carry less at a 31 mV drop than the 47 pA of an off unit with 1.2 V across it (below). The
tolerance catches a factor of 2. It also catches G(15) taken for G(0) (ratio 79/64) and a bias
leg of 65 units (1.016).

## Drop against 1 mA / G(0)

Both figures come from the same operating point, one of the same netlist in two decks: code 0
with a 1 mA sink. They agree to the six digits printed. The tolerance is 0.5%, which is under
the 1.6% that G(1) differs from G(0) at tt. So a code off by one, a wrong load or a factor of 2
fails.

## Off current against the unit's off current

The unit deck puts the gate at 1.2 V, VDD at 1.2 V and VVDD at 0 V, at 27 C, and measures the
current from VDD: 46.7522 pA for the unit's 1 um leg. This matches the leak bench, which
measures the current from VDD with the gate sources apart.

The count is 81 fingers. Each one runs from a VDD diffusion to a VVDD diffusion, so it has the
full 1.2 V across it in the off state. The report counts them from the placement map and the
diffusion nets of each site kind:
- 79 header-leg units: the bias leg's 64 and 1 + 2 + 4 + 8 = 15 in G0 to G3.
- The middle fingers of the 2 filler sites. A filler is drawn as a leg with its gate on VDD,
  so it leaks like an off leg in every state.

The other dummies carry no drain-source voltage:
- The source-side finger dummies and the 40 edge-dummy sites have every terminal on VDD.
- The drain-side finger dummy of each site has both diffusions on VVDD, so its VDS is 0. Each
  site has its own drain-side dummy, and so does the unit cell. Its junction leakage is part
  of the unit's figure per site.

The report also counts the same devices in the extracted rhogate_k4 of the leak run (the
netlist signoff wrote beside its run log). It finds 79 from VDD to VVDD with the gate on a
weight's net and 2 with the gate on VDD, and it fails if this count differs from the map's.
Counting only the 79 header legs would give a ratio of 3.78788 / (79 x 0.0467522) = 1.0256. The
81 count gives 1.00025.

The tolerance is 0.95 to 1.05. The model, the bias and the temperature are the same in both
decks, and each site has the unit's fingers. The tolerance catches a factor of 2 and a count of
the bias leg alone (81/64). It also catches a run at another corner: on the block as first drawn,
the off current was 0.22 nA at ss and 40.7 nA at ff (architecture, section 1).

## Mismatch spread of the 7 -> 8 step against Pelgrom's law

The 7 -> 8 step switches the 8-unit leg on and the 1-, 2- and 4-unit legs off. This sets 8 units
against 7. Their independent mismatch adds: var = 15 sigma_u^2, in units of one unit's
conductance. The report takes the LSB as one unit. The block's LSB at tt is 0.516884 mS, and
the unit's conductance at the code-0 drop is 0.510006 mS.

sigma_u is the relative sigma of one unit's conductance in triode, G = beta (VSG - |VT| - VDS/2):

    sigma_u = sqrt( (sigma_VT / (VSG - |VT| - VDS/2))^2 + sigma_factuo^2 + (sigma_W / W)^2 + (sigma_L / L)^2 )

The report reads the kit's figures for sg13_lv_pmos from
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib. The kit's model applies
delvto and factuo over sqrt(m l w in um2), and dw and dl as absolute sigmas of W and L. The
unit's W = 1 um, L = 0.13 um and m = 1 come from its extracted netlist, so m l w = 0.13 um2.

| term | kit's figure | for the unit at tt |
|------|--------------|--------------------|
| sigma_VT | delvto 2.2 mV um | 6.1017 mV; over the overdrive 0.746142 V: 0.817767% |
| sigma_factuo | factuo 0.33% um | 0.915255% |
| sigma_W / W | dw 4 nm | 0.4% |
| sigma_L / L | dl 2 nm | 1.53846% |
| sigma_u | | 2.00831% |

The overdrive comes from the third unit deck. That deck holds the gate at 0 V, so VSG = 1.2 V,
and sets VDS to the block's drop at code 7: 1 mA / G(7) = 27.6721 mV. |VT| = 0.440022 V is the
threshold voltage that the PSP model reports for the leg's device at that operating point
(vth). The overdrive is 1.2 - 0.440022 - 0.0276721 / 2 = 0.746142 V.

dl matters here: it is the largest term. Without dw and dl, sigma_u would be 1.227% and the
second figure 0.0475 LSB, a ratio of 1.61. The closed form takes factuo, W and L as plain
factors of G, so it leaves out mobility degradation and series resistance.

The block figure is the sample standard deviation (n - 1) of dnl_c07_lsb over signoff's 30
fixed-seed samples: 0.0767162 LSB. signoff's own summary line of the same run printed sigma
0.0767 for dnl_c07_lsb. A 30-sample sigma has a standard error of about
sigma / sqrt(2 x 29) = 13%. Three standard errors either side give 0.61 to 1.39, which is
widened to a tolerance of 0.6 to 1.5. This still fails at half and at twice the second figure.
It does not separate the 15 units of this step from the 7 of a 3 -> 4 step (sqrt(15/7) = 1.46).
A check at that level needs more samples than signoff's 30.

## The integrator's figures of release 1.0

`make bench-report` also runs one module of rhogate/reports for each new kind of figure
(architecture, section 11), each with its function check(folders), reading the same run
folders. The figures below come from the benches' `signoff sim` runs named in each row, with
the cond bench at tt (no samples) and the decap bench at tt beside them; the CI run's figures
are printed by `make bench-report` in its log.

| figure, tt | block figure | second figure | ratio | tolerance | made by, 2026-12-20 |
|------------|--------------|---------------|-------|-----------|---------------------|
| load at 100 mV, code 0, load_range.i_limit_c00_ma | 3.08841 mA | 0.1 V x G(0) = 0.1 V x 32.5146 mS = 3.25146 mA | 0.949853 | 0.9 to 1.1 | `signoff run signoff/rhogate.toml --only spec -j 2` (commit c51e297); `python3 -m rhogate.reports.load_range` |
| drop at 2 mA, code 0, load_range.vdrop_2ma_c00_mv | 62.9257 mV | 2 mA / 32.5146 mS = 61.5108 mV | 1.023 | 0.99 to 1.10 | the same run |
| off current at 125 C, leak.i_off_na (tt_temp_125) | 231.043 nA | 81 x 1 um x 2852.36 pA/um = 231.041 nA | 1.00001 | 0.95 to 1.05 | the same run; `python3 -m rhogate.reports.leak_hot` (unit deck rg_pmos_unit_off at 125 C) |
| input capacitance, gate at 0 V, gate_cap.c_X_0v_ff | G0 21.482, G1 30.1829, G2 39.5594, G3 75.012, GB 175.461 fF | units x 1.20048 fF (the PSP card: channel 0.42949 + overlap 0.566337 + fringe 0.203 + gate to bulk 0.00165 fF) + wiring 20.4588 / 28.1359 / 35.4628 / 66.8071 / 107.899 fF = 21.6593 / 30.5369 / 40.2647 / 76.4109 / 184.729 fF | 0.991815 / 0.988409 / 0.982482 / 0.981692 / 0.949825 | 0.7 to 1.3, the pins in the order of their units, and each pin more at 0 V than at VDD | `signoff sim signoff/rhogate.toml gate_cap --corner tt` (commit 9688e8f); `python3 -m rhogate.reports.gate_cap` |
| peak in-rush, 100 ps GB edge, legs off, wake.i_peak_fast_off_ma | 13.7856 mA | 64 x 210.705 uA = 13.4851 mA | 1.02228 | 0.85 to 1.15 | `signoff sim signoff/rhogate.toml wake --corner tt` (deck of 1dee983); `python3 -m rhogate.reports.wake` (unit deck rg_pmos_unit_sat) |
| peak in-rush, 40 ns GB edge, legs off, wake.i_peak_slow_off_ma | 3.74793 mA | (20.2765 + 10) pF x 0.123264 V/ns = 3.73201 mA | 1.00427 | 0.95 to 1.10 | the same runs |
| time to 99%, 100 ps GB edge, legs off, wake.t99_fast_off_ns | 5.71657 ns | 1.76305 + 3.29889 - 0.05 = 5.01193 ns | 1.14059 | 0.95 to 1.40 | the same runs |
| excursion of 7 -> 8 with G3 1 ns late, skew.exc_c07_c08_g3_late_1000ps_uv | 1432.92 uV, below the step | 0.5 mA x (1/32.5146 mS - 1/36.1375 mS) x (1 - exp(-1 ns / 0.623612 ns)) = 1231.51 uV, below (passing code 0) | 1.16354 | 0.85 to 1.5, and the side | `signoff sim signoff/rhogate.toml skew --corner tt -j 1` (commit 3a18349); `python3 -m rhogate.reports.skew` |
| the same, G3 1 ns early, skew.exc_c07_c08_g3_early_1000ps_uv | 1057.34 uV, above | 0.5 mA x (1/36.1375 - 1/40.2679 mS) x (1 - exp(-1 ns / 0.50354 ns)) - 0.5 mA x (1/36.1375 - 1/36.6525 mS) = 1030.01 uV, above (passing code 15) | 1.02653 | 0.85 to 1.5, and the side | the same runs |

**Load range.** The chord conductance beta (VSG - |VT| - V/2), with VSG - |VT| = 0.76 V at tt,
falls to 0.954 of its value between 31 and 100 mV and to 0.978 at 63 mV. The tolerances, 0.9 to
1.1 and 0.99 to 1.10, fail at half, at twice, and with G(15) or the 1 mA drop taken in place of
G(0). The hot off current is the 27 C check's i_off_check at 125 C, with its tolerance.

**Gate capacitance: not the plan's drawn-area form.** The plan (architecture, section 11) and
its issue ask for the kit's gate capacitance per unit area times W L times the units on the pin,
plus the pin's extracted wiring. Computed that way, with the oxide capacitance from the PSP
card's TOXO and the drawn W L, one unit gives 2.278 fF and GB reads 175.461 / 253.707 = 0.692,
past the 0.7 end of the 30% tolerance (G0 to G3: 0.945, 0.923, 0.887, 0.882). The cause: the
kit's card as the extracted netlist uses it (pre_layout = 0) shortens the length that its
capacitance model takes to 24.9 nm of the drawn 130 nm, so the model gives about 1.03 fF a
unit. The check therefore takes the PSP 103 terms, each parameter read by name from the card
(sg13g2_moslv_parm.lib, with the corner factors of cornerMOSlv.lib mos_tt): channel
eps0 EPSROXO WEcv LEcv / TOXO, overlap 2 eps0 EPSROXO WEcv LOV / TOXOVO, fringe 2 CFRW Wcv /
1 um and gate to bulk CGBOVL Lcv / 1 um; a test holds these terms to PSP's own lp_cox, lp_cgov
and lp_cfr from a tiny ngspice run within 1e-5. The drawn-area term is still printed
(gate_cap_unit_drawn_ff). The channel term is an upper bound: poly depletion, the inversion
layer and the card's quantum correction sit in series with the oxide, so the tt run reads 1.023
to 1.056 fF a unit against 1.200. The wiring term is the netlist the bench ran on (cells.spice
beside its run log; the same pin sums as build/extracted/rhogate_k4.spice). Two checks beside the
ratio: the pins at 0 V rise in the order of their units (a G1 / G2 swap reads 1.295 and 0.750,
inside 30%, and only the order catches it), and each pin reads more at 0 V than at VDD (swapped
states). The count leaves out the antenna diodes on G0..G3 (docs/antenna.md): about 1.0 fF each
at 0 V and tt from an ngspice run of one diode alone, and 2 to 4 fF of wiring to them, which the
extracted wiring term does hold.

**Pulsed-load settling and droop.**

| figure, tt | block figure | second figure | ratio | tolerance | made by, 2026-12-20 |
|---|---|---|---|---|---|
| t_settle of 15 -> 0, settle_pulsed.s01_c15_c00_t_settle_ns | 9.84045 ns | the first strobe at or after the gate edge (1.158 ns) + ln(100) x 20.2765 pF / 32.5146 mS (2.872 ns): the strobe at 11 ns, 9.842 ns | 0.999843 | 0.95 to 1.05 | `signoff sim signoff/rhogate.toml settle_pulsed --corner tt` (deck of f3e97ad), `... cond --corner tt --samples 0`, `... decap --corner tt`; rhogate.reports.settle_pulsed's check on the three folders |
| peak droop, settle_pulsed.droop_peak_mv | 139.387 mV | scipy.signal.lsim of R = 1 / G(0) and C = 20.2765 pF under the same packets: 139.062 mV | 1.00233 | 0.97 to 1.06 | the same runs |

t_settle: a strobe a cycle off reads 2 or 0.5, and timing from the clock edge 1.118. Since every
step settles at its first strobe, a factor of 2 in R C is not caught here, only by the droop.
Droop: the peak moves as R to the power 0.45; the triode G's sag at 140 mV adds at most 3% and
the wiring 0.2%. The tolerance fails at half and twice, with R from G(15) (1.10), and without the
decap (2.2). It was narrowed from 0.95 to 1.25 to 0.97 to 1.06 after the tt figure (1.0023) was
seen, since the first let R from G(15) through.

**Wake-up.** Fast peak: the unit deck holds the extracted rg_pmos_unit's gate and VVDD at 0 V
and VDD at 1.2 V (VSG = VSD = VDD), through the bench report's unit_run: 210.705 uA. With a
100 ps edge VVDD rises under 50 mV while GB falls, so the bias leg starts in saturation with VDD
across it. Tolerance 0.85 to 1.15: the gate bus's R C slows the edge inside the array while VVDD
already rises (lower), the bias leg's gate charge drawn from VDD during the edge adds up to about
1 mA (higher), and the source wiring degenerates by a few mV (lower); half, twice, the code-15
peak (1.27) and the slow edge's peak (0.28) fail. Slow peak: the current from VDD is the current
into every capacitance on VVDD, so it is C dV/dt at every instant, with C the decap bench's
20.2765 pF plus cload and dV/dt the largest slope of VVDD in the same transient: close to a
charge balance, so it catches a unit, sense, load or edge taken wrong, not a model error;
tolerance 0.95 to 1.10; the load left out (1.50) or counted twice (0.75) fails. Fast t99: the
bias leg as a current source until VVDD reaches VDD - I_sat / G(0), then tau = C / G(0) to 1%;
near the knee the device carries less than both asymptotes, so the block is slower; tolerance
0.95 to 1.40; half, twice and a time to 90% (0.63) fail.

**Code skew.** With G3 late the block passes through code 0 for the skew, so VVDD moves towards
code 0's level with the decap's time constant through G(0): the excursion beyond V(7) is
I (1/G(0) - 1/G(7)) (1 - exp(-t / tau)), tau = C / G(0). With G3 early it passes through code 15
and the excursion is measured above V(8). At tt the two passing codes give magnitudes within 1%
of each other (1231.5 and 1225 uV), so no ratio tolerance can tell the wrong passing code: the
check also holds the side (below for late, above for early), and a test swaps the passing codes
and fails on the side. The upper end, 1.5, allows the charge that G3's leg draws from VVDD, from
an estimate with an assumed 10 fF/um2 (a comment in the module says so).

## The transistor-level leakage study

The study's figures (the bench sca in CI, `make sca-full`) are compared with hand counts and
second computations in docs/circuit-leakage-study.md, section Second computations: the charge a
cycle against r x 1 pF x 1.2 V plus the sink's charge (a tiny U run in tests/test_sca_decks.py,
and the slope of R's charges against r in `make sca-full` on commit 9591eea: 1.199 pC a rising
output against 1.2 pC, ratio 0.999), V_end against 1.2 V - 0.5 mA / G(c), attacker (a)'s SNR
against the closed form of its decomposition (with ideal gate sources 1008 against the
transient's 872 +- 59, a ratio of 1.16), the 200 MHz filter against 1 - exp(-t / 0.796 ns), and
the estimator against synthetic traces of known SNR (tests/test_sca_snr.py). The other
attackers' SNRs are compared with the same runs at tighter tolerances (the convergence run of
that page).
