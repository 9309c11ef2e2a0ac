SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

# crossings outside CI, as bench:corner
CROSSINGS := crossings/flusi.toml
CROSSINGS_LOG := build/crossings.log
HOT := fs_hot ff_hot_low ff_hot_wcs
EVERY := sf_cold $(HOT) ss_cold_bcs
CROSSING_RUNS := $(foreach corner,$(EVERY),delay:$(corner)) \
	$(foreach corner,$(HOT),hold:$(corner) clamped:$(corner)) \
	$(foreach bench,divider_step detector vref_late supply,$(foreach corner,$(EVERY),$(bench):$(corner)))

.PHONY: typical check test signoff pending sweeps patterns crossings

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

# one bench at one corner a call; a failed run is logged and the next one starts
crossings:
	@mkdir -p build
	@echo "make crossings, $$(date -u '+%Y-%m-%d %H:%M UTC')" > $(CROSSINGS_LOG)
	@for run in $(CROSSING_RUNS); do \
	  bench=$${run%%:*}; corner=$${run#*:}; start=$$(date +%s); \
	  echo "== $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner" | tee -a $(CROSSINGS_LOG); \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner >> $(CROSSINGS_LOG) 2>&1; status=$$?; \
	  echo "== exit $$status, $$(( $$(date +%s) - start )) s" | tee -a $(CROSSINGS_LOG); \
	done
	@grep '^row ' $(CROSSINGS_LOG) || true
