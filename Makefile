# Gain block: main job, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise offset cmloop modes tran
CORNER ?= tt

.PHONY: typical check test signoff pending arrays design bench plots probes

# whole circuit at the typical corner, with its table of results
typical:
	$(SIGNOFF) sim signoff/gainstage.toml $(BENCHES) --corner tt --out build/typical
	@echo
	@cat build/typical/spec/table.md

# every test, then sign-off on each configuration, then what is still open
check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# one bench at one corner while designing, for example make bench BENCH=sp CORNER=ss_hot
bench:
	$(SIGNOFF) sim signoff/gainstage.toml $(BENCH) --corner $(CORNER)

arrays:
	$(PYTHON) cells/arrays.py

design:
	$(PYTHON) tools/design.py --corners

# datasheet plots from tt runs of the schematic
plots:
	$(SIGNOFF) sim signoff/gainstage.toml sp modes --corner tt --out build/plots
	$(PYTHON) tools/plots.py

probes:
	$(PYTHON) tools/vce_probes.py
