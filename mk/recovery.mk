# Preamplifier recovery after a full-scale run of coarse decisions, run by hand and never in CI

RECOVERY_CONFIG := benches/recovery.toml
RECOVERY_OUT ?= build/recovery
RECOVERY_CORNER := ss_1p08V_m40C
RECOVERY_VDD ?= 1.055
# --schematic runs the comparator's schematic in place of its extraction
RECOVERY_FLAGS ?=

.PHONY: recovery

# The figures are read from the run's log, so a run that printed no verdict
# line fails the target, as does a wrong decision.
recovery: all
	@mkdir -p $(RECOVERY_OUT)
	@echo "recovery: $(RECOVERY_CORNER) at vdd=$(RECOVERY_VDD) $(RECOVERY_FLAGS)"
	-signoff sim $(RECOVERY_CONFIG) recovery --corner $(RECOVERY_CORNER) --at vdd=$(RECOVERY_VDD) \
		$(RECOVERY_FLAGS) --out $(RECOVERY_OUT)/run > $(RECOVERY_OUT)/sim.log 2>&1
	@grep -h '^[a-z_]* = ' $(RECOVERY_OUT)/run/spec/recovery/*/run.log
	@grep -qh '^recovered = 1$$' $(RECOVERY_OUT)/run/spec/recovery/*/run.log
