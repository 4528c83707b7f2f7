# Corner crossings and mismatch sweeps, run by hand and never in CI. Both rest on
# signoff's own verdict: each target prints the table that signoff sim leaves and
# fails when signoff sim does.

CORNERS_OUT ?= build/corners
SWEEP_JOBS ?= 3
SWEEP_SEED ?= 1

CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS ?= ss_1p08V_m40C,ff_1p08V_85C,ss_bcs_1p08V_m40C,ff_wcs_1p32V_85C
CROSSING_BENCHES ?= comparator trim switch_sweep ends
# The offset bench needs mismatch, and signoff takes no fewer than two samples.
# Given --samples, signoff also samples every other bench, so it runs alone.
CROSSING_SAMPLES := 2

MISMATCH_CONFIG := benches/mismatch.toml
MISMATCH_CORNERS ?= ss_1p08V_m40C,ff_1p32V_85C
MISMATCH_SAMPLES ?= 8

.PHONY: crossings mismatch

# Each run reads its netlists as it starts, so a sweep simulates a copy made at
# its start. A netlist rebuilt during a sweep would otherwise mix circuits.
# signoff sim's own lines go to a log beside each run folder.
define sweep
	@rm -rf $(CORNERS_OUT)/$(1) $(CORNERS_OUT)/$(1)_netlists && mkdir -p $(CORNERS_OUT)/$(1)_netlists
	@cp $(NETLISTS) $(CORNERS_OUT)/$(1)_netlists/
	@echo "signoff sim $(2) $(3)"
	@signoff sim $(2) -D netlists=$(CORNERS_OUT)/$(1)_netlists $(3) -j $(SWEEP_JOBS) \
		--out $(CORNERS_OUT)/$(1) > $(CORNERS_OUT)/$(1).log 2>&1; status=$$?; \
	cat $(CORNERS_OUT)/$(1)/spec/table.md || status=1; \
	[ $$status -eq 0 ] || tail -20 $(CORNERS_OUT)/$(1).log; \
	echo "$(1): signoff sim exit $$status"; exit $$status
endef

# both halves run even when the first fails, and either failure fails the target
crossings: netlists ctrl gds
	@status=0; \
	$(MAKE) --no-print-directory crossings-blocks || status=1; \
	$(MAKE) --no-print-directory crossings-offset || status=1; \
	exit $$status

.PHONY: crossings-blocks crossings-offset
crossings-blocks:
	$(call sweep,crossings,$(CROSSINGS_CONFIG),$(CROSSING_BENCHES) --corner $(CROSSINGS))

crossings-offset:
	$(call sweep,crossings_offset,$(CROSSINGS_CONFIG),offset --corner $(CROSSINGS) --samples $(CROSSING_SAMPLES) --seed $(SWEEP_SEED))

mismatch: netlists ctrl gds
	$(call sweep,mismatch,$(MISMATCH_CONFIG),dc --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) --seed $(SWEEP_SEED))
