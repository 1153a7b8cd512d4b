# Pudvane slicer: main job, tests and recorded runs

PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECORDS := doc/records
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := pudvane_preamp pudvane_latch

.PHONY: main tests unit signoff layout op-table tcq-ss-cold offset-table crossings mismatch-corners dac clean

# the slicer deciding PRBS7 at typical
main: $(VENV)/ready
	signoff sim signoff/pudvane.toml prbs --corner tt --samples 0 --out build/main

tests: unit signoff

unit: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(VENV)/ready layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# the drawn core, written to build/layout
# Magic exits 0 on a script it cannot parse, so each run must leave its GDS behind.
layout:
	mkdir -p build/layout
	@for cell in $(DRAWN); do \
		rm -f build/layout/$$cell.gds; \
		$(MAGIC) layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1 || { tail -20 build/layout/$$cell.log; exit 1; }; \
		test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; echo "layout: $$cell.gds was not written"; exit 1; }; \
		echo "layout: $$cell"; \
	done

dac:
	python3 scripts/gen_trimdac.py

# recorded runs, kept in doc/records whether they pass or not
# The offset table reads the trim run even when one of its rows misses, hence the dash.
op-table: $(VENV)/ready
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/preamp_op.txt signoff sim signoff/pudvane.toml preamp_op --corner tt,ss_cold,ff_hot --out build/records/op
	scripts/record.sh -a $(RECORDS)/preamp_op.txt signoff sim signoff/pudvane.toml preamp_op --corner ff_hot --at vdd=1.62 --out build/records/op_ff_low
	scripts/record.sh -a $(RECORDS)/preamp_op.txt signoff sim signoff/pudvane.toml preamp_op --corner ss_cold --at temp=105 --out build/records/op_ss_hot

tcq-ss-cold: $(VENV)/ready
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/latch_tcq_ss_cold.txt signoff sim signoff/pudvane.toml latch_tcq --corner ss_cold --out build/records/tcq

offset-table: $(VENV)/ready
	mkdir -p $(RECORDS)
	-scripts/record.sh $(RECORDS)/offset_trim_run.txt signoff sim signoff/pudvane.toml trim --corner tt --samples 20 --out build/records/offsets
	scripts/record.sh $(RECORDS)/offset_table.txt python3 -m pudvane.offsets build/records/offsets

crossings: $(VENV)/ready
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/crossings.txt scripts/crossings.sh build/records/crossings

# trim and psrr over 20 samples at the slow and fast corners, then the offset spread against the span
mismatch-corners: $(VENV)/ready
	mkdir -p $(RECORDS)
	-scripts/record.sh $(RECORDS)/mismatch_corners.txt signoff sim signoff/pudvane.toml trim psrr --corner ss_cold --samples 20 --out build/records/mismatch_ss_cold
	-scripts/record.sh -a $(RECORDS)/mismatch_corners.txt signoff sim signoff/pudvane.toml trim psrr --corner ff_hot --samples 20 --out build/records/mismatch_ff_hot
	scripts/record.sh -a $(RECORDS)/mismatch_corners.txt python3 -m pudvane.spread build/records/mismatch_ss_cold build/records/mismatch_ff_hot

clean:
	rm -rf build
