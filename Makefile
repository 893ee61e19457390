CONFIG := signoff/sram16x16.toml
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python

# bench scripts that signoff starts as python3 find the packages of the virtual environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup netlists check-netlists test layout signoff ci sim pulse-cycles crossings flow access-sweep \
	read-failures clean

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

netlists: setup
	cd cells && $(CURDIR)/$(PYTHON) gen_arrays.py && $(CURDIR)/$(PYTHON) wl_load.py && $(CURDIR)/$(PYTHON) row_decoder.py
	cd benches && $(CURDIR)/$(PYTHON) gen_decks.py

# the netlists and decks must be what their generators write
check-netlists: setup
	rm -rf build/before && mkdir -p build/before && cp -r cells benches build/before/
	$(MAKE) netlists
	diff -r -x __pycache__ build/before/cells cells
	diff -r -x __pycache__ build/before/benches benches

test: setup check-netlists
	$(PYTHON) -m pytest -q tests

layout: setup
	$(PYTHON) layout/column.py build/gds/column.gds

RUNS := build/signoff/sram16x16/spec

# The column's configuration runs beside the macro's, its log printed after the macro's. The run times of the
# long benches, the run minutes of every bench and the device count go to the log, whatever the verdict.
signoff: layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	mkdir -p build
	status=0; \
	signoff run signoff/column.toml > build/column_signoff.log 2>&1 & column=$$!; \
	signoff run signoff/sram16x16.toml || status=1; \
	wait $$column || status=1; \
	cat build/column_signoff.log; \
	for bench in function macro_read hold setup_hold retention leakage power_up; do \
		$(PYTHON) scripts/run_times.py $(RUNS)/$$bench; \
	done; \
	echo "run minutes by bench, specification check:"; \
	$(PYTHON) scripts/run_times.py --benches $(RUNS); \
	for fault in build/signoff/sram16x16/faults/*/run/spec; do \
		echo "run minutes of the planted fault $$(basename $$(dirname $$(dirname $$fault))):"; \
		$(PYTHON) scripts/run_times.py --benches $$fault; \
	done; \
	echo "run minutes by bench, column configuration:"; \
	$(PYTHON) scripts/run_times.py --benches build/signoff/column/spec; \
	$(PYTHON) scripts/device_count.py $(RUNS)/function/tt/cells.spice $(RUNS)/function/tt/run.sp; \
	exit $$status

ci: test signoff

# one bench at one corner while designing: make sim BENCH=strobe CORNER=ss
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER)

pulse-cycles:
	signoff sim $(CONFIG) pulse_gen_cycles --corner ss --out build/sim/pulse_gen_cycles

# the shortest bench of each block at the crossings of the ranges, outside CI
crossings: layout
	$(PYTHON) scripts/crossings.py build/crossings

# the march C- controller through the stock OpenROAD flow, then its layout picture
flow: setup
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) flow/run.py
	$(PYTHON) scripts/plot_layout.py --square build/flow/results/ihp-sg13g2/march_bist/base/6_final.gds doc/march_bist_layout.png

# sweeps outside CI; their tables in doc/ name the runs that made them
access-sweep: layout
	$(PYTHON) scripts/access_sweep.py build/access_sweep doc/access_sweep.csv

read-failures: layout
	$(PYTHON) scripts/read_failures.py build/failures doc/read_failures.csv

clean:
	rm -rf build spec
