# =============================================================================
# Makefile
# Sample characterisation, tests and sign-off
# =============================================================================

PYTHON  ?= python3
CONFIGS := signoff/stasync_hd.toml signoff/stasync_hdll.toml

.PHONY: sample extract characterise liberty report unit test signoff pending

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
# Tests and sign-off, as CI runs them
# -----------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider -m "not built and not ngspice"

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@echo "-------------------------"

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pending unit sample
	$(PYTHON) -m pytest -q -p no:cacheprovider -m "built or ngspice"
	$(MAKE) signoff
