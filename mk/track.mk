# Offset tracking's recovery after a 3 mV offset step on transistors, run by hand and never in CI

TRACK_CONFIG := benches/track_recovery.toml
TRACK_OUT ?= build/track_recovery
TRACK_CORNER ?= tt_1p20V_27C

.PHONY: track-recovery

# The figures are read from the run's log, so a run that printed none fails the target.
track-recovery: all
	@mkdir -p $(TRACK_OUT)
	@echo "track-recovery: $(TRACK_CORNER)"
	-signoff sim $(TRACK_CONFIG) track_recovery --corner $(TRACK_CORNER) --out $(TRACK_OUT)/run \
		> $(TRACK_OUT)/sim.log 2>&1
	@grep -h '^frame\|^[a-z_]* = ' $(TRACK_OUT)/run/spec/track_recovery/*/post.log
	@grep -qh '^settled = 1$$' $(TRACK_OUT)/run/spec/track_recovery/*/post.log
