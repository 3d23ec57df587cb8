# Central block rhogate_k4

rhogate_k4 is the k = 4 randomized supply header laid out whole. It holds the leg array
rg_leg_array_k4, three rg_decap_tile tiles between VVDD and VSS, and the straps that join them.
Its SPICE netlist, build/spice/rhogate_k4.spice, holds the array's 363 fingers, four
sg13_lv_nmos antenna diodes (drains on G0..G3, gate, source and bulk on VSS; docs/antenna.md) and
the three cap_cmim devices, and its layout is DRC and LVS clean in `signoff run
signoff/rhogate.toml`.

![rhogate_k4](img/rhogate_k4.png)

## Pins

| pin | metal | direction | meaning |
|-----|-------|-----------|---------|
| VDD | TopMetal1, on the VDD spine at the array's left | inout | supply, sources and n-well of every leg |
| VVDD | TopMetal1, on the VVDD spine and across the decap top plates | inout | virtual rail, drains and decap top plates |
| VSS | Metal5, on the VSS strap under the array | inout | ground, decap bottom plates and the p-tap ring |
| G0, G1, G2, G3 | Metal3, on the gate buses at the far left, down to the antenna diodes' row at the lower left corner | input | active-low gates of the 1, 2, 4 and 8 unit legs, each with the drain of an sg13_lv_nmos to VSS as its antenna diode |
| GB | Metal3, on the gate bus at the far left | input | gate of the 64-unit bias leg, tied to VSS in use |

## Floorplan

The array sits at the left, and the three tiles sit in a row to its right. TopMetal1 joins the
array's VVDD spine to the first top plate over the height they share, and one TopMetal1 plate
covers all three top plates at their full height. The tiles' top plates (67.49 um tall) pass the
spine's ends, so a bridge only as tall as the spine left a notch between neighbouring plates under
TopMetal1's 1.64 um space (TM1.b: four places in the first DRC run on 67 um tiles, 2026-12-19). The tiles' Metal5 bottom plates abut one another and
keep the wide-metal space M5.f (0.6 um) from the VVDD spine. A VSS strap from Metal1 to Metal5,
drawn with the rail strap, runs under the array. Metal1 ties join it to the lower side of the
array's p-tap ring, and its Metal5 runs into the first tile's bottom plate. The strap is 3.28 um
tall and runs the array's width, so its Metal1 keeps the wide-line space of rule M1.e, 0.22 um,
from the ring's Metal1 (M1.b's 0.18 um is enough only beside lines up to 0.3 um wide or over runs
up to 1 um), and its Metal2 to Metal5 keep Mn.e's 0.24 um from the array's lowest metal on those
layers. Through the ties the strap and the ring are one Metal1 polygon, and the kit's KLayout deck
does not mark M1.e across a notch of one polygon (its metal1 table, run on 2026-12-24 on a two-line
case, marked the space with the lines apart and not with a tie joining them);
tests/test_block_wide_space.py holds the block's Metal1 to M1.e, notches included. The block's
origin is its lower left corner, as its LEF places it.

## Decap

Each tile is one cap_cmim of 67 um x 67 um, 4489 um2 of MIM, under the 5625 um2 of rule Mim.g.
The first block had tiles of 66.6 um, which gave 19.986 pF at typical by the kit's formula and
19.992 pF by its model card: 0.07% under the specification's 20 pF. The tiles grew to 67 um, so
that both give at least 20.0 pF, with 1.1% to spare. The block generator refuses to draw a decap
under 20 pF by the closed form (`check_decap` in rhogate/blocks/rhogate_k4.py), and
tests/test_block_decap.py holds it at sides one grid step either side of the limit (66.62 um is
refused, 66.63 um passes).

The table compares the decap at typical from the kit's closed form (cmim_caspec 1.5 fF/um2,
cmim_cpspec 0.04 fF/um, less cmim_lwd 0.01 um on each side), from the kit's ngspice model card
(cmim_core: CJ = cap_carea = 1.5 fF/um2 and CJSW = 0.04 fF/um on the drawn size, no cmim_lwd), and
from the decap bench, which simulates the extracted tiles.

| figure at typical | one tile | three tiles | how it was made |
|-------------------|----------|-------------|-----------------|
| closed form: 66.99 um x 66.99 um x 1.5 fF/um2 + 4 x 66.99 um x 0.04 fF/um | 6742.2 fF | 20.227 pF | `capacitance_ff` in rhogate/primitives/rg_decap_tile.py |
| model card on the extracted size: 67 um x 67 um x 1.5 fF/um2 + 4 x 67 um x 0.04 fF/um | 6744.2 fF | 20.233 pF | cap_cmim w = l = 67u read from `signoff extract signoff/rhogate.toml rg_decap_tile`, 2026-12-19 |
| extracted wiring, TOP to BOT (Cw0) and TOP to substrate (Cw2) | 5.1 fF and 9.6 fF | 0.044 pF | the same netlist |
| decap bench: 1 MHz AC point on three extracted tiles, BOT and substrate at 0 V | | 20.277 pF | `signoff sim signoff/rhogate.toml decap`, 2026-12-19 (c_decap_pf) |

The bench's figure is the model card's 20.233 pF plus the extracted wiring's 0.044 pF, 20.277 pF,
to the digit it prints (20.2765). The decap bench is judged in `signoff run` by the project's own
row decap (c_decap_pf at least 20 pF, at tt only, since the specification names the decap at
typical). At the slow and fast corners the kit's cap_wcs and cap_bcs move cap_cmim up and down.

## Area

The block measures 246.315 um x 68.2 um, or 16798.7 um2, against the specification's limit of
50,000 um2 (the area row). `signoff run signoff/rhogate.toml --only drc,lvs,lef,rebuilt` of
2026-12-19 reports rhogate_k4.area_um2 = 16799, and the outline read from
build/gds/rhogate_k4.gds with klayout.db gives 246.315 um x 68.2 um. The MIM floor for 20 pF at
1.5 fF/um2 is 13,300 um2, so the tiles take most of the block. Growing the tiles by 0.4 um added
1.2 um to the width and 0.4 um to the height.

## Views

`make views` writes the LEF abstract build/lef/rhogate_k4.lef from the built GDS with
rhogate/views/lef.py. It gives the size, each pin on its own metal and every other piece of metal
as an obstruction. The committed copy views/lef/rhogate_k4.lef must equal the one just built,
which the [[rebuilt]] item of `signoff run` checks, and the lef item checks the abstract against
the layout. After a change to the layout, run `make views` and copy the new LEF into views/lef/.
