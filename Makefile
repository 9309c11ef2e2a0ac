SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: typical check test signoff pending sweeps patterns

typical:
	$(SIGNOFF) sim signoff/flusi.toml system --corner tt

check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; a FAIL stops make, OPEN and PASS go on
signoff:
	@set -e; for config in $(RUNS); do $(SIGNOFF) run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

sweeps:
	$(PYTHON) scripts/sweep_length.py

patterns:
	$(PYTHON) scripts/make_patterns.py
