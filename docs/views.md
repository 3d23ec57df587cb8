# Behavioural views of rhogate_k4

Two views hand the block's DC behaviour to a simulation without the kit (the plan,
*rhogate-primitives: architecture*, sections 1 and 7; the design review, findings N1 and N3).
The LEF abstract is described in docs/block.md; the xschem symbol, its cond testbench and the LEF
read in OpenROAD in docs/xschem.md.

| view | file | what it is | checked by |
|------|------|------------|------------|
| behavioural Verilog | views/verilog/rhogate_k4.v | the gates to the conductance from VDD to VVDD, a real number in mS (Icarus Verilog, `iverilog -g2012`) | tests/test_views.py with tb/rhogate_k4_tb.v in Icarus |
| Verilog-A | views/veriloga/rhogate_k4.va, and views/veriloga/rhogate_k4.spice, a subcircuit for ngspice | I(VDD, VVDD) = G V(VDD, VVDD), G chosen by the gate voltages; compiled by openvaf | tests/test_views.py: the cond and leak decks of benches/ in ngspice on the model |

Both are generated, with their table, by `make table-views` (rhogate/views/behavioural.py) and
committed. Neither is part of `make views` or `make check`: CI never rewrites the table, so the
tran_table bench compares the layout just built with a table made before it (review N1). The
compiled model, build/veriloga/rhogate_k4.osdi, is a build output of `make veriloga` and is never
committed.

## Pins and states

Both views have the block's pins, VDD VVDD VSS G0 G1 G2 G3 GB, in the block's order. The gates
are active low: Gi at VSS turns leg 2^i on, and code bit i = 1 drives Gi low. GB is the 64-unit
bias leg's gate, at VSS in normal use. With c the code the gates give:

| GB | code | conductance |
|----|------|-------------|
| low (at VSS, normal use) | c | G(c), the table |
| high (at VDD) | 0: every gate at VDD, the off state | G_off = i_off / vdd |
| high | c > 0: the bias leg off | G(c) - G(0) |

- Verilog: logic 0 on a gate is the gate at VSS, 1 at VDD. Two output ports follow the block's
  pins: `g_ms` (output real, mS) and `valid`. An X or Z on any gate gives valid = 0 and g_ms =
  NaN, and the first time in a run a `$display` warning naming the instance, the time and the
  gates; valid is the flag for every later one. VDD, VVDD and VSS are not read. The table is the
  function `table_ms`, one line a code (`4'd7: table_ms = 36.1375;`), and G_off the line
  `localparam real G_OFF_MS = ...;`; the tran_table bench's post script reads those lines.
- Verilog-A: gate Gi is on when V(Gi, VSS) is below half of V(VDD, VSS), GB likewise. Each gate
  switches smoothly over a few `vswitch` (parameter, 10 mV) about that point: G is the sum of the
  16 codes' conductances weighted by products of the gates' on-levels 0.5 (1 + tanh((V(VDD, VSS) / 2
  - V(Gi, VSS)) / vswitch)), so it is continuous in every gate voltage. A gate 0.19 V or more from
  that point (19.1 vswitch) is exactly on or off in double precision, so the decks' gates at 0 V
  and VDD give the table exactly. No current flows in VSS or a gate. To use it in ngspice: load
  build/veriloga/rhogate_k4.osdi with an `osdi` line in .spiceinit (or `pre_osdi` in a .control
  section), then `.include views/veriloga/rhogate_k4.spice` and instantiate `X... VDD VVDD VSS G0
  G1 G2 G3 GB rhogate_k4` as the extracted block.

## Validity

tt, 1.2 V, 27 C only. Each G(c) is the cond bench's linear conductance at a 1 mA DC load, a drop
of 24.8 mV (code 15) to 30.8 mV (code 0) at tt; the legs are PMOS devices, not linear resistors,
far from that drop. Not for ss or ff, another supply or temperature. G_off is the leak bench's
current with VVDD at 0 V (the full 1.2 V across every leg) over the supply. Neither view holds the
20 pF decap or any gate capacitance: they are DC models, for power-state and slow-step studies.

Load: the tables hold up to about 2 mA of DC load at tt. Each G(c) is a chord conductance taken
at 1 mA, and the block's conductance falls as its drop grows. At code 0 the load_range bench
reads a drop of 62.93 mV at 2 mA against 61.51 mV from the table (2.3% more), and the drop
reaches the rail_drop limit of 100 mV at 3.09 mA, not at the table's 3.25 mA (`signoff run
signoff/rhogate.toml --only spec -j 2` of 2026-12-20 on commit c51e297; docs/benches.md, section
load_range). Past the load range (3.09 mA at tt, 2.08 mA at ss, 4.69 mA at ff, code 0) the drop
passes the specification's limit and the views no longer describe the block.

## The run the table came from

`signoff run signoff/rhogate.toml` in `bash .ci/run` of 2026-12-20 on commit d98c7d1 (its logs are
committed as tests/cases/leakage/cond_tt_run.log and tests/cases/views/leak_tt_27.log):

| figure | value at tt, 1.2 V, 27 C | from |
|--------|--------------------------|------|
| G(0) .. G(15) | 32.5146 .. 40.2679 mS (the 16 lines of table_ms) | cond bench, g_c00_ms .. g_c15_ms |
| LSB | 0.516887 mS, (G(15) - G(0)) / 15 | the table |
| i_off | 3.78765 nA (3.787648944487 as printed) | leak bench at 27 C, i_off_na |
| G_off | 3.15637e-06 mS (3.16 nS), i_off / 1.2 V | the generator |

The generator refuses a log that is not of that kind: no signoff title line, a corner other than
tt, a temperature other than 27 C, resistor or capacitor corners named, two titles, cond and leak
runs at different supplies, a code missing, twice or not a number above zero (the leakage model's
reader, rhogate.model.leakage.read_table), an i_off_na line missing, twice, not a number or not
above zero, and a run name that is empty, more than one line or holds a path of a machine. It
then writes neither view. A mismatch sample of tt bears the nominal run's title, so the logs named
must be the nominal run's; the Makefile's defaults are.

## Checks

From `python3 -m pytest -q tests/test_views.py` of 2026-12-20 in this repository (50 passed):

- The committed views equal the generator's output on the two committed logs with the run name
  of their third line, byte for byte; the table read from the view with the tran_table post
  script's pattern equals the cond log's, and G_OFF_MS is i_off / 1.2 V to 6 digits.
- Icarus (`iverilog -g2012 -Wall` of tb/rhogate_k4_tb.v with the view, no warning; run with Icarus
  Verilog 12.0, the Debian package, and 13.0, the same output): every code with
  GB low and with GB high, the off state, and X then Z on each of G0..G3 and GB, against the table
  and G_OFF_MS read from the view's text by the test. All 32 states, the off state and the 10
  unknown states agree; one warning; the known state comes back valid after each X or Z. Planted
  copies of the view fail the compare: the off state read as code 0 (the failing case of N3),
  active-high gates, GB ignored, X not flagged.
- ngspice on the Verilog-A model (`make veriloga`, then one thread a run; no kit): benches/cond.sp
  reads the extracted block's tt table with a largest |dG| of 0 LSB at 6 printed digits (limit 0.25
  LSB on every code); benches/leak.sp reads i_off_na = 3.78764 nA against the block's 3.78765 nA
  (limit: within a factor of 2). A states deck (tests/cases/views/va_states.sp) reads all 32
  states at the rails of the tt supply and again with VSS at 0.5 V and VDD at 2.5 V, gates at 1.25
  and 1.75 V. A model the generator makes with codes 7 and 8 exchanged fails the cond compare (1
  LSB), and one whose off state is G(0) fails the leak compare (39 mA).
- The checks' own limits: one code 0.24 LSB off passes, 0.26 fails; the largest error is found in
  either order; 1.9 and 1/1.9 times the off current pass, 2.1 and 1/2.1 fail.

A check that cannot run fails: a missing iverilog, vvp, openvaf or ngspice fails its test with
the tool's name.

## Commands

| command | what it does |
|---------|--------------|
| `make table-views` | writes both views from the last `signoff run` (build/signoff/rhogate/spec/cond/tt/run.log and .../leak/tt_temp_27/run.log); TABLE_COND, TABLE_LEAK and TABLE_RUN name other logs and their run |
| `make veriloga` | compiles views/veriloga/rhogate_k4.va into build/veriloga/rhogate_k4.osdi with openvaf |
| `python3 -m pytest -q tests/test_views.py` | the checks above |

The committed views were written by

    make table-views TABLE_COND=<ci run>/build/signoff/rhogate/spec/cond/tt/run.log \
        TABLE_LEAK=<ci run>/build/signoff/rhogate/spec/leak/tt_temp_27/run.log \
        TABLE_RUN="signoff run signoff/rhogate.toml in bash .ci/run of 2026-12-20 on commit d98c7d1"

with `<ci run>` the working copy of that CI run. After a sign-off run whose table should replace
this one, run `make table-views` with the run's name and commit both views; the committed cases
beside them must then be that run's logs, or tests/test_views.py fails.
