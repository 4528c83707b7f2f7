# Corner crossings and mismatch sweeps, run by hand and never in CI

CORNERS_OUT ?= build/corners
SWEEP_JOBS ?= 3
SWEEP_SEED ?= 1

sweep_comma := ,

CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS ?= ss_1p08V_m40C,ff_1p08V_85C,ss_bcs_1p08V_m40C,ff_wcs_1p32V_85C
CROSSING_BENCHES ?= comparator,trim,switch_sweep
# The offset bench needs mismatch, and signoff takes no fewer than two samples.
# Given --samples, signoff also samples every other bench, so it runs alone.
CROSSING_OFFSET ?= offset
CROSSING_SAMPLES := 2

MISMATCH_CONFIG := benches/mismatch.toml
MISMATCH_CORNERS ?= ss_1p08V_m40C,ff_1p32V_85C
MISMATCH_SAMPLES ?= 8

.PHONY: crossings mismatch

# signoff sim's own lines go to a log beside each run folder, which signoff
# empties first. The summary runs even after a failed simulation, so that
# what did finish is printed, and either failure fails the target.
# Each run reads its netlists as it starts, so a sweep simulates a copy made
# at its start. A netlist rebuilt during a sweep would otherwise mix circuits.
crossings: netlists ctrl gds
	@mkdir -p $(CORNERS_OUT)
	@rm -rf $(CORNERS_OUT)/crossings $(CORNERS_OUT)/crossings_offset $(CORNERS_OUT)/crossings_netlists
	@mkdir -p $(CORNERS_OUT)/crossings_netlists && cp $(NETLISTS) $(CORNERS_OUT)/crossings_netlists/
	@echo "crossings: $(CROSSING_BENCHES) $(CROSSING_OFFSET) at $(CROSSINGS), extracted comparator and DAC drivers, other cells from their schematics"
	@status=0; \
	if [ -n "$(CROSSING_BENCHES)" ]; then \
		signoff sim $(CROSSINGS_CONFIG) -D netlists=$(CORNERS_OUT)/crossings_netlists $(subst $(sweep_comma), ,$(CROSSING_BENCHES)) \
			--corner $(CROSSINGS) -j $(SWEEP_JOBS) --out $(CORNERS_OUT)/crossings \
			> $(CORNERS_OUT)/crossings.log 2>&1 || { status=1; tail -20 $(CORNERS_OUT)/crossings.log; }; \
	fi; \
	if [ -n "$(CROSSING_OFFSET)" ]; then \
		signoff sim $(CROSSINGS_CONFIG) -D netlists=$(CORNERS_OUT)/crossings_netlists $(CROSSING_OFFSET) --corner $(CROSSINGS) \
			--samples $(CROSSING_SAMPLES) --seed $(SWEEP_SEED) -j $(SWEEP_JOBS) \
			--out $(CORNERS_OUT)/crossings_offset \
			> $(CORNERS_OUT)/crossings_offset.log 2>&1 || { status=1; tail -20 $(CORNERS_OUT)/crossings_offset.log; }; \
	fi; \
	$(PYTHON) benches/sweep_summary.py crossings $(CROSSINGS_CONFIG) \
		$(CORNERS_OUT)/crossings $(CORNERS_OUT)/crossings_offset \
		--corners $(CROSSINGS) --benches $(CROSSING_BENCHES),$(CROSSING_OFFSET) \
		|| status=1; \
	exit $$status

mismatch: netlists ctrl gds
	@mkdir -p $(CORNERS_OUT)
	@rm -rf $(CORNERS_OUT)/mismatch $(CORNERS_OUT)/mismatch_netlists
	@mkdir -p $(CORNERS_OUT)/mismatch_netlists && cp $(NETLISTS) $(CORNERS_OUT)/mismatch_netlists/
	@echo "mismatch: dc, $(MISMATCH_SAMPLES) samples from seed $(SWEEP_SEED) at $(MISMATCH_CORNERS), extracted comparator and DAC drivers, other cells from their schematics"
	@status=0; \
	signoff sim $(MISMATCH_CONFIG) -D netlists=$(CORNERS_OUT)/mismatch_netlists dc --corner $(MISMATCH_CORNERS) \
		--samples $(MISMATCH_SAMPLES) --seed $(SWEEP_SEED) -j $(SWEEP_JOBS) \
		--out $(CORNERS_OUT)/mismatch \
		> $(CORNERS_OUT)/mismatch.log 2>&1 || { status=1; tail -20 $(CORNERS_OUT)/mismatch.log; }; \
	$(PYTHON) benches/sweep_summary.py samples $(MISMATCH_CONFIG) $(CORNERS_OUT)/mismatch \
		--corners $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) || status=1; \
	exit $$status
