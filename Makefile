# =============================================================================
# Makefile
# Sample characterisation, tests and sign-off
# =============================================================================

PYTHON  ?= python3
SAMPLES := signoff/stasync_hd.toml signoff/stasync_hdll.toml
CELLS   := signoff/stasync_hd_cells.toml signoff/stasync_hdll_cells.toml
CONFIGS := $(SAMPLES) $(CELLS)

.PHONY: sample extract characterise liberty report library unit test signoff pending

# -----------------------------------------------------------------------------
# Main job on the built-in sample
# -----------------------------------------------------------------------------

sample: extract characterise liberty report

extract:
	for config in $(CONFIGS); do signoff extract $$config || exit 1; done

characterise:
	$(PYTHON) -m stasync characterise

liberty:
	$(PYTHON) -m stasync liberty

report:
	$(PYTHON) -m stasync report

# -----------------------------------------------------------------------------
# Committed library of every cell, outside CI
# -----------------------------------------------------------------------------
# Characterises every cell of cells.toml, writes the committed libraries and
# window tables in models/, signs them off and writes the reports of them all.
# A cell that fails is listed by name and left out of the library, which is
# written from the cells that have results; tests/test_models.py then asks
# for its row in signoff/pending. Commit models/ only after SIGNOFF PASS.

library: extract
	-$(PYTHON) -m stasync characterise --all
	-$(PYTHON) -m stasync liberty --all --output models
	for config in $(CELLS); do signoff run $$config || exit 1; done
	$(PYTHON) -m stasync report --all --output reports/metastability.md
	$(PYTHON) -m stasync pairs

# -----------------------------------------------------------------------------
# Tests and sign-off, as CI runs them
# -----------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider -m "not built and not ngspice"

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@echo "-------------------------"

# The two libraries are signed off side by side, each sample before its
# committed library, and each pair's output is printed when both are done.
signoff:
	mkdir -p build/reports
	( for config in $(word 1,$(SAMPLES)) $(word 1,$(CELLS)); do signoff run $$config || exit 1; done ) \
	    > build/reports/signoff_hd.log 2>&1 & hd=$$!; \
	( for config in $(word 2,$(SAMPLES)) $(word 2,$(CELLS)); do signoff run $$config || exit 1; done ) \
	    > build/reports/signoff_hdll.log 2>&1 & hdll=$$!; \
	wait $$hd; first=$$?; wait $$hdll; second=$$?; \
	cat build/reports/signoff_hd.log build/reports/signoff_hdll.log; \
	[ $$first = 0 ] && [ $$second = 0 ]

test: pending unit sample
	$(PYTHON) -m pytest -q -p no:cacheprovider -m "built or ngspice"
	$(MAKE) signoff
