# Okeref
CONFIG := signoff/okeref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
DRAWN := okeref_cgen okeref_comp okeref_rref

.PHONY: all level netlists layout test pytest signoff pending clean

all: level

level: netlists
	signoff sim $(CONFIG) level --corner tt

netlists: cells/okeref_cgen.spice cells/okeref_rref.spice cells/okeref_tree.spice benches/hazards.inc benches/okeref_probed.inc

cells/okeref_cgen.spice: cells/cgen.py
	$(PYTHON) cells/cgen.py

cells/okeref_rref.spice: cells/rref.py
	$(PYTHON) cells/rref.py

cells/okeref_tree.spice: cells/tree.py
	$(PYTHON) cells/tree.py

benches/hazards.inc: benches/hazards.py $(wildcard cells/*.spice)
	$(PYTHON) benches/hazards.py

benches/okeref_probed.inc: benches/probe.py cells/okeref.spice
	$(PYTHON) benches/probe.py

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/okeref_%.gds: layout/%.py layout/kit.py cells/okeref_%.spice
	$(KLAYOUT) layout/$*.py

test: layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending layout
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

clean:
	rm -rf build spec .pytest_cache
