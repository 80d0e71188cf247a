PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG = signoff/caebuf.toml
CORE_CONFIG = signoff/caebuf_core.toml
LAYOUT_CELLS = caebuf_bias caebuf_rfc caebuf_classab caebuf_output
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export PDK_ROOT

.PHONY: all test pytest layout signoff pending results datasheet mismatch crossings plots

all: layout

test: pytest layout
	@status=0; \
	for config in $(CONFIG) $(CORE_CONFIG); do signoff run $$config || status=$$?; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# magic exits 0 on script errors, so the log is searched as well
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null
	@if grep -q -i -E "^error|invalid command|can't read" build/layout/$*.log; then cat build/layout/$*.log; exit 1; fi
	@test -s $@ || { cat build/layout/$*.log; echo "$@ was not written"; exit 1; }

signoff: layout
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

doc/operating_points.md: tools/operating_points.py caebuf/rawfile.py $(wildcard spice/*.spice) benches/application.spice signoff/caebuf.limits.toml
	$(PYTHON) tools/operating_points.py --output $@

mismatch: layout
	$(PYTHON) tools/sweeps.py mismatch --output doc/mismatch.md

crossings: layout
	$(PYTHON) tools/sweeps.py crossings --output doc/crossings.md

plots: layout
	$(PYTHON) tools/plots.py --output doc/plots

results:
	$(PYTHON) tools/results_table.py --readme README.md

datasheet:
	$(PYTHON) tools/datasheet.py --output doc/datasheet.md

doc/layout.png: tools/layout_plot.py $(LAYOUT_CELLS:%=build/layout/%.gds)
	$(PYTHON) tools/layout_plot.py --output $@
