# Extraction

The sign-off extractor is Magic, run by `signoff run signoff/rhogate.toml` (pex item) and by
`signoff extract`. The logs of the run of 2026-12-19 name Magic 8.3 revision 629 with the kit's
ihp-sg13g2.magicrc. LVS compares Magic's netlist with the schematic in Netgen 1.5.321.

| cell | parasitics setting | what Magic extracts |
|------|--------------------|---------------------|
| rg_pmos_unit | rc | wire capacitance and, through `extresist`, wire resistance |
| rg_leg_array_k4 | rc | the same |
| rhogate_k4 | rc | the same, with the three cap_cmim devices |
| rg_decap_tile | c | wire capacitance only, as signoff's help advises for a cell with no MOS |

With "rc", signoff runs `extract all`, then `extresist all` with threshold 0 and tolerance 1e-6,
and writes the netlist with `ext2spice extresist on`. The extracted netlists it simulates are
build/signoff/rhogate/netlists/CELL.spice. In the run of `bash .ci/run` of 2026-12-20 (the
block with its 67 um decap tiles) rhogate_k4's netlist holds 8048 resistors and 235 capacitors
beside its 363 PMOS fingers and 3 cap_cmim. This page gave 2663 resistors before; `signoff run
signoff/rhogate.toml --only pex` of 2026-12-20 on the last commit with the 66.6 um tiles also
gives 8048 resistors and 235 capacitors, so that figure came from a run older than the layout it
described.

Magic's resistance extraction is not the same to the byte from one run to the next: two runs of
`signoff run` on one layout (2026-12-19 and 2026-12-20) named the pieces of VVDD differently
(VVDD__label1xt41 in one, VVDD__label1xt60 in the other), with the same device order and the same
count of resistors. The cond bench's nominal figures agreed to six digits (dnl_max_lsb 3.477893e-3
and 3.477896e-3 at tt), and the standard deviation of dnl_c07_lsb over the 30 mismatch samples
moved in its third digit (0.07672 and 0.07679 LSB). docs/wiring.md compares the array's
extracted wiring with a closed-form estimate.

## Second extraction with klayout-pex

The plan (architecture, section 8, Extraction) asks for klayout-pex to extract the leg array once
more where it runs with this kit. It ran on rg_leg_array_k4 on 2026-12-19 and 2026-12-20 (UTC). Of
three tries, two ran to the end and gave the figures below; the third wrote its netlist after
46 minutes and was stopped at 60. Magic stays the sign-off extractor, and nothing in CI or in
the requirements runs klayout-pex.

### What was run

klayout-pex needs Python 3.12 or later, and the project's Python is 3.11. It ran from its own venv
outside the repository, made with Python 3.12.1. VENV below is that venv, and OUT is a folder
outside the repository.

| tool | version |
|------|---------|
| klayout-pex (`kpex --version`) | 0.6.12, from PyPI |
| its KLayout Python module | 0.30.12, installed with it |
| KLayout executable that runs its LVS | 0.30.8, the machine's |
| its LVS deck and technology for ihp-sg13g2 | the ones shipped inside the klayout-pex package |
| Magic | 8.3 revision 629, through `signoff extract` |
| ngspice | 45 |

klayout-pex reads its own copy of an IHP LVS deck and its own technology file, not the kit's
KLayout LVS deck. Its technology file gives the same resistances as the first style of the
kit's Magic rules: 110 mohm per square for Metal1, 88 for Metal2 to Metal5, 18 for TopMetal1,
17 ohm per diffusion contact, 9 ohm per via from Via1 to Via4 and 2.2 ohm per TopVia1.

| step | command | outcome |
|------|---------|---------|
| views | `make build/gds/rg_leg_array_k4.gds build/spice/rg_leg_array_k4.spice` | built |
| Magic | `make wiring-report` (runs `signoff extract signoff/rhogate.toml rg_leg_array_k4 rg_pmos_unit`) | the figures of the wiring page, unchanged |
| venv | `python3.12 -m venv VENV`, then `VENV/bin/pip install klayout-pex` | 27 packages in 24 s; the venv takes 319 MB |
| try 1, RC | `VENV/bin/kpex extract --pdk ihp-sg13g2 --gds build/gds/rg_leg_array_k4.gds --schematic build/spice/rg_leg_array_k4.spice --cell rg_leg_array_k4 --2.5D --mode RC --threads 1 --out-dir OUT/rc` | netlist after 46 minutes of one core, 16026 resistors and 28455 capacitors; stopped at 60 minutes, before its own netlist check ended (below) |
| try 2, R | the same with `--mode R --out-dir OUT/r` | 42 s; 363 devices and 16026 resistors, no capacitor |
| try 3, CC | the same with `--mode CC --out-dir OUT/cc` | 103 s; 83 capacitors between nets, no resistor |
| comparison | `python3 -m rhogate.reports.kpex_compare R_NETLIST CC_NETLIST` | the figures below |

RC_NETLIST, R_NETLIST and CC_NETLIST are the files rg_leg_array_k4_k25d_pex_netlist.spice that
tries 1, 2 and 3 wrote in OUT/rc/rg_leg_array_k4__rg_leg_array_k4,
OUT/r/rg_leg_array_k4__rg_leg_array_k4 and OUT/cc/rg_leg_array_k4__rg_leg_array_k4.

In every try klayout-pex first runs its own LVS, which printed
"ERROR : Netlists don't match". Its layout netlist holds the 363 devices of the schematic, but its
pins are VDD, VVDD, GB, G3, G2, G0 and G1, with no VSS pin, and its comparison runs in strict port
mode. klayout-pex went on all the same and extracted on its own layout connectivity. The netlists it
wrote carry VSS as a port, with the substrate joined to it. Netgen's LVS of Magic's netlist, in
`signoff run`, is the sign-off LVS.

Try 1 asked for resistors and capacitors in one netlist. It began at 23:38 UTC on 2026-12-19, its
LVS took 7 s, and its 2.5D engine began at 23:40 UTC. It then builds the same summary of the
capacitances three times, once for each of its outputs: the CSV list (written at 00:02 UTC), the
SPICE netlist (00:24 UTC) and its own check of that netlist against the LVS netlist. gdb's py-bt
showed it in the spreading of each capacitance over the nodes of the resistor networks
(klayout-pex's capacitance distributor) and in the merging of capacitances below 1e-3 fF into
larger ones between the same nets. It was stopped at 00:38 UTC, in the third summary, after 60
minutes of one core and 1.4 GB of memory, so its check of the netlist did not end. Its netlist sums
to the same capacitances as try 3's, 363.087 fF in all and 185.437 fF from VDD to VVDD, by
`python3 -c "from rhogate.reports.kpex_compare import capacitance; print(capacitance('RC_NETLIST'))"`
of 2026-12-20. On that netlist the wiring report's DC deck (below) did not end within the 600 s
that the report allows one ngspice run (`python3 -m rhogate.reports.kpex_compare RC_NETLIST
RC_NETLIST` of 2026-12-20), so it gave no resistance. Tries 2 and 3 ask for the resistors and for
the capacitances between nets apart, and both ran to the end.

### Figures

The resistance is the wiring report's deck (docs/wiring.md, Resistance at code 0) at tt (models
cornerMOSlv.lib section mos_tt, VDD = 1.2 V, 27 C): G0 to G3 at 1.2 V, GB at 0 V, VSS at 0 V and a
DC sink of 1 mA from VVDD, run on Magic's netlist and on the netlist of try 2. The wiring is each
extracted resistance minus the schematic's. The capacitance is the sum of every capacitor in each
netlist: Magic's build/extracted/rg_leg_array_k4.spice and the netlist of try 3. Magic's
capacitances come from its default extraction style of the kit, ngspice() (the style with no
variant), with `ext2spice cthresh 0`; klayout-pex's come from its one technology file for the
kit. The figures are those of `python3 -m rhogate.reports.kpex_compare` of 2026-12-20, on
Magic's extraction from `make wiring-report` of 2026-12-19 and klayout-pex's tries 2 and 3 of
2026-12-19 and 2026-12-20.

| figure | Magic | klayout-pex | klayout-pex over Magic |
|--------|-------|-------------|------------------------|
| code-0 resistance VDD to VVDD at tt, 1 mA (ohm) | 30.7569 | 30.8005 | 1.00142 |
| wiring part of it, minus the schematic's 30.4877 ohm (ohm) | 0.269165 | 0.31275 | 1.16193 |
| total wiring capacitance (fF) | 546.414 | 363.087 | 0.664491 |
| of which VDD to VVDD (fF) | 319.95 | 185.437 | 0.579581 |

The code-0 resistances agree within 0.15%. klayout-pex's wiring is 16% more than Magic's, on the
same sheet, contact and via resistances, so the difference is in the networks that the two tools
build from the metal; it was not traced further. Magic's wiring is 0.883% of the schematic's code-0 resistance and klayout-pex's
1.026%. The target of docs/wiring.md is on the straps alone. klayout-pex was not run on
rg_pmos_unit, so its wiring is not split between the straps and the units' own contacts and strips.

klayout-pex gives two thirds of Magic's wiring capacitance, and 58% of its VDD to VVDD
coupling. klayout-pex 0.6.12 states, in its table of tool versions (the MAGIC_SIDEWALL_DEFINITION
entry), that Magic before 8.3.679 counts each sidewall edge against the full sidewall value of the
technology file and so reports twice the sidewall capacitance. The Magic here is 8.3.629. Whether
that accounts for the difference was not checked.

### Cost of a CI step

A CI step would need Python 3.12, the venv with klayout-pex fetched from PyPI (24 s and 319 MB
in the run above), tries 2 and 3 (42 s and 103 s of one core) and the comparison (6.5 s). Run one
after the other, that is about 3 minutes. Try 1's mode, RC, took 46 minutes to its netlist, and that netlist gave no DC solution within
600 s. The step is not wired
in: CI runs Magic only, and klayout-pex in CI is an open choice.
