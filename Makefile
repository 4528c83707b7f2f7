# hazel-sar build and test

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
SIGNOFF_CONFIG := signoff/hazel_sar.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAF_CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(LEAF_CELLS:%=build/%.spice)

.PHONY: all netlists ctrl sim test cpu clean
.DELETE_ON_ERROR:

all: netlists ctrl

netlists: $(NETLISTS)

# leaf cells from xschem
build/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# the comparator carries its trim bank in the same file
build/comparator.spice: build/trim_bank.spice

include $(wildcard mk/*.mk)

clean:
	rm -rf build

SIM_RUN := build/signoff/hazel_sar.sim
TYPICAL := tt_1p20V_27C

# main job: the whole converter at typical, each input's code and error, and
# the model's code for the same input. signoff sim exits non-zero on a missed
# row, which the printed codes show, so no code lines is the failure.
sim: all
	-signoff sim $(SIGNOFF_CONFIG) dc --corner $(TYPICAL)
	@grep -h '^conversion\|^model [0-9]\|^dc:' $(SIM_RUN).dc/spec/dc/$(TYPICAL)/command.log
	@grep -q '^error_lsb = ' $(SIM_RUN).dc/spec/dc/$(TYPICAL)/command.log

# Every configuration runs, side by side, even when another one fails, so the
# drawn cells' short configurations overlap the converter's long one. Each log
# is printed when all are done, and a configuration that left no status fails.
test: all
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/log; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); rm -f build/log/signoff_$$name.status; \
		{ signoff run $$config > build/log/signoff_$$name.log 2>&1; \
		  echo $$? > build/log/signoff_$$name.status; } & \
	done; wait; \
	status=0; for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); echo "signoff run $$config"; \
		cat build/log/signoff_$$name.log; \
		[ "$$(cat build/log/signoff_$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# CPU time of each bench at one corner
cpu: all
	$(PYTHON) benches/cpu_time.py $(SIGNOFF_CONFIG) $(TYPICAL)
