PYTHON ?= python3
CONFIG = signoff/caebuf.toml
MAIN_BENCHES = ac step aol iq

.PHONY: all test pytest signoff pending results

all:
	signoff sim $(CONFIG) $(MAIN_BENCHES) --corner tt --samples 0

test: pytest
	@status=0; signoff run $(CONFIG) || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

doc/operating_points.md: tools/operating_points.py caebuf/rawfile.py $(wildcard spice/*.spice) benches/application.spice signoff/caebuf.limits.toml
	$(PYTHON) tools/operating_points.py --output $@

results:
	$(PYTHON) tools/results_table.py --readme README.md
