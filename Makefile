# Logdrive
CONFIG := signoff/logdrive.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all tables column test pytest signoff pending plots clean

all: tables column

tables:
	$(PYTHON) tools/sizing_tables.py --corner tt --temp 27 --vdd 3.3 --out build/tables

column:
	signoff sim $(CONFIG) reset_fast --corner $(CORNER)
	signoff sim $(CONFIG) reset_lp --corner $(CORNER)

test: tables pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# pending is printed whatever the verdict
signoff:
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# A missed row ends signoff sim non-zero, but its waveforms still serve the plots.
plots:
	-signoff sim $(CONFIG) reset_fast --corner tt --samples 0
	-signoff sim $(CONFIG) log_response --corner tt --samples 0
	$(PYTHON) tools/plots.py --reset build/signoff/logdrive.sim.reset_fast/spec/reset_fast/tt/reset.txt \
		--log build/signoff/logdrive.sim.log_response/spec/log_response/tt/log.txt --out doc

clean:
	rm -rf build
