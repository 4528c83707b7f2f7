# Controller: Verilator library for d_cosim, and its tests

CTRL_DIR := build/ctrl
CTRL_LIB := $(CTRL_DIR)/sar_ctrl_cosim.so
CTRL_SOURCES := rtl/sar_ctrl_cosim.v rtl/sar_ctrl.sv
CTRL_OUTPUTS := dout_a,16,0 dout_b,16,0 dout_c,16,0 dout_d,16,0

.PHONY: ctrl test-ctrl test-readout

ctrl: $(CTRL_LIB)

# vlnggen exits 0 even when Verilator fails, so the library and the port
# order it found are checked afterwards. The netlist lists outputs in this order.
$(CTRL_LIB): $(CTRL_SOURCES) mk/ctrl.mk
	rm -rf $(CTRL_DIR)
	mkdir -p $(CTRL_DIR)
	cd $(CTRL_DIR) && ngspice vlnggen $(CTRL_SOURCES:%=../../%) > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { tail -20 $(CTRL_DIR)/vlnggen.log; echo "no $@ built"; exit 1; }
	@order="$$(grep -o 'dout_[a-z]*,[0-9]*,[0-9]*' $(CTRL_DIR)/sar_ctrl_cosim_obj_dir/outputs.h | paste -sd' ')"; \
	test "$$order" = "$(CTRL_OUTPUTS)" || { echo "output order $$order, expected $(CTRL_OUTPUTS)"; rm -f $@; exit 1; }

test-ctrl: ctrl
	$(PYTHON) -m pytest -q tests/test_ctrl.py

test-readout:
	$(PYTHON) -m pytest -q tests/test_readout.py
