# Okeref
CONFIG := signoff/okeref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
DRAWN := okeref_cgen okeref_comp okeref_rref

.PHONY: all level netlists layout extracted pictures plots test pytest signoff pending clean

all: level

# nominal devices only, in a folder of its own so that the last signoff run's folders stay for plots
level: netlists layout extracted
	signoff sim $(CONFIG) level --corner tt --samples 0 --out build/level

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

pictures: layout
	$(KLAYOUT) layout/picture.py

# the datasheet's curves from the run folders of the last signoff run of signoff/okeref.toml
plots:
	$(PYTHON) doc/plots.py build/signoff/okeref

# Magic's netlists of the drawn cells with HBTs, with the schematic's selft=0 on every one
extracted: build/extracted/okeref_cgen.selft0.spice build/extracted/okeref_comp.selft0.spice

build/extracted/okeref_%.selft0.spice: build/gds/okeref_%.gds cells/okeref_%.spice layout/selfheating.py
	signoff extract signoff/okeref_$*.toml
	$(PYTHON) layout/selfheating.py okeref_$*

# plots reads the run folders that signoff leaves, so it follows signoff even under make -j
test: layout extracted pytest signoff
	$(MAKE) plots

pytest:
	$(PYTHON) -m pytest -q tests

# Half the host's cores, at least two. Eight runs side by side on an 8-core host took about a fifth
# more processor time each than two did, and CI's cost is counted in processor time.
JOBS ?= $(shell cores=$$(nproc); jobs=$$((cores / 2)); [ $$jobs -ge 2 ] || jobs=2; echo $$jobs)

signoff: pending layout extracted
	@status=0; for config in $(CONFIGS); do echo "== signoff run -j $(JOBS) $$config"; signoff run -j $(JOBS) $$config || status=1; done; exit $$status

pending:
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@echo "Open items (signoff/pending):"
	@rows=$$(grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'); echo "$${rows:-  none}"

clean:
	rm -rf build spec .pytest_cache
