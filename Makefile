# Gain block: main job, tests and sign-off

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise offset cmloop modes tran model
CORNER ?= tt

.PHONY: typical check test layout rules signoff pending arrays design bench plots probes \
	layout-png crossings cmkick offset-groups input-capacitance output-capacitance rc-compare \
	couplings compression eye

# whole circuit at the typical corner, with its table of results
typical: layout
	$(SIGNOFF) sim signoff/gainstage.toml $(BENCHES) --corner tt --out build/typical
	@echo
	@cat build/typical/spec/table.md

# every test, the drawn blocks and their own rule checks, then sign-off on each configuration,
# then what is still open
check: test layout rules signoff pending

test:
	$(PYTHON) -m pytest -q tests

# the drawn core and common-mode loop, from the kit's PCells
layout:
	$(LAYOUT_PYTHON) layout/gs_core.py
	$(LAYOUT_PYTHON) layout/gs_cmfb.py

rules: layout
	$(LAYOUT_PYTHON) tools/rules.py build/gds/gs_core.gds
	$(LAYOUT_PYTHON) tools/rules.py build/gds/gs_cmfb.gds

signoff: layout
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

# datasheet plots, from the extracted core at tt and ss_hot and the records of make compression and make eye
# signoff sim exits non-zero where a run misses a row (the stretch rows at ss_hot), so make
# goes on, and tools/plots.py fails on any run folder that is missing
plots: layout
	-$(SIGNOFF) sim signoff/gainstage.toml sp noise --corner tt,ss_hot --out build/plots/small_signal
	-$(SIGNOFF) sim signoff/gainstage.toml modes --corner tt --out build/plots/modes
	$(PYTHON) tools/plots.py

probes:
	$(PYTHON) tools/vce_probes.py

# pictures of the drawn blocks for the datasheet
layout-png: layout
	$(LAYOUT_PYTHON) tools/layout_png.py build/gds/gs_core.gds doc/gs_core.png
	$(LAYOUT_PYTHON) tools/layout_png.py build/gds/gs_cmfb.gds doc/gs_cmfb.png

# runs outside CI, whose results go into doc/
# each bench at the crossings of the specification's ranges (doc/crossings.md), CROSSINGS_JOBS at once (2)
crossings:
	$(PYTHON) tools/crossings.py

# output common-mode ring-down at the locked corners, both ranges (build/cmkick/cmkick.md)
cmkick:
	$(PYTHON) tools/cmkick.py

# model's compression sweeps at tt and the gain extremes, checked on the transistors (doc/compression.md)
compression: layout
	$(PYTHON) tools/model_runs.py compression

# model's PRBS7 eyes, one pattern checked on the transistors (doc/eye.md)
eye: layout
	$(PYTHON) tools/model_runs.py eye

# offset sigma of each device group alone, low range at 85 C
offset-groups:
	$(PYTHON) tools/offset_groups.py

# input capacitance by device group at ss_hot
input-capacitance:
	$(PYTHON) tools/cin_groups.py --corner ss_hot

# output capacitance of outp by device group at ss_hot, on the schematic and the extracted core
output-capacitance: layout
	$(PYTHON) tools/cout_groups.py --corner ss_hot

# sp at tt on the capacitance-only and on an RC extraction of the core
rc-compare: layout
	$(PYTHON) tools/rc_compare.py

# wiring capacitance of the extracted core and the couplings between its ports
couplings: layout
	$(SIGNOFF) extract signoff/core.toml gs_core
	$(PYTHON) tools/couplings.py build/extracted/gs_core.spice
