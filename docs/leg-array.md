# Leg array rg_leg_array_k4

The leg array holds every PMOS unit of the k = 4 header: the legs of 1, 2, 4 and 8 units, the
bias leg of 64 units and two fillers, 81 sites in a 9 x 9 grid. A ring of 40 edge-dummy sites
surrounds the grid, so the array is 11 x 11 sites, and a guard ring surrounds all of it.

![rg_leg_array_k4](img/rg_leg_array_k4.png)

## Placement

Every weight, the bias included, has its centroid exactly on the centre site, so a linear
gradient across the array moves every leg's conductance by the same fraction. The LSB (G0) sits
on the centre site and the 2-unit leg (G1) on the two sites beside it. Every other weight takes
pairs of sites that are point-symmetric through the centre, nearest pairs first, so the binary
legs stay close together in the middle of the array and see the same surroundings. The bias
takes the pairs after them, and the two outermost spare sites, at opposite corners, are fillers.

```
EDGE EDGE EDGE EDGE EDGE EDGE EDGE EDGE EDGE EDGE EDGE
EDGE FILL   GB   GB   GB   GB   GB   GB   GB   GB EDGE
EDGE   GB   GB   GB   GB   GB   GB   GB   GB   GB EDGE
EDGE   GB   GB   GB   GB   G3   GB   GB   GB   GB EDGE
EDGE   GB   GB   GB   G3   G2   G2   G3   GB   GB EDGE
EDGE   GB   GB   G3   G1   G0   G1   G3   GB   GB EDGE
EDGE   GB   GB   G3   G2   G2   G3   GB   GB   GB EDGE
EDGE   GB   GB   GB   GB   G3   GB   GB   GB   GB EDGE
EDGE   GB   GB   GB   GB   GB   GB   GB   GB   GB EDGE
EDGE   GB   GB   GB   GB   GB   GB   GB   GB FILL EDGE
EDGE EDGE EDGE EDGE EDGE EDGE EDGE EDGE EDGE EDGE EDGE
```

The map above is printed by `python3 -m rhogate.placement`. The same function places any k. The
grid is the smallest odd square that holds 2^(k+2) + 2^k - 1 units, and the spare sites are
fillers.

| k | grid | units | fillers | edge-dummy sites |
|---|------|-------|---------|------------------|
| 2 | 5 x 5 | 19 | 6 | 24 |
| 3 | 7 x 7 | 39 | 10 | 32 |
| 4 | 9 x 9 | 79 | 2 | 40 |
| 5 | 13 x 13 | 159 | 10 | 56 |
| 6 | 19 x 19 | 319 | 42 | 80 |

`tests/test_placement.py` checks the counts, the exact centroid and the point symmetry for k = 2
to 6. `map_problems` in rhogate/placement.py runs the same checks, and the array generator
refuses a map that fails them.

## Sites

Each weight and filler site holds the cell `rg_leg`, which is the drawing of rg_pmos_unit
without its n-tap. It has three fingers on one active: a source-side dummy with every terminal on
VDD, the leg, and a drain-side dummy with its gate on VDD and both diffusions on VVDD. Each
edge-dummy site holds the cell `rg_edge_dummy`, which has the same drawing with every terminal on
VDD, so the edge ring adds no leakage between VDD and VVDD.

The site pitch is 2.04 um in x and 2.54 um in y. The generator takes it as the largest drawn
extent of Activ, GatPoly, Cont and Metal1 in either site cell plus that layer's space rule
(Act.b sets x, Gat.b sets y).

The guard ring is rg_guard_ring drawn around every site. Its n-tap ring on VDD ties the array's
one n-well, and its p-tap ring on VSS sits outside the n-well.

## Size

The array measures 25.49 um x 29.94 um, or 763.17 um2. `signoff run signoff/rhogate.toml` reports
the same figure (rg_leg_array_k4.area_um2 = 763.17), and the drawn outline read from
build/gds/rg_leg_array_k4.gds with klayout.db gives 25.49 um x 29.94 um.

## Checks

| check | command | state |
|-------|---------|-------|
| kit DRC | `signoff run signoff/rhogate.toml` (drc item rg_leg_array_k4) | passes |
| LVS, extraction | the same run (lvs and pex items) | open: the gate buses and straps are not routed yet |
| dummies and guard ring | `make layout-check` | passes on the clean build |

`make layout-check` finds the finger dummies at both ends of every PMOS active, an edge-dummy
site beyond every border site of the grid, a closed n-tap ring around every PMOS active and a
closed p-tap ring outside the n-well. Each problem is printed on a line that begins with "FAIL
finger dummies", "FAIL edge dummies" or "FAIL guard ring", and the command then exits 1.

Four planted faults are listed in signoff/rhogate.toml and run by `signoff run`. Each is a patch
in tests/faults/.

| fault | patch | caught by |
|-------|-------|-----------|
| no_finger_dummies | the unit drawn with the leg finger alone | `make layout-check`: "FAIL finger dummies" |
| no_edge_dummies | the edge-dummy sites left out | `make layout-check`: "FAIL edge dummies" |
| no_guard_ring | the guard ring left out | `make layout-check`: "FAIL guard ring" |
| array_spacing | half of each space rule in the site pitch | signoff drc on rg_leg_array_k4 |
