# Pudvane slicer: main job, tests and recorded runs

PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECORDS := doc/records
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# the blocks first, then the macro that places them
DRAWN := pudvane_rxterm pudvane_bias pudvane_preamp pudvane_trimdac pudvane_latch pudvane_slicer
JOBS ?= 2

.PHONY: main tests unit signoff layout op-table gain-table wiring tcq-ss-cold latch-ramp offset-table crossings mismatch-corners macro-table prbs-rates dac clean

# the slicer deciding PRBS7 at typical
main: $(VENV)/ready layout
	signoff sim signoff/pudvane.toml prbs --corner tt --samples 0 --out build/main

tests: unit signoff

# the LEF test reads the macro's LEF, which make layout writes
unit: $(VENV)/ready layout
	python3 -m pytest -q tests

# signoff/pudvane.toml, which holds the specification's rows, takes most of the time, so it
# starts first and the other configurations run beside it. Its report is printed when it ends,
# and any failed run fails the target.
signoff: $(VENV)/ready layout
	@mkdir -p build/logs
	@signoff run signoff/pudvane.toml >build/logs/pudvane.log 2>&1 & rows=$$!; \
	status=0; \
	for config in $(filter-out signoff/pudvane.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	wait $$rows || status=1; \
	echo "signoff run signoff/pudvane.toml"; cat build/logs/pudvane.log; \
	exit $$status

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# every block and the macro, written to build/layout, with the macro's LEF
# Magic exits 0 on a script it cannot parse, so each run must leave its GDS behind.
layout:
	mkdir -p build/layout
	@for cell in $(DRAWN); do \
		rm -f build/layout/$$cell.gds; \
		$(MAGIC) layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1 || { tail -20 build/layout/$$cell.log; exit 1; }; \
		test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; echo "layout: $$cell.gds was not written"; exit 1; }; \
		echo "layout: $$cell"; \
	done
	@test -s build/layout/pudvane_slicer.lef || { echo "layout: pudvane_slicer.lef was not written"; exit 1; }

dac:
	python3 scripts/gen_trimdac.py

# recorded runs, kept in doc/records whether they pass or not
# The offset table reads the trim run even when one of its rows misses, hence the dash. The latch's
# mismatch run has samples whose own offset exceeds its 10 mV drive, so it is kept whatever it gives.
op-table: $(VENV)/ready layout
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/preamp_op.txt signoff sim signoff/pudvane.toml preamp_op preamp_ratio --corner tt,ss_cold,ff_hot --samples 0 --out build/records/op
	scripts/record.sh -a $(RECORDS)/preamp_op.txt signoff sim signoff/pudvane.toml preamp_op preamp_ratio --corner tt,ss_cold,ff_hot --samples 0 --schematic --out build/records/op_schematic
	scripts/record.sh -a $(RECORDS)/preamp_op.txt signoff sim signoff/pudvane.toml preamp_op --corner ff_hot --at vdd=1.62 --samples 0 --out build/records/op_ff_low
	scripts/record.sh -a $(RECORDS)/preamp_op.txt signoff sim signoff/pudvane.toml preamp_op --corner ff_hot --at temp=-40 --at vdd=1.62 --samples 0 --out build/records/op_ff_cold_low
	scripts/record.sh -a $(RECORDS)/preamp_op.txt signoff sim signoff/pudvane.toml preamp_op --corner ss_cold --at temp=105 --samples 0 --out build/records/op_ss_hot

# preamp gain from 1 MHz to 250 MHz, the drawn core extracted and its schematic, at the corners and crossings
gain-table: $(VENV)/ready layout
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/preamp_gain.txt signoff sim signoff/preamp.toml preamp_ac --corner tt,ss_cold,ff_hot --out build/records/gain
	scripts/record.sh -a $(RECORDS)/preamp_gain.txt signoff sim signoff/preamp.toml preamp_ac --corner tt,ss_cold,ff_hot --schematic --out build/records/gain_schematic
	@for at in "ss_cold --at temp=105" "ff_hot --at temp=-40 --at vdd=1.62" "ff_hot --at vdd=1.62"; do \
		set -- $$at; \
		scripts/record.sh -a $(RECORDS)/preamp_gain.txt signoff sim signoff/preamp.toml preamp_ac --corner $$at --out build/records/gain_crossing || exit 1; \
		scripts/record.sh -a $(RECORDS)/preamp_gain.txt signoff sim signoff/preamp.toml preamp_ac --corner $$at --schematic --out build/records/gain_crossing_schematic || exit 1; \
	done

# extracted wiring capacitance on the nets that set the preamp's gain and the latch's delay
wiring: layout
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/wiring.txt signoff extract signoff/preamp.toml pudvane_preamp
	scripts/record.sh -a $(RECORDS)/wiring.txt python3 scripts/wiring_caps.py build/extracted/pudvane_preamp.spice outp outn gp gn tail inp inn boost
	scripts/record.sh -a $(RECORDS)/wiring.txt signoff extract signoff/latch.toml pudvane_latch
	scripts/record.sh -a $(RECORDS)/wiring.txt python3 scripts/wiring_caps.py build/extracted/pudvane_latch.spice ck ckb tail setb resetb fp fn set reset setd resetd dout doutb inp inn
	scripts/record.sh -a $(RECORDS)/wiring.txt signoff extract signoff/slicer.toml pudvane_rxterm pudvane_preamp pudvane_trimdac pudvane_latch pudvane_slicer
	scripts/record.sh -a $(RECORDS)/wiring.txt python3 scripts/top_wiring.py build/extracted

# the latch's delay, its delay under mismatch, its half-phases and kick at 1 GHz and 500 MHz,
# and its least delay at the fast corner
tcq-ss-cold: $(VENV)/ready layout
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/latch_tcq_ss_cold.txt signoff sim signoff/latch.toml latch_tcq --corner tt,ss_cold,ff_hot --out build/records/tcq
	scripts/record.sh -a $(RECORDS)/latch_tcq_ss_cold.txt signoff sim signoff/latch.toml latch_tcq --corner tt,ss_cold,ff_hot --schematic --out build/records/tcq_schematic
	scripts/record.sh -a $(RECORDS)/latch_tcq_ss_cold.txt signoff sim signoff/latch.toml latch_tcq --corner ss_cold --at temp=105 --out build/records/tcq_ss_hot
	-scripts/record.sh -a $(RECORDS)/latch_tcq_ss_cold.txt signoff sim signoff/latch.toml latch_tcq --corner tt,ss_cold --samples 20 --out build/records/tcq_mismatch
	scripts/record.sh -a $(RECORDS)/latch_tcq_ss_cold.txt signoff sim signoff/latch.toml latch_phases --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/records/phases
	scripts/record.sh -a $(RECORDS)/latch_tcq_ss_cold.txt signoff sim signoff/latch.toml latch_phases --corner tt,ss_cold,ff_hot --at period=2n -j $(JOBS) --out build/records/phases_500m
	scripts/record.sh -a $(RECORDS)/latch_tcq_ss_cold.txt signoff sim signoff/latch.toml latch_phases --corner tt,ss_cold,ff_hot --schematic -j $(JOBS) --out build/records/phases_schematic
	scripts/record.sh -a $(RECORDS)/latch_tcq_ss_cold.txt signoff sim signoff/latch.toml latch_phases --corner tt,ss_cold,ff_hot --at overdrive=1m -j $(JOBS) --out build/records/phases_1mv
	scripts/record.sh -a $(RECORDS)/latch_tcq_ss_cold.txt signoff sim signoff/latch.toml latch_kick --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/records/kick
	scripts/record.sh -a $(RECORDS)/latch_tcq_ss_cold.txt signoff sim signoff/latch.toml latch_kick --corner tt,ss_cold,ff_hot --at period=2n -j $(JOBS) --out build/records/kick_500m
	scripts/record.sh -a $(RECORDS)/latch_tcq_ss_cold.txt signoff sim signoff/latch.toml latch_tcq --corner ff_hot --at temp=105,-40 --at overdrive=10m,100m,400m,1.2 -j $(JOBS) --out build/records/tcq_fast

# every pin of the macro with its use and direction, as OpenROAD reads the LEF
.PHONY: lef-pins
lef-pins: layout
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/lef_pins.txt openroad -no_init -no_splash -exit scripts/lef_pins.tcl

# the preamp's gain and ring-down by code, the latch's delay and the supply rejection, on the whole macro
# extracted, at the corners and at ss, 105 C, 1.62 V (ss_hot in records/macro.toml)
macro-table: $(VENV)/ready layout
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/macro_table.txt signoff sim records/macro.toml preamp_ac --corner tt,ss_cold,ff_hot,ss_hot --at code=0,16,31 --samples 0 -j $(JOBS) --out build/records/macro_ac
	scripts/record.sh -a $(RECORDS)/macro_table.txt signoff sim records/macro.toml preamp_kick --corner tt,ss_cold,ff_hot,ss_hot --at code=0,31 --samples 0 -j $(JOBS) --out build/records/macro_kick
	scripts/record.sh -a $(RECORDS)/macro_table.txt signoff sim records/macro.toml macro_tcq psrr --corner tt,ss_cold,ff_hot,ss_hot --samples 0 -j $(JOBS) --out build/records/macro_tcq

# PRBS7 at 750 Mb/s and 1 Gb/s on the whole macro extracted, at the corners, and the eye at
# the latch's inputs at 500 Mb/s beside them. The record is kept whatever the 1 Gb/s row gives.
prbs-rates: $(VENV)/ready layout
	mkdir -p $(RECORDS)
	-scripts/record.sh $(RECORDS)/prbs_rates.txt signoff sim records/macro.toml prbs_500m_eye prbs_750m prbs_1g --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/records/prbs_rates

# the latch's threshold and hysteresis from a slow ramp, extracted and schematic, and extracted at 1 GHz,
# then its own offset over 20 mismatch samples from a wider ramp
latch-ramp: $(VENV)/ready layout
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/latch_ramp.txt signoff sim signoff/latch.toml latch_ramp --corner tt,ss_cold,ff_hot --out build/records/ramp
	scripts/record.sh -a $(RECORDS)/latch_ramp.txt signoff sim signoff/latch.toml latch_ramp --corner tt,ss_cold,ff_hot --schematic --out build/records/ramp_schematic
	scripts/record.sh -a $(RECORDS)/latch_ramp.txt signoff sim signoff/latch.toml latch_ramp --corner tt,ss_cold,ff_hot --at period=1n -j $(JOBS) --out build/records/ramp_1g
	-scripts/record.sh -a $(RECORDS)/latch_ramp.txt signoff sim signoff/latch.toml latch_ramp --corner tt --at span=40m --samples 20 -j $(JOBS) --out build/records/ramp_mismatch
	scripts/record.sh -a $(RECORDS)/latch_ramp.txt python3 -m pudvane.spread --latch build/records/ramp_mismatch

# The table names the preamp's devices as the schematic does, so its trim run is of the schematic.
offset-table: $(VENV)/ready layout
	mkdir -p $(RECORDS)
	-scripts/record.sh $(RECORDS)/offset_trim_run.txt signoff sim signoff/pudvane.toml trim --corner tt --samples 20 --schematic --out build/records/offsets
	scripts/record.sh $(RECORDS)/offset_table.txt python3 -m pudvane.offsets build/records/offsets

crossings: $(VENV)/ready layout
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/crossings.txt scripts/crossings.sh build/records/crossings

# trim and psrr over 20 samples at the slow and fast corners, then the offset spread against the span
mismatch-corners: $(VENV)/ready layout
	mkdir -p $(RECORDS)
	-scripts/record.sh $(RECORDS)/mismatch_corners.txt signoff sim signoff/pudvane.toml trim psrr --corner ss_cold --samples 20 --out build/records/mismatch_ss_cold
	-scripts/record.sh -a $(RECORDS)/mismatch_corners.txt signoff sim signoff/pudvane.toml trim psrr --corner ff_hot --samples 20 --out build/records/mismatch_ff_hot
	scripts/record.sh -a $(RECORDS)/mismatch_corners.txt python3 -m pudvane.spread build/records/mismatch_ss_cold build/records/mismatch_ff_hot

clean:
	rm -rf build

# operating points, AC and code sweeps of the termination, bias and DAC in the slicer, then at the crossings
# bias_op, rxterm_ac and trimdac_codes read the blocks' devices by name, which only a schematic keeps,
# so every run here is of the schematics.
.PHONY: block-tables
block-tables: $(VENV)/ready layout
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/block_tables.txt signoff sim records/blocks.toml bias_op rxterm_ac trimdac_codes preamp_op startup trim --corner tt,ss_cold,ff_hot --samples 0 --schematic -j 2 --out build/records/blocks
	scripts/record.sh -a $(RECORDS)/block_tables.txt signoff sim records/blocks.toml trimdac_codes --corner tt --samples 20 --schematic -j 2 --out build/records/blocks_mismatch
	scripts/record.sh -a $(RECORDS)/block_tables.txt signoff sim records/blocks.toml bias_op rxterm_ac trimdac_codes --corner ss_cold --at temp=105 --samples 0 --schematic -j 2 --out build/records/blocks_ss_hot
	scripts/record.sh -a $(RECORDS)/block_tables.txt signoff sim records/blocks.toml bias_op rxterm_ac trimdac_codes --corner ff_hot --at temp=-40 --at vdd=1.62 --samples 0 --schematic -j 2 --out build/records/blocks_ff_cold_low
	scripts/record.sh -a $(RECORDS)/block_tables.txt signoff sim records/blocks.toml bias_op rxterm_ac trimdac_codes --corner ff_hot --at vdd=1.62 --samples 0 --schematic -j 2 --out build/records/blocks_ff_hot_low

# datasheet curves and special cases from records/datasheet.toml, then its plots
# The trim run over 20 samples is kept whatever its rows give, as the offset table's is.
.PHONY: datasheet-runs plots wakeup special-cases
datasheet-runs: $(VENV)/ready layout
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/datasheet_runs.txt signoff sim records/datasheet.toml ds_gain ds_tcq --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/records/datasheet_corners
	scripts/record.sh -a $(RECORDS)/datasheet_runs.txt signoff sim records/datasheet.toml ds_threshold ds_psrr ds_eye --corner tt --samples 0 -j $(JOBS) --out build/records/datasheet_tt
	-scripts/record.sh -a $(RECORDS)/datasheet_runs.txt signoff sim signoff/pudvane.toml trim --corner tt --samples 20 -j $(JOBS) --out build/records/datasheet_trim

# The drawn core's pictures need the klayout module, which the kit's Python has.
PYTHON_EXE ?= python3
plots: $(VENV)/ready layout
	scripts/record.sh $(RECORDS)/plots.txt python3 scripts/plots.py
	@for cell in $(filter-out pudvane_slicer,$(DRAWN)); do $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/plots/layout_$${cell#pudvane_}.png || exit 1; done
	$(PYTHON_EXE) scripts/layout_png.py build/layout/pudvane_slicer.gds doc/plots/layout_slicer.png --labels

wakeup: $(VENV)/ready layout
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/wakeup.txt signoff sim records/datasheet.toml ds_wakeup --corner tt --samples 0 --at ccouple=10n,100n -j $(JOBS) --out build/records/datasheet_wakeup

special-cases: $(VENV)/ready layout
	mkdir -p $(RECORDS)
	scripts/record.sh $(RECORDS)/special_cases.txt signoff sim records/datasheet.toml ds_ibias_open ds_test_exit --corner tt --samples 0 -j $(JOBS) --out build/records/datasheet_special
	scripts/record.sh -a $(RECORDS)/special_cases.txt signoff sim records/datasheet.toml ds_clock_stopped --corner tt --samples 0 --at clock_high=0,1 -j $(JOBS) --out build/records/datasheet_clock
	scripts/record.sh -a $(RECORDS)/special_cases.txt signoff sim records/datasheet.toml ds_idle --corner tt --samples 0 --at amplitude=0,10m -j $(JOBS) --out build/records/datasheet_idle
