* Stand-in rhogate_k4 for the bench tests with leg G0 on whatever its gate: the table of
* bench_standin_table.spice with its G0 input tied to VSS, as a leg whose gate is held low.
.include bench_standin_table.spice
.subckt rhogate_k4 VDD VVDD VSS G0 G1 G2 G3 GB
Xtable VDD VVDD VSS VSS G1 G2 G3 GB standin_table
.ends
