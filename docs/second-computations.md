# Second computations for the benches

The project checks every kind of bench figure that signoff does not simulate again. It compares
each one, at one point, with a closed-form estimate or with a second simulation. The comparison
is tight enough to catch a factor of 2, a swapped edge or a swapped sense. This page covers the
four kinds that the cond, drop and leak benches print, the settle bench's t_settle and the snr
bench's ratio_low_noise (rhogate-primitives: architecture, sections 3, 4 and 6). Each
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
