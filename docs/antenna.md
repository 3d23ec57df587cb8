# Antenna: the kit's antenna deck, the gate pins' diodes and the LEF's antenna areas

signoff's DRC leaves the antenna rules out ("antenna rules are not run"). The plan asks for them
before release 1.0 (*rhogate-primitives: architecture*, section 11, item Antenna): the kit's
antenna deck on the block, ANTENNAGATEAREA and ANTENNADIFFAREA on every gate pin of the LEF from
the layout, and a drain diffusion of an sg13_lv_nmos as the diode of a gate pin too fragile for a
top-level route. Nothing on this page has a process corner: the antenna rules are drawn-area
ratios.

## make antenna

`make antenna` (rhogate/checks/antenna.py) runs the kit's KLayout DRC runner with its antenna
rules only (`run_drc.py --antenna_only`, the deck rule_decks/antenna.drc of the kit's KLayout
DRC, one thread) on build/gds/rg_leg_array_k4.gds and build/gds/rhogate_k4.gds, each in a fresh
folder under build/antenna, and reads the report database (.lyrdb) of each run. The deck holds 31
rules (the SG13G2 layout rules, section 7.1): Ant.a and Ant.c (GatPoly on field and Cont to the
gate area), Ant.b and Ant.e for each metal from Metal1 to TopMetal2 (cumulative metal to gate
area, 200 without a diode and 20000 with one), Ant.d and Ant.f for each via (cumulative via area,
20 and 500), Ant.g (the least diode, 0.16 um2), Ant.h and Ant.i (diodes in the wrong well).

A cell passes only when its report parses, holds every one of the 31 rules and no marker, and the
runner's exit agrees with the report. It fails (`antenna: FAIL ...` and exit 1) on a marker of
any rule, a missing report, XML that does not parse, a root other than a report database, a
rule the deck does not have (as a category or as a marker's rule), a rule of the deck missing from
the report (it did not run), a report with no rule at all, or a runner that exits non-zero with a
clean report or zero with markers. CI runs it in `make check` after `make layout-check`.

The deck counts a diode on a net when the Activ outside GatPoly joined to the net through Cont
is more than 0.16 um2 (`area(d) > 0.16`, its `diode` layer: n+ and p+ alike, no recognition layer
needed); then it holds the net to the Ant.e and Ant.f ratios instead of Ant.b and Ant.d.

On the block as built at commit 8ea71ef, `make antenna` of 2026-12-20 passed both cells: 18.2 s of
wall time, 17.0 s user and 1.2 s system CPU (0.30 CPU-minutes, two deck runs of one thread, about
6 s of deck each), on a machine shared with other work.

## How long a route each gate pin takes

The block cannot know its top-level routes. `python3 -m rhogate.checks.antenna_routes
build/gds/rhogate_k4.gds -j 2` (rhogate/checks/antenna_routes.py) writes, for each gate pin,
copies of the built GDS under build/antenna-routes with one Metal3 route of the least width
(0.2 um, Mn_a) attached at the pin box's upper end and running straight up out of the block, and
runs the kit's antenna deck (as `make antenna` does) on each copy. The lengths come from a fixed
list, 20 a decade from 10 um to 100 mm, bisected, so a pin costs at most 9 deck runs; the copies
are never committed. A cell of the table gives the longest length of the list that passed and the
shortest that failed.

The hand count beside it: without a diode the deck fails a route once the net's metal reaches
Ant_b x gate area, with a diode Ant_e x gate area, so L = (Ant x A_gate - A_metal) / 0.2 um, with
A_gate and A_metal of the pin's net as the LEF writer traces them (klayout.db LayoutToNetlist;
A_metal is the net's drawn metal, Metal1 to TopMetal2).

Without diodes (the block of commit 826858b; the route study of commit 8ea71ef, 2026-12-20):

| pin | gate area (um2) | net metal (um2) | longest route that passes | shortest that fails | hand count |
|-----|-----------------|-----------------|---------------------------|---------------------|------------|
| G0 | 0.13 | 13.35 | 63.1 um | 70.8 um | 63.3 um |
| G1 | 0.26 | 13.99 | 177.8 um | 199.5 um | 190.1 um |
| G2 | 0.52 | 18.55 | 398.1 um | 446.7 um | 427.2 um |
| G3 | 1.04 | 32.91 | 794.3 um | 891.3 um | 875.5 um |
| GB | 8.32 | 68.13 | 7,079.5 um | 7,943.3 um | 7,979.4 um |

With the diodes (commit 8ea71ef, 2026-12-20):

| pin | gate area (um2) | diode drain (um2) | net metal (um2) | longest route that passes | shortest that fails | hand count |
|-----|-----------------|-------------------|-----------------|---------------------------|---------------------|------------|
| G0 | 0.13 | 0.34 | 15.26 | 12,589 um | 14,125 um | 12,924 um |
| G1 | 0.26 | 0.34 | 16.10 | 25,119 um | 28,184 um | 25,920 um |
| G2 | 0.52 | 0.34 | 20.86 | 50,119 um | 56,234 um | 51,896 um |
| G3 | 1.04 | 0.34 | 35.42 | 100,000 um (the longest tried) | none up to 100 mm | 103,823 um |
| GB | 8.32 | none | 68.13 | 7,079.5 um | 7,943.3 um | 7,979.4 um |

The two route studies took 188.9 s and 128.2 s of wall time on two processes, 325.9 and 248.3
CPU-seconds (5.4 and 4.1 CPU-minutes). They are not part of `make check`.

The hand count lies between the passing and the failing length for every pin but one: GB fails
at 7,943.3 um, under the count's 7,979.4 um. The deck's own figures for that run give the
difference: it counts 72.41 um2 of Metal2 on GB's net (8.703 x 8.32 um2), where LayoutToNetlist
finds the nine gate tracks of 50.51 um2; with the deck's 90.0 um2 of metal the count is
7,870 um, inside the bracket. For G0 it is the other way round by 0.24 um2 (the deck's 4.353 um2
of Metal2 leaves out the diode's Metal2 level). Why the deck's Metal2 areas differ is not found;
it moves no figure by more than 1.4%, and the check and the table are the deck's.

## The decision: a diode on G0, G1, G2 and G3

The plan decides it (section 11): a gate pin too fragile for a top-level route gets a drain
diffusion of an sg13_lv_nmos as its diode. The line is drawn at 1 mm: the block cannot know its
top-level routes, and 1 mm is a route across the coprocessor tile. Without diodes G0 fails at
70.8 um, G1 at 199.5 um, G2 at 446.7 um and G3 at 891.3 um, all under 1 mm, so each gets a diode.
GB passes 7,079.5 um without one, seven times the line, and has none: its gate area (64 units,
8.32 um2) is its protection. With the diodes the weakest pin is GB at 7.1 mm, and the four code
gates take 12.6 mm or more.

What a diode costs. Its current runs from the gate's driver to VSS, not through the header (VDD to
VVDD), so the leak rows do not see it. An ngspice probe of one diode alone (not committed: one
sg13_lv_nmos w=1u l=0.5u ad=0.34p pd=2.68u with gate, source and bulk at 0 V, the kit's tt
models, a 1 MHz AC point and an operating point on the drain) gives 1.02 fF with the drain at
0 V and 0.83 fF at 1.2 V, and 0.24 nA of off current at 1.2 V and 27 C. The pins' capacitance grew
by more than that: the gate_cap bench of the whole sign-off run below reads, at tt with the gate
at 0 V, G0 24.63 fF (21.48 fF before), G1 34.97 fF (30.18), G2 44.68 fF (39.56), G3 78.94 fF
(75.01), GB 175.4 fF (175.5): 3.2 to 5.1 fF more on G0..G3, the same at ss and ff within
0.1 fF. About 1 fF of it is the diode; the rest, 2.1 to 4.1 fF, is its wiring (each bus's Metal3
run down beside its neighbours, the Metal2 level and the Metal1 riser), which the extracted
netlist holds as wiring capacitance. A row placed nearer the buses' lower ends would cut that
wiring; it was not tried.

## The diodes

Four sg13_lv_nmos, one a code gate, drawn by rhogate/blocks/rhogate_k4.py with the kit's nmos PCell
(as rg_pmos_unit draws its pmos with the kit's pmos PCell), each with its drain on its gate pin
and its gate, source and bulk at VSS; the schematic netlist build/spice/rhogate_k4.spice, written
by the same generator, holds them as

    XDG0 G0 VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1

and so on for G1, G2 and G3; LVS matches them (`signoff run signoff/rhogate.toml --only drc,lvs
-j 2`, 2026-12-20, before the whole run below).

- Width 1 um, the unit leg's: the drain diffusion is W x (Cnt_c + Cnt_a + Cnt_f) = 1 um x
  0.34 um = 0.34 um2, 2.1 times the deck's 0.16 um2. The generator checks the drawn drain
  against this figure and refuses a drain not above Ant_g.
- Length 0.5 um, not the kit's least 0.13 um. The diodes' gates sit on VSS, and VSS carries the
  decap tiles' Metal5 bottom plates: about 14,540 um2 of metal in the kit's deck. With four gates
  of 0.13 um (0.52 um2 on VSS) the deck failed Ant.e on Metal5, TopMetal1 and TopMetal2 (ratio
  27,963 against 20,000: the first `make antenna` on the diodes). 0.5 um gives 2 um2 of gate on
  VSS, a ratio near 7,300, and less off current from the gate driver.
- Place: a row at the block's lower left corner, under the gate buses and the VDD spine (which
  is Metal3 and up there), over a p-tap (the kit's ptap1 PCell, 0.78 um tall) that runs from the
  block's left edge to the VSS strap, its Metal1 joined to the strap. Each gate goes down to a
  contact on a Metal1 finger that takes the source to the p-tap. Each drain rises on Metal1 to a
  Metal2 level of its own; the level runs to its gate bus, and the bus comes down on Metal3 to it.
  Each bus's pin box grows with it, so the LEF pins of G0..G3 now reach down to their levels.
  The block's outline, 246.315 um x 68.2 um, and its area, 16,799 um2, are unchanged.

Picture (not committed; drawn from build/gds/rhogate_k4.gds with Metal4 and up hidden): along the
bottom edge a long p-tap strip with two rows of contacts runs right into the VSS strap's stack at
the array's p-tap ring. Above it stand four small nmos, left to right G0, G1, G2, G3, about 1.4 um
apart; under each, its poly gate drops to a contact on the Metal1 finger that joins its source
to the strip. From each drain a Metal1 riser climbs to a short horizontal Metal2 level, the
levels stacked one above the other like nested L's, G0 lowest; each level runs left to its
Metal3 bus, which comes down from the array to meet it. GB's bus, the rightmost, ends where it
did. To the right the VDD spine's Metal3 covers the upper part of the view.

## Sign-off with the diodes

`signoff run signoff/rhogate.toml -j 4` of 2026-12-20 on commit 8ea71ef (every row and every
fault; 25 min 53 s of wall time, 89.9 CPU-minutes, on a machine shared with other work) ended
`SIGNOFF PASS rhogate: 7 passed; not applicable: lock, goals` (lock: there is no shared lock
folder beside this working copy). DRC and LVS are clean with the four diodes, the LEF and its
committed copy agree, every row is met and the faults check caught all 11 planted faults. Beside
the gate pins' capacitance (above), the figures that moved against the datasheet's run:

- dnl_mc (30 mismatch samples at tt): the greatest 0.2586 LSB (sample 30, step 7 -> 8), was
  0.1456 LSB (sample 25); mean 0.07005 LSB, was 0.07374; the row's limit is 0.5 LSB. The four
  diodes are four more instances in the netlist, and each instance draws its own mismatch from
  the sample's seeded sequence, so every leg after them draws other values: a new set of 30
  samples, not a change of the legs. A second simulation shows it: sample 30's deck run again
  with the four diodes' drains moved from their gate pins to VSS (the instances kept, so the
  draws are the same) gives dnl_c07_lsb = 0.258598, as with the diodes on the pins.
- The skew bench at tt (the gate edges come from the bench's sources, and the gate nets now
  carry the diodes and their wiring): on 7 -> 8 the excursion with aligned edges 184.7 uV
  (185.0), G3 1000 ps late 1434 uV (1433, the row's figure), 500 ps late 1047 uV (1045), 500 ps
  early 672.7 uV (669.7), 1000 ps early 1060 uV (1057); on 15 -> 0 aligned 302.8 uV (298.7),
  late 108.2 uV (104.6), early 197.2 uV (196.2); skew_max_ps 1.055 ps (1.073).
- In the third or fourth digit: settling 1.946 ns at ff (1.945), off current 0.2203 nA at ss and
  3.788 nA at tt (0.2199, 3.787), settling_pulsed 9.841 ns (9.840).

`make bench-report` on that run exited 0; the gate_cap second computation (units x 1.20048 fF
plus the extracted wiring) reads 1.030 / 1.016 / 1.004 / 0.994 / 0.950 for G0..G3 and GB (was
0.992 / 0.988 / 0.982 / 0.982 / 0.950): the count does not hold the diode's own 1 fF. `make
datasheet-check` on that run exited 0.

## The LEF's antenna lines

The LEF writer (rhogate/views/lef.py) traces each input pin's net through the layout with
klayout.db LayoutToNetlist, flat: from the pin box down the metal and via stack and Cont to
GatPoly and to Activ outside GatPoly. It writes ANTENNAGATEAREA, the GatPoly over Activ on the
net, on every input pin that reaches a gate, and ANTENNADIFFAREA, the Activ outside GatPoly on
the net (n+ or p+), where a diffusion joins the pin; the supply pins get neither. For the block:

| pin | ANTENNAGATEAREA (um2) | ANTENNADIFFAREA (um2) | hand count |
|-----|-----------------------|-----------------------|------------|
| G0 | 0.13 | 0.34 | 1 unit x 1 um x 0.13 um; one diode drain 1 um x 0.34 um |
| G1 | 0.26 | 0.34 | 2 units |
| G2 | 0.52 | 0.34 | 4 units |
| G3 | 1.04 | 0.34 | 8 units |
| GB | 8.32 | none | 64 units, no diode |

Each of these pins also carries, one line a layer, the area its net already has inside the block:
ANTENNAPARTIALMETALAREA on a routing layer and ANTENNAPARTIALCUTAREA on a cut layer, with the
layer's name as the kit's technology LEF (sg13g2_tech.lef of the kit's standard cells) spells it
(*LEF/DEF 5.8 Language Reference*, LEF Syntax, Macro, the PIN statement). The writer takes them
from the same trace: the net's drawn area (drawn purpose only, as the kit's deck reads each layer)
on each layer of Cont, Metal1, Via1 ... TopVia2, TopMetal2 that holds some of it; Cont is written
because the technology LEF has it as a cut layer. The supply pins, and an input pin that reaches no
gate, get none. For the block (`make lef` of 2026-12-24; views/lef/rhogate_k4.lef), in um2:

| pin | Cont | Metal1 | Via1 | Metal2 | Via2 | Metal3 | metal, Metal1 to Metal3 |
|-----|------|--------|------|--------|------|--------|-------------------------|
| G0 | 0.1024 | 0.7483 | 0.0722 | 4.594 | 0.0722 | 9.92 | 15.2623 |
| G1 | 0.128 | 1.14905 | 0.1083 | 5.116 | 0.0722 | 9.838 | 16.10305 |
| G2 | 0.1792 | 1.69225 | 0.1805 | 9.419 | 0.1083 | 9.756 | 20.86725 |
| G3 | 0.2816 | 2.34815 | 0.3249 | 23.404 | 0.2166 | 9.674 | 35.42615 |
| GB | 1.6384 | 9.1168 | 2.3104 | 50.505 | 0.3249 | 8.506 | 68.1278 |

No gate net reaches Via3 or above, so there are no lines for Metal4 to TopMetal2. The metal column
is, within 0.01 um2, the net metal of the route tables above (15.26 um2 for G0 and so on), which
were measured on the block of commit 8ea71ef. These are LayoutToNetlist's
areas, not the deck's: the deck counts 72.41 um2 of Metal2 on GB's net where the trace finds
50.505 um2, and 0.24 um2 less Metal2 than the trace on G0's (section "How long a route each gate
pin takes"); that is not resolved, and the LEF gives the trace's figure.

A top-level router judges these lines by the kit's technology LEF, not by the KLayout deck.
There, for Metal3, ANTENNACUMAREARATIO is 200 and ANTENNACUMDIFFAREARATIO a PWL of the diode area,
3,200 at 0.16 um2 rising to 2,000,000 at 100 um2: about 6,800 at 0.34 um2 by linear interpolation,
against the deck's 20,000. By the same hand count, with the block's own metal now in the LEF's
partial lines, G0's longest Metal3 route there is (6,800 x 0.13 - 15.26) / 0.2 = 4,344 um, G1
8,760 um, G2 17,576 um, G3 35,183 um: each still past 1 mm. A router that read only the gate and
diffusion areas would have allowed G0 6,800 x 0.13 / 0.2 = 4,420 um, 76 um more. This was
computed, not run: no router or OpenROAD antenna check (check_antennas) has read the block, so
whether OpenROAD's check adds the partial lines to a route's ratio has not been seen.

tests/test_lef.py holds the gate and diffusion lines to the hand count (units from
rhogate.placement, W and L from rg_pmos_unit, the drain from the block generator's DIODE_WIDTH and
the rules Cnt_c, Cnt_a and Cnt_f) and the power pins to no antenna line. It holds each gate pin's
partial metal lines to sum, within 4e-6 um2 (seven lines rounded to 1e-6 um2), to the net's metal
area of the writer's antenna_areas (the same trace, so this catches a line dropped or a via counted
as metal, not an error of the trace), and G0's Metal3 line to its bus's Metal3 pin box in the GDS,
0.2 um x 49.6 um = 9.92 um2, within 1% (it agrees to the last digit). tests/test_lef_openroad.py
reads the committed LEF in OpenROAD 26Q2, writes the library back from OpenROAD's database
(odb::write_lef) and finds every partial line kept with its layer and value and no warning or
error printed; a planted line naming Metal9 draws `[WARNING ODB-0195] Invalid layer name Metal9 in
antenna info for term G0` while OpenROAD exits 0 and keeps the area with no layer, which that test
catches. `make lef-openroad` (rhogate/checks/lef_openroad.py) checks size and pins only: run by
`python3 -m rhogate.checks.lef_openroad` on a copy of the LEF with that planted line, it printed
`lef-openroad: pass`.

## Tests

tests/test_antenna.py: the report reader on the committed cases of tests/cases/antenna/ (written
by its make_cases.py from two runs of the kit's deck: a clean report, one marker, two markers in
both orders, garbled XML, an unknown category, a marker of an unknown rule, a missing rule, no
rule) and on a missing file; the runner and report disagreeing; a missing layout; `make antenna`
on the built block passing; a planted copy of rhogate_k4 with a 20 mm Metal3 route on G0, which
fails even with G0's diode (Ant.e_Metal3); the bisection against a verdict of known threshold at
both ends of the list; and G0's longest route against the hand count, a route 5% under it passing
and 5% over it failing. The tests that run the kit's deck take about 6 s a deck run.
