* sweep: a made-up header whose drop is a given function of the load, for the load_range post script's tests
*
* Written for tests/test_load_range.py, which replaces @DROP@ (the drop in V as an expression of
* the load current iload in A), @START@, @STOP@ and @STEP@ (the sweep in A), @RAW@ (the raw
* file's name) and @VECTORS@ (the vectors written, v(vdd) v(vvdd) as the deck writes them),
* then runs it in ngspice. Vsense carries the sink current, so the header's drop can be written
* as a function of it. The raw file holds what the load_range deck writes: the
* sweep i(i-sweep), v(vdd) and v(vvdd). The tolerances are tight so that each point is solved
* again after a step in the made-up drop: at ngspice's default reltol a step of under 1.2 mV would
* be taken one point late.
.options reltol=1e-9 vntol=1e-12 abstol=1e-15
.func drop(iload) {@DROP@}
Vdd vdd 0 1.2
Bhdr vvdd 0 V = v(vdd) - drop(i(vsense))
Vsense vvdd sink 0
Iload sink 0 0
.control
set filetype = binary
dc Iload @START@ @STOP@ @STEP@
write @RAW@ @VECTORS@
.endc
.end
