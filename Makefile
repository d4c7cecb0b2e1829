# Logdrive
CONFIG := signoff/logdrive.toml
CONFIGS := signoff/erdr_regulator.toml signoff/rdr_driver.toml $(CONFIG)
PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps tables column layout model model-table layout-plots test pytest signoff pending plots noise datasheet-plots \
	datasheet-table readme-table supply-branches highlight crossings crossings-table records clean compare mode-plots

all: deps tables column

# Python packages of the scripts and tests
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tables:
	$(PYTHON) tools/sizing_tables.py --corner tt --temp 27 --vdd 3.3 --out build/tables

column: layout model
	signoff sim $(CONFIG) reset_fast --corner $(CORNER)
	signoff sim $(CONFIG) reset_lp --corner $(CORNER)

# Drawn blocks, with their kit devices generated into build/
layout:
	$(PYTHON) layout/erdr_regulator.py
	$(PYTHON) layout/rdr_driver.py

# Behavioural model of the regulator, loaded by every simulation of the column
model:
	mkdir -p build
	openvaf model/erdr_regulator.va -o build/erdr_regulator.osdi

# Layout pictures from the drawn GDS, with KLayout's own Python
PYTHON_EXE ?= /opt/eda/bin/python
layout-plots:
	$(PYTHON_EXE) tools/layout_png.py build/gds/rdr_driver.gds doc/rdr_driver_layout.png
	$(PYTHON_EXE) tools/layout_png.py build/gds/erdr_regulator.gds doc/erdr_regulator_layout.png

test: deps tables pytest layout model signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, pending is printed whatever the verdicts, and each
# configuration's verdict is repeated last
signoff: layout model
	mkdir -p build
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff_$$name.log 2>&1 || status=1; \
	  cat build/signoff_$$name.log; \
	done; \
	$(MAKE) --no-print-directory pending; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "$$name: $$(tail -n 1 build/signoff_$$name.log)"; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# A missed row ends signoff sim non-zero, but its waveforms still serve the plots.
plots: layout model
	-signoff sim $(CONFIG) reset_fast --corner tt --samples 0
	-signoff sim $(CONFIG) log_response --corner tt --samples 0
	$(PYTHON) tools/plots.py --reset build/signoff/logdrive.sim.reset_fast/spec/reset_fast/tt/reset.txt \
		--log build/signoff/logdrive.sim.log_response/spec/log_response/tt/log.txt --out doc

# Noise estimates from .noise at tt, with their report and plot
noise: layout model
	signoff sim $(CONFIG) noise --corner tt
	$(PYTHON) tools/noise_report.py --run build/signoff/logdrive.sim.noise/spec/noise/tt --out doc

# The model bench's figures at every corner, from the last whole sign-off run (make signoff)
model-table:
	$(PYTHON) tools/model_table.py --run build/signoff/logdrive/spec --out doc/model_table.rst
	$(PYTHON) tools/model_plot.py --run build/signoff/logdrive/spec --out doc/model_agreement.png

# Datasheet curves, with the regulator and the RDR driver extracted. A missed row ends
# signoff sim non-zero, but its data still serve the plots.
DATASHEET_BENCHES := reset_fast reset_lp psrr zout loop startup log_response
datasheet-plots: layout model
	-for bench in $(DATASHEET_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0; \
	done
	$(PYTHON) tools/datasheet_plots.py --runs build/signoff --corner tt --out doc

# Electrical characteristics from the last whole sign-off runs (make signoff)
# signoff labels every figure of the whole column as schematic, so the table names what ran.
datasheet-table:
	$(PYTHON) tools/datasheet_table.py --out doc/datasheet_table.rst \
		--netlist "build/signoff/logdrive/spec=regulator and RDR driver extracted, rest schematic" \
		--netlist "model_recovery=model against the transistors, regulator and RDR driver extracted" \
		--netlist "build/signoff/erdr_regulator/spec=extracted layout" \
		--netlist "build/signoff/rdr_driver/spec=extracted layout" \
		build/signoff/logdrive/spec build/signoff/erdr_regulator/spec build/signoff/rdr_driver/spec

# Linear and logarithmic responses from the last whole sign-off run (make signoff)
mode-plots:
	$(PYTHON) tools/mode_plots.py --linear-fast build/signoff/logdrive/spec/reset_linear_fast/tt \
		--linear-lp build/signoff/logdrive/spec/reset_linear_lp/tt --log build/signoff/logdrive/spec/log_mode/tt --out doc

# README's results table from the last make test run (make signoff)
readme-table:
	$(PYTHON) tools/readme_table.py --readme README.md

# Supply current by branch at tt, on the schematics (device currents are read by instance name)
BRANCHES_RUN := signoff sim tools/supply_branches.toml branches --corner tt --schematic
supply-branches: layout model
	$(BRANCHES_RUN)
	$(PYTHON) tools/supply_branches.py --page doc/supply_branches.rst --command "$(BRANCHES_RUN)" \
		--run build/signoff/supply_branches.sim.branches/spec/branches/tt

# Highlight limit at the three corners, outside CI. Its brightest runs can stop ngspice, so a
# corner that gave no figure fails the target after every corner has run.
HIGHLIGHT_CORNERS := tt slow_cold fast_hot
highlight: layout model
	mkdir -p build/highlight
	for corner in $(HIGHLIGHT_CORNERS); do \
	  signoff sim $(CONFIG) highlight --corner $$corner --out build/highlight/$$corner > build/highlight/$$corner.log 2>&1 & \
	done; wait
	cat build/highlight/*.log
	! grep -h "SIGNOFF ERROR\|gave no value\|exited with\|ngspice:" build/highlight/*.log

# Each bench once at the crossings of the specification's ranges, outside CI.
# A missed row ends signoff sim non-zero, so the logs are read instead of the status,
# and a run that gave no figure fails the target.
CROSSING_BENCHES := erdr_dc loop psrr startup reset_fast reset_lp log_response mode_step bright_pixel
CROSSING_CORNERS := ss_passives_low ff_passives_high sf_cold fs_hot
crossings: layout model
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	  ( for bench in $(CROSSING_BENCHES); do \
	      signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$corner; \
	    done > build/crossings/$$corner.log 2>&1; true ) & \
	done; wait
	( for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner fast_hot --at vdd=3.0 --samples 0 --out build/crossings/fast_hot_3v0; \
	  done > build/crossings/fast_hot_3v0.log 2>&1; true )
	! grep -h "SIGNOFF ERROR\|gave no value\|exited with" build/crossings/*.log
	grep -h "^row" build/crossings/*.log

# The table of doc/crossings.rst from the last make crossings
crossings-table:
	$(PYTHON) tools/crossings_table.py --page doc/crossings.rst $(foreach corner,$(CROSSING_CORNERS),$(corner)=build/crossings/$(corner).log) \
		"fast_hot 3.0 V=build/crossings/fast_hot_3v0.log"

# Long records of the column, outside CI. A failed run still writes its page, and then
# the target fails.
RECORDS_PER_MODE ?= 50
RECORDS_RUN := signoff sim records/records.toml records --corner tt --samples 0 -D per_mode=$(RECORDS_PER_MODE)
records: layout model
	mkdir -p build/records
	-$(RECORDS_RUN) > build/records/signoff.log 2>&1
	cat build/records/signoff.log
	$(PYTHON) records/records_doc.py --run build/signoff/records.sim.records/spec/records/tt \
		--log build/records/signoff.log --command "$(RECORDS_RUN)" --corner tt --out doc

clean:
	rm -rf build

# Every bench at every corner on the schematic, against the last whole sign-off runs
# (make signoff), outside CI. A missed row ends signoff sim non-zero, so the table is
# built from what the runs wrote, and a run that wrote nothing shows as "not run".
COMPARE_CORNERS := tt slow_cold fast_hot
COMPARE_BENCHES := logdrive:erdr_dc logdrive:reset_fast logdrive:reset_lp logdrive:psrr logdrive:loop \
	logdrive:startup logdrive:log_response logdrive:mode_step logdrive:bright_pixel \
	erdr_regulator:regulator_dc rdr_driver:driver_edge
compare: layout model
	rm -rf build/compare
	for corner in $(COMPARE_CORNERS); do \
	  ( for item in $(COMPARE_BENCHES); do \
	      config=$${item%%:*}; bench=$${item#*:}; \
	      signoff sim signoff/$$config.toml $$bench --corner $$corner --schematic \
	        --out build/compare/$$config.$$bench.$$corner; \
	    done > build/compare.$$corner.log 2>&1; true ) & \
	done; wait
	$(PYTHON) tools/extracted_table.py --configs $(CONFIGS) --schematic build/compare \
		--extracted $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))/spec/values.csv) \
		--out doc/extracted_table.rst
