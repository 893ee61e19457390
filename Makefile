PYTHON ?= python3
CONFIG := signoff/sram16x16.toml
CORNER ?= tt

.PHONY: setup netlists check-netlists test signoff ci sim pulse-cycles clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

netlists:
	cd cells && $(PYTHON) gen_arrays.py && $(PYTHON) wl_load.py && $(PYTHON) row_decoder.py
	cd benches && $(PYTHON) gen_decks.py

# the netlists and decks must be what their generators write
check-netlists:
	rm -rf build/before && mkdir -p build/before && cp -r cells benches build/before/
	$(MAKE) netlists PYTHON=$(PYTHON)
	diff -r -x __pycache__ build/before/cells cells
	diff -r -x __pycache__ build/before/benches benches

test: check-netlists
	$(PYTHON) -m pytest -q tests

RUNS := build/signoff/sram16x16/spec

# the run times and the device count of the long benches go to the log, whatever the verdict
signoff:
	signoff run $(CONFIG); status=$$?; \
	$(PYTHON) scripts/run_times.py $(RUNS)/function; \
	$(PYTHON) scripts/run_times.py $(RUNS)/hold; \
	$(PYTHON) scripts/device_count.py $(RUNS)/function/tt/cells.spice $(RUNS)/function/tt/run.sp; \
	exit $$status

ci: test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(MAKE) signoff PYTHON=$(PYTHON)

# one bench at one corner while designing: make sim BENCH=strobe CORNER=ss
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pulse-cycles:
	signoff sim $(CONFIG) pulse_gen_cycles --corner ss

clean:
	rm -rf build spec
