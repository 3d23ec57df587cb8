# rhogate-primitives

PDK_ROOT ?= /opt/pdk
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3
KLAYOUT ?= klayout
export PDK_ROOT

PRIMITIVES := rg_pmos_unit rg_guard_ring
GDS := $(PRIMITIVES:%=build/gds/%.gds)
SPICE := $(PRIMITIVES:%=build/spice/%.spice)
COMMON := rhogate/kit.py rhogate/layout.py

.PHONY: all gds spice test signoff check pending clean

all: gds spice

gds: $(GDS)
spice: $(SPICE)

# One generator run writes both views of a cell
build/gds/%.gds build/spice/%.spice: rhogate/primitives/%.py $(COMMON)
	KLAYOUT_PATH=$(KIT_KLAYOUT) KLAYOUT_PYTHONPATH=$(CURDIR) $(KLAYOUT) -zz -r $<

test: gds spice
	$(PYTHON) -m pytest -q tests

signoff: gds spice
	signoff run signoff/rhogate.toml

# Tests, then the whole sign-off run, then what is still open
check: clean
	@echo "== build: every GDS and netlist from source"
	$(MAKE) gds spice
	@echo "== pytest"
	$(PYTHON) -m pytest -v tests
	@echo "== signoff run signoff/rhogate.toml"
	@status=0; signoff run signoff/rhogate.toml || status=$$?; \
	$(MAKE) -s pending; exit $$status

pending:
	@echo "signoff/pending: open items, a row each"
	@cat signoff/pending

clean:
	rm -rf build
