# Central block rhogate_k4

rhogate_k4 is the k = 4 randomized supply header laid out whole. It holds the leg array
rg_leg_array_k4, three rg_decap_tile tiles between VVDD and VSS, and the straps that join them.
Its SPICE netlist, build/spice/rhogate_k4.spice, holds the array's 363 fingers and the three
cap_cmim devices, and its layout is DRC and LVS clean in `signoff run signoff/rhogate.toml`.

![rhogate_k4](img/rhogate_k4.png)

## Pins

| pin | metal | direction | meaning |
|-----|-------|-----------|---------|
| VDD | TopMetal1, on the VDD spine at the array's left | inout | supply, sources and n-well of every leg |
| VVDD | TopMetal1, on the VVDD spine and across the decap top plates | inout | virtual rail, drains and decap top plates |
| VSS | Metal5, on the VSS strap under the array | inout | ground, decap bottom plates and the p-tap ring |
| G0, G1, G2, G3 | Metal3, on the gate buses at the far left | input | active-low gates of the 1, 2, 4 and 8 unit legs |
| GB | Metal3, on the gate bus at the far left | input | gate of the 64-unit bias leg, tied to VSS in use |

## Floorplan

The array sits at the left. Its VVDD spine carries a TopMetal1 plate across the top plates of the
three tiles, which sit in a row to its right. The tiles' Metal5 bottom plates abut one another and
keep the wide-metal space M5.f (0.6 um) from the VVDD spine. A VSS strap from Metal1 to Metal5,
drawn with the rail strap, runs under the array. Metal1 ties join it to the lower side of the
array's p-tap ring, and its Metal5 runs into the first tile's bottom plate. The block's origin is
its lower left corner, as its LEF places it.

## Decap

Each tile is one cap_cmim of 66.6 um x 66.6 um, 4435.56 um2 of MIM, under the 5625 um2 of rule
Mim.g. The table compares a tile's capacitance at typical, computed in closed form from the kit's cmim_caspec
(1.5 fF/um2), cmim_cpspec (0.04 fF/um) and cmim_lwd (0.01 um), with the tile as extracted.

| figure at typical | one tile | three tiles | how it was made |
|-------------------|----------|-------------|-----------------|
| closed form: 66.59 um x 66.59 um x 1.5 fF/um2 + 4 x 66.59 um x 0.04 fF/um | 6662.0 fF | 19.986 pF | `capacitance_ff` in rhogate/primitives/rg_decap_tile.py |
| extracted cap_cmim w = l = 66.6 um, same formula | 6662.0 fF | 19.986 pF | `signoff extract signoff/rhogate.toml rg_decap_tile`, 2026-12-19 |
| extracted wiring capacitance from TOP to BOT | 3.7 fF | | the same netlist, Cw0 |

The kit's ngspice model cap_cmim in capacitors_mod.lib applies no cmim_lwd and gives 6664.0 fF a
tile from the drawn size (read from the model card, not simulated).

## Area

The block measures 245.115 um x 67.8 um, or 16618.8 um2, against the specification's limit of
50,000 um2 (the area row). `signoff run signoff/rhogate.toml` reports rhogate_k4.area_um2 =
16618.797, and the outline read from build/gds/rhogate_k4.gds with klayout.db gives the same
245.115 um x 67.8 um. The MIM floor for 20 pF at 1.5 fF/um2 is 13,300 um2, so the tiles take most
of the block.

## Views

`make views` writes the LEF abstract build/lef/rhogate_k4.lef from the built GDS with
rhogate/views/lef.py. It gives the size, each pin on its own metal and every other piece of metal
as an obstruction. The committed copy views/lef/rhogate_k4.lef must equal the one just built,
which the [[rebuilt]] item of `signoff run` checks, and the lef item checks the abstract against
the layout. After a change to the layout, run `make views` and copy the new LEF into views/lef/.
