SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LVS_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

# crossings outside CI, as bench:corner
CROSSINGS := crossings/flusi.toml
CROSSINGS_LOG := build/crossings.log
CROSSINGS_JOBS ?= 3
CROSSINGS_OUT ?= build/crossings
TOGGLE_SAMPLES ?= 6
HOT := fs_hot ff_hot_low ff_hot_wcs
EVERY := sf_cold $(HOT) ss_cold_bcs
COLD := ss_cold_wcs sf_cold fs_cold
CROSSING_RUNS := $(foreach corner,$(EVERY),delay:$(corner)) \
	$(foreach corner,$(HOT),hold:$(corner) clamped:$(corner)) \
	$(foreach bench,divider_step detector vref_late supply,$(foreach corner,$(EVERY),$(bench):$(corner))) \
	$(foreach corner,$(COLD),yield:$(corner)) \
	$(foreach corner,$(EVERY) ss_cold_wcs fs_cold,op:$(corner))

.PHONY: typical check test signoff pending sweeps patterns crossings toggle layout lvs layout-png model long datasheet

typical:
	$(SIGNOFF) sim signoff/flusi.toml system --corner tt

check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole. The bank's run takes every core; the leaves run one after another beside
# it on LEAF_JOBS more, since its spec check keeps all cores busy and its faults check only some. Each
# writes its own log, printed in order once all have finished; a FAIL or ERROR in any fails make.
# Then the own check that stands in for the rows and faults of the bank that signoff cannot judge
# (signoff/pending, its 'tool:' lines).
BANK := signoff/flusi.toml
LEAVES := $(filter-out $(BANK),$(RUNS))
LEAF_JOBS ?= 2
signoff: layout model
	@mkdir -p build/logs
	@status=0; \
	$(SIGNOFF) run $(BANK) > build/logs/$(notdir $(BANK:.toml=.log)) 2>&1 & bank=$$!; \
	for config in $(LEAVES); do \
	  $(SIGNOFF) run -j $(LEAF_JOBS) $$config > build/logs/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$bank || status=1; \
	for config in $(RUNS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status
	$(PYTHON) scripts/stand_in.py $(BANK) build/signoff/flusi

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

sweeps:
	$(PYTHON) scripts/sweep_length.py

patterns:
	$(PYTHON) scripts/make_patterns.py

# One bench at one corner a call, each with its own folder, and a failed run is logged and the
# next one starts. Rows with samples run them CROSSINGS_JOBS at a time. The CPU time is read from
# the shell's `times` through a file, since a pipe or a substitution would run it in a fresh subshell.
crossings: layout
	@mkdir -p build
	@echo "make crossings, $$(date -u '+%Y-%m-%d %H:%M UTC')" > $(CROSSINGS_LOG)
	@for run in $(CROSSING_RUNS); do \
	  bench=$${run%%:*}; corner=$${run#*:}; start=$$(date +%s); \
	  echo "== $(SIGNOFF) sim -j $(CROSSINGS_JOBS) $(CROSSINGS) $$bench --corner $$corner --out $(CROSSINGS_OUT)/$$bench.$$corner" | tee -a $(CROSSINGS_LOG); \
	  ( $(SIGNOFF) sim -j $(CROSSINGS_JOBS) $(CROSSINGS) $$bench --corner $$corner --out $(CROSSINGS_OUT)/$$bench.$$corner \
	      >> $(CROSSINGS_LOG) 2>&1; status=$$?; \
	    times > build/crossings.times; \
	    echo "== exit $$status, $$(( $$(date +%s) - start )) s, CPU (user, system) $$(tail -n 1 build/crossings.times)" \
	      | tee -a $(CROSSINGS_LOG) ); \
	done
	@rm -f build/crossings.times
	@grep '^row ' $(CROSSINGS_LOG) || true

# the highest input toggle rate at which every bit follows, on the crossed cold corners; into build/toggle/toggle.md
toggle: layout
	$(PYTHON) scripts/toggle_rate.py --out build/toggle --samples $(TOGGLE_SAMPLES) --jobs $(CROSSINGS_JOBS)

# MODEL
model: build/model/flusi_bank.osdi

build/model/flusi_bank.osdi: model/flusi_bank.va
	mkdir -p build/model
	openvaf $< -o $@

# sequences too long for CI, on the model fitted at tt; the figures go into doc/design_notes.md
long: model
	$(SIGNOFF) sim signoff/flusi.toml model --corner tt --out build/long/fit
	$(PYTHON) scripts/long_runs.py build/long/fit/spec/model/tt build/long

# the datasheet's plots from the last sign-off run of signoff/flusi.toml; model runs go to build/datasheet/
datasheet: model
	$(PYTHON) scripts/datasheet_plots.py build/signoff/flusi doc

# LAYOUT
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	$(KLAYOUT_PYTHON) $<

# The kit's KLayout LVS reads no .include, no inline $ comments and no device on an X line,
# so it gets a flat CDL copy with M and C lines.
lvs: build/gds/shifter_array.gds
	mkdir -p build/lvs
	grep -hv '^\.include' cells/shifter_slice.spice cells/shifter_array.spice \
		| sed -E 's/ *\$$ .*//; s/^X([MC])/\1/' > build/lvs/shifter_array.cdl
	rm -rf build/lvs/run
	$(KLAYOUT_PYTHON) $(LVS_DECK) --layout=build/gds/shifter_array.gds --netlist=build/lvs/shifter_array.cdl \
		--topcell=shifter_array --run_dir=build/lvs/run

layout-png: doc/shifter_array.png doc/iso_clamp.png doc/bias_ref.png doc/vddl_detector.png

doc/shifter_array.png: build/gds/shifter_array.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@ --width 2400 --height 300

doc/iso_clamp.png: build/gds/iso_clamp.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@ --width 800 --height 400

doc/bias_ref.png: build/gds/bias_ref.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@ --width 360 --height 760

doc/vddl_detector.png: build/gds/vddl_detector.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@ --width 800 --height 480
