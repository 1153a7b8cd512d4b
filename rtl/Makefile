# Self-test logic: Icarus image for d_cosim and a synthesis check

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build/rtl

all: $(BUILD)/pudvane_selftest.vvp

$(BUILD)/pudvane_selftest.vvp: $(ROOT)/rtl/pudvane_selftest.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

synth:
	cd $(ROOT) && yosys -q -p "read_slang rtl/pudvane_selftest.sv; synth -top pudvane_selftest; check -assert"

# Testbench around the model and the reset test, in the sign-off run folder when there is one
TB_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/tb)

tb: $(TB_DIR)/pudvane_selftest_tb.vvp $(TB_DIR)/pudvane_selftest_reset_tb.vvp
	vvp -n $(TB_DIR)/pudvane_selftest_tb.vvp
	vvp -n $(TB_DIR)/pudvane_selftest_reset_tb.vvp

$(TB_DIR)/pudvane_selftest_tb.vvp: $(ROOT)/rtl/pudvane_selftest_tb.sv $(ROOT)/rtl/pudvane_selftest.sv $(ROOT)/rtl/pudvane_slicer_model.sv
	mkdir -p $(TB_DIR)
	iverilog -g2012 -s pudvane_selftest_tb -o $@ $^

$(TB_DIR)/pudvane_selftest_reset_tb.vvp: $(ROOT)/rtl/pudvane_selftest_reset_tb.sv $(ROOT)/rtl/pudvane_selftest.sv
	mkdir -p $(TB_DIR)
	iverilog -g2012 -s pudvane_selftest_reset_tb -o $@ $^

.PHONY: tb

clean:
	rm -f $(BUILD)/pudvane_selftest.vvp

.PHONY: all synth clean
