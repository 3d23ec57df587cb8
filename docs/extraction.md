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
build/signoff/rhogate/netlists/CELL.spice. In the run of 2026-12-19 rhogate_k4's netlist holds
2663 resistors and 235 capacitors beside its devices. docs/wiring.md compares the array's
extracted wiring with a closed-form estimate.

klayout-pex was not tried on this machine. It is not installed here, and the project does not
use it, so it was not fetched. Whether it runs with this kit here is therefore not known.
