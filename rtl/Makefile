# Self-test logic: Icarus image for d_cosim and a synthesis check

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build/rtl

all: $(BUILD)/pudvane_selftest.vvp

$(BUILD)/pudvane_selftest.vvp: $(ROOT)/rtl/pudvane_selftest.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

synth:
	cd $(ROOT) && yosys -q -p "read_slang rtl/pudvane_selftest.sv; synth -top pudvane_selftest; check -assert"

clean:
	rm -f $(BUILD)/pudvane_selftest.vvp

.PHONY: all synth clean
