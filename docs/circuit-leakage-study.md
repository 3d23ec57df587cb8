# Transistor-level leakage study, part 1: what an attacker at VDD sees through rhogate_k4

The specification's row snr_reduction is the behavioural model of the leakage study
(docs/leakage-study.md; *rhogate-primitives: architecture*, section 6): it scales the leak by the
header's resistance and leaves out the 20 pF decap. *Fully-Digital Randomization Based
Side-Channel Security* checks its own model against transient simulation of the extracted block
with a real load (section IV, Fig. 7). This study does the same for rhogate_k4 on the extracted
netlist that signoff gives the bench (*rhogate-primitives: architecture*, section 12; design
review, round 3, R1 to R3).

**In short** (tt, 100 MHz, the held 0.5 mA sink, the leak of rising outputs, sigma = 1e-3):

- The row snr_reduction_circuit (the project's own stretch row: the least SNR_U / SNR_R over
  attackers (a) to (d), raw and filtered, at least 10) is **met**: **12.15** in CI's short form
  (180 cycles; `bash .ci/run` of commit e290ef2; 11.97 from the runs of the table below) and
  **15.39** in the full form (720 cycles; the runs of `make sca-full` on commit
  9591eea, 2026-12-21). Both are set by attacker (d), the minimum of the filtered current,
  whose SNR in R lies near the estimator's floor: its standard error is large (full form:
  SNR_R = 0.099 +- 0.039, so one standard error spans a ratio of about 11 to 25; short form:
  0.128 +- 0.089, 7 to 39). It is met only with the code edges on the data edges, both 100 ps
  after the clock edge: with the code edge 0.3 ns before the data edge, or half a cycle after
  it, the least ratio falls below 10, set by attacker (d), the minimum.
- The behavioural model's 78,486x (the row snr_reduction) is not what an attacker at VDD sees:
  the circuit gives 203x for the charge per cycle, 15x and 48x for the filtered and raw minimum,
  117x to 17,000x for the others.
- The probe's expectations (65x charge, 22x best time sample, 6x peak) are corrected, not
  confirmed: the charge attacker reads 203x, the best raw time sample 117x, the raw peak
  17,000x (its unprotected SNR is high, 4.4e5, once each sample is a 10 ps bin average: point
  samples had read 743); the weakest is the minimum, which even unprotected is a weak leak.
- An attacker who knows every cycle's code gets almost all of the charge attacker's protection
  back from the LFSR (SNR_U / SNR_L(e) = 1.2) and from ideal gate sources (1.5), but not from the
  gate drivers with random codes (16), whose charge depends on the code pair in a way an
  additive template misses.
- Against a fixed code (F) the decap filters the peak (545x raw, 569x filtered) and the time
  samples (25x raw, 5.7x filtered) but not the charge (0.98x) nor the minimum (0.5x to 1.25x):
  the trend of the paper's section IV (F below U, R below F) holds for the peak and the time
  samples; for the charge and the minimum only R lowers the SNR.
- With the LFSR's stream (L) the least ratio is 10.1 (the filtered minimum); at 500 MHz
  (tau / T = 0.3) it falls to 1.19: filtering, as the probe saw, not randomization.
- The plan's two-term decomposition, Q = Q0 + C_eff dV_end + g dcode, holds with ideal gate
  sources (C_eff = 23.2 pF, g = 2.38 fC a unit of code; closed form 1009 against the transient's
  873 +- 59) and fails with gate drivers on VDD (residual 37.6 fC of 42.9 fC; closed form 4,578
  against 1,065 +- 69): there the transition term needs a table of code pairs.

## Set-ups

Every set-up runs the same designed data sequence at tt (1.2 V, 27 C) on the extracted
rhogate_k4 that signoff writes for the bench ($SIGNOFF_NETLIST, Magic's "rc" extraction, the
kit's models from $SIGNOFF_HEADER). The bench parts are stimulus, never part of a signed-off cell:

- **Load** (benches/sca/load.sp): 8 inverters of sg13_lv_pmos (4 um, two fingers) and
  sg13_lv_nmos (2 um), L = 0.13 um, each into 1 pF; inputs the bits of x(t) from ideal sources,
  edges 50 ps long, 100 ps after the clock edge. Beside them a sink from the load's supply: a
  held 0.5 mA ("held", the row's load) or the same mean as triangular packets of 5 pC with a
  1 ns base at every clock ("packets").
- **Gate drivers** (benches/sca/drivers.sp): the code's bits reach G0..G3 through an inverter
  each (2 um / 1 um), fed from the VDD that the attacker measures; a code bit 1 drives its
  active-low gate to VSS. GB is at VSS (bias leg on). R_ideal drives G0..G3 from ideal sources
  with the same edges, the plan's comparison.
- **Phase of the edges**: the code bits' edges, 50 ps long, fall 100 ps after the clock edge,
  together with the data edges (in R, R_ideal and L; rhogate/sca/decks.py). Every figure of
  this study is at that phase. With the code edge 0.3 ns before the data edge, or half a cycle
  after it, the least ratio falls below 10, set by attacker (d), the minimum: the row
  snr_reduction_circuit is met only with the code edges on the data edges.
- **U**: the load and its sink on VDD, no header. **F**: through rhogate_k4 at code 15.
  **R**: the designed codes, a uniformly distributed code each cycle. **L**: the XSPICE LFSR
  of benches/rg_lfsr_xspice.sp, from its reset seed (codes 1, 2, 4, 9, ... period 15); the
  study checks that its gates show the Python model's stream in every cycle.
- The attacker measures the current drawn from VDD, -i(Vdd): through the header it holds the
  load's current, the decap's recharge, the gate drivers' current and the legs' own charge.

## Designed stimulus (rhogate/sca/stimulus.py)

A cycle's data transition x_prev -> x falls in a cell (r, f): r = HW(x_prev & ~x), the outputs
that rise and draw their charge from VDD, and f = HW(~x_prev & x). The 45 cells carry both
leaks: the **rising** count r (what the load really leaks) and the specification's **HW(x xor
x_prev)** = r + f. A cell has the multinomial probability 8! / (r! f! s!) (1/4)^r (1/4)^f
(1/2)^s under uniform independent data; the SNR weights cells by it, so the sequence needs every
cell, not cells in proportion.

- **Full form (720 cycles)**: each cell meets each code exactly once, so each class of either
  leak meets every code equally often. The codes follow two Euler circuits of the complete code
  graph and one of its 13-regular part: each code 45 times, every ordered code pair 2 or 3
  times (design review R3: consecutive codes must differ as independent codes do). The cells
  are ordered by a search over the data's popcount (a cycle from x_prev can hold r falls and f
  rises only if x_prev has r ones and f zeros), bounded by a count of steps, from seed 1.
- **CI's short form (180 cycles)**: each cell meets 4 distinct codes, dealt from a shuffled
  pool (each code 10 to 12 times); code pairs fall as the order falls (133 of 256 occur). A
  design with equal counts of each rising class cannot close: its rising total would exceed its
  falling total.
- **Decomposition chain (45 cycles)**: every cell once, run at each of the 16 codes held.
- **Pieces** (rhogate/sca/pieces.py): ngspice stopped near 10 us in the probe, so a set-up runs
  in pieces of at most 90 cycles, each led by 3 warm-up cycles that hold the previous cycle's
  data and code (in L the LFSR loads the previous code at the first warm-up edge). Pieces run
  side by side through spicelib's SimRunner (NGspice, one thread a run, as many runs as the
  cores the process may use); each piece's binary raw file is read with spicelib's RawRead.

## Attackers, noise and the estimator

Each piece's current is resampled onto 10 ps bins (the exact charge of each bin of ngspice's
piecewise-linear waveform over 10 ps: a probe of 100 GS/s that integrates each sample) and cut
into cycles at the clock edges:

- (a) the charge over the cycle; (b) the peak; (c) the best fixed time after the clock edge,
  the largest SNR over the 1001 samples of the cycle (the paper's max over t); (d) the minimum
  in the cycle (the paper's leak); each raw and through a first-order 200 MHz low-pass
  (tau = 0.796 ns, scipy.signal.cont2discrete with a zero-order hold at the bin width, run with
  scipy.signal.lfilter from the first sample's steady state);
- (e) one who knows every cycle's code and previous code: the same figures less their code
  terms, fitted by least squares beside the cells (one-hot code, one-hot previous code and the
  four products of previous and current code bits); reported, not judged, until the codes are
  unpredictable (*rhogate-primitives: architecture*, section 13).

**Noise** in the model's units: each attacker's noise is sigma times its own mean step per class
in U (the weighted least-squares slope of the class means against the class; for the time
attacker the largest over the samples, one stationary amplitude), added to the within-class
variance as a number; sigma = 1e-3 is the specification's lowest level, the grid runs to 1e1.

**SNR** (rhogate/sca/snr.py): Mangard's, classes weighted by their probability under uniform
data through the cells: signal = sum_k P_k (m_k - M)^2, noise = sum_c p_c [v_c + (m_c -
m_k(c))^2] + noise_sd^2, with the cell means m_c and unbiased within-cell variances v_c. The
spread of cells inside a class is noise to an attacker of that leak. The estimate takes no bias
off its signal term; its **floor** is the SNR of the same figures with the cell labels
shuffled (mean of ten fixed shuffles, seeds 1 to 10). The **standard error** is the delete-one
jackknife's over cycles. An attacker whose SNR_U lies within 3 standard errors of U's floor has
nothing to protect and is left out of the least ratio: for the leak of rising outputs none was,
in any run below; for HW(x xor x_prev) the filtered minimum was, in most set-ups.

## Tables (leak of rising outputs, sigma = 1e-3)

**CI's short form** (the row's figure; 180 cycles; the runs of `signoff sim signoff/rhogate.toml sca --corner tt` of the code of commit 9591eea, 2026-12-21, 499 CPU-s of ngspice, their figures by `python3 -m rhogate.sca.study ci --from` with the bin averages of this page's commit):

| attacker | kind | SNR_U +- SE | floor_U | SNR_R +- SE | SNR_U / SNR_R | known code: SNR_U / SNR_R(e) |
|---|---|---|---|---|---|---|
| (a) charge | raw | 2.163e+05 +- 36 | 0.031 | 813.8 +- 1.7e+02 | 265.8 | 13.62 |
| (a) charge | filtered | 2.2e+05 +- 3.7e+02 | 0.031 | 815.4 +- 1.7e+02 | 269.8 | 13.75 |
| (b) peak | raw | 4.404e+05 +- 3.2e+04 | 0.031 | 23.02 +- 10 | 1.913e+04 | 1.365e+04 |
| (b) peak | filtered | 6.745e+05 +- 1.6e+03 | 0.031 | 219.6 +- 36 | 3072 | 1680 |
| (c) time | raw | 3.426e+05 +- 3.3e+04 | 0.0476 | 3774 +- 6e+02 | 90.78 | 69.62 |
| (c) time | filtered | 1.032e+06 +- 1.4e+03 | 0.0353 | 4520 +- 7e+02 | 228.3 | 71.8 |
| (d) minimum | raw | 0.76 +- 0.0012 | 0.0271 | 0.03959 +- 0.063 | 19.19 | 5.831 |
| (d) minimum | filtered | 1.531 +- 0.0037 | 0.0242 | 0.1279 +- 0.089 | 11.97 | 8.729 |

Least ratio 11.9703, set by (d) minimum, filtered; no attacker was left out.

**Full form** (720 cycles; the runs of `make sca-full` on commit 9591eea, 2026-12-21, their figures by `python3 -m rhogate.sca.study full --from`; the tables of every set-up and both leaks are in the generated report docs/circuit-leakage/report.md). The ratio SNR_U / SNR_X of each attacker, and in brackets the known-code attacker's SNR_U / SNR_X(e):

| attacker | kind | F, code 15 | R | L, the LFSR | R, ideal gate sources | R, packet load | R, 500 MHz |
|---|---|---|---|---|---|---|---|
| (a) charge | raw | 0.9795 | 203.1 (15.95) | 207.8 (1.232) | 247.8 (1.501) | 155.7 (15.15) | 41.59 (37.54) |
| (a) charge | filtered | 0.8468 | 208.1 (16.18) | 212 (1.104) | 254 (1.353) | 158.3 (15.31) | 6.971 (6.508) |
| (b) peak | raw | 544.6 | 1.722e+04 (1.29e+04) | 1.363e+04 (8705) | 5802 (3299) | 4915 (895.2) | 47.28 (39.8) |
| (b) peak | filtered | 569.1 | 3075 (1437) | 2582 (1418) | 2801 (952.3) | 1.481e+04 (5071) | 2.96 (2.741) |
| (c) time | raw | 25.12 | 117.1 (89.33) | 226 (182.8) | 130.1 (97.41) | 4433 (387.9) | 16.17 (14.15) |
| (c) time | filtered | 5.678 | 188.7 (71.95) | 228.3 (65.77) | 169.4 (72.36) | 2569 (379.3) | 7.561 (6.916) |
| (d) minimum | raw | 1.251 | 47.87 (9.589) | 11.07 (0.9669) | 38.92 (50.34) | 119.1 (23.29) | 1.527 (1.443) |
| (d) minimum | filtered | 0.4987 | 15.39 (7.689) | 10.1 (6.152) | 22.95 (4.513) | 57.3 (30.92) | 1.188 (1.134) |

![SNR against sigma for U, F, R and L, each attacker, leak of rising outputs (make sca-full)](circuit-leakage/snr-sigma-rising.png)

The same for HW(x xor x_prev): circuit-leakage/snr-sigma-hd.png. Least ratios:

- R: least ratio 15.39, (d) minimum filtered.
- F: least ratio 0.4987, (d) minimum filtered.
- L: least ratio 10.1, (d) minimum filtered.
- R_ideal: least ratio 22.95, (d) minimum filtered.
- R_packets: least ratio 57.3, (d) minimum filtered.
- R_500: least ratio 1.188, (d) minimum filtered.

The packet load and 500 MHz are each against their own U (the same load on VDD). The U set-up's SNR at sigma = 1e-3 with the held sink: charge 2.16e+05, raw peak 4.4e+05, best raw time 3.69e+05, raw minimum 0.76, filtered minimum 1.52; the minimum is a weak leak even without the header: within a class of rising outputs the cells' spread (the falling count f moves the dip at the data edge) is larger than the class step.

**The specification's leak, HW(x xor x_prev).** Under uniform data the rising outputs inside a class of HW(x xor x_prev) are Binomial(d, 1/2): that spread is noise to this leak, so SNR_U of the charge attacker is 0.496 at sigma = 1e-3, and R cannot lower it (ratio 1.003; every other attacker between 0.98 and 1.53 but the minimum: raw 13.5, filtered left out at its floor). The ratio of this leak says nothing of the header, which is why the row is judged on the leak the load really has.

## Convergence

**How the tolerances were chosen (a probe; its scripts are not committed).** One 20-cycle piece
of R at 14 settings against a reference at a largest step of 5 ps and reltol 1e-6 (751 s of
analysis time for 23 cycles), each per-cycle figure as bin averages: the decks' setting
through the header (reltol 1e-4, trtol 1, largest step 100 ps; 2.6 CPU-s a cycle) held the
charge within 0.001 of R's within-class spread, the raw and filtered peak within 0.043 and
0.017, the raw and filtered minimum within 0.036 and 0.035, the filtered samples within 0.031
(RMS against the median spread), the raw samples within 0.86. The default reltol 1e-3 missed
the filtered minimum by 0.5 to 1.7 of its spread at any step; a largest step of 1 ns missed the
peaks by 1.5 to 2 spreads. The first probe took point samples of ngspice's waveform at 10 ps:
they missed up to 14 fC of a cycle's charge at edges that ngspice resolves in steps of a few ps,
which is why the study takes bin averages. U's noise at sigma = 1e-3 is a thousandth of a class
step, so U runs at a largest step of 10 ps and reltol 1e-5 (0.4 CPU-s a cycle without the
header).

**The convergence run** (committed: `python3 -m rhogate.sca.convergence FOLDER`, the short form's
U and R again at a largest step of 20 ps with reltol 1e-5 through the header and 5 ps with
reltol 1e-6 in U; the runs of 2026-12-21 in the folder of `signoff sim signoff/rhogate.toml sca
--corner tt`, the tables by `--again` on commit e290ef2):

| attacker | kind | SNR_U deck | SNR_U tight | SNR_R deck | SNR_R tight | ratio deck | ratio tight | deck / tight |
|---|---|---|---|---|---|---|---|---|
| (a) charge | raw | 2.1632e+05 | 2.1631e+05 | 813.79 | 815.03 | 265.82 | 265.4 | 1.0016 |
| (a) charge | filtered | 2.1995e+05 | 2.1995e+05 | 815.37 | 815.47 | 269.76 | 269.72 | 1.0002 |
| (b) peak | raw | 4.404e+05 | 7.9601e+05 | 23.016 | 22.565 | 19134 | 35277 | 0.5424 |
| (b) peak | filtered | 6.7452e+05 | 6.7351e+05 | 219.56 | 219.46 | 3072.1 | 3068.9 | 1.0011 |
| (c) time | raw | 3.4261e+05 | 7.9679e+05 | 3774.1 | 3879.6 | 90.777 | 205.38 | 0.4420 |
| (c) time | filtered | 1.0318e+06 | 1.0269e+06 | 4520.3 | 4572.2 | 228.26 | 224.6 | 1.0163 |
| (d) minimum | raw | 0.76 | 0.75987 | 0.039595 | 0.039276 | 19.195 | 19.347 | 0.9921 |
| (d) minimum | filtered | 1.5306 | 1.5248 | 0.12787 | 0.11975 | 11.97 | 12.733 | 0.9401 |

The row's figure moves from 11.97 to 12.73 (6%): the decks' tolerances understate it. Every
SNR_R is within 5% of the tighter run's, and so is every ratio but two: the raw peak's and the
raw samples', whose U SNR at sigma = 1e-3 is set by the solver (it rises from 4.4e5 to 8.0e5 and
from 3.4e5 to 8.0e5). Their ratios are not settled; at the decks' tolerances they are lower
bounds (19,000 and 91 in the short form, 17,000 and 117 in the full form), far above the least
ratio, which they do not set.

## Decomposition of the charge attacker (design review R3)

Q0(cell, c) and V_end(c) come from the held-code runs: the 45-cycle chain of every cell at each
of the 16 codes, for each load (32 runs of `make sca-full`). The transition term T(c', c) is
fitted to the randomized transient's charge less Q0(cell, c) (rhogate/sca/decompose.py):

- **two-term**, the plan's form: T = C_eff (V_end(c) - V_end(c')) + g (c - c') + a constant, by
  least squares (numpy.linalg.lstsq). V_end(c) is nearly linear in c, so C_eff and g are nearly
  the same column (their code differences correlate at 0.998): the sum is well fitted, each alone
  weakly (tests/test_sca_decompose.py).
- **pair table**: T(c', c) is each ordered pair's mean residual in the transient itself (2 or 3
  cycles a pair). It assumes no form, and since it comes from the transient it is no independent
  check of it; it shows whether the charge is Q0 plus a function of the code pair.

Attacker (a)'s SNR then follows in closed form over the true law of code pairs: independent
uniform codes (256 pairs) or the LFSR's 15 transitions. At sigma = 1e-3 (full form, `make
sca-full` on commit 9591eea; the whole sigma grid is in docs/circuit-leakage/report.md):

| set-up | load, gates | RMS of charge less Q0 | left by two-term | left by pair table | C_eff | g | SNR_R transient | two-term, uniform | pair table, uniform | two-term, LFSR pairs |
|---|---|---|---|---|---|---|---|---|---|---|
| R | held, drivers on VDD | 42.9 fC | 37.6 fC | 1.82 fC | 149 pF (not physical) | -26.3 fC | 1065 +- 69 | 4578 | 1133 | 9602 |
| R_ideal | held, ideal sources | 45.5 fC | 3.23 fC | 1.84 fC | 23.2 pF | 2.38 fC | 873 +- 59 | 1009 | 1007 | 1905 |
| R_packets | packets, drivers on VDD | 40.3 fC | 37.6 fC | 0.73 fC | not determined | -7.98 fC | 1389 +- 113 | 10,610 | 1355 | 12,660 |

- **Ideal gate sources: the plan's decomposition holds.** C_eff = 23.2 pF is the decap's 20.2 pF
  and the wiring's and load's share; g = 2.38 fC a unit of code (the probe saw about 1.7 fC),
  the legs' own charge. Its closed form, 1009, is 1.16 times the transient's 873 (2.3 of the
  transient's standard errors); the pair table's, 1007. The LFSR's transitions give about twice
  the SNR of uniform codes (1903): its 15 steps are smaller on average than independent codes'.
- **Gate drivers on VDD: the two terms miss most of it.** A leg turned off charges its gate
  (25 to 79 fF) from VDD through its driver's PMOS; a leg turned on discharges it into VSS: the
  charge from VDD depends on which legs turn off and which turn on, not on the code difference. The two-term fit leaves 37.6 fC of
  42.9 fC and its closed form (4,578) is 4.3 times the transient's SNR; with the table of pairs
  the residual is 1.8 fC and the closed form (1133) is within 1 standard error of the transient
  (1065 +- 69). The plan's decomposition is right only without the drivers; the charge attacker's
  figure with drivers comes from the transient (and the pair table), and a designer reading the
  plan's two terms would overstate the protection about 4x.
- **Packets: V_end does not move** (1.199977 V to 1.199995 V over the codes, against 1.184763 V
  to 1.187680 V with the held sink), so the C_eff term vanishes, as the review's probe saw, and
  C_eff cannot be fitted (a listed miss of tests/test_sca_decompose.py). The charge attacker's
  ratio is 156 with packets against 203 with the held sink: the held sink's V_end term adds to
  the randomization, but most of it is the transition charge of the legs and their drivers.


## Second computations

Each kind of figure the study reports, against a hand count or a second computation:

| figure | study | second figure | how |
|---|---|---|---|
| charge a cycle, U | 9.851 / 4.980 / 6.213 / 13.487 / 5.000 pC over five cycles | r x 1 pF x 1.2 V + 0.5 mA x 10 ns = 9.8 / 5.0 / 6.2 / 13.4 / 5.0 pC | tests/test_sca_decks.py (a tiny U run; +1.07% a rising output, -2.5 fC a falling one; a factor of 2 or falling outputs counted as rising miss by more than 10 tolerances) |
| charge a cycle, R (full form) | slope 1.199 pC a rising output | 1 pF x 1.2 V = 1.2 pC | the slope of the transient's charge against r (`make sca-full` on commit 9591eea): 0.999 |
| charge a cycle, R_ideal | RMS of charge less (r x 1.2 pC + 5 pC + the two-term fit) | 12.4 fC, against 1.2 pC a rising output | the same run |
| V_end through the header | 1.184763 V at code 0 to 1.187680 V at code 15 | 1.2 V - 0.5 mA / G(c): 1.2 - 0.5 mA / 32.5 mS = 1.18462 V at code 0 (the cond bench's G(0)) | the held-code runs; tests/test_sca_decks.py holds V_end within 36 uV of it on a stand-in block |
| SNR of attacker (a) in R_ideal | 873 +- 59 (transient) | 1009 (the plan's decomposition in closed form) | section Decomposition: 1.16 |
| SNR of attacker (a) in R | 1065 +- 69 | 1133 (pair table, closed form) | section Decomposition; not independent of the transient |
| the 200 MHz filter | 1 - exp(-t / 0.796 ns) on a step | the closed form, within 1e-12 | tests/test_sca_attackers.py |
| Mangard SNR, standard error, floor | synthetic traces of known SNR | closed forms; delete-one loop | tests/test_sca_snr.py |
| attackers (b) to (d) | the SNRs of the short form | the same form at tighter tolerances | section Convergence |

V_end at code 0 reads 1.184763 V in the chain's runs against 1.18462 V from 0.5 mA / G(0): 0.14 mV
(1% of the drop) above the DC figure, whose G(0) is the cond bench's at a 1 mA load and which
counts no load current but the sink; the cause was not run down.

## What the behavioural model gets right and wrong

The behavioural model (docs/leakage-study.md) scales the leak by the header's resistance
R(c) / R_ref and draws a new code each cycle, with no decap: its row snr_reduction reads
78,486 at sigma = 1e-3 (the snr bench in CI).

- **Right:** a random code each cycle lowers every attacker's SNR at low noise, here by 15x to
  17,000x (R, full form), and an attacker who knows the codes gets most of the charge attacker's
  protection back from the LFSR (1.2x left), as the plan expected.
- **Wrong:** the decap returns each cycle's charge to the load within the cycle (tau = R C
  about 0.6 ns against 10 ns), so the charge drawn from VDD a cycle is the load's own charge
  plus a transition term; the header does not scale the leak. The randomization comes from the
  transition term (the legs' and their drivers' charge, C_eff dV_end with a held sink), not from
  R(c). The model's 78,486x is 390 times the circuit's charge figure and 5,100 times its least
  ratio; at 500 MHz (tau / T = 0.3) the header mostly filters.
- **Missing from the model:** the gate drivers' charge, which depends on the pair of codes and
  which an additive template of codes does not remove; the spread of the
  falling inputs' coupling within a class, which makes the minimum a weak leak in U; and the
  difference between the specification's leak HW(x xor x_prev) and what the inverters really
  leak (the rising outputs): on the specification's leak the circuit's U SNR is 0.5 at any low
  noise, so no header can lower it.

## Runs and budget

| run | what | cost |
|---|---|---|
| CI: the bench sca in `signoff run` (`python3 -m rhogate.sca.study ci`) | U and R, 180 cycles each, 2 pieces each, at tt | 499 CPU-s of ngspice (`signoff sim signoff/rhogate.toml sca --corner tt`, 2026-12-21: R's pieces 219 and 237 s, U's 36 and 46 s at a 10 ps step), 8 min 36 s of user CPU for the whole `signoff sim` with its extraction; in `bash .ci/run` of commit 9591eea on two cores of a loaded machine, 1029 CPU-s of ngspice and 531 s of wall time |
| `make sca-full` (the bench sca_full) | U, F, R, L, R_ideal, U and R with packets, U and R at 500 MHz (720 cycles each), the 32 held-code runs of the chain | 18,915 CPU-s of ngspice (5.3 CPU-hours), 56 min of wall time on six cores (`taskset -c 0-5`, 2026-12-21, commit 9591eea), 300 min of user CPU in all; its peak memory was not recorded |
| `python3 -m rhogate.sca.study full --from FOLDER` | the tables again from the run's raw files | 80 s of wall time, 8 min of user CPU (numpy's threads) |
| `python3 -m rhogate.sca.convergence FOLDER` | the short form again at the decks' tolerances and at tighter ones | 638 CPU-s of ngspice at the decks' tolerances and 2,098 at the tight ones, 21 min of wall time with six cores allowed (2026-12-21) |

The CI form's CPU-minutes are in docs/ci-budget.md. One ngspice thread a run; pieces run side by
side, as many as the cores the process may use (`os.sched_getaffinity`); every count is fixed
(cycles, pieces, seeds), and the runner's own limit of 6 hours a run is a guard behind signoff's
limit of the bench (40 minutes for sca, 300 for sca_full).

## Listed misses

1. **The row's figure is close to its limit and noisy.** Both forms set the least ratio by the
   minimum of the filtered current, whose SNR in R lies near the estimator's floor: the short
   form reads 11.97 with SNR_R = 0.128 +- 0.089 (a ratio of about 7 to 39 within one standard
   error), the full form 15.39 with 0.099 +- 0.039 (about 11 to 25). The signal term carries no
   bias correction, so an SNR near the floor reads high and its ratio low.
2. **The plan's two-term decomposition does not hold with gate drivers on VDD** (section
   Decomposition): its closed form overstates the randomized SNR 4.3x. The table of code pairs
   fits, but it is taken from the same transient, so with drivers the decomposition is no
   independent check of the charge attacker.
3. **C_eff is not determined with the packet load** (V_end moves 18 uV over the codes): the
   report prints the fit's 5,713 pF, which means nothing (tests/test_sca_decompose.py, xfail).
4. **Attacker (e) is an additive template** (code, previous code, bit products): with random
   codes through the drivers it leaves the charge attacker 17x (a template of code pairs would
   leave about 1x, as the pair table shows); with the LFSR it leaves 1.3x.
5. **The per-cycle probe that chose the tolerances** (a 20-cycle piece of R at 14 settings
   against 5 ps and reltol 1e-6, and U at four) ran from scripts that are not committed; the
   committed convergence run is the short form's (section Convergence).
6. **Only tt, one load size, no mismatch.** The inverters' and drivers' sizes are the bench's
   choice (4 um / 2 um into 1 pF, 2 um / 1 um into the gates); the raw peak with ideal gate
   sources (10.4x) shows how much the drivers move the figure.
7. **500 MHz**: the least ratio is 1.2 (reported, not judged): the header filters, it does not
   randomize, at tau / T = 0.3.
8. **CI's short form balances no code pairs**: 133 of the 256 ordered pairs occur (the full form
   has every pair 2 or 3 times).
9. **The jackknife of the best time sample** overstated the spread about 1.7x on a synthetic case
   where many samples leak alike (tests/test_sca_snr.py, xfail).
10. **V_end of the chain at code 0** lies 0.14 mV above 1.2 V - 0.5 mA / G(0); not run down.
11. **The raw peak's and the raw samples' ratios are not settled** (section Convergence): U's SNR
    of these two at sigma = 1e-3 is set by the solver at the decks' tolerances, so their ratios
    are lower bounds; the convergence run covers the short form only, and the full form runs at
    the same tolerances.
12. **The datasheet's circuit table** is of the run it names; the figures of this page's first
    runs were taken with point samples and are given here as bin averages (`--from`), so the
    datasheet and this page agree only where they name the same run.
