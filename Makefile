# Logdrive
CONFIG := signoff/logdrive.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all tables column layout test pytest signoff pending plots crossings clean

all: tables column

tables:
	$(PYTHON) tools/sizing_tables.py --corner tt --temp 27 --vdd 3.3 --out build/tables

column: layout
	signoff sim $(CONFIG) reset_fast --corner $(CORNER)
	signoff sim $(CONFIG) reset_lp --corner $(CORNER)

# drawn blocks, each a gdstk script that writes build/gds/CELL.gds, which logdrive.toml simulates extracted
layout:
	$(PYTHON) layout/erdr_regulator.py

test: tables pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# pending is printed whatever the verdict, and the verdict is repeated last
signoff: layout
	mkdir -p build
	signoff run $(CONFIG) > build/signoff_run.log 2>&1; status=$$?; \
	cat build/signoff_run.log; $(MAKE) --no-print-directory pending; \
	tail -n 1 build/signoff_run.log; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# A missed row ends signoff sim non-zero, but its waveforms still serve the plots.
plots: layout
	-signoff sim $(CONFIG) reset_fast --corner tt --samples 0
	-signoff sim $(CONFIG) log_response --corner tt --samples 0
	$(PYTHON) tools/plots.py --reset build/signoff/logdrive.sim.reset_fast/spec/reset_fast/tt/reset.txt \
		--log build/signoff/logdrive.sim.log_response/spec/log_response/tt/log.txt --out doc

# Each bench once at the crossings of the specification's ranges, outside CI.
# A missed row ends signoff sim non-zero, so the logs are read instead of the status,
# and a run that gave no figure fails the target.
CROSSING_BENCHES := erdr_dc loop psrr startup reset_fast reset_lp log_response
CROSSING_CORNERS := ss_passives_low ff_passives_high sf_cold fs_hot
crossings: layout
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

clean:
	rm -rf build
