# Pudvane slicer: main job, tests and recorded runs

PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECORDS := doc/records
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: main tests unit signoff op-table tcq-ss-cold offset-table crossings dac clean

# the slicer deciding PRBS7 at typical
main: $(VENV)/ready
	signoff sim signoff/pudvane.toml prbs --corner tt --samples 0 --out build/main

tests: unit signoff

unit: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(VENV)/ready
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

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

clean:
	rm -rf build
