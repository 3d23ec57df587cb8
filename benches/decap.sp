* decap: capacitance of the block's three rg_decap_tile tiles between VVDD and VSS
*
* The three tiles of rhogate_k4 in parallel, as extracted, between a node biased at {vdd}
* and VSS; one small-signal AC point at 1 MHz, C = Im(I) / (2 pi f V). Prints c_decap_pf,
* the decap in pF. The legs' drain junctions on VVDD are not included: the figure is the
* decap alone, which the specification names as 20 pF at typical. Sources are bench-only.

Vtop top 0 dc {vdd} ac 1
Xtile0 top 0 rg_decap_tile
Xtile1 top 0 rg_decap_tile
Xtile2 top 0 rg_decap_tile

.control
ac lin 1 1meg 1meg
let c_decap_pf = real(1e12 * imag(-i(vtop)) / (2 * pi * frequency))
set numdgt = 12
print c_decap_pf
.endc

.end
