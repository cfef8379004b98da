# Okeref
CONFIG := signoff/okeref.toml
PYTHON ?= python3

.PHONY: all level netlists test pytest signoff pending clean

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

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

clean:
	rm -rf build spec .pytest_cache
