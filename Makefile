PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG = signoff/caebuf.toml
CONFIGS = $(CONFIG) signoff/caebuf_core.toml signoff/caebuf_macro.toml
MAIN_BENCHES = ac step aol wake sleep iq
LAYOUT_CELLS = caebuf_bias caebuf_rfc caebuf_classab caebuf_output caebuf_pd
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export PDK_ROOT

.PHONY: all main test deps pytest layout antenna signoff pending datasheet mismatch crossings plots

all: deps layout main

# the main benches at the typical corner, on the extracted macro
main: deps layout
	@for bench in $(MAIN_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test: deps pytest layout antenna
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	$(MAKE) --no-print-directory pending; exit $$status

# installs the packages of requirements.txt only when one of them does not import
deps:
	@$(PYTHON) -c "import importlib.util, sys; names = open('requirements.txt').read().split(); sys.exit(any(importlib.util.find_spec(name) is None for name in names))" \
	|| $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) build/layout/caebuf.gds

# the macro reads its five blocks from their built GDS and writes its LEF beside its GDS
build/layout/caebuf.gds: $(LAYOUT_CELLS:%=build/layout/%.gds)

# magic exits 0 on script errors, so the log is searched as well
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null
	@if grep -q -i -E "^error|invalid command|can't read" build/layout/$*.log; then cat build/layout/$*.log; exit 1; fi
	@test -s $@ || { cat build/layout/$*.log; echo "$@ was not written"; exit 1; }

# signoff runs no antenna rules, so Magic's antennacheck on the macro stands in; magic exits 0
# whatever it finds, so the count is read from its log and a missing count fails
antenna: build/layout/caebuf.gds
	@rm -rf build/antenna && mkdir -p build/antenna
	cd build/antenna && ANTENNA_GDS=../layout/caebuf.gds ANTENNA_CELL=caebuf $(MAGIC) ../../tools/antenna.tcl > antenna.log 2>&1 < /dev/null
	@count=$$(sed -n 's/^antenna feedback: \([0-9]*\)$$/\1/p' build/antenna/antenna.log); \
	if [ -z "$$count" ]; then cat build/antenna/antenna.log; echo "antennacheck gave no count"; exit 1; fi; \
	if [ "$$count" != 0 ]; then grep -A4 "^Cell:" build/antenna/antenna.log; echo "antennacheck: $$count feedback entries on caebuf"; exit 1; fi; \
	echo "antennacheck: no violation on caebuf"

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

OPERATING_POINT_INPUTS = tools/operating_points.py tools/sweeps.py caebuf/rawfile.py $(wildcard spice/*.spice) benches/application.spice signoff/caebuf.limits.toml

doc/operating_points.md: $(OPERATING_POINT_INPUTS)
	$(PYTHON) tools/operating_points.py --crossings --jobs 4 --output $@

doc/operating_points_fast.md: $(OPERATING_POINT_INPUTS)
	$(PYTHON) tools/operating_points.py --fast --crossings --jobs 4 --build build/operating_points_fast --output $@

mismatch: layout
	$(PYTHON) tools/sweeps.py mismatch --output doc/mismatch.md

crossings: layout
	$(PYTHON) tools/sweeps.py crossings --output doc/crossings.md

plots: layout
	$(PYTHON) tools/plots.py --output doc/plots

# the datasheet's tables and the README's results, from the last runs of the three configurations
datasheet:
	$(PYTHON) tools/datasheet.py --output doc/datasheet.md --readme README.md

doc/layout.png: tools/layout_plot.py build/layout/caebuf.gds
	$(PYTHON) tools/layout_plot.py --output $@
