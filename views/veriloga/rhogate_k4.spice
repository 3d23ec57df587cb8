* rhogate_k4 on its Verilog-A model: a subcircuit with the block's pins, for ngspice
*
* Load the compiled model before the circuit is read: an `osdi PATH/rhogate_k4.osdi` line in
* .spiceinit, or `pre_osdi PATH/rhogate_k4.osdi` in a .control section (make veriloga writes
* build/veriloga/rhogate_k4.osdi). Then .include this file: a deck instantiates
* X... VDD VVDD VSS G0 G1 G2 G3 GB rhogate_k4 as it does the extracted block. The model needs
* no kit. Its validity is the Verilog-A view's own (tt, 1.2 V, 27 C; views/veriloga/rhogate_k4.va).

.model rhogate_k4_va rhogate_k4

.subckt rhogate_k4 VDD VVDD VSS G0 G1 G2 G3 GB
Nheader VDD VVDD VSS G0 G1 G2 G3 GB rhogate_k4_va
.ends
