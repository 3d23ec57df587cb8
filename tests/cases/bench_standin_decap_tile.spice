* Stand-in rg_decap_tile for the bench tests: one capacitor of c_tile_f farads, a parameter
* that the run deck's header sets.
.subckt rg_decap_tile TOP BOT
Ctile TOP BOT {c_tile_f}
.ends
