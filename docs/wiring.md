# Wiring of the leg array

This page shows you how the routed rg_leg_array_k4 compares with closed-form estimates. It covers
the gate width on each gate net and the resistance from VDD to VVDD at the lowest code, where
only the bias leg GB conducts. You make every figure below with one command.

    make wiring-report

The target runs `signoff extract signoff/rhogate.toml rg_leg_array_k4 rg_pmos_unit`, which
writes the flat netlists with Magic's wire resistors and capacitors to build/extracted, and then
`python3 -m rhogate.reports.wiring`, which prints each figure as `name = number` with its unit in
the name. It exits non-zero when a netlist cannot be read or a simulation fails. Every number on
this page comes from the run of 2026-12-19.

## Gate width

The report joins the nodes that wire resistors connect into nets, so a piece such as
G2__label4xt5 counts on G2, and it sums W of the sg13_lv_pmos devices by the net of their gate.
The count from the design takes 1, 2, 4, 8 and 64 units of 1 um for G0 to GB. For VDD it counts the two
dummy fingers of each of the 79 weight sites and the three fingers of each of the 2 fillers and
40 edge-dummy sites. Gate width is drawn, so it has no corner. The table gives the figures of
`make wiring-report` of 2026-12-19.

| gate net | from the unit counts (um) | schematic (um) | extracted (um) |
|----------|--------------|----------------|----------------|
| G0 | 1 | 1 | 1 |
| G1 | 2 | 2 | 2 |
| G2 | 4 | 4 | 4 |
| G3 | 8 | 8 | 8 |
| GB | 64 | 64 | 64 |
| VDD (dummy gates) | 284 | 284 | 284 |

The extracted netlist has no other gate net, so no gate piece is left apart from its net.

## Resistance at code 0

Each deck is a DC operating point at the tt corner of signoff/rhogate.limits.toml (models
cornerMOSlv.lib section mos_tt, VDD = 1.2 V, 27 C). The array has G0 to G3 at 1.2 V (off), GB at
0 V (on), VSS at 0 V and a DC sink of 1 mA from VVDD. One bias unit, rg_pmos_unit, has its gate at
0 V and a sink of 1 mA / 64 = 15.625 uA, which is the current of one bias unit at code 0. The
resistance is (VDD - VVDD) / I. Each run has its own folder under build/wiring with its deck,
netlist and log. The extraction holds no kit resistor, so cornerRES.lib is not loaded. The
tables give the figures of `make wiring-report` of 2026-12-19 at tt.

| netlist | rg_leg_array_k4 at 1 mA (ohm) | rg_pmos_unit at 15.625 uA (ohm) |
|---------|-------------------------------|---------------------------------|
| schematic | 30.4877 | 1951.22 |
| extracted | 30.7569 | 1960.60 |
| extracted minus schematic | 0.269165 | 9.38332 |

The bias leg has 64 units in parallel, so each unit's own contacts and strips add
9.38332 ohm / 64 = 0.146614 ohm to the array. The straps add the rest. The percentages below are
of the schematic's 30.4877 ohm.

| part of the wiring at code 0, tt | ohm | percent |
|----------------------------------|-----|---------|
| all wiring in the extracted netlist | 0.269165 | 0.883 |
| each unit's own contacts and strips | 0.146614 | 0.481 |
| the array's straps and spines | 0.12255 | 0.402 |
| the straps and spines, closed-form estimate | 0.13533 | 0.444 |

The target is that the straps add well under 1% of the lowest-code resistance. On the extracted
netlist they add 0.402%, which meets it. Each unit's own contacts and strips add another 0.481%,
which belongs to the unit cell rather than to the straps.

## Closed-form estimate of the straps

The estimate takes its counts and dimensions from build/gds/rg_leg_array_k4.gds. It reads
each strap back as the boxes of one footprint on consecutive metals of the top cell, with the vias
of every level inside that footprint. It takes the resistances from the first, typical style of
the kit's Magic extraction rules, $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech.
The built GDS places the sites at a pitch of 2.04 um in x and 5.28 um in y. The tables give the
figures of `make wiring-report` of 2026-12-19.

| layer | Magic's resistance |
|-------|--------------------|
| Metal1 | 110 mohm per square |
| Metal2, Metal3, Metal4, Metal5 | 88 mohm per square |
| TopMetal1 | 18 mohm per square |
| Via1, Via2, Via3, Via4 | 9 ohm per via |
| TopVia1 | 2.2 ohm per via |

It rests on these simplifications.

- Every bias unit draws the same current, 1 mA / 64.
- A row strap is fed from its spine. The length from the spine's edge to the row's first bias site
  counts whole, and the span from the first to the last bias site counts one third, because the
  units draw the current along it. The row's metals are in parallel along it. These are the
  Metal3, Metal4 and Metal5 band 2.40 um tall and the Metal2 and Metal1 straps 0.70 um tall over
  the rail, which give 10.40 mohm per um of row.
- Each via level of a row is Magic's resistance per via over the vias of that level in the row's
  strap, so every via of the row shares the row's current.
- The 9 rows that hold bias units are in parallel, each at its share of the current squared. The
  sum of the squared shares is 0.1182.
- A spine is fed at its pin, which sits at its middle. Each arm, from the pin to its farthest
  loaded row, counts one third of its end-to-end resistance, at its share of the current squared.
  TopMetal1, Metal5, Metal4 and Metal3 are in parallel, 11.15 mohm per square over a width of
  6.56 um. The VDD spine's arms are 22.25 um (53.1% of the current) and 19.99 um (46.9%) long.
- Each via level of a spine carries the whole current through all of its vias.

| term | VDD side (mohm) | VVDD side (mohm) |
|------|-----------------|------------------|
| spine metals | 6.05 | 6.05 |
| spine TopVia1, 2.2 ohm over 385 vias | 5.71 | 5.71 |
| spine Via4, 9 ohm over 1540 vias | 5.84 | 5.84 |
| spine Via3, 9 ohm over 1540 vias | 5.84 | 5.84 |
| row metals | 12.38 | 12.12 |
| row Via4, 9 ohm over 238 vias a row | 4.47 | 4.47 |
| row Via3, 9 ohm over 238 vias a row | 4.47 | 4.47 |
| row Via2, 9 ohm over 96 vias a row | 11.08 | 11.08 |
| row Via1, 9 ohm over 90 (VDD) or 88 (VVDD) vias a row | 11.82 | 12.09 |
| sum | 67.66 | 67.67 |

The two sides add up to 135.33 mohm at tt.

## Estimate against extraction

The extracted straps add 0.12255 ohm and the closed-form estimate gives 0.13533 ohm, so the extraction
is 0.906 times the estimate at tt.

Every strap and spine places its vias as separate stacks, one a site pitch along its length (2.04
um along a row, 5.28 um along a spine), with an array space between neighbouring stacks. Note that
an earlier drawing placed one unbroken via array along each row. Magic then joined each row's band
to its Metal1 rail through a single resistor at the middle of the row, so every unit's current ran
along the 0.70 um rail to that point. The straps added 0.266173 ohm (0.873%), 2.19 times the
estimate for that drawing (0.121472 ohm), in `make wiring-report` of 2026-12-19. Separate stacks give the extraction a path at every site,
which is what the estimate assumes.
