* Stand-in rhogate_k4 for the settle bench's tests (written for tests/test_settle_bench.py):
* the conductance table of bench_standin_table.spice, every gate as the bench drives it,
* and a capacitor c_decap_f (F, a parameter of the run deck's header) from VVDD to VSS in
* place of the block's decap. The header G switches at a gate's VDD / 2 crossing, so VVDD
* settles from there as one pole, C / G(to).
.include bench_standin_table.spice
.subckt rhogate_k4 VDD VVDD VSS G0 G1 G2 G3 GB
Xtable VDD VVDD VSS G0 G1 G2 G3 GB standin_table
Cdecap VVDD VSS {c_decap_f}
.ends
