# rhogate-primitives

# The chip machine sets PDK_ROOT to the folder that holds the kit ihp-sg13g2
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds the kit ihp-sg13g2)
endif
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3
KLAYOUT ?= klayout
export PDK_ROOT

PRIMITIVES := rg_pmos_unit rg_guard_ring rg_rail_strap rg_leg_array_k4 rg_decap_tile
BLOCKS := rhogate_k4
GDS := $(PRIMITIVES:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
SPICE := $(PRIMITIVES:%=build/spice/%.spice) $(BLOCKS:%=build/spice/%.spice)
COMMON := rhogate/kit.py rhogate/layout.py rhogate/placement.py

.PHONY: all gds spice views lef liberty blackbox table-views veriloga xschem-symbol xschem-netlist lef-openroad test signoff layout-check antenna lfsr-check lfsr-xspice settle-full settle-pulsed settle-convergence sca-full tran-table-convergence wiring-report bench-report snr-study snr-full snr-plot datasheet datasheet-check sizing check pictures pending clean

all: gds spice

gds: $(GDS)
spice: $(SPICE)

# Give every KLayout run its own TMPDIR: the kit's PCell library writes its preprocessed
# modules there under fixed names and deletes them, so runs that share it clash.
KLAYOUT_RUN = tmp=$$(mktemp -d) && status=0 && \
	TMPDIR=$$tmp KLAYOUT_PATH=$(KIT_KLAYOUT) KLAYOUT_PYTHONPATH=$(CURDIR) $(KLAYOUT) -zz

# One generator run writes both views of a cell
build/gds/%.gds build/spice/%.spice: rhogate/primitives/%.py $(COMMON)
	$(KLAYOUT_RUN) -r $< || status=$$?; rm -rf $$tmp; exit $$status

build/gds/%.gds build/spice/%.spice: rhogate/blocks/%.py $(COMMON) $(PRIMITIVES:%=rhogate/primitives/%.py)
	$(KLAYOUT_RUN) -r $< || status=$$?; rm -rf $$tmp; exit $$status

# The array draws its sites, guard ring and straps with the other generators' functions
build/gds/rg_leg_array_k4.gds build/spice/rg_leg_array_k4.spice: rhogate/primitives/rg_pmos_unit.py \
	rhogate/primitives/rg_guard_ring.py rhogate/primitives/rg_rail_strap.py

# Views of the central block: its LEF abstract, written from its GDS, and its black-box Verilog
# stub, from the committed LEF
views: lef blackbox
lef: build/lef/rhogate_k4.lef

build/lef/%.lef: build/gds/%.gds rhogate/views/lef.py rhogate/kit.py
	$(PYTHON) -m rhogate.views.lef $< $@

# The Liberty view (docs/views.md): each gate pin's capacitance at 0 V and at VDD from the
# gate_cap bench's run log at tt, the area from the committed LEF's SIZE, the supplies as pg_pins,
# no timing arcs. By default from the last `signoff run` of this working copy into build/liberty
# (`make check` does that after its sign-off run). LIBERTY_LOG names the run log of another run,
# LIBERTY_RUN that run in words, LIBERTY_OUT the file: views/liberty/rhogate_k4.lib for the
# committed view, which CI never rewrites.
LIBERTY_LOG ?= build/signoff/rhogate/spec/gate_cap/tt/run.log
LIBERTY_RUN ?= the last signoff run signoff/rhogate.toml of this working copy
LIBERTY_OUT ?= build/liberty/rhogate_k4.lib
liberty: views/lef/rhogate_k4.lef rhogate/views/liberty.py
	@mkdir -p $(dir $(LIBERTY_OUT))
	$(PYTHON) -m rhogate.views.liberty $(LIBERTY_LOG) --run "$(LIBERTY_RUN)" --out $(LIBERTY_OUT)

# The black-box Verilog stub (docs/views.md): the ports of the committed LEF's MACRO in its
# order, no behaviour, for Yosys and OpenSTA
blackbox: views/verilog/rhogate_k4_bb.v

views/verilog/rhogate_k4_bb.v: views/lef/rhogate_k4.lef rhogate/views/blackbox.py
	$(PYTHON) -m rhogate.views.blackbox views/lef/rhogate_k4.lef --out $@

# The LEF abstract as OpenROAD reads it: the kit's technology LEF, then the committed abstract;
# prints the macro's size and pins from OpenROAD's database and checks them against the SIZE
# line and the block's ports
lef-openroad: views/lef/rhogate_k4.lef rhogate/checks/lef_openroad.py
	$(PYTHON) -m rhogate.checks.lef_openroad views/lef/rhogate_k4.lef

# xschem symbol of the block, generated from its ports in netlist order (a committed view)
xschem-symbol: views/xschem/rhogate_k4.sym

views/xschem/rhogate_k4.sym: rhogate/views/xschem_symbol.py rhogate/views/lef.py rhogate/primitives/rg_leg_array_k4.py
	$(PYTHON) -m rhogate.views.xschem_symbol $@

# The xschem testbench of the cond bench's circuit, netlisted into build/xschem with the kit's
# xschemrc, then checked: the block's instance against its subcircuit's ports, the sources
# against benches/cond.sp
xschem-netlist: views/xschem/rhogate_k4_cond_tb.sch views/xschem/rhogate_k4.sym \
	build/spice/rhogate_k4.spice benches/cond.sp rhogate/views/xschem_netlist.py
	$(PYTHON) -m rhogate.views.xschem_netlist views/xschem/rhogate_k4_cond_tb.sch build/xschem

# The behavioural Verilog and Verilog-A views (docs/views.md): the cond table at tt and the off
# current at tt and 27 C of a sign-off run, written into both committed views with the run's
# name. Not part of views or check: CI never rewrites these tables (review N1), so the
# table-against-transient compare reads a table made before the run. TABLE_COND and TABLE_LEAK
# name other run logs, TABLE_RUN the run they are from.
TABLE_COND ?= build/signoff/rhogate/spec/cond/tt/run.log
TABLE_LEAK ?= build/signoff/rhogate/spec/leak/tt_temp_27/run.log
TABLE_RUN ?= the last signoff run signoff/rhogate.toml of this working copy
table-views:
	$(PYTHON) -m rhogate.views.behavioural $(TABLE_COND) $(TABLE_LEAK) --run "$(TABLE_RUN)" \
		--verilog views/verilog/rhogate_k4.v --veriloga views/veriloga/rhogate_k4.va

# The Verilog-A view compiled by OpenVAF for ngspice (its osdi command or pre_osdi)
veriloga: build/veriloga/rhogate_k4.osdi

build/veriloga/%.osdi: views/veriloga/%.va
	@mkdir -p build/veriloga
	openvaf $< -o $@

test: gds spice
	$(PYTHON) -m pytest -q tests

# signoff runs as many tools at once as the cores this make may use (nproc: a run pinned by
# taskset, or a 2-core CI machine, gets 2), one ngspice thread each; without -j it takes every
# core of the machine and, pinned to two, ran eight jobs on them (docs/ci-budget.md)
SIGNOFF_JOBS ?= $$(nproc)
signoff: gds spice views
	signoff run -j $(SIGNOFF_JOBS) signoff/rhogate.toml

layout-check: build/gds/rg_leg_array_k4.gds
	$(PYTHON) -m rhogate.checks.layout_check build/gds/rg_leg_array_k4.gds

# The kit's antenna deck (its DRC runner run_drc.py, antenna rules only) on the leg array and the
# block, one run folder a cell in build/antenna (docs/antenna.md); fails on any marker and on a
# report it cannot read
antenna: build/gds/rg_leg_array_k4.gds build/gds/rhogate_k4.gds rhogate/checks/antenna.py
	$(PYTHON) -m rhogate.checks.antenna build/gds/rg_leg_array_k4.gds build/gds/rhogate_k4.gds

# The LFSR (architecture, section 5). rtl/rg_lfsr.v holds WIDTH and TAPS, the one source of
# truth. lfsr-check runs its Icarus bench: period and balance from seed 0...01 in at most
# 2^WIDTH + 1 clocks, the zero-seed guard, the reset state and code, and every nonzero seed
# loading as itself (a fixed list above WIDTH 8); the bench takes WIDTH, for its wires only, from the RTL's parameter line.
# LFSR_RTL names another copy of the RTL, LFSR_BUILD the folder for the run, and LFSR_CODES
# the number of codes to print after the checks (for the known-answer test).
LFSR_RTL ?= rtl/rg_lfsr.v
LFSR_BUILD ?= build/lfsr
LFSR_CODES ?= 0

lfsr-check: $(LFSR_RTL) tb/rg_lfsr_tb.v rhogate/model/lfsr.py
	@mkdir -p $(LFSR_BUILD)
	@width=$$($(PYTHON) -m rhogate.model.lfsr --width $(LFSR_RTL)) || exit 1; \
	iverilog -g2005 -Wall -P rg_lfsr_tb.WIDTH=$$width -o $(LFSR_BUILD)/rg_lfsr_tb.vvp \
		tb/rg_lfsr_tb.v $(LFSR_RTL) || { echo "lfsr-check: FAIL compile of $(LFSR_RTL)"; exit 1; }; \
	status=0; vvp -n $(LFSR_BUILD)/rg_lfsr_tb.vvp +codes=$(LFSR_CODES) \
		>$(LFSR_BUILD)/lfsr-check.log 2>&1 || status=$$?; \
	cat $(LFSR_BUILD)/lfsr-check.log; \
	[ $$status -eq 0 ] && grep -qx 'lfsr-check: pass' $(LFSR_BUILD)/lfsr-check.log || \
		{ echo "lfsr-check: FAIL, vvp exit $$status"; exit 1; }

# The LFSR's XSPICE subcircuit for the settle bench, generated from the RTL's WIDTH and TAPS
lfsr-xspice: benches/rg_lfsr_xspice.sp

benches/rg_lfsr_xspice.sp: rtl/rg_lfsr.v rhogate/views/lfsr_xspice.py rhogate/model/lfsr.py
	$(PYTHON) -m rhogate.views.lfsr_xspice rtl/rg_lfsr.v $@

# Settling over whole LFSR periods at every corner (docs/benches.md, section Settling): the
# settle deck with nper = 21 code periods (2.1 us a corner: the forced steps, then a whole
# LFSR period from seed 7), one ngspice run a corner, three at once
settle-full: gds spice
	signoff sim signoff/rhogate.toml settle --corner tt,ss,ff --at nper=21 -j 3 --out build/signoff/settle-full

# Settling into a pulsed load at every corner and step (docs/benches.md, section settle_pulsed):
# the settle_pulsed deck with nper = 6 code periods (the steps 15 -> 0, 0 -> 15, 15 -> 7, 7 -> 8,
# 8 -> 7) at tt, ss and ff, three runs at once; then its convergence run at tt and at the corner of
# the worst figure, SETTLE_PULSED_JOBS ngspice runs at once, one thread each; then the committed,
# generated report docs/settle/pulsed-full.txt
SETTLE_PULSED_JOBS ?= 4
settle-pulsed: gds spice
	signoff sim signoff/rhogate.toml settle_pulsed --corner tt,ss,ff --at nper=6 -j 3 --out build/signoff/settle-pulsed
	$(PYTHON) -m rhogate.studies.settle_pulsed_full build/signoff/settle-pulsed -j $(SETTLE_PULSED_JOBS) \
		--out docs/settle/pulsed-full.txt

# The transistor-level leakage study's full form (docs/circuit-leakage-study.md): the bench
# sca_full on the extracted block at tt, every set-up on the full designed sequence (U, F, R, L,
# R with ideal gate sources, the packet load, 500 MHz, the decomposition's held-code runs), as
# many ngspice runs at once as the cores this make may use, one thread each; then the report
# and plots of docs/circuit-leakage/, which name the commit and date of the run
sca-full: gds spice
	commit=$$(git rev-parse --short HEAD); day=$$(date +%F); \
	signoff sim signoff/rhogate.toml sca_full --corner tt --out build/signoff/sca-full && \
	$(PYTHON) -m rhogate.sca.report build/signoff/sca-full/spec/sca_full/tt docs/circuit-leakage \
		--run "make sca-full on commit $$commit, $$day"

# The settle bench's convergence run (docs/benches.md, section Settling): the short form at
# every corner, then each step's t_settle under looser and tighter tolerances than the
# deck's own; SETTLE_JOBS ngspice runs at once, one thread each
SETTLE_JOBS ?= 6
settle-convergence: gds spice
	signoff sim signoff/rhogate.toml settle --corner tt,ss,ff -j 3 --out build/signoff/settle-short
	$(PYTHON) -m rhogate.studies.settle_convergence build/signoff/settle-short -j $(SETTLE_JOBS)

# The tran_table bench's convergence run (docs/benches.md, section tran_table): the bench at tt,
# then its deck again under four solver settings, the tightest with twice the code period, each
# code's G_tran against the tightest; two ngspice runs at once, one thread each
tran-table-convergence: gds spice
	signoff sim signoff/rhogate.toml tran_table --corner tt
	$(PYTHON) -m rhogate.studies.tran_table_convergence build/signoff/rhogate.sim.tran_table -j 2

# The leg array's extracted netlist against closed-form estimates: gate widths, code-0
# resistance at tt on the schematic and the extracted netlist, and the straps' estimate
wiring-report: build/gds/rg_leg_array_k4.gds build/spice/rg_leg_array_k4.spice \
	build/gds/rg_pmos_unit.gds build/spice/rg_pmos_unit.spice
	signoff extract signoff/rhogate.toml rg_leg_array_k4 rg_pmos_unit
	$(PYTHON) -m rhogate.reports.wiring

# Sizing study of the unit leg (docs/sizing.md): the leg array and block drawn at each unit
# size for their areas, then schematic runs of rhogate_k4 at each size (drop at ss, DNL over
# 30 mismatch samples at tt, off current at ff and 27 C), two ngspice runs at once
sizing: benches/cond.sp
	$(KLAYOUT_RUN) -r rhogate/studies/sizing_area.py || status=$$?; rm -rf $$tmp; exit $$status
	$(PYTHON) -m rhogate.studies.sizing

# Bench figures at tt against a closed-form estimate or a simulation of one unit leg:
# G(0), the drop, the off current and the mismatch sigma of the 7 -> 8 step. BENCH_RUNS
# names the folders of the signoff runs to read, by default the last `signoff run`.
BENCH_RUNS ?= build/signoff/rhogate
bench-report: build/gds/rg_pmos_unit.gds build/spice/rg_pmos_unit.spice
	signoff extract signoff/rhogate.toml rg_pmos_unit
	$(PYTHON) -m rhogate.reports.benches $(BENCH_RUNS)

# The leakage study (architecture, section 6) on the cond bench's table at tt of the last
# `signoff run` (its g_c00_ms .. g_c15_ms lines): SNR against sigma for the unprotected, literal
# and paper forms, closed form and sampled at 1e5 samples a sigma, each estimate held to the
# closed form within 3 standard errors, and the trend rules decided on the closed form.
# SNR_TABLE names another cond run log.
SNR_TABLE ?= build/signoff/rhogate/spec/cond/tt/run.log
snr-study:
	@mkdir -p build/leakage
	$(PYTHON) -m rhogate.model.leakage $(SNR_TABLE) --samples 1e5 --out build/leakage/snr-1e5.txt

# The same study at 1e7 samples a sigma, where the sampled trend rules are judged (review N2),
# then its plot. docs/leakage/snr-1e7.txt is a committed, generated short report: written here,
# never edited; docs/img/snr_sigma.png is drawn from it.
snr-full:
	@mkdir -p docs/leakage
	$(PYTHON) -m rhogate.model.leakage $(SNR_TABLE) --samples 1e7 --out docs/leakage/snr-1e7.txt
	$(PYTHON) -m rhogate.studies.snr_plot docs/leakage/snr-1e7.txt docs/img/snr_sigma.png

# The plot alone (architecture, sections 6 and 7): SNR against sigma on log-log axes, literal
# and paper forms, drawn from the committed report docs/leakage/snr-1e7.txt
snr-plot:
	$(PYTHON) -m rhogate.studies.snr_plot docs/leakage/snr-1e7.txt docs/img/snr_sigma.png

# The datasheet (architecture, section 7): docs/datasheet.md and its plots
# docs/img/datasheet_g_code.png and docs/img/datasheet_settle_tt.png, generated from the folder
# of one `signoff run` (DATASHEET_RUN, by default the last one) with the leakage study's committed
# 1e7 report and plot. DATASHEET_RUN_NAME is the run's name as the datasheet gives it, such as
# "signoff run in bash .ci/run of DATE on commit C"; the folder's path is never written.
DATASHEET_RUN ?= build/signoff/rhogate
DATASHEET_RUN_NAME ?=
datasheet:
	$(PYTHON) -m rhogate.views.datasheet $(DATASHEET_RUN) "$(DATASHEET_RUN_NAME)" \
		--out docs/datasheet.md --img docs/img

# The datasheet of the last `signoff run` (build/signoff/rhogate) into build/datasheet/, so that
# CI fails when a figure, log or row that the datasheet reads is missing or garbled; the
# committed docs/datasheet.md and its plots are left as they are
datasheet-check:
	rm -rf build/datasheet && mkdir -p build/datasheet/img
	$(PYTHON) -m rhogate.views.datasheet build/signoff/rhogate "the signoff run of make check" \
		--out build/datasheet/datasheet.md --img build/datasheet/img

# Tests, the LFSR check, the layout check, the whole sign-off run, the leakage study on that
# run's cond table, the bench figures of that run against their second computations, the
# datasheet of that run (a figure missing from it fails), then
# what is still open
check: clean
	@echo "== build: every GDS and netlist from source ($$(date +%T))"
	$(MAKE) gds spice
	@echo "== pytest ($$(date +%T))"
	$(PYTHON) -m pytest -v tests
	@echo "== lfsr-check ($$(date +%T))"
	$(MAKE) -s lfsr-check
	@echo "== layout-check ($$(date +%T))"
	$(MAKE) -s layout-check
	@echo "== antenna ($$(date +%T))"; $(MAKE) -s antenna
	@echo "== views ($$(date +%T))"
	$(MAKE) -s views
	@echo "== signoff run -j $(SIGNOFF_JOBS) signoff/rhogate.toml ($$(date +%T))"
	@status=0; signoff run -j $(SIGNOFF_JOBS) signoff/rhogate.toml || status=$$?; \
	echo "== snr-study ($$(date +%T))"; $(MAKE) -s snr-study || status=1; \
	echo "== bench-report ($$(date +%T))"; $(MAKE) -s bench-report || status=1; \
	echo "== datasheet-check ($$(date +%T))"; $(MAKE) -s datasheet-check || status=1; \
	echo "== liberty ($$(date +%T))"; $(MAKE) -s liberty || status=1; \
	echo "== done ($$(date +%T))"; $(MAKE) -s pending; exit $$status

# Pictures of layouts for the docs, drawn from the built GDS
pictures: docs/img/rg_pmos_unit.png docs/img/rg_leg_array_k4.png docs/img/rhogate_k4.png

docs/img/%.png: build/gds/%.gds rhogate/views/picture.py
	$(KLAYOUT_RUN) -rd gds=$< -rd png=$@ -r rhogate/views/picture.py || status=$$?; rm -rf $$tmp; exit $$status

pending:
	@echo "signoff/pending: open items, a row each"
	@cat signoff/pending

clean:
	rm -rf build
