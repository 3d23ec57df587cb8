# Sizing of the unit leg

This page sizes the unit leg of rhogate_k4 against the drop, matching and leakage rows of the
specification, and answers finding B3 of the design review (dummies could use the leakage
headroom) at schematic level. It keeps the drawn unit, W = 1 um and L = 0.13 um, and names the
size to move to if a later bench takes the margin.

Every figure of the study on this page comes from one run of `make sizing` on a fresh clone
of the block with its 67 um decap tiles, started at 00:05 UTC on 2026-12-20: 258 ngspice runs
and one KLayout run, 5 min 39 s on a shared 8-core machine with two ngspice runs at once,
16.3 CPU-minutes (15 min 53 s user, 23 s system). An earlier run on 2026-12-19, with the first
66.6 um tiles, printed the same simulated figures; only the block areas changed. The target prints each figure as `name = number`, the unit in the
name, and exits non-zero when a netlist is missing or a run fails or prints no readable figure.

    make sizing

## What the study runs

Every run is on the **schematic netlist** of rhogate_k4, with no wiring resistance or
capacitance. The study writes it at each unit size with the block's own netlist function
(`rhogate_k4.netlist_lines` with the unit width and length as arguments; the product's netlist
and layout come from the same functions at their defaults and are unchanged). Each unit is one
leg finger between its source-side and drain-side finger dummies, one `sg13_lv_pmos` line a
finger; the 40 edge-dummy sites and the 2 fillers are in the netlist at the same finger size.

Each deck takes the header of sign-off's own run decks, as read from those decks: a title
line; the kit's corner libraries `cornerMOSlv.lib` and `cornerMOShv.lib` at `mos_tt`, `mos_ss` or `mos_ff`,
`cornerRES.lib` at `res_typ`, `res_wcs` or `res_bcs`, `cornerCAP.lib` at `cap_typ`, `cap_wcs`
or `cap_bcs`, `cornerHBT.lib hbt_typ` and `cornerDIO.lib dio_tt`; `.option seed=N`, `.temp T`,
`.param vdd=V`; the netlist; then the bench. A mismatch sample takes the `_mismatch` sections
(`mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch`, `hbt_typ_mismatch`; `dio_tt`
stays) with seed N = 1 to 30. The kit's `.spiceinit` sits beside every deck and loads its OSDI
models. Corners, supplies and temperatures are those of the specification (the plan, section 3).

| figure | bench | corner |
|--------|-------|--------|
| drop | `rhogate/studies/drop.sp`: 1 mA DC sink from VVDD, code 0 (G0..G3 at VDD, GB at 0 V); prints vdrop_mv = VDD - VVDD | ss: mos_ss, res_wcs, cap_wcs, 1.08 V, 125 C |
| DNL | `benches/cond.sp`, the cond bench: G(c) at a 1 mA sink for c = 0..15, end-point LSB = (G(15) - G(0)) / 15, prints dnl_max_lsb = largest abs DNL(c) | tt: 1.2 V, 27 C; 30 mismatch samples |
| off current | `rhogate/studies/leak.sp`: G0..G3 and GB at VDD, VVDD held at 0 V, no load; prints i_off_na, the current drawn from VDD | ff: mos_ff, res_bcs, cap_bcs, 1.32 V, at 27 C as the leak_off row |
| area | `rhogate/studies/sizing_area.py`: the leg array and the block drawn by their generators at the unit size, bounding box | drawn, no corner |

Worst DNL is the largest dnl_max_lsb over the 30 samples, the first seed winning a tie.

## The table

| unit W / L (um) | drop at ss (mV) | worst DNL over 30 samples at tt (LSB) | off current at ff, 27 C (nA) | leg array area (um2) | block area (um2) |
|-----------------|-----------------|---------------------------------------|------------------------------|----------------------|------------------|
| 0.5 / 0.13 | 92.29 | 0.192 (seed 24) | 25.4 | 2,166.8 | 16,798.7 |
| **1 / 0.13, drawn** | **45.33** | **0.156 (seed 24)** | **41.0** | **2,392.9** | **16,798.7** |
| 2 / 0.13 | 22.75 | 0.140 (seed 21) | 69.4 | 2,845.2 | 17,889.9 |
| 2 / 0.26 | 45.09 | 0.066 (seed 24) | 8.46 | 3,142.0 | 18,201.4 |
| limit (row) | <= 100 (rail_drop) | <= 0.5 (dnl_mc) | < 100 (leak_off, stretch) | | <= 50,000 (area) |

All 30 samples are monotonic at every size. The longer length is W = 2 um at L = 0.26 um
because it keeps the drawn W/L, so it keeps the drop (45.09 against 45.33 mV at ss), and has
four times the gate area, whose square root divides the kit's threshold and mobility mismatch
terms (see the last section). The block area at W = 0.5 um equals the drawn one: the block is
68.2 um tall at both, the height of the decap tiles, with the array 52.7 and 58.2 um tall
beside them.

The table rounds the printed figures SIZE.vdrop_ss_mv, SIZE.dnl_mc_max_lsb with
SIZE.dnl_mc_worst_seed, SIZE.i_off_ff27_na, SIZE.array_area_um2 and SIZE.block_area_um2, where
SIZE is w0p5_l0p13, w1_l0p13, w2_l0p13 or w2_l0p26.

At the drawn unit the margins are: drop 54.7 mV under the 100 mV row, worst DNL 0.344 LSB under
the 0.5 LSB row, off current 59 nA under the 100 nA stretch row.

Areas are bounding boxes of the GDS that `make sizing` writes to build/sizing/SIZE/. The
generators drew every variant. The kit's KLayout DRC deck, run on 2026-12-19 as

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=build/sizing/SIZE/CELL.gds --topcell=CELL --mp=1 --no_density

on the leg array and the block of each of the four sizes (the same layouts as the run above,
compared with KLayout's LayoutDiff), reported 0 errors in all eight. That is the
kit's deck run directly, not the sign-off run; LVS and extraction were not run on the variants,
so no variant is signed off.

## Finger dummies at the drawn unit (design review, finding B3)

Off current at ff, 1.32 V, 27 C, drawn from VDD, with G0..G3 and GB at VDD and VVDD at 0 V.
The off width counts the fingers with VDD on one diffusion and VVDD on the other, on the 79 leg
sites and the 2 fillers.

| leg fingers, left to right | off width (um) | off current (nA) |
|----------------------------|----------------|------------------|
| drawn: source-side dummy with every terminal on VDD; leg; drain-side dummy with gate on VDD and outer diffusion on VVDD | 81 | 41.01 |
| the leg finger alone, no finger dummies | 81 | 40.24 |
| B3 failing case: drain-side dummy with its outer diffusion on VDD | 162 | 80.78 |

With its outer diffusion on VDD the drain-side dummy is a second off leg with the full 1.32 V
across it, and the off current doubles (80.78 nA, 1.97 times the drawn figure), leaving 19 nA
under the stretch row before any other leakage. With the outer diffusion on VVDD, as drawn, the
dummy's channel has Vds = 0 and the dummies add 0.77 nA (1.9%) over no dummies at all. With no
drain-source voltage on their channels, that can only flow from VDD through the dummies' gates
(on VDD) and their well junctions into their diffusions on VVDD; the study did not split it by
device. This is why the drawn connection was chosen.

The five gate sources draw a further 0.30 nA at the drawn unit (i_gates_na, not part of the
leak_off figure, which is the current from VDD).

## Against the plan's figures

The plan (section 1) gives figures of stand-in probes (79 separate legs, no wiring) and of the
block as first drawn (extracted rc netlist). On the extracted block, the first cond run with its
30 samples (`signoff sim signoff/rhogate.toml cond --corner tt` of 2026-12-19, 66.6 um tiles)
gave a worst dnl_mc of 0.165 LSB at tt, and `signoff run signoff/rhogate.toml` of 2026-12-19 with
the 67 um tiles 0.146 LSB (Benches, section "Monte Carlo").

| figure at W = 1 um, L = 0.13 um | this study (schematic) | stand-in probes | extracted block |
|---------------------------------|------------------------|-----------------|-----------------|
| drop at ss, 1 mA, code 0 | 45.33 mV | 45.3 mV | 45.6 mV |
| drop at tt, 1 mA, code 0 | 30.49 mV | 30.5 mV | 30.8 mV |
| worst DNL over 30 samples at tt | 0.156 LSB | 0.17 LSB | 0.165 LSB (66.6 um tiles) and 0.146 LSB (67 um tiles) |
| off current at ff, 27 C | 41.0 nA, 0.506 nA per um | about 40 nA, 0.5 nA per um | 40.7 nA |

The drop at tt, 30.4877 mV, equals the schematic figure of *Wiring of the leg array*, section
"Resistance at code 0" (30.4877 ohm at 1 mA), which another deck made from the same netlist.

The worst DNL of 30 samples is itself a draw. The kit's mismatch library gives every device
instance its own deviations with `agauss` as the netlist is read, so the same seeds give the
79 separate legs of the stand-in probes, the extracted block and this 363-finger schematic
different samples. The worst of 30 moves a good deal from one set of draws to another: in this
study two sets of 30 samples at the drawn unit with nearly the same mean (0.0708 and 0.0697
LSB, all terms and the length term alone, in the last section) have worsts of 0.156 and 0.202
LSB. The 0.146 to 0.17 LSB of the netlists (schematic, extracted at both tile sizes, stand-in) differ by much less than that. The
samples of the four sizes come from one seed list on netlists of one structure, so the sizes are
compared on the same draws (seed 24 is the worst at three of them).

The plan's 80 nA for W = 2 um scaled the 0.5 nA per um of W = 1 um. The study gives 69.4 nA:
the off current per um of off width at ff and 27 C falls with the width at L = 0.13 um,
0.628, 0.506 and 0.428 nA per um at W = 0.5, 1 and 2 um. At L = 0.26 um it is 0.052 nA per um.

## Why a wider unit does not match better at L = 0.13 um

The worst DNL hardly moves from W = 0.5 to 2 um at L = 0.13 um (0.192, 0.156, 0.140 LSB; means
of 0.075, 0.071, 0.071 LSB), while doubling L halves it. The kit's ngspice mismatch parameters
for the low-voltage PMOS give each finger a deviation of its drawn length of 2 nm
(sg13g2_lv_pmos_dl_mm, one sigma, absolute) and of its width of 4 nm (sg13g2_lv_pmos_dw_mm),
and shift delvto and factuo by 2.2 mV and 0.33% over sqrt(W L / um2). At L = 0.13 um the length
term is 1.5% of every finger's length whatever its width. The study runs the 30 samples again
at W = 1 and 2 um with some of these terms set to 0 after the kit's libraries are loaded
(printed as SIZE.dnl_mc_l_only_max_lsb, SIZE.dnl_mc_without_l_max_lsb and their _mean_lsb):

| unit W / L (um) | all terms: worst / mean (LSB) | length term only: worst / mean (LSB) | all but the length term: worst / mean (LSB) |
|-----------------|-------------------------------|--------------------------------------|---------------------------------------------|
| 1 / 0.13 | 0.156 / 0.0708 | 0.202 / 0.0697 | 0.0687 / 0.0282 |
| 2 / 0.13 | 0.140 / 0.0706 | 0.209 / 0.0722 | 0.0446 / 0.0191 |
| 2 / 0.26 | 0.066 / 0.0283 | not run | not run |

The length term alone gives the same mean at both widths and makes most of the total; the
other terms fall by 0.68 from W = 1 to 2 um, near 1/sqrt(2). At L = 0.13 um a wider unit buys
drop, not matching. A longer unit cuts the length term and, at W = 2 um, L = 0.26 um, the
others too: mean 0.028 LSB, worst 0.066 LSB. (A worst of one term alone can exceed the worst of
all terms: each is the largest of 30 draws.)

## Recommendation

Keep the unit at W = 1 um, L = 0.13 um for the first block. On these schematic figures it holds
every row it bears on with margin: drop at ss 45.3 mV against 100 mV, worst DNL 0.156 LSB
against 0.5 LSB, off current at ff and 27 C 41.0 nA against the 100 nA stretch row.

- W = 0.5 um: drop at ss 92.3 mV leaves 7.7 mV to the row before the wiring (the extracted
  drawn block measured 45.6 mV at ss against 45.33 mV here), and matching is no better. Not
  taken.
- W = 2 um, L = 0.13 um: halves the drop, but the off current rises to 69.4 nA (31 nA under
  the stretch row) and the matching does not improve (mean 0.071 LSB). Not taken.
- W = 2 um, L = 0.26 um: the same drop as the drawn unit (45.1 mV), worst DNL 0.066 LSB and
  8.5 nA off, for 749 um2 more array (+31%) and 1,402.7 um2 more block (+8%, 18,201 um2 against
  the 50,000 um2 row). Each unit has four times the gate area and twice the gate width, so the
  code drivers switch between two and four times the gate capacitance (overlap grows with W,
  channel with W L); that was not simulated, and the settle bench was not run at this size.
  This is the size to move to if a later bench on the extracted block (settle, leak, dnl_mc)
  takes the DNL or leakage margin; the move needs the settle bench at this size and the drc,
  lvs and pex items of `signoff run` before it is taken.

The product's unit size is unchanged by this study.

## Files

| file | what it is |
|------|------------|
| rhogate/studies/sizing.py | the study: writes the netlists and decks to build/sizing, runs ngspice, prints the figures |
| rhogate/studies/sizing_area.py | draws the leg array and the block at each size under `klayout -zz`, prints their areas |
| rhogate/studies/drop.sp, leak.sp | the drop and off-current bench bodies |
| tests/test_sizing.py | deck composition, log reading, the worst sample, the variant netlists, the drawn area |

Each run leaves its deck and its ngspice log side by side in build/sizing/SIZE/.
