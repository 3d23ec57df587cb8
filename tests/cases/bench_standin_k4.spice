* Stand-in rhogate_k4 for the bench tests: the conductance table of bench_standin_table.spice,
* every gate as the bench drives it.
.include bench_standin_table.spice
.subckt rhogate_k4 VDD VVDD VSS G0 G1 G2 G3 GB
Xtable VDD VVDD VSS G0 G1 G2 G3 GB standin_table
.ends
